ota headroom, schematic only

* the output held at 0.4 V while it sinks 120 uA and at 1.4 V while it
* sources 120 uA, as at codes 13 to 16 and 0 to 3 of a three-code step,
* then at 0.9 V unloaded
.param level=0.9 load=0
Vdd vdd 0 {vdd}
Vref ref 0 0.9
Iref vdd ibias 10u
Xdut vdd 0 inp inn out ibias ota
Iload 0 out {load}
Vd inp ref 0
Vlevel level 0 {level}
Eerror error 0 out level 100
Rslow error slow 1g
Cslow slow 0 1
Eservo inn ref slow 0 1

.control
alterparam level = 0.4
alterparam load = 120u
reset
op
let vgs_pair = @m.xdut.xmp_1.msky130_fd_pr__nfet_01v8[vgs]
let vdsat_tail = @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_tail = v(xdut.tail) - vdsat_tail
let vdsat_pair = @m.xdut.xmp_1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_load = abs(@m.xdut.xmly_1.msky130_fd_pr__pfet_01v8[vdsat])
let y_low_limit = v(xdut.tail) + vdsat_pair
let y_high_limit = v(vdd) - vdsat_load
let y_sink = v(xdut.y)
let vdsat_sink = @m.xdut.xms_1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_sink = v(out) - vdsat_sink
echo "vgs_pair_v = $&vgs_pair"
echo "v_tail_v = $&v(xdut.tail)"
echo "vdsat_tail_v = $&vdsat_tail"
echo "margin_tail_v = $&margin_tail"
echo "y_low_limit_v = $&y_low_limit"
echo "y_high_limit_v = $&y_high_limit"
echo "y_at_sink_v = $&y_sink"
echo "vdsat_sink_v = $&vdsat_sink"
echo "margin_sink_v = $&margin_sink"

alterparam level = 1.4
alterparam load = -120u
reset
op
let y_source = v(xdut.y)
let vdsat_out = abs(@m.xdut.xmo_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_out = v(vdd) - v(out) - vdsat_out
let i_out = abs(@m.xdut.xmo_1.msky130_fd_pr__pfet_01v8[id]) * 24e6
echo "y_at_source_v = $&y_source"
echo "vdsat_out_v = $&vdsat_out"
echo "margin_out_v = $&margin_out"
echo "i_out_ua = $&i_out"

* quiescent at 0.9 V, no load
alterparam level = 0.9
alterparam load = 0
reset
op
let i_supply = -i(vdd) * 1e6
let i_sink = @m.xdut.xms_1.msky130_fd_pr__nfet_01v8[id] * 32e6
let i_tail = @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8[id] * 8e6
echo "i_vdd_ua = $&i_supply"
echo "i_sink_ua = $&i_sink"
let gm_pair = @m.xdut.xmp_1.msky130_fd_pr__nfet_01v8[gm] * 4e6
let c_pair = @m.xdut.xmp_1.msky130_fd_pr__nfet_01v8[cgg] * 4e15
let gm_out = @m.xdut.xmo_1.msky130_fd_pr__pfet_01v8[gm] * 24e6
echo "i_tail_ua = $&i_tail"
echo "gm_pair_us = $&gm_pair"
echo "c_pair_ff = $&c_pair"
echo "gm_out_us = $&gm_out"
.endc

.end
