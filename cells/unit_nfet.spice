* unit_nfet, written by haa::unit nfet_01v8 -w 2 -l 0.5 -nf 2 -dummy 1 -name unit_nfet from its parameters
.subckt unit_nfet d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends unit_nfet
