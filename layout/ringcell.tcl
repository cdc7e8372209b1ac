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
    save $name

    set model sky130_fd_pr__$device
    haa::writenetlist $name "layout/$name.tcl" [list d g s $net] [list \
        [haa::fetline M1 d g s $net $model 2 0.5] [haa::fetline M2 d g s $net $model 2 0.5]]
}
