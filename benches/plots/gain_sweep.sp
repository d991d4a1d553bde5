* gain_sweep: chain gain from 1 Hz to 10 MHz, reference static, codes 000 and 111, bw 0 and 1
* ============================================================================
* gain_sweep.sp  Chain gain against frequency
* ============================================================================
.param f_sig=10k exc_amp=0 ref_run=0 code=0 bw_on=1
.include ../../cells/lia.spice
.include ../include/chain.inc

.control
save inp inn out vcm vdd xdut.settle
op
.include ../include/op_check.ctl
let vsup = v(vdd)
set vsupply = $&vsup
destroy all

* each sweep solves its operating point on a freshly parsed circuit, so
* every alter is applied after the reset
foreach bw 1 0
  foreach code 000 111
    reset
    if $bw = 1
      alter vbws dc = $vsupply
    else
      alter vbws dc = 0
    end
    if $code = 111
      set level = $vsupply
    else
      set level = 0
    end
    alter vg2 dc = $level
    alter vg1 dc = $level
    alter vg0 dc = $level

    ac dec 20 1 10meg
    let gain_db = db((v(out) - v(vcm)) / (v(inp) - v(inn)))
    let phase_deg = 180 / pi * cph((v(out) - v(vcm)) / (v(inp) - v(inn)))
    set wr_singlescale
    set wr_vecnames
    wrdata gain_{$code}_bw{$bw}.txt gain_db phase_deg

    * corners 3 dB below the 10 kHz gain
    meas ac gain_10k find gain_db at=10k
    let drop = gain_db - gain_10k
    meas ac f_low when drop=-3 rise=1
    meas ac f_high when drop=-3 fall=last
    echo "gain_{$code}_bw{$bw}_db = $&gain_10k"
    echo "f_low_{$code}_bw{$bw}_hz = $&f_low"
    echo "f_high_{$code}_bw{$bw}_hz = $&f_high"
    destroy all
  end
end
.endc
.end
