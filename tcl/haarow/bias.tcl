# The bias of a current-cell array without its replica source. The replica's
# diode node is the reference input iref: the reference current is drawn out
# of it, so no device stands between the reference and the sources' gates.
# vcasc has a branch of its own: a pfet on iref (-copy) copies about one
# quarter's current into an NMOS diode, whose sink (-mirror, -fingers) pulls
# the current of the weak vcasc diode (-weak). The copy is drawn at a length
# of its own, so the placement checks never take it for a source quarter.
# The replica cascode and the vcasc diode stand in one column, the copy
# beside them and the NMOS pair in a row, with three m2 rails on the left
# (ar, iref, vcasc) where the replica quarters join. The caller draws the
# quarters, beside the rails or on the array's ring.
proc haa::bias {args} {
    variable pins
    set command haa::bias
    set o [biasoptions $command $args]
    dict with o {}

    parts {
        unit pfet_01v8 {*}[unitargs $casc] -name ${name}_casc
        unit pfet_01v8 {*}[unitargs $weak] -name ${name}_weak
        unit pfet_01v8 {*}[unitargs $copy] -name ${name}_copy
        dict for {role nf} $fingers {
            unit nfet_01v8 -w [dict get $mirror w] -l [dict get $mirror l] -nf $nf -dummy [dict get $mirror dummy] -name ${name}_n$role
        }
    }
    fresh $name
    set rails {ar 0 vbias 0.7 vcasc 1.4}
    set column [biascolumn $name]
    set copied [biascopy $name $column]
    set qright [expr {[lindex [dict get $copied bbox] 2] + 0.3}]

    # nmos pair, its gates and drains, and the copy's, up to their lines
    set nmos [biasmirror $name [expr {$qright + 3.5}]]
    dict with nmos {}
    set top [expr {max($ntop, [lindex [dict get $copied d] 3])}]
    set levels [dict create nb [expr {$top + 0.8}] vcasc [expr {$top + 1.6}] iref [expr {$top + 2.4}]]
    set nbxs [mirrorwires $units $levels $rails]
    copywires $copied $levels $rails $nbxs $nright
    set level [dict get $levels iref]
    set high [expr {max([dict get $column high], $level + 0.25)}]

    # rails
    set low [dict get $column low]
    set ports {}
    dict for {net rx} $rails {
        rect m2 $rx $low [expr {$rx + 0.32}] $high
        dict set ports $net [list $rx [expr {$high - 0.4}] [expr {$rx + 0.32}] $high]
    }
    dict set ports iref [list [expr {$nright - 0.5}] [expr {$level - 0.15}] $nright [expr {$level + 0.15}]]
    dict set ports vss $vss
    dict set ports vdd [dict get $column vdd]
    dict set ports nmos [list [expr {$nleft - 0.3}] $floor $nright $ntop]
    dict set ports bbox [list 0 $floor $nright $high]
    foreach {port layer index} {vdd m1 1 vss m1 2 iref m3 3 vcasc m2 4 ar m2 5} {
        pin $port $layer {*}[dict get $ports $port] $index
    }
    save $name
    set pins($name) $ports

    writenetlist $name "haa::bias [join $args]" {vdd vss iref vcasc ar} [biaslines $casc $weak $copy $mirror $fingers]
    return $ports
}

# The options of haa::bias, checked, with each device's sizes as a dict.
proc haa::biasoptions {command arguments} {
    variable largest
    set o [options $command {casc "" weak "" copy "" mirror "" fingers "" name bias} $arguments]
    set casc [celldevice $command -casc [dict get $o casc] {w "" l "" nf 2 dummy 1}]
    set weak [celldevice $command -weak [dict get $o weak] {w "" l "" nf 1 dummy 0}]
    set copy [celldevice $command -copy [dict get $o copy] {w "" l "" nf 1 dummy 0}]
    set mirror [celldevice $command -mirror [dict get $o mirror] {w "" l "" nf 1 dummy 0}]
    checksize $command -casc pfet_01v8 $casc
    checksize $command -weak pfet_01v8 $weak
    checksize $command -copy pfet_01v8 $copy
    checksize $command -mirror nfet_01v8 $mirror
    set fingers [dict get $o fingers]
    if {[llength $fingers] % 2 != 0 || [lsort [dict keys $fingers]] ne {ref vcasc}} {
        error "$command: -fingers \"$fingers\" must give the fingers of ref and vcasc"
    }
    dict for {role nf} $fingers {
        count $command "-fingers $role" $nf
        atmost $command "-fingers $role" $nf [dict get $largest nf]
    }
    return [dict create casc $casc weak $weak copy $copy mirror $mirror fingers $fingers name [dict get $o name]]
}

# The replica cascode and the vcasc diode above it, on the rails. Returns the
# column's low and high edges, the right edge of its wells with the space
# they need, the height wy at which the diode stands and its vdd bar.
proc haa::biascolumn {name} {
    variable pins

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
    return [dict create low $low high $high right $cright wy $wy vdd $vddpin]
}

# The quarter-current copy beside the column, its source bar level with that
# of the vcasc diode and joined to it, and its well 1.27 um clear of theirs.
# Returns the placed copy.
proc haa::biascopy {name column} {
    variable pins
    set vddpin [dict get $column vdd]
    set q $pins(${name}_copy)
    set qx [snapped [expr {[dict get $column right] + 1.6 - [lindex [dict get $q bbox] 0]}]]
    set p [place ${name}_copy $qx [dict get $column wy]]
    rect m1 [lindex $vddpin 0] [lindex $vddpin 1] [lindex [dict get $p s] 2] [lindex $vddpin 3]
    return $p
}

# The nmos sink and diode in a row from X on one vss bar. Returns the placed
# units by role, the bar (vss), and the row's floor, top, left and right.
proc haa::biasmirror {name x} {
    variable pins
    set floor 0
    set units {}
    foreach role {vcasc ref} {
        set u $pins(${name}_n$role)
        set x [expr {$x - [lindex [dict get $u b] 0]}]
        set p [place ${name}_n$role $x 0]
        dict set units $role $p
        set x [expr {$x + [lindex [dict get $u g] 2] + 0.7}]
        set floor [expr {min($floor, [lindex [dict get $p b] 1])}]
    }
    set ntop 0
    dict for {role p} $units {
        lassign [dict get $p b] bx1 by1 bx2 by2
        lassign [dict get $p s] sx1 sy1 sx2 sy2
        rect m1 $bx1 $sy1 $sx2 $sy2
        rect m1 $bx1 $floor $bx2 $by1
        set ntop [expr {max($ntop, [lindex [dict get $p d] 3])}]
    }
    set nleft [lindex [dict get $units vcasc b] 0]
    set nright [lindex [dict get $units ref bbox] 2]
    set vss [list $nleft $floor $nright [expr {$floor + 0.3}]]
    rect m1 {*}$vss
    return [dict create units $units vss $vss floor $floor ntop $ntop nleft $nleft nright $nright]
}

# The nmos gates and the diode's drain up to the nb line, and the sink's
# drain up to the vcasc line, which runs left to the vcasc rail. Returns
# where the nb line is fed.
proc haa::mirrorwires {units levels rails} {
    set nbxs {}
    dict for {role p} $units {
        lassign [centre [dict get $p g]] gx gy
        via1 $gx $gy
        rect m2 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] [dict get $levels nb]
        via2 $gx [dict get $levels nb]
        lappend nbxs $gx
        lassign [dict get $p d] dx1 dy1 dx2 dy2
        set dx [snapped [expr {$dx1 + 0.4}]]
        set dy [snapped [expr {($dy1 + $dy2) / 2.0}]]
        via1 $dx $dy
        set net [expr {$role eq "ref" ? "nb" : "vcasc"}]
        set level [dict get $levels $net]
        rect m2 [expr {$dx - 0.16}] $dy [expr {$dx + 0.16}] $level
        via2 $dx $level
        if {$net eq "nb"} {
            lappend nbxs $dx
        } else {
            set rx [dict get $rails vcasc]
            rect m3 [expr {$rx - 0.09}] [expr {$level - 0.15}] [expr {$dx + 0.25}] [expr {$level + 0.15}]
            via2 [expr {$rx + 0.16}] $level
        }
    }
    return $nbxs
}

# The copy's drain onto the nb line, which joins NBXS, and its gate up to
# the iref line, which runs from the vbias rail to NRIGHT.
proc haa::copywires {copied levels rails nbxs nright} {
    lassign [dict get $copied d] dx1 dy1 dx2 dy2
    set dx [snapped [expr {$dx1 + 0.4}]]
    set dy [snapped [expr {($dy1 + $dy2) / 2.0}]]
    via1 $dx $dy
    rect m2 [expr {$dx - 0.16}] $dy [expr {$dx + 0.16}] [dict get $levels nb]
    via2 $dx [dict get $levels nb]
    lappend nbxs $dx
    set nb [dict get $levels nb]
    rect m3 [expr {[tcl::mathfunc::min {*}$nbxs] - 0.25}] [expr {$nb - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$nbxs] + 0.25}] [expr {$nb + 0.15}]
    lassign [centre [dict get $copied g]] gx gy
    set level [dict get $levels iref]
    via1 $gx $gy
    rect m2 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] $level
    via2 $gx $level
    set rx [dict get $rails vbias]
    via2 [expr {$rx + 0.16}] $level
    rect m3 [expr {$rx - 0.09}] [expr {$level - 0.15}] $nright [expr {$level + 0.15}]
}

# The devices of the bias, one line a finger.
proc haa::biaslines {casc weak copy mirror fingers} {
    set lines {}
    set model sky130_fd_pr__pfet_01v8
    for {set f 1} {$f <= [dict get $casc nf]} {incr f} {
        lappend lines [fetline Mrc$f iref vcasc ar ar $model [dict get $casc w] [dict get $casc l]]
    }
    for {set f 1} {$f <= [dict get $weak nf]} {incr f} {
        lappend lines [fetline Mw$f vcasc vcasc vdd vdd $model [dict get $weak w] [dict get $weak l]]
    }
    for {set f 1} {$f <= [dict get $copy nf]} {incr f} {
        lappend lines [fetline Mx$f nb iref vdd vdd $model [dict get $copy w] [dict get $copy l]]
    }
    set model sky130_fd_pr__nfet_01v8
    foreach role {ref vcasc} {
        set drain [expr {$role eq "ref" ? "nb" : "vcasc"}]
        for {set f 1} {$f <= [dict get $fingers $role]} {incr f} {
            lappend lines [fetline M${role}_$f $drain nb vss vss $model [dict get $mirror w] [dict get $mirror l]]
        }
    }
    return $lines
}
