ota slew rate in the inverting connection of gain -1

Vdd vdd 0 {vdd}
Vref ref 0 0.9
Iref vdd ibias 10u
Xdut vdd 0 ref inn out ibias ota
R1 in inn 6.25k
R2 inn out 6.25k
CL out 0 1p
Vin in 0 pwl(0 1.4 100n 1.4 100.1n 0.4 400n 0.4 400.1n 1.4 700n 1.4)

.control
tran 0.02n 700n 0 0.05n

* 10 % and 90 % of each output step, from the levels settled before and after
meas tran low1 find v(out) at=99n
meas tran high find v(out) at=399n
meas tran low2 find v(out) at=699n
let step_up = high - low1
let step_down = high - low2
let up10 = low1 + 0.1 * step_up
let up90 = low1 + 0.9 * step_up
let down90 = low2 + 0.9 * step_down
let down10 = low2 + 0.1 * step_down
meas tran t_up10 when v(out)=$&up10 rise=1 from=100n
meas tran t_up90 when v(out)=$&up90 rise=1 from=100n
meas tran t_down90 when v(out)=$&down90 fall=1 from=400n
meas tran t_down10 when v(out)=$&down10 fall=1 from=400n

* 0.8 V over each 10 % to 90 % time; the slower edge is the figure
let rise = 0.8 / (t_up90 - t_up10) / 1e6
let fall = 0.8 / (t_down10 - t_down90) / 1e6
* an output that does not reach both levels of the inverting connection,
* 0.4 V and 1.4 V, within 50 mV gives no figure
if (abs(step_up - 1) < 0.05) & (abs(step_down - 1) < 0.05)
  compose edges values $&rise $&fall
  let slower = vecmin(edges)
  echo "step_up_v = $&step_up"
  echo "step_down_v = $&step_down"
  echo "slew_rise_v_us = $&rise"
  echo "slew_fall_v_us = $&fall"
  echo "slew_v_us = $&slower"
else
  echo "the output does not step by 1 V: no slew rate"
end
.endc

.end
