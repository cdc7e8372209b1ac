dac16 start-up, vdd ramped from 0 V in 1 us with the reference drawn from the start

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0

* An ideal source would pull iref far below ground while vdd is still low, so
* the reference is a 10 uA sink that needs about 0.1 V across it, like the
* output of an NMOS mirror would.
Bref iref 0 i = 10u * tanh(max(v(iref), 0) / 50m)

* d low steers a cell to outp
Xdac vdd vss iref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd outp outn dac16
Vp outp 0 0.9
Vn outn 0 0.9

* Gear integration, because the trapezoidal rule can leave the held outputs
* ringing from one step to the next.
.option method=gear

.control
set num_threads=1
save i(vp)
tran 1n 4u 0 2n
linearize i(vp)
let dt = time[1] - time[0]
let ip = i(vp)

* Final current from the last 500 ns, then the time from the end of the ramp
* to the last sample outside the 1 % band. It is negative when the current
* settles before the ramp ends.
let tail = time ge 3.5u
let early = (time ge 3.5u) * (time lt 3.6u)
let late = time ge 3.9u
let i_final = mean(ip * tail) / mean(tail)
let drift = abs(mean(ip * late) / mean(late) - mean(ip * early) / mean(early))
let last = vecmax(time * (abs(ip - i_final) gt 0.01 * i_final))
let t_start = (last - 1u + dt) * 1e9
let i_final_ua = i_final * 1e6

* A bias that has not started leaves the cells far below the 160 uA that the
* reference sets, and a current still moving in the last 1 us has not settled.
* Either gives no figure.
if i_final lt 80u | last gt 3u | drift gt 0.001 * i_final
  echo "error: outp current has not started and settled into the 1 % band"
else
  echo "t_start_ns = $&t_start"
  echo "i_start_ua = $&i_final_ua"
end
.endc

.end
