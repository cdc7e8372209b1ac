# A tap ring around a unit transistor whose body it ties, so that lvs sees
# the ring's net on a device.
proc ringcell {name type device net} {
    haa::parts {
        haa::unit $device -w 2 -l 0.5 -nf 2 -dummy 1 -name ${name}_fet
    }
    haa::fresh $name
    set p [haa::place ${name}_fet 0 0]

    # clear of the unit's well by the well spacing
    set ring [haa::ringdraw -type $type -around [dict get $p bbox] -space 1.3]
    lassign [dict get $p b] bx1 by1 bx2 by2
    set left [lindex [dict get $ring m1] 2]
    haa::rect m1 [lindex $left 0] $by1 $bx2 [expr {$by1 + 0.3}]

    foreach port {d g s} index {1 2 3} {
        haa::pin $port m1 {*}[dict get $p $port] $index
    }
    haa::pin $net m1 {*}$left 4
    haa::save $name

    set model sky130_fd_pr__$device
    haa::writenetlist $name "layout/$name.tcl" [list d g s $net] [list \
        [haa::fetline M1 d g s $net $model 2 0.5] [haa::fetline M2 d g s $net $model 2 0.5]]
}

# Two unit transistors, one above the other with their wells 1.3 um apart,
# inside a ring drawn by haa::ring as a user types it (RINGARGS), both bodies
# tied to the ring. With UNITS "internal" the ring's box is the one that
# "box values" gives in Magic's internal units.
proc ringunits {name type device net ringargs {units microns}} {
    haa::parts {
        haa::unit $device -w 2 -l 0.5 -nf 2 -dummy 1 -name ${name}_fet
    }
    set q $haa::pins(${name}_fet)
    haa::fresh $name
    set lower [haa::place ${name}_fet 0 0]
    set upper [haa::place ${name}_fet 0 [haa::snapped [expr {[haa::boxheight [dict get $q bbox]] + 1.3}]]]

    select top cell
    magic::units $units
    set box [box values]
    set ring [haa::ring -type $type -around $box {*}$ringargs]
    magic::units microns
    set left [lindex [dict get $ring m1] 2]
    set index 0
    set lines {}
    set model sky130_fd_pr__$device
    foreach p [list $lower $upper] number {1 2} {
        lassign [dict get $p b] bx1 by1 bx2 by2
        haa::rect m1 [lindex $left 0] $by1 $bx2 [expr {$by1 + 0.3}]
        foreach port {d g s} {
            haa::pin $port$number m1 {*}[dict get $p $port] [incr index]
        }
        foreach finger {1 2} {
            lappend lines [haa::fetline M${number}_$finger d$number g$number s$number $net $model 2 0.5]
        }
    }
    haa::pin $net m1 {*}$left [incr index]
    haa::save $name
    haa::writenetlist $name "ringunits $name $type $device $net {$ringargs} $units" [list d1 g1 s1 d2 g2 s2 $net] $lines
}
