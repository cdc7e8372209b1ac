* route_pair, written by layout/route_pair.tcl from its parameters
.subckt route_pair outp outn vss inp inn loadp loadn
XMdrivep_1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMdrivep_2 outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMdriven_1 outn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMdriven_2 outn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMloadp_1 loadp outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMloadp_2 loadp outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMloadn_1 loadn outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMloadn_2 loadn outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends route_pair
