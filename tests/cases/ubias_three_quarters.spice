* ubias with three replica quarters (test case)
.subckt ubias vdd vss iref vcasc
XMr1_1 ar iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMr2_1 ar iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMr3_1 ar iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMrc1 iref vcasc ar ar sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMrc2 iref vcasc ar ar sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMw1 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4.5
XMx1 nb iref vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=7
XMref_1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMref_2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMvcasc_1 vcasc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMvcasc_2 vcasc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
.ends ubias
