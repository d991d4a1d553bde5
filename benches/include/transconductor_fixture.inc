* ============================================================================
* transconductor_fixture.inc  Transconductor inputs, virtual ground and pin drivers
* ============================================================================

vdd vdd 0 {vdd}
* loops closed at the ports, as in the top cell
xdut vdd 0 inp inn ref gain2 gain1 gain0 iout vb ib xa xa xb xb vtune vtune lia_transconductor
iib ib 0 dc 10u

* inputs around vb
ecm  cm  0  vb 0 1
vinp inp cm dc 0 ac 0.5     sin(0  10u 10k)
vinn inn cm dc 0 ac 0.5 180 sin(0 -10u 10k)

* tia virtual ground
vout iout 0 {vdd/2}

* static pins, and ref running for the transient once rrefp is 1 kOhm
vrefs  refstatic 0 {vdd}
rrefs  refstatic ref 10k
vrefp  refpulse  0 pulse(0 {vdd} 0 10n 10n 49.99u 100u)
rrefp  refpulse  ref 1e9
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
rg2 g2 gain2 10k
rg1 g1 gain1 10k
rg0 g0 gain0 10k
