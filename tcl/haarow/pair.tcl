namespace eval haa {
    variable pairdevices {
        nfet_01v8 {}
    }
    # pair rules (um): the gap between the gate pads of the two columns, the
    # pitch of the tracks above and below, the space from a drain bar to the
    # first track, the offset of the drain lines from the centre and of the
    # gate lines from the quarters
    variable pairrule {gap 2.4 pitch 0.8 clear 0.6 line 0.45 side 1.5}
}

# A differential pair of one device as four quarters of -nf fingers in two
# rows and two columns, placed by -place, a table of sides n and p with the
# top row first. The columns face each other with their gates and the rows
# with their sources, so each quarter is wired as the mirror image of its
# neighbours. Draws cell NAME with ports dn dp gn gp s b, writes its netlist
# and returns the port boxes.
proc haa::pair {device args} {
    variable pins
    variable pairrule
    set command haa::pair
    set model [kitdevice $command $device pairdevices]
    set o [options $command {w "" l "" nf 2 dummy 1 place {{n p} {p n}} name pair} $args]
    set size [optionsize $command $device $o]
    dict with size {}
    if {$nf % 2 != 0} {
        error "$command: -nf $nf is odd, and a quarter needs a source at each end for its dummies"
    }
    set tables {{{n p} {p n}} {{p n} {n p}}}
    if {[catch {lmap row [dict get $o place] {list {*}$row}} place] || $place ni $tables} {
        error "$command: -place \"[dict get $o place]\" is not one of the two common centroids [join [lmap table $tables {string cat \{ $table \}}] { and }]"
    }
    set name [dict get $o name]
    dict with pairrule {}

    parts {
        unit $device {*}[unitargs $size] -name ${name}_quarter
    }
    fresh $name
    set q $pins(${name}_quarter)

    # quarters: the top row stands, the bottom row is flipped, the right
    # column is mirrored
    set x0 [expr {$side + 0.2}]
    set centre [expr {$x0 + [lindex [dict get $q g] 2] + $gap / 2.0}]
    set x1 [expr {2 * $centre - $x0}]
    set bottomtrack 0.25
    set levels {}
    for {set k 0} {$k < 4} {incr k} {
        lappend levels [expr {$bottomtrack + $pitch * $k}]
    }
    lassign [lreverse $levels] b1 b2 b3 b4
    # rows stand as far apart as the body bars under two long quarters, so
    # that the vss strip between them clears the source bars at every size
    variable rule
    set reach [expr {[dict get $rule barspace] + [dict get $rule polypad] + 2 * ([dict get $rule m1space] + [dict get $rule m1bar])}]
    set bottomrow [expr {$b1 + $clear + [lindex [dict get $q d] 3]}]
    set toprow [expr {$bottomrow + 2 * $reach}]
    set quarter {}
    foreach row {1 0} y [list $toprow $bottomrow] {
        foreach column {0 1} x [list $x0 $x1] {
            set orient [lindex {{v 180} {"" h}} $row $column]
            dict set quarter $row $column [place ${name}_quarter $x $y $orient]
        }
    }
    set levels {}
    for {set k 0} {$k < 4} {incr k} {
        lappend levels [expr {[lindex [dict get $quarter 1 0 d] 3] + $clear + $pitch * $k}]
    }
    lassign $levels t1 t2 t3 t4

    # drains and gates onto tracks above and below; the drain lines run up
    # the centre, the gate lines down the sides
    set lines [dict create dn [expr {$centre - $line}] dp [expr {$centre + $line}] \
        gn [expr {$x0 - $side}] gp [expr {$x1 + $side}]]
    set tracks [dict create 1 {dn t1 dp t2 gn t3 gp t4} 0 {dn b2 dp b1 gn b4 gp b3}]
    foreach row {1 0} {
        foreach column {0 1} {
            set unit [dict get $quarter $row $column]
            set which [lindex $place [expr {1 - $row}] $column]
            set level [set [dict get $tracks $row d$which]]
            set x [lindex [centre [dict get $unit d]] 0]
            set y [barvia $x [dict get $unit d]]
            vertical m2 $x $y $level
            via2 $x $level
            horizontal m3 $x [dict get $lines d$which] $level
            via2 [dict get $lines d$which] $level
            set level [set [dict get $tracks $row g$which]]
            lassign [centre [dict get $unit g]] x y
            via1 $x $y
            vertical m2 $x $y $level
            via2 $x $level
            horizontal m3 $x [dict get $lines g$which] $level
        }
    }
    set top [expr {$t4 + 0.4}]
    set ports {}
    foreach port {dn dp} low [list $b2 $b1] {
        set x [dict get $lines $port]
        vertical m2 $x $low [expr {$top - 0.2}] 0.4
        dict set ports $port [list [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top]
    }
    foreach port {gn gp} {
        set x [dict get $lines $port]
        set ends [lmap row {0 1} {set [dict get $tracks $row $port]}]
        vertical m2 $x {*}$ends 0.4
        foreach level $ends {
            via2 $x $level
        }
        dict set ports $port [list [expr {$x - 0.2}] [expr {[lindex $ends 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ends 1] + 0.2}]]
    }

    # bodies: the body bars of each column joined, and one strip between the rows
    set middle [expr {($toprow + $bottomrow) / 2.0}]
    foreach column {0 1} {
        lassign [dict get $quarter 0 $column b] bx1 - bx2 by2
        set above [lindex [dict get $quarter 1 $column b] 1]
        if {$above > $by2 + 1e-6} {
            rect m1 $bx1 $by2 $bx2 $above
        }
    }
    set left [lindex [dict get $quarter 0 0 b] 0]
    set right [lindex [dict get $quarter 0 1 b] 2]
    rect m1 $left [expr {$middle - 0.3}] $right [expr {$middle + 0.3}]
    dict set ports b [list $left [lindex [dict get $quarter 0 0 b] 1] [lindex [dict get $quarter 0 0 b] 2] [lindex [dict get $quarter 1 0 b] 3]]

    # sources: a met2 plate over each column's source bars, the two joined on met3
    foreach column {0 1} {
        set upper [dict get $quarter 1 $column s]
        set lower [dict get $quarter 0 $column s]
        lassign $upper sx1 - sx2
        set plate [list $sx1 [expr {[lindex $lower 1] - 0.01}] $sx2 [expr {[lindex $upper 3] + 0.01}]]
        rect m2 {*}$plate
        for {set x [expr {$sx1 + 0.4}]} {$x < $sx2 - 0.3 + 1e-9} {set x [expr {$x + 0.8}]} {
            barvia [snapped $x] $upper
            barvia [snapped $x] $lower
        }
        set joint($column) [snapped [expr {$column == 0 ? $sx2 - 0.4 : $sx1 + 0.4}]]
        via2 $joint($column) [snapped $middle]
    }
    horizontal m3 $joint(0) $joint(1) [snapped $middle]
    dict set ports s $plate
    dict set ports bbox [list 0 0 [expr {$x1 + $side + 0.2}] $top]

    foreach {port layer index} {dn m2 1 dp m2 2 gn m2 3 gp m2 4 s m2 5 b m1 6} {
        pin $port $layer {*}[dict get $ports $port] $index
    }
    save $name
    set pins($name) $ports

    set lines {}
    foreach which {n p} {
        for {set i 1} {$i <= 2 * [dict get $size nf]} {incr i} {
            lappend lines [fetline M${which}_$i d$which g$which s b $model [dict get $size w] [dict get $size l]]
        }
    }
    writenetlist $name "haa::pair $device [join $args]" {dn dp gn gp s b} $lines
    return $ports
}

# metal of WIDTH along a vertical or a horizontal line, reaching past its
# ends by half the width
proc haa::vertical {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc haa::horizontal {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# A via1 on a 0.3 um m1 bar at X, returning its centre's y. The m1 pad keeps
# to the bar's height, because a pad standing proud of it beside a finger
# leaves a notch (met1.2).
proc haa::barvia {x bar} {
    lassign $bar - y1 - y2
    set y [snapped [expr {($y1 + $y2) / 2.0}]]
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    return $y
}
