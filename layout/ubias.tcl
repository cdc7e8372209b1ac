source [file join [file dirname [info script]] common.tcl]

haa::parts {
    haa::bias -casc $sizes(casc) -weak $sizes(weak) -copy $sizes(copy) -mirror $sizes(mirror) -fingers $sizes(fingers) -name ubias_core
    haa::unit pfet_01v8 {*}[haa::unitargs $sizes(src)] -name ubias_src
}

haa::fresh ubias

# replica quarters in a column left of the bias rails
set column [haa::column ubias_src 4 {0.45 1.15}]
lassign [dict get $column rails] arail brail
set core $haa::pins(ubias_core)
set cx [expr {[lindex $arail 0] - [lindex [dict get $core ar] 0]}]

# the vcasc diode's source bar level with the second quarter's
set q $haa::pins(ubias_src)
set cy [expr {[dict get $column bottom] + [dict get $column pitch] - [lindex [dict get $core vdd] 1]}]
set p [haa::place ubias_core $cx $cy]

# source rail of the quarters joins the vcasc diode's source
lassign [dict get $p vdd] vx1 vy1 vx2 vy2
haa::rect m1 [lindex [dict get $q s] 2] $vy1 $vx2 $vy2

# rails over the column and the bias
set low [expr {min([lindex [dict get $column gate] 1], [lindex [dict get $p bbox] 1])}]
foreach rail [list $arail $brail] net {ar vbias} {
    haa::rect m2 [lindex $rail 0] $low [lindex $rail 2] [expr {max([dict get $column top], [lindex [dict get $p $net] 3])}]
}

# ports
haa::pin vdd m1 {*}[dict get $column vdd] 1
foreach {port layer index} {vss m1 2 iref m3 3 vcasc m2 4} {
    set b [dict get $p $port]
    haa::rect $layer {*}$b
    haa::pin $port $layer {*}$b $index
}
save ubias

set model sky130_fd_pr__pfet_01v8
set lines {}
for {set i 1} {$i <= 4} {incr i} {
    for {set f 1} {$f <= [dict get $sizes(src) nf]} {incr f} {
        lappend lines [haa::fetline Mr${i}_$f ar iref vdd vdd $model [dict get $sizes(src) w] [dict get $sizes(src) l]]
    }
}
set in [open [file join $haa::netdir parts ubias_core.spice]]
foreach line [split [read $in] \n] {
    if {[string match X* $line]} {
        lappend lines $line
    }
}
close $in
haa::writenetlist ubias "layout/ubias.tcl" {vdd vss iref vcasc} $lines
finish ubias
