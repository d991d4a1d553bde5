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
* Source estimate and drive
* ----------------------------------------------------------------------------

* The transconductor output is taken as 1 MOhm beside 1 pF, returned to an
* ideal mid-supply source so that it carries no DC current.
rsrc  in   mid  1meg
csrc  in   0    1p
iin   in   0    dc 0 ac 1     $ drawn out of in, as by iout with ref high

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

xdut  vdd 0 in out vcm ib out lia_tia

.include lowpass.inc
