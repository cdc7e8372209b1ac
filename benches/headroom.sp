dac16 unit cell headroom, schematic only

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 10u
Xbias vdd vss iref vcasc ubias
Xcell vdd iref vcasc vss vdd outp outn ucell
Vp outp 0 0.9
Vn outn 0 0.9

.control
op
let vdsat_src = abs(@m.xcell.xms1_1.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_casc = abs(@m.xcell.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_src = v(vdd) - v(xcell.a)
let vsd_casc = v(xcell.a) - v(xcell.c)
let margin_src = vsd_src - vdsat_src
let margin_casc = vsd_casc - vdsat_casc
let vdsat_sink = abs(@m.xbias.xmvcasc_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sink = v(vcasc) - vdsat_sink
let i_weak = abs(@m.xbias.xmw1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gm_over_i = @m.xcell.xms1_1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xcell.xms1_1.msky130_fd_pr__pfet_01v8[id])
echo "vdsat_src_v = $&vdsat_src"
echo "vdsat_casc_v = $&vdsat_casc"
echo "margin_src_v = $&margin_src"
echo "margin_casc_v = $&margin_casc"
echo "margin_sink_v = $&margin_sink"
echo "vcasc_v = $&v(vcasc)"
echo "i_weak_ua = $&i_weak"
echo "gm_over_i = $&gm_over_i"
.endc

.end
