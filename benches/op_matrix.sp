* op_matrix: chain operating point at every static setting and vaj step of the chain decks
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../cells/lia.spice
.include include/chain.inc

.control
save vdd vaj xdut.settle xdut.gm_p xdut.gm_n xdut.vb
op
.include include/op_check.ctl
let vsup = v(vdd)
set vsupply = $&vsup
let vaj_v = v(vaj)
set vaj_nominal = $&vaj_v
set points = 0
destroy all

* codes 000 and 111, both bandwidths, reference held high and low, each
* operating point on a freshly parsed circuit
foreach code 0 1
  foreach bw 0 1
    foreach ref 0 1
      reset
      let level = $code * $vsupply
      alter vg2 dc = $&level
      alter vg1 dc = $&level
      alter vg0 dc = $&level
      let level = $bw * $vsupply
      alter vbws dc = $&level
      let level = $ref * $vsupply
      alter @vrefs[pulse] = [ $&level $&level 0 10n 10n 1 2 ]
      op
.include include/op_check.ctl
      let coupled_mv = 1e3 * (v(xdut.gm_p) - v(xdut.vb))
      echo "point_code_bw_ref = $code$bw$ref"
      echo "coupled_mv = $&coupled_mv"
      let count = $points + 1
      set points = $&count
      destroy all
    end
  end
end

* vaj over the model bench's steps and the highpass bench's sweep, which runs
* down from the nominal vaj in 10 mV steps until the corner passes 500 Hz
* (0.11 V at the lowest), at code 000, wide bandwidth, reference high
foreach step 0.04 0.02 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06 -0.07 -0.08 -0.09 -0.10 -0.11 -0.12 -0.13 -0.14 -0.15 -0.16 -0.17 -0.18 -0.19 -0.20 -0.21 -0.22 -0.23 -0.24 -0.25 -0.26 -0.27 -0.28 -0.29 -0.30 -0.31 -0.32
  let v_now = $vaj_nominal + $step
  reset
  alter vbws dc = $vsupply
  alter vajs dc = $&v_now
  op
.include include/op_check.ctl
  let coupled_mv = 1e3 * (v(xdut.gm_p) - v(xdut.vb))
  echo "vaj_v = $&v_now"
  echo "coupled_mv = $&coupled_mv"
  let count = $points + 1
  set points = $&count
  destroy all
end
echo "operating_points = $points"
.endc
.end
