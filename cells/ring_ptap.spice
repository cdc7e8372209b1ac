* ring_ptap, written by layout/ring_ptap.tcl from its parameters
.subckt ring_ptap d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends ring_ptap
