source [file join [file dirname [info script]] common.tcl]
haa::unit nfet_01v8 -w 0.42 -l 0.15 -nf 2 -dummy 1 -name unit_nfet_min
finish unit_nfet_min
