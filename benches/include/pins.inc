* ============================================================================
* pins.inc  Supply, reference, code, bandwidth, vaj and bench current drivers
* ============================================================================
* vaj is held at one nominal value at every corner, chosen at tt.
.param vaj_nom = 0.42

* Supply and bench current are flat pwl sources, so the start-up deck can
* alter them into ramps.
vdd    vdd 0 pwl(0 {vdd} 1 {vdd})
vrefs  refs 0 pulse({vdd*(1-ref_run)} {vdd} 0 10n 10n {0.5/f_sig-10n} {1/f_sig})
rrefs  refs ref 1k
vg2    g2s 0 {vdd*floor(code/4)}
vg1    g1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg0    g0s 0 {vdd*(code-2*floor(code/2))}
rg2    g2s gain2 10k
rg1    g1s gain1 10k
rg0    g0s gain0 10k
vbws   bws 0 {vdd*bw_on}
rbws   bws bw 10k
vajs   vajs 0 {vaj_nom}
rvaj   vajs vaj 10k
iib    0 ibias pwl(0 10u 1 10u)
ribs   ibias 0 10meg
