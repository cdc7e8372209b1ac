source [file join [file dirname [info script]] common.tcl]
haa::unit nfet_01v8 -w 2 -l 0.5 -nf 2 -dummy 1 -name unit_nfet
finish unit_nfet
