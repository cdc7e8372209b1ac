source [file join [file dirname [info script]] common.tcl]
source [file join $root layout ringcell.tcl]
ringcell ring_ptap ptap nfet_01v8 vss
finish ring_ptap
