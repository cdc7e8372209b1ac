* unit_pfet_min, written by haa::unit pfet_01v8 -w 0.42 -l 0.15 -nf 2 -dummy 1 -name unit_pfet_min from its parameters
.subckt unit_pfet_min d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM2 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends unit_pfet_min
