dac16 unit cell switch settling

Vdd vdd 0 {vdd}
Vss vss 0 0

* complementary drive, 100 ps ramps crossing at mid-supply at 2.05 ns (on) and 17.05 ns (off)
Vd d 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 17n 0 17.1n {vdd})
Vdb db 0 pwl(0 0 2n 0 2.1n {vdd} 17n {vdd} 17.1n 0)

* outputs held by ideal sources
Iref iref 0 10u
Xbias vdd vss iref vcasc ubias
Xcell vdd iref vcasc d db outp outn ucell
Vp outp 0 0.9
Vn outn 0 0.9
Cp outp 0 200f
Cn outn 0 200f

* virtual ground behind 1 kOhm
Iref2 iref2 0 10u
Xbias2 vdd vss iref2 vcasc2 ubias
Xcell2 vdd iref2 vcasc2 d db outp2 outn2 ucell
Rp outp2 vgp 1k
Rn outn2 vgn 1k
Vp2 vgp 0 0.9
Vn2 vgn 0 0.9
Cp2 outp2 0 200f
Cn2 outn2 0 200f

.control
tran 1p 32n 0 2p
linearize vp#branch vp2#branch
let dt = time[1] - time[0]
let on_phase = (time ge 2.05n) * (time le 16.9n)
let off_phase = time ge 17.05n
let tail = time ge 15n

* on-current from the end of the on phase, then the last sample outside the 1 % band after each edge
let i_on = mean(i(vp) * tail * on_phase) / mean(tail * on_phase)
let early = (time ge 15n) * (time le 15.5n)
let late = (time ge 16.4n) * (time le 16.9n)
let drift = abs(mean(i(vp) * late) / mean(late) - mean(i(vp) * early) / mean(early))
let on_last = vecmax(time * on_phase * (abs(i(vp) - i_on) gt 0.01 * i_on))
let off_last = vecmax(time * off_phase * (abs(i(vp)) gt 0.01 * i_on))
let settle = (max(on_last - 2.05n, off_last - 17.05n) + dt) * 1e9

let i_on_rvg = mean(i(vp2) * tail * on_phase) / mean(tail * on_phase)
let drift_rvg = abs(mean(i(vp2) * late) / mean(late) - mean(i(vp2) * early) / mean(early))
let on_last_rvg = vecmax(time * on_phase * (abs(i(vp2) - i_on_rvg) gt 0.01 * i_on_rvg))
let off_last_rvg = vecmax(time * off_phase * (abs(i(vp2)) gt 0.01 * i_on_rvg))
let settle_rvg = (max(on_last_rvg - 2.05n, off_last_rvg - 17.05n) + dt) * 1e9

* No figure when the last exit falls in the final 4 ns of a phase, because the
* current never settled there. The on-current itself comes from the end of the
* on phase, so a tail still drifting there by 0.17 % (an exponential that
* reaches the 1 % band only after 13 ns) is refused as well.
if on_last gt 13n | off_last gt 28n | on_last lt 2.05n | off_last lt 17.05n | drift gt 0.0017 * i_on
  echo "error: outp current has not settled into the 1 % band"
else
  echo "t_settle_ns = $&settle"
end
if on_last_rvg gt 13n | off_last_rvg gt 28n | on_last_rvg lt 2.05n | off_last_rvg lt 17.05n | drift_rvg gt 0.0017 * i_on_rvg
  echo "error: outp current behind 1 kOhm has not settled into the 1 % band"
else
  echo "t_settle_rvg_ns = $&settle_rvg"
end
.endc

.end
