source [file join [file dirname [info script]] common.tcl]
haa::cell -src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name ucell
finish ucell
