* ucell, written by haa::cell -src {w 3 l 6 nf 1 dummy 0} -casc {w 4 l 0.5 nf 2 dummy 1} -sw {w 2 l 0.15 nf 1 dummy 1} -name ucell from its parameters
.subckt ucell vdd vbias vcasc d db outp outn
XMs1_1 a vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMs2_1 a vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMs3_1 a vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMs4_1 a vbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6
XMc1 c vcasc a a sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMc2 c vcasc a a sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMp1 outp d c c sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMn1 outn db c c sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends ucell
