source [file join [file dirname [info script]] common.tcl]
haa::ring -type ptap -around {0 0 10 10} -name ring_ptap
finish ring_ptap
