* unit_nfet_min, written by haa::unit nfet_01v8 -w 0.42 -l 0.15 -nf 2 -dummy 1 -name unit_nfet_min from its parameters
.subckt unit_nfet_min d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends unit_nfet_min
