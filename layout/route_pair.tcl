source [file join [file dirname [info script]] common.tcl]
source [file join $root layout buscell.tcl]
buscell route_pair {} layout/route_pair.tcl
finish route_pair
