isink headroom, schematic only

Vss vss 0 0
Vdd vdd 0 {vdd}
Iref vdd iref dc 10u ac 1u
Xsink out iref vss isink
Vout out 0 0.9

.control
op
let vds_mirror = v(xsink.xo)
let vds_cascode = v(out) - v(xsink.xo)
let vds_ref = v(xsink.xr)
let vds_ref_cascode = v(xsink.vb) - v(xsink.xr)
let vdsat_mirror = @m.xsink.xmo_1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cascode = @m.xsink.xmco_1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ref = @m.xsink.xmr_1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ref_cascode = @m.xsink.xmcr_1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mirror = vds_mirror - vdsat_mirror
let margin_cascode = vds_cascode - vdsat_cascode
let margin_ref = vds_ref - vdsat_ref
let margin_ref_cascode = vds_ref_cascode - vdsat_ref_cascode
let gm_over_i = @m.xsink.xmo_1.msky130_fd_pr__nfet_01v8[gm] / @m.xsink.xmo_1.msky130_fd_pr__nfet_01v8[id]
let i_sink = -i(vout) * 1e6
echo "vds_mirror_v = $&vds_mirror"
echo "vdsat_mirror_v = $&vdsat_mirror"
echo "margin_mirror_v = $&margin_mirror"
echo "vds_cascode_v = $&vds_cascode"
echo "vdsat_cascode_v = $&vdsat_cascode"
echo "margin_cascode_v = $&margin_cascode"
echo "margin_ref_v = $&margin_ref"
echo "margin_ref_cascode_v = $&margin_ref_cascode"
echo "vb_v = $&v(xsink.vb)"
echo "iref_v = $&v(iref)"
echo "gm_over_i = $&gm_over_i"
echo "i_sink_ua = $&i_sink"

* corner of the gate filter, loaded by the output gates
ac dec 100 1k 100meg
let filter = mag(v(xsink.vf) / v(xsink.vb))
meas ac f_filter when filter = 0.70711 fall = 1
let f_filter_khz = f_filter / 1e3
echo "f_filter_khz = $&f_filter_khz"
.endc

.end
