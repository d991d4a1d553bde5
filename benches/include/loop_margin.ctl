* ============================================================================
* loop_margin.ctl  Loop gain by two injections, margin at unity
* ============================================================================
* Runs after the operating point. The deck sets vprobe and iprobe (the probe
* sources as alter names them), drive (the node that the amplifier drives)
* and sense (the node it senses). vprobe runs from sense to drive, and
* iprobe pulls current out of drive.

.control
* voltage injection
alter @{$vprobe}[acmag] = 1
alter @{$iprobe}[acmag] = 0
ac dec 40 1k 1g
let tv = -v({$drive})/v({$sense})
set vrun = $curplot

* current injection, of whose 1 A the amplifier supplies 1 - iv
alter @{$vprobe}[acmag] = 0
alter @{$iprobe}[acmag] = 1
ac dec 40 1k 1g
let iv = i({$vprobe})
let ti = (1 - iv)/iv
alter @{$iprobe}[acmag] = 0

* Middlebrook's combination, T = (Tv Ti - 1)/(Tv + Ti + 2)
let t = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
let t_db  = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugf when t_db=0 fall=1
meas ac phase_ugf find t_deg at=ugf
let pm_deg  = 180 + phase_ugf

* a loop whose phase has climbed past zero shows a margin over 180 degrees,
* so the margin is folded into (-180, 180]
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
if pm_deg <= -180
  let pm_deg = pm_deg + 360
end
let ugf_khz = ugf/1000
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
