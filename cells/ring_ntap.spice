* ring_ntap, written by layout/ring_ntap.tcl from its parameters
.subckt ring_ntap d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2 d g s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends ring_ntap
