* ============================================================================
* tia_fixture.inc  Transimpedance amplifier supply, source and load
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd   vdd  0    {vdd}
vmid  mid  0    {vdd/2}
rvcm  mid  vcm  100k
iib   ib   0    dc 10u

* ----------------------------------------------------------------------------
* Source and drive
* ----------------------------------------------------------------------------

* The transconductor's iout, held at vcm in the chain, presents 5.6 to
* 6.2 MOhm beside 0.109 to 0.116 pF over the five corners at 10 kHz, with
* its 20 fF of wire, at either reference level. The larger of each is used,
* which reads the loop margin up to 0.3 degrees under each corner's own
* source. It returns to mid-supply so that it carries no DC current.
rsrc  in   mid  6.2meg
csrc  in   0    0.12p
iin   in   0    dc 0 ac 1     $ drawn out of in, as by iout with ref high

* ----------------------------------------------------------------------------
* Device, loop probes and load
* ----------------------------------------------------------------------------

* The probes close the loop at fb, and only tia_loop gives them an AC value.
xdut  vdd 0 in out vcm ib fb lia_tia
vprobe_tia fb   out  dc 0 ac 0
iprobe_tia out  0    dc 0 ac 0

.include lowpass.inc
