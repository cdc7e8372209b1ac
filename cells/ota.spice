* ota, written by layout/ota.tcl from its parameters
.subckt ota vdd vss inp inn out ibias
XMd_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMd_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_7 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMt_8 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMs_1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_3 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_4 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_5 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_6 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_8 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_9 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_10 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_11 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_12 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_13 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_14 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_15 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_16 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_17 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_18 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_19 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_20 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_21 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_22 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_23 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_24 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_25 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_26 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_27 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_28 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_29 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_30 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_31 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMs_32 out ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMn_1 x inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMn_2 x inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMn_3 x inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMn_4 x inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMp_1 y inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMp_2 y inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMp_3 y inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMp_4 y inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=3
XMlx_1 x x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMlx_2 x x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMlx_3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMlx_4 x x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMly_1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMly_2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMly_3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMly_4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMo_1 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_3 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_4 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_5 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_6 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_7 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_8 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_9 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_10 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_11 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_12 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_13 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_14 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_15 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_16 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_17 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_18 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_19 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_20 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_21 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_22 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_23 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XMo_24 out y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
XCc y cz sky130_fd_pr__cap_mim_m3_1 w=22.17 l=22.17
XRz cz out vss sky130_fd_pr__res_xhigh_po_1p41 l=2
.ends ota
