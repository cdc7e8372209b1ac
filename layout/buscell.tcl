# A shielded pair from haa::route with a driver at the start of each track
# and a load gate at its far end. These give lvs a device on every track end,
# so a swap, short or open of a track changes the extracted netlist.
# ROUTEARGS are further options of haa::route for a bus along x.
proc buscell {name routeargs {generator ""}} {
    set o [haa::options buscell {layer "" width "" space "" length "" dir h} $routeargs]
    if {[dict get $o dir] ne "h"} {
        error "buscell: -dir \"[dict get $o dir]\" is not h, the only direction buscell draws"
    }
    if {$generator eq ""} {
        set generator [list buscell $name $routeargs]
    }

    # Vias from m1 up to the bus metal, the pad of the last on the bus metal,
    # and the metal on which the sources rise to the shield strap. The strap
    # of an m2 bus is on m1, where the rise would short the drain bar, so
    # there the sources rise on m2 to the pad of the shield via.
    set metals {
        m2 {vias via1 pad 0.32 source m2}
        m3 {vias {via1 via2} pad 0.5 source m2}
        m4 {vias {via1 via2 via3} pad 0.4 source m3}
    }
    set size {w 2 l 0.5 nf 2 dummy 1}
    set gap 0.8

    haa::parts {
        haa::unit nfet_01v8 {*}[haa::unitargs $size] -name ${name}_fet
    }
    set fet $haa::pins(${name}_fet)

    haa::fresh $name
    set bus [haa::route -bus {outp outn} -shield vss -from {0 0} {*}$routeargs]
    set layer [dict get $bus layer]
    set strapmetal [dict get $bus below]
    set tracks [dict get $bus tracks]
    set length [lindex [dict get $bus bbox] 2]
    set vias [dict get $metals $layer vias]
    set source [dict get $metals $layer source]
    set sourcevias [lrange $vias 0 [expr {[string index $source end] - 2}]]
    lassign [dict get $bus bbox] - bottom - top
    lassign [dict get $bus strap] sx1 sy1 sx2 sy2

    # devices at both ends
    set half [expr {($sx2 - $sx1) / 2.0}]
    set nearx [haa::snapped [expr {$sx1 + $half}]]
    set farx [expr {$length - $nearx}]
    lassign [dict get $fet bbox] fx1 - fx2 ftop
    set least [haa::upward [expr {2 * $nearx + $fx2 - $fx1 + $gap}]]
    if {$length < $least - 1e-9} {
        error "buscell: -length $length is under [haa::trim $least], the least that holds a driver and a load $gap um apart on $layer"
    }

    # far strap, the mirror of the one at the start
    haa::rect $strapmetal [expr {$length - $sx2}] $sy1 [expr {$length - $sx1}] $sy2
    haa::[lindex $vias end] $farx [expr {$sy1 + $half}]
    haa::[lindex $vias end] $farx [expr {$sy2 - $half}]

    # Each device sits below the bus for outp and mirrored above it for outn,
    # its source bar reaching 0.2 um past the strap's column so that the via
    # stack of the source lands on the bar.
    set below [expr {$bottom - $gap - $ftop}]
    set above [expr {$bottom + $top - $below}]
    set sourcex [lindex [dict get $fet s] 2]
    set reach [expr {min([haa::boxheight [lindex $tracks 0 1]], [dict get $metals $layer pad]) / 2.0}]
    set ports {}
    foreach {role net orient} {drive outp "" drive outn v load outp "" load outn v} {
        lassign [lindex [lsearch -exact -index 0 -inline $tracks $net] 1] tx1 ty1 tx2 ty2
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
        set p [haa::place ${name}_fet $x [expr {$orient eq "v" ? $above : $below}] $orient]

        # source and body to the strap
        lassign [dict get $p s] bx1 by1 bx2 by2
        haa::rect m1 [lindex [dict get $p b] 0] $by1 $bx2 $by2
        set y [haa::snapped [expr {($by1 + $by2) / 2.0}]]
        foreach via $sourcevias {
            haa::$via $column $y
        }
        set edge [expr {$orient eq "v" ? $sy2 : $sy1}]
        if {$source ne $strapmetal} {
            set edge [expr {$orient eq "v" ? $edge - $half : $edge + $half}]
        }
        haa::rect $source [expr {$column - 0.16}] [expr {min($y, $edge)}] [expr {$column + 0.16}] [expr {max($y, $edge)}]

        # Each track runs on past the bus end and turns away from it to a via
        # stack on the device, because a via pad on the track itself would
        # break the spacing to its neighbours. The turn is no wider than the
        # via pad, so that beside a wide bus it stays clear of the shield.
        lassign [dict get $p $terminal] px1 py1 px2 py2
        if {$role eq "drive"} {
            set vx [haa::snapped [expr {$px1 + 0.3}]]
        } else {
            set vx [lindex [haa::centre [dict get $p $terminal]] 0]
        }
        set vy [haa::snapped [expr {($py1 + $py2) / 2.0}]]
        foreach via $vias {
            haa::$via $vx $vy
        }
        haa::rect $layer [expr {min($end, $vx - $reach)}] $ty1 [expr {max($end, $vx + $reach)}] $ty2
        haa::rect $layer [expr {$vx - $reach}] [expr {min($vy, $ty1)}] [expr {$vx + $reach}] [expr {max($vy, $ty2)}]

        # gate of a driver and drain of a load are ports
        set port [expr {$role eq "drive" ? "in" : "load"}][string index $net end]
        dict set ports $port [dict get $p [expr {$role eq "drive" ? "g" : "d"}]]
    }

    # ports
    set index 0
    foreach net {outp outn vss} {
        haa::pin $net $layer {*}[lindex [lsearch -exact -index 0 -inline $tracks $net] 1] [incr index]
    }
    dict for {port b} $ports {
        haa::rect m1 {*}$b
        haa::pin $port m1 {*}$b [incr index]
    }
    haa::save $name

    set model sky130_fd_pr__nfet_01v8
    set lines {}
    foreach {instance d g} {drivep outp inp driven outn inn loadp loadp outp loadn loadn outn} {
        for {set finger 1} {$finger <= [dict get $size nf]} {incr finger} {
            lappend lines [haa::fetline M${instance}_$finger $d $g vss vss $model [dict get $size w] [dict get $size l]]
        }
    }
    haa::writenetlist $name $generator [list outp outn vss {*}[dict keys $ports]] $lines
    return $name
}
