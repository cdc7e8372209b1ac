source [file join [file dirname [info script]] common.tcl]
haa::ring -type ntap -around {0 0 10 10} -name ring_ntap
finish ring_ntap
