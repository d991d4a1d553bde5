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

* The drawn transconductor's iout, held at vcm as in the chain, presents
* 5.57 to 6.19 MOhm beside 0.184 to 0.193 pF at 10 kHz over the five corners
* and both reference levels, with the top cell's 20 fF of wire (bench
* iout_source of lia_transconductor, extracted). The largest of each, rounded
* up, is used because it is the conservative side for the loop margin. The
* droop grows the other way, and tia_droop reads it at the smallest source too.
* The source returns to mid-supply so that it carries no DC current.
rsrc  in   mid  6.2meg
csrc  in   0    0.194p
iin   in   0    dc 0 ac 1     $ drawn out of in, as by iout with ref high

* ----------------------------------------------------------------------------
* Device, loop probes and load
* ----------------------------------------------------------------------------

* The probes close the loop at fb, and only tia_loop gives them an AC value.
xdut  vdd 0 in out vcm ib fb lia_tia
vprobe_tia fb   out  dc 0 ac 0
iprobe_tia out  0    dc 0 ac 0

.include lowpass.inc
