dac16 cell source alone, output resistance and gm/I

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 10u
Xbias vdd vss iref vcasc ubias

* cell source, four 3/6 quarters on the ubias gate
* Vg is 0 V at the operating point and carries the gate step for gm
Vg g iref 0
XM1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XM2 d g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XM3 d g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XM4 d g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
Vd d 0 dc 0.9 ac 1

* short source of the same gate area, four 18/1 quarters
* it gets its own diode replica of the same quarters at 10 uA, because the ubias gate would run it at about 36 times the current
Ishort gshort 0 10u
XR1 gshort gshort vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
XR2 gshort gshort vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
XR3 gshort gshort vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
XR4 gshort gshort vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
Vgs gs gshort 0
XS1 ds gs vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
XS2 ds gs vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
XS3 ds gs vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
XS4 ds gs vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1
Vds ds 0 dc 0.9 ac 1

.control
op
let i_src = i(vd) * 1e6
let i_short = i(vds) * 1e6
let gmid_src = @m.xm1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xm1.msky130_fd_pr__pfet_01v8[id])
let gmid_short = @m.xs1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xs1.msky130_fd_pr__pfet_01v8[id])
echo "vbias_v = $&v(iref)"
echo "vgshort_v = $&v(gshort)"
echo "i_src_ua = $&i_src"
echo "i_short_ua = $&i_short"
echo "gm_over_id_src_op = $&gmid_src"
echo "gm_over_id_short_op = $&gmid_short"

ac lin 1 1k 1k
let rout_src_ac = 1e-6 / mag(i(vd))
let rout_short_ac = 1e-6 / mag(i(vds))
echo "rout_src_ac_mohm = $&rout_src_ac"
echo "rout_short_ac_mohm = $&rout_short_ac"

dc Vd 0.85 0.95 0.01
let rout_src_dc = 0.1e-6 / (i(vd)[0] - i(vd)[10])
echo "rout_src_dc_mohm = $&rout_src_dc"

dc Vds 0.85 0.95 0.01
let rout_short_dc = 0.1e-6 / (i(vds)[0] - i(vds)[10])
echo "rout_short_dc_mohm = $&rout_short_dc"

* gate steps of -1, 0 and +1 mV, the current falls as the gate rises
* sigma is the Pelgrom figure of one 72 um2 device with 5.856 mV um for the pfet_01v8
dc Vg -1m 1m 1m
let gmi_src = (i(vd)[0] - i(vd)[2]) / 2e-3 / i(vd)[1]
let sigma_src = gmi_src * 5.856e-3 / sqrt(72) * 100
echo "gm_over_i_src_per_v = $&gmi_src"
echo "sigma_src_pct = $&sigma_src"

dc Vgs -1m 1m 1m
let gmi_short = (i(vds)[0] - i(vds)[2]) / 2e-3 / i(vds)[1]
let sigma_short = gmi_short * 5.856e-3 / sqrt(72) * 100
echo "gm_over_i_short_per_v = $&gmi_short"
echo "sigma_short_pct = $&sigma_short"
.endc

.end
