source [file join [file dirname [info script]] common.tcl]
source [file join $root layout ringcell.tcl]
ringcell ring_ntap ntap pfet_01v8 vdd
finish ring_ntap
