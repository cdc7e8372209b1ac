* ubias without its replica cascode (test case)
.subckt ubias vdd vss iref vbias vcasc
XMr1_1 ar vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMr2_1 ar vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMr3_1 ar vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMr4_1 ar vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMw1 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5
XMref_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMref_2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMref_3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMref_4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMvbias_1 vbias iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMvbias_2 vbias iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMvbias_3 vbias iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMvbias_4 vbias iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMvcasc_1 vcasc iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
.ends ubias
