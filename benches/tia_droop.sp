tia_droop: transimpedance droop at 100 kHz against 1 kHz
* ============================================================================
* tia_droop.sp  Transimpedance droop at the highest reference frequency
* ============================================================================

.include ../cells/lia_tia.spice
.include include/tia_fixture.inc

.control
save out
op

* ----------------------------------------------------------------------------
* Transimpedance at 1 kHz and 100 kHz
* ----------------------------------------------------------------------------

* The fixture's source is the largest that the drawn transconductor presents,
* which is the conservative side for the loop margin. The droop grows as the
* source resistance or capacitance falls, so the second pass reads it at the
* smallest, 5.56 MOhm beside 0.183 pF.
foreach pass 1 2
  if $pass = 2
    alter rsrc = 5.56meg
    alter csrc = 0.183p
  end
  ac dec 50 100 1meg
  let rt = mag(v(out))

  * Both readings start at -1 in the sweep's own plot, so a meas that finds
  * no point leaves a value that the check below refuses, not a past one.
  let rt_1k = -1
  let rt_100k = -1
  meas ac rt_1k find rt at=1k
  meas ac rt_100k find rt at=100k

  * droop, printed only when both points were found
  if rt_1k > 0
    if rt_100k > 0
      let rt_1k_kohm     = rt_1k/1000
      let rt_100k_kohm   = rt_100k/1000
      let droop_100k_pct = 100*(1 - rt_100k/rt_1k)
      echo "rt_1k_kohm = $&rt_1k_kohm"
      echo "rt_100k_kohm = $&rt_100k_kohm"
      echo "droop_100k_pct = $&droop_100k_pct"
    else
      echo "droop_100k_pct not measured, no point at 100 kHz"
    end
  else
    echo "droop_100k_pct not measured, no point at 1 kHz"
  end
end
.endc
.end
