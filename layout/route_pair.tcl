source [file join [file dirname [info script]] common.tcl]

# A driver at the start of each track and a load gate at its far end give lvs
# a device on every track end, so a swap, short or open of a track changes
# the extracted netlist.
set length 20
set size {w 2 l 0.5 nf 2 dummy 1}
set gap 0.8

haa::parts {
    haa::unit nfet_01v8 {*}[haa::unitargs $size] -name route_pair_fet
}
set fet $haa::pins(route_pair_fet)

haa::fresh route_pair
set bus [haa::route -bus {outp outn} -shield vss -from {0 0} -length $length]
set tracks [dict get $bus tracks]
lassign [dict get $bus bbox] - bottom - top
lassign [dict get $bus strap] sx1 sy1 sx2 sy2

# far strap, the mirror of the one at the start
set half [expr {($sx2 - $sx1) / 2.0}]
set nearx [haa::snapped [expr {$sx1 + $half}]]
set farx [expr {$length - $nearx}]
haa::rect m2 [expr {$length - $sx2}] $sy1 [expr {$length - $sx1}] $sy2
haa::via2 $farx [expr {$sy1 + $half}]
haa::via2 $farx [expr {$sy2 - $half}]

# Each device sits below the bus for outp and mirrored above it for outn,
# its source bar reaching 0.2 um past the strap's column so that a via1 pad
# lands on the bar.
set below [expr {$bottom - $gap - [lindex [dict get $fet bbox] 3]}]
set above [expr {$bottom + $top - $below}]
set sourcex [lindex [dict get $fet s] 2]
set ports {}
foreach {role net orient} {drive outp "" drive outn v load outp "" load outn v} {
    lassign [lindex [lsearch -exact -index 0 -inline $tracks $net] 1] tx1 ty1 tx2 ty2
    set reach [expr {($ty2 - $ty1) / 2.0}]
    if {$role eq "drive"} {
        set column $nearx
        set end $tx1
        set terminal d
    } else {
        set column $farx
        set end $tx2
        set terminal g
    }
    set x [haa::snapped [expr {$column + 0.2 - $sourcex}]]
    set p [haa::place route_pair_fet $x [expr {$orient eq "v" ? $above : $below}] $orient]

    # source and body to the strap
    lassign [dict get $p s] bx1 by1 bx2 by2
    haa::rect m1 [lindex [dict get $p b] 0] $by1 $bx2 $by2
    set y [haa::snapped [expr {($by1 + $by2) / 2.0}]]
    haa::via1 $column $y
    set edge [expr {$orient eq "v" ? $sy2 : $sy1}]
    haa::rect m2 [expr {$column - 0.16}] [expr {min($y, $edge)}] [expr {$column + 0.16}] [expr {max($y, $edge)}]

    # Each track runs on past the bus end and turns away from it to a via
    # stack on the device, because a via pad on the track itself would
    # break the spacing to its neighbours.
    lassign [dict get $p $terminal] px1 py1 px2 py2
    if {$role eq "drive"} {
        set vx [haa::snapped [expr {$px1 + 0.3}]]
    } else {
        set vx [lindex [haa::centre [dict get $p $terminal]] 0]
    }
    set vy [haa::snapped [expr {($py1 + $py2) / 2.0}]]
    haa::via1 $vx $vy
    haa::via2 $vx $vy
    haa::rect m3 [expr {min($end, $vx - $reach)}] $ty1 [expr {max($end, $vx + $reach)}] $ty2
    haa::rect m3 [expr {$vx - $reach}] [expr {min($vy, $ty1)}] [expr {$vx + $reach}] [expr {max($vy, $ty2)}]

    # gate of a driver and drain of a load are ports
    set port [expr {$role eq "drive" ? "in" : "load"}][string index $net end]
    dict set ports $port [dict get $p [expr {$role eq "drive" ? "g" : "d"}]]
}

# ports
set index 0
foreach net {outp outn vss} {
    haa::pin $net m3 {*}[lindex [lsearch -exact -index 0 -inline $tracks $net] 1] [incr index]
}
dict for {port b} $ports {
    haa::rect m1 {*}$b
    haa::pin $port m1 {*}$b [incr index]
}
save route_pair

set model sky130_fd_pr__nfet_01v8
set lines {}
foreach {name d g} {drivep outp inp driven outn inn loadp loadp outp loadn loadn outn} {
    for {set finger 1} {$finger <= [dict get $size nf]} {incr finger} {
        lappend lines [haa::fetline M${name}_$finger $d $g vss vss $model [dict get $size w] [dict get $size l]]
    }
}
haa::writenetlist route_pair "layout/route_pair.tcl" [list outp outn vss {*}[dict keys $ports]] $lines
finish route_pair
