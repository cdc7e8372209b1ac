source [file join [file dirname [info script]] common.tcl]
haa::unit pfet_01v8 -w 0.42 -l 0.15 -nf 2 -dummy 1 -name unit_pfet_min
finish unit_pfet_min
