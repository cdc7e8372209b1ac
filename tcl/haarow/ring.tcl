namespace eval haa {
    variable ringtypes {
        ntap {tap nsd contact nsc well nwell net vdd}
        ptap {tap psd contact psc well {} net vss}
    }
    # ring rules (um): the tap's enclosure of its contact (licon.7) on both
    # sides sets the least tap width; the implant that Magic grows around the
    # tap, the well's overlap of the tap (diff/tap.10) and the well's least
    # width (nwell.1) set the margin on either side of the tap
    variable ringrule {contact 0.17 tapover 0.12 implantover 0.125 wellover 0.18 wellwidth 0.84}
}

# A closed tap ring wholly outside the box -around, every layer at least
# -space from it. With -name it is drawn as a cell of its own with its met1
# labelled as port -label; without, it is painted into the edit cell.
# Returns the ring's outer and inner boxes, which take in the implant that
# Magic writes around a ptap, and its four met1 bands.
proc haa::ring {args} {
    variable ringtypes
    variable ringrule
    variable grid
    set command haa::ring
    set o [options $command {type "" around "" space 0 width 0.48 label "" name ""} $args]

    foreach key {type around} {
        if {[dict get $o $key] eq ""} {
            error "$command: option \"-$key\" is required"
        }
    }
    set type [dict get $o type]
    if {![dict exists $ringtypes $type]} {
        error "$command: -type \"$type\" is not a tap ring type (known: [join [dict keys $ringtypes] {, }])"
    }
    set kind [dict get $ringtypes $type]
    set around [dict get $o around]
    if {![string is list $around] || [llength $around] != 4} {
        error "$command: -around \"$around\" is not a box of four numbers x1 y1 x2 y2"
    }
    foreach value $around {
        number $command -around $value
    }
    lassign $around x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$command: -around \"$around\" is empty; x2 must exceed x1 and y2 must exceed y1"
    }
    set space [number $command -space [dict get $o space]]
    if {$space < 0} {
        error "$command: -space $space is negative"
    }
    set width [number $command -width [dict get $o width]]
    set least [expr {[dict get $ringrule contact] + 2 * [dict get $ringrule tapover]}]
    if {$width < $least - 1e-9} {
        error "$command: -width $width is under the legal minimum $least for a tap ring (licon.7)"
    }
    if {abs([snapped $width] - $width) > 1e-9} {
        error "$command: -width $width must lie on the 5 nm grid"
    }
    set net [dict get $o label]
    if {$net eq ""} {
        set net [dict get $kind net]
    }
    set name [dict get $o name]

    # sizes in internal units; the inner edge is rounded away from the box
    set inner [list \
        [expr {int(floor(($x1 - $space) / $grid + 1e-6))}] \
        [expr {int(floor(($y1 - $space) / $grid + 1e-6))}] \
        [expr {int(ceil(($x2 + $space) / $grid - 1e-6))}] \
        [expr {int(ceil(($y2 + $space) / $grid - 1e-6))}]]
    set tap [internal $width]
    set grow [internal [dict get $ringrule implantover]]
    if {[dict get $kind well] ne ""} {
        set grow [expr {max($grow, [internal [dict get $ringrule wellover]], ([internal [dict get $ringrule wellwidth]] - $tap + 1) / 2)}]
    }
    set contact [internal [dict get $ringrule contact]]
    set inset [expr {$grow + ($tap - $contact) / 2}]

    if {$name ne ""} {
        fresh $name
    }
    if {[dict get $kind well] ne ""} {
        annulus [dict get $kind well] $inner 0 [expr {$tap + 2 * $grow}]
    }
    annulus [dict get $kind tap] $inner $grow $tap
    annulus li $inner $grow $tap
    annulus [dict get $kind contact] $inner $inset $contact
    annulus m1c $inner $inset $contact
    set bands [annulus m1 $inner $grow $tap]

    set outer [lmap value [grownbox $inner [expr {$tap + 2 * $grow}]] {units $value}]
    set result [dict create outer $outer inner [lmap value $inner {units $value}] m1 $bands]
    if {$name ne ""} {
        pin $net m1 {*}[lindex $bands 0] 1
        save $name
        writenetlist $name "haa::ring $args" [list $net] {}
    }
    return $result
}

# Paint LAYER as a closed band THICK wide whose inner edge lies OFFSET outside
# the box INNER, all in internal units. Returns the band's bottom, top, left
# and right rectangles in um.
proc haa::annulus {layer inner offset thick} {
    lassign [grownbox $inner $offset] ax1 ay1 ax2 ay2
    lassign [grownbox $inner [expr {$offset + $thick}]] bx1 by1 bx2 by2
    set rectangles [list \
        [list $bx1 $by1 $bx2 $ay1] \
        [list $bx1 $ay2 $bx2 $by2] \
        [list $bx1 $by1 $ax1 $by2] \
        [list $ax2 $by1 $bx2 $by2]]
    set result {}
    foreach r $rectangles {
        box values {*}[lmap value $r {string cat $value i}]
        paint $layer
        lappend result [lmap value $r {units $value}]
    }
    return $result
}

proc haa::grownbox {b amount} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# internal units back to um, divided rather than multiplied so that the
# result prints as the short decimal
proc haa::units {value} {
    variable grid
    return [expr {$value / double(round(1.0 / $grid))}]
}
