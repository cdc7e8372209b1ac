source [file join [file dirname [info script]] common.tcl]
haa::route -bus {outp outn} -shield vss -from {0 0} -length 20 -layer m3 -name route_pair
finish route_pair
