isink output current and output resistance

Vss vss 0 0
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xsink out iref vss isink
Vout out 0 dc 0.9 ac 1

.control
op
let i_sink = -i(vout) * 1e6
echo "i_sink_ua = $&i_sink"

* no impedance for a sink that draws under 1 uA, so an open output gives no figure
if i_sink > 1
  ac lin 1 1k 1k
  let i_ac = mag(i(vout))
  if i_ac > 0
    let rout = 1e-6 / i_ac
    echo "rout_mohm = $&rout"
  end
end
.endc

.end
