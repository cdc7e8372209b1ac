* inl_small with an rc piece on every grid terminal and the names out of site order
.subckt tiny vdd vss iref d1 d2 db1 db2 outp outn
X1 x1_a__w_30_10t1 iref__label2xt1 vdd__label0xt1 vdd__label0xt90 sky130_fd_pr__pfet_01v8 ad=0.93 pd=6.62 as=0.93 ps=6.62 w=3 l=6
X2 vdd__label0xt2 iref__label2xt2 x1_a__w_30_10t2 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X3 x1_a__w_30_10t3 iref__label2xt3 vdd__label0xt3 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X4 x1_a__w_30_10t4 iref__label2xt4 vdd__label0xt4 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X5 x2_a__w_50_10t1 iref__label2xt5 vdd__label0xt5 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X6 vdd__label0xt6 iref__label2xt6 x2_a__w_50_10t2 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X7 x2_a__w_50_10t3 iref__label2xt7 vdd__label0xt7 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X8 x2_a__w_50_10t4 iref__label2xt8 vdd__label0xt8 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X9 xbias_ar__w_70_0t1 iref__label2xt9 vdd__label0xt9 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X10 xbias_ar__w_70_0t2 iref__label2xt10 vdd__label0xt10 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X11 vdd__label0xt11 iref__label2xt11 xbias_ar__w_70_0t3 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X12 xbias_ar__w_70_0t4 iref__label2xt12 vdd__label0xt12 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X13 vdd__label0xt13 vdd__label0xt33 vdd__label0xt53 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X14 vdd__label0xt14 vdd__label0xt34 vdd__label0xt54 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X15 vdd__label0xt15 vdd__label0xt35 vdd__label0xt55 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
X16 vdd__label0xt16 vdd__label0xt36 vdd__label0xt56 vdd__label0xt90 sky130_fd_pr__pfet_01v8 w=3 l=6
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
R1 vdd vdd__label0xt1 1.5
.ends
