dac16 bias kick, all 16 cells switched at once

.param toff=2010n

Vdd vdd 0 {vdd}
Vss vss 0 0

* every cell on one drive, 100 ps ramps crossing mid-supply at 10.05 ns (to outp) and 50 ps after toff (to outn)
Vd d 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {toff} 0 {toff + 100p} {vdd})
Vdb db 0 pwl(0 0 10n 0 10.1n {vdd} {toff} {vdd} {toff + 100p} 0)

* outputs held by ideal sources
Iref iref 0 10u
Xdac vdd vss iref d d d d d d d d d d d d d d d d db db db db db db db db db db db db db db db db outp outn dac16
Vp outp 0 0.9
Vn outn 0 0.9
Cp outp 0 200f
Cn outn 0 200f

* Gear integration, because the trapezoidal rule leaves the held outputs
* ringing by 20 uA from one step to the next long after the edge.
.option method=gear

.control
set num_threads=1

* long run, 2 us each way in steps of at most 1 ns, for the bias lines
save v(iref) v(xdac.vcasc) i(vp)
tran 10p 4010n 0 1n
linearize v(iref) v(xdac.vcasc) i(vp)
let dt = time[1] - time[0]
let vb = v(iref)
let vc = v(xdac.vcasc)

let phase_on = (time ge 10n) * (time lt 2010n)
let phase_off = time ge 2010n
let tail_on = (time ge 1810n) * (time lt 2010n)
let tail_off = time ge 3810n
let early_on = (time ge 1810n) * (time lt 1860n)
let late_on = (time ge 1960n) * (time lt 2010n)
let early_off = (time ge 3810n) * (time lt 3860n)
let late_off = time ge 3960n

* The band is 0.1 mV on both lines. On iref that moves every cell by about
* 0.05 %, a twentieth of the 1 % band of the output current.
let band = 0.1m

* Recovery ends at the last sample outside the band around the final level,
* and a line that never leaves the band reads 0.
let vb_on1 = mean(vb * tail_on) / mean(tail_on)
let vb_off1 = mean(vb * tail_off) / mean(tail_off)
let vc_on1 = mean(vc * tail_on) / mean(tail_on)
let vc_off1 = mean(vc * tail_off) / mean(tail_off)
let vb_on_last = vecmax(time * phase_on * (abs(vb - vb_on1) gt band))
let vb_off_last = vecmax(time * phase_off * (abs(vb - vb_off1) gt band))
let vc_on_last = vecmax(time * phase_on * (abs(vc - vc_on1) gt band))
let vc_off_last = vecmax(time * phase_off * (abs(vc - vc_off1) gt band))
let vb_recover_on = (vb_on_last gt 10.05n) * (vb_on_last - 10.05n + dt) * 1e9
let vb_recover_off = (vb_off_last gt 2010.05n) * (vb_off_last - 2010.05n + dt) * 1e9
let vc_recover_on = (vc_on_last gt 10.05n) * (vc_on_last - 10.05n + dt) * 1e9
let vc_recover_off = (vc_off_last gt 2010.05n) * (vc_off_last - 2010.05n + dt) * 1e9
let vb_drift_on = abs(mean(vb * late_on) / mean(late_on) - mean(vb * early_on) / mean(early_on))
let vb_drift_off = abs(mean(vb * late_off) / mean(late_off) - mean(vb * early_off) / mean(early_off))
let vc_drift_on = abs(mean(vc * late_on) / mean(late_on) - mean(vc * early_on) / mean(early_on))
let vc_drift_off = abs(mean(vc * late_off) / mean(late_off) - mean(vc * early_off) / mean(early_off))

* final on-current, the reference of the output band below
let ip = i(vp)
let i_on = mean(ip * tail_on) / mean(tail_on)
let i_drift = abs(mean(ip * late_on) / mean(late_on) - mean(ip * early_on) / mean(early_on))

* A line whose last exit falls in the last 500 ns of its phase, or which
* still drifts by a tenth of the band over its final 200 ns, has not settled
* and gives no recovery figure.
if vb_on_last gt 1510n | vb_off_last gt 3510n | vb_drift_on gt 0.1 * band | vb_drift_off gt 0.1 * band
  echo "error: iref has not settled into the 0.1 mV band"
else
  echo "iref_recover_on_ns = $&vb_recover_on"
  echo "iref_recover_off_ns = $&vb_recover_off"
end
if vc_on_last gt 1510n | vc_off_last gt 3510n | vc_drift_on gt 0.1 * band | vc_drift_off gt 0.1 * band
  echo "error: vcasc has not settled into the 0.1 mV band"
else
  echo "vcasc_recover_on_ns = $&vc_recover_on"
  echo "vcasc_recover_off_ns = $&vc_recover_off"
end

* Short run with the step held to 10 ps, for the peaks of the kicks and the
* outp current. The off edge comes 20 ns after the on edge, before vcasc has
* settled, so its kick is read from the level just before it.
set i_on = $&i_on
set i_drift = $&i_drift
alterparam toff = 30n
reset
save v(iref) v(xdac.vcasc) i(vp)
tran 10p 50n 0 10p
linearize v(iref) v(xdac.vcasc) i(vp)
let dt = time[1] - time[0]
let vb = v(iref)
let vc = v(xdac.vcasc)
let ip = i(vp)
let before_on = (time ge 9.9n) * (time lt 10n)
let before_off = (time ge 29.9n) * (time lt 30n)
let phase_on = (time ge 10n) * (time lt 30n)
let phase_off = time ge 30n

* kick, the deviation of larger size with its sign
let vb_on0 = mean(vb * before_on) / mean(before_on)
let vb_off0 = mean(vb * before_off) / mean(before_off)
let vc_on0 = mean(vc * before_on) / mean(before_on)
let vc_off0 = mean(vc * before_off) / mean(before_off)
let high = vecmax((vb - vb_on0) * phase_on)
let low = vecmin((vb - vb_on0) * phase_on)
let vb_kick_on = ((high ge -low) * high + (high lt -low) * low) * 1e3
let high = vecmax((vb - vb_off0) * phase_off)
let low = vecmin((vb - vb_off0) * phase_off)
let vb_kick_off = ((high ge -low) * high + (high lt -low) * low) * 1e3
let high = vecmax((vc - vc_on0) * phase_on)
let low = vecmin((vc - vc_on0) * phase_on)
let vc_kick_on = ((high ge -low) * high + (high lt -low) * low) * 1e3
let high = vecmax((vc - vc_off0) * phase_off)
let low = vecmin((vc - vc_off0) * phase_off)
let vc_kick_off = ((high ge -low) * high + (high lt -low) * low) * 1e3
echo "iref_kick_on_mv = $&vb_kick_on"
echo "iref_kick_off_mv = $&vb_kick_off"
echo "vcasc_kick_on_mv = $&vc_kick_on"
echo "vcasc_kick_off_mv = $&vc_kick_off"

* The array adds 16 equal cells that switch together, so its current is
* within 1 % of its final value when each cell is within 1 % of its own.
let on_last = vecmax(time * phase_on * (abs(ip - $i_on) gt 0.01 * $i_on))
let off_last = vecmax(time * phase_off * (abs(ip) gt 0.01 * $i_on))
let t_on = (on_last - 10.05n + dt) * 1e9
let t_off = (off_last - 30.05n + dt) * 1e9
if $i_on le 0 | $i_drift gt 0.001 * $i_on | on_last lt 10.05n | on_last gt 25n | off_last lt 30.05n | off_last gt 45n
  echo "error: outp current has not settled into the 1 % band"
else
  echo "t_outp_on_ns = $&t_on"
  echo "t_outp_off_ns = $&t_off"
end
.endc

.end
