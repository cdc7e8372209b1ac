source [file join [file dirname [info script]] common.tcl]
haa::cell -src $sizes(src) -casc $sizes(casc) -sw $sizes(sw) -name ucell
finish ucell
