* route_pair, written by haa::route -bus {outp outn} -shield vss -from {0 0} -length 20 -layer m3 -name route_pair from its parameters
.subckt route_pair outp outn vss
.ends route_pair
