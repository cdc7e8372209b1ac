source [file join [file dirname [info script]] common.tcl]

# the narrowest legal cascode, which hangs the switch pair below its source bar
haa::cell -src $sizes(src) -casc {w 0.42 l 0.15 nf 2 dummy 1} -sw $sizes(sw) -name ucell_narrow
finish ucell_narrow
