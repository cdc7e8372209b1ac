package ifneeded haarow 0.1 [list source [file join $dir haarow.tcl]]
