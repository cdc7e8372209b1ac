* isink, written by layout/isink.tcl from its parameters
.subckt isink out iref vss
XMr_1 xr vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMcr_1 vb iref xr vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMo_1 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_2 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_3 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_4 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_5 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_6 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_7 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMo_8 xo vf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMco_1 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_2 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_3 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_4 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_5 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_6 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_7 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMco_8 out iref xo vss sky130_fd_pr__nfet_01v8 w=8 l=1
XRb iref vb vss sky130_fd_pr__res_xhigh_po_1p41 l=21.63
XRf1_1 vb fm vss sky130_fd_pr__res_xhigh_po_0p35 l=16.975
XRf1_2 vf fm vss sky130_fd_pr__res_xhigh_po_0p35 l=16.975
XCf1_1 vf vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
XCf1_2 vf vss sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
.ends isink
