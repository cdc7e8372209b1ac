# The bias of a current-cell array without its replica source: the replica
# cascode, the vcasc diode and the NMOS mirror in one row, with three m2
# rails on the left (ar, vbias, vcasc) where the replica quarters join. The
# caller draws the quarters, beside the rails or on the array's ring.
proc haa::bias {args} {
    variable pins
    set command haa::bias
    set o [options $command {casc "" weak "" mirror "" fingers "" name bias} $args]
    set casc [celldevice $command -casc [dict get $o casc] {w "" l "" nf 2 dummy 1}]
    set weak [celldevice $command -weak [dict get $o weak] {w "" l "" nf 1 dummy 0}]
    set mirror [celldevice $command -mirror [dict get $o mirror] {w "" l "" nf 1 dummy 0}]
    checksize $command -casc pfet_01v8 $casc
    checksize $command -weak pfet_01v8 $weak
    checksize $command -mirror nfet_01v8 $mirror
    set fingers [dict get $o fingers]
    if {[lsort [dict keys $fingers]] ne {ref vbias vcasc}} {
        error "$command: -fingers \"$fingers\" must give the fingers of ref, vbias and vcasc"
    }
    dict for {role nf} $fingers {
        count $command "-fingers $role" $nf
    }
    set name [dict get $o name]

    parts {
        unit pfet_01v8 {*}[unitargs $casc] -name ${name}_casc
        unit pfet_01v8 {*}[unitargs $weak] -name ${name}_weak
        dict for {role nf} $fingers {
            unit nfet_01v8 -w [dict get $mirror w] -l [dict get $mirror l] -nf $nf -dummy [dict get $mirror dummy] -name ${name}_n$role
        }
    }
    fresh $name
    set rails {ar 0 vbias 0.7 vcasc 1.4}

    # replica cascode, mirrored so that its gate faces the rails
    set c $pins(${name}_casc)
    set cx [expr {1.72 + 1.0 + [lindex [dict get $c g] 2]}]
    set p [place ${name}_casc $cx 0 h]
    lassign [dict get $p b] bx1 by1 bx2 by2
    lassign [dict get $p s] sx1 sy1 sx2 sy2
    rect m1 $sx1 $sy1 $bx2 $sy2
    rect m1 0 $sy1 $sx2 [expr {$sy1 + 0.3}]
    via1 0.16 [expr {$sy1 + 0.15}]
    set low $sy1
    lassign [dict get $p g] gx1 gy1 gx2 gy2
    rect m1 1.4 $gy1 $gx2 $gy2
    via1 1.56 [snapped [expr {($gy1 + $gy2) / 2.0}]]
    lassign [dict get $p d] dx1 dy1 dx2 dy2
    rect m1 0.7 $dy1 $dx2 $dy2
    via1 0.86 [snapped [expr {($dy1 + $dy2) / 2.0}]]
    set cright [expr {$bx2 + 0.3}]

    # vcasc diode above it, mirrored the same way, its well 1.27 um clear
    set w $pins(${name}_weak)
    set wy [expr {$dy2 + 0.4 - [lindex [dict get $w s] 1]}]
    set wx [expr {1.72 + 1.0 + [lindex [dict get $w g] 2]}]
    set p [place ${name}_weak $wx $wy h]
    lassign [dict get $p b] bx1 by1 bx2 by2
    lassign [dict get $p s] sx1 sy1 sx2 sy2
    rect m1 $sx1 $sy1 $bx2 $sy2
    set vddpin [list $sx1 $sy1 $bx2 $sy2]
    lassign [dict get $p d] dx1 dy1 dx2 dy2
    lassign [dict get $p g] gx1 gy1 gx2 gy2
    rect m1 $gx1 $gy1 $dx2 $dy2
    rect m1 1.4 $gy1 $gx2 $gy2
    via1 1.56 [snapped [expr {($gy1 + $gy2) / 2.0}]]
    set high $by2
    set cright [expr {max($cright, $bx2 + 0.3)}]

    # nmos mirror in a row on one vss bar, gates on an iref line above
    set x [expr {$cright + 3.5}]
    set floor 0
    set units {}
    foreach role {vcasc vbias ref} {
        set u $pins(${name}_n$role)
        set x [expr {$x - [lindex [dict get $u b] 0]}]
        set p [place ${name}_n$role $x 0]
        dict set units $role $p
        set x [expr {$x + [lindex [dict get $u g] 2] + 0.7}]
        set floor [expr {min($floor, [lindex [dict get $p b] 1])}]
    }
    set top 0
    dict for {role p} $units {
        lassign [dict get $p b] bx1 by1 bx2 by2
        lassign [dict get $p s] sx1 sy1 sx2 sy2
        rect m1 $bx1 $sy1 $sx2 $sy2
        rect m1 $bx1 $floor $bx2 $by1
        set top [expr {max($top, [lindex [dict get $p d] 3])}]
    }
    set first [dict get $units vcasc]
    set last [dict get $units ref]
    set nleft [lindex [dict get $first b] 0]
    set nright [lindex [dict get $last bbox] 2]
    rect m1 $nleft $floor $nright [expr {$floor + 0.3}]
    set vsspin [list $nleft $floor $nright [expr {$floor + 0.3}]]

    set levels [dict create iref [expr {$top + 0.8}] vcasc [expr {$top + 1.6}] vbias [expr {$top + 2.4}]]
    set irefxs {}
    dict for {role p} $units {
        lassign [centre [dict get $p g]] gx gy
        via1 $gx $gy
        rect m2 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] [dict get $levels iref]
        via2 $gx [dict get $levels iref]
        lappend irefxs $gx
        lassign [dict get $p d] dx1 dy1 dx2 dy2
        set dx [snapped [expr {$dx1 + 0.4}]]
        set dy [snapped [expr {($dy1 + $dy2) / 2.0}]]
        via1 $dx $dy
        set net [expr {$role eq "ref" ? "iref" : $role}]
        set level [dict get $levels $net]
        rect m2 [expr {$dx - 0.16}] $dy [expr {$dx + 0.16}] $level
        via2 $dx $level
        if {$net eq "iref"} {
            lappend irefxs $dx
        } else {
            set rx [dict get $rails $net]
            rect m3 [expr {$rx - 0.09}] [expr {$level - 0.15}] [expr {$dx + 0.25}] [expr {$level + 0.15}]
            via2 [expr {$rx + 0.16}] $level
            set high [expr {max($high, $level + 0.25)}]
        }
    }
    set iref [dict get $levels iref]
    rect m3 [expr {[tcl::mathfunc::min {*}$irefxs] - 0.25}] [expr {$iref - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$irefxs] + 0.25}] [expr {$iref + 0.15}]

    # rails
    set ports {}
    dict for {net rx} $rails {
        rect m2 $rx $low [expr {$rx + 0.32}] $high
        dict set ports $net [list $rx [expr {$high - 0.4}] [expr {$rx + 0.32}] $high]
    }
    set ix [tcl::mathfunc::max {*}$irefxs]
    dict set ports iref [list [expr {$ix - 0.25}] [expr {$iref - 0.15}] [expr {$ix + 0.25}] [expr {$iref + 0.15}]]
    dict set ports vss $vsspin
    dict set ports vdd $vddpin
    dict set ports nmos [list [expr {$nleft - 0.3}] $floor $nright $top]
    dict set ports bbox [list 0 $floor $nright [expr {max($high, $iref + 0.25)}]]
    foreach {port layer} {ar m2 vcasc m2 vbias m2 iref m3 vss m1 vdd m1} {
        pin $port $layer {*}[dict get $ports $port]
    }
    save $name
    set pins($name) $ports

    set lines {}
    set model sky130_fd_pr__pfet_01v8
    for {set f 1} {$f <= [dict get $casc nf]} {incr f} {
        lappend lines [fetline Mrc$f vbias vcasc ar ar $model [dict get $casc w] [dict get $casc l]]
    }
    for {set f 1} {$f <= [dict get $weak nf]} {incr f} {
        lappend lines [fetline Mw$f vcasc vcasc vdd vdd $model [dict get $weak w] [dict get $weak l]]
    }
    set model sky130_fd_pr__nfet_01v8
    foreach role {ref vbias vcasc} {
        set drain [expr {$role eq "ref" ? "iref" : $role}]
        for {set f 1} {$f <= [dict get $fingers $role]} {incr f} {
            lappend lines [fetline M${role}_$f $drain iref vss vss $model [dict get $mirror w] [dict get $mirror l]]
        }
    }
    writenetlist $name "haa::bias [join $args]" {vdd vss iref vbias vcasc ar} $lines
    return $ports
}
