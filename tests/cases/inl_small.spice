* two-cell array with "rc" pieces, for the inl bench's tests
.subckt tiny vdd vss iref d1 d2 db1 db2 outp outn
X1 x1_a__p1 iref vdd__p1 vdd sky130_fd_pr__pfet_01v8 ad=0.93 pd=6.62 as=0.93 ps=6.62 w=3 l=6
X2 vdd__p2 iref x1_a vdd__p2 sky130_fd_pr__pfet_01v8 w=3 l=6
X3 x1_a iref vdd vdd sky130_fd_pr__pfet_01v8
+ w=3 l=6
X4 x1_a__p4 iref__p4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X5 x2_a iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X6 vdd iref x2_a vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X7 x2_a iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X8 x2_a iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X9 xbias_ar iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X10 xbias_ar iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X11 vdd iref xbias_ar__p11 vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X12 xbias_ar iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X13 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X14 vdd vdd vdd__p14 vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X16 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
X17 x1_c vcasc x1_a x1_a sky130_fd_pr__pfet_01v8 w=4 l=0.5
X18 outp d1 x1_c x1_c sky130_fd_pr__pfet_01v8 w=2 l=0.15
X19 outn db1 x1_c x1_c sky130_fd_pr__pfet_01v8 w=2 l=0.15
X20 x2_c vcasc x2_a x2_a sky130_fd_pr__pfet_01v8 w=4 l=0.5
X21 outp d2 x2_c x2_c sky130_fd_pr__pfet_01v8 w=2 l=0.15
X22 outn db2 x2_c x2_c sky130_fd_pr__pfet_01v8 w=2 l=0.15
X23 iref vcasc xbias_ar xbias_ar sky130_fd_pr__pfet_01v8 w=4 l=0.5
X24 vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5
X25 xbias_nb iref vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=7
X26 vcasc xbias_nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
R1 vdd vdd__p1 1.5
C1 outp vss 1f
.ends
