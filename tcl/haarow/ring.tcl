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
    # The default space is the least that clears what any cell of this
    # package has on its bounding box. An ntap ring's well starts at its inner
    # edge and may face a pfet unit's well on another net (nwell.2a, 1.27 um).
    # A ptap ring's tap starts 0.125 um inside and may face an nfet unit's
    # body tap (diff/tap.3, 0.27 um).
    variable ringspace {ntap 1.27 ptap 0.145}
    # limits (um)
    variable ringlimits {space {0 50} width 5 side 2000}
}

# A closed tap ring wholly outside the box -around, every layer at least
# -space from it. -around is four numbers in Magic's current units, as box
# values prints them, each with an optional suffix um, i or l, or the name of
# a cell in memory, whose bounding box is used. With -name it is drawn as a cell of its own with its met1 labelled
# as port -label; without, it is painted into the edit cell. Returns, in um,
# the ring's outer and inner boxes, which take in the implant that Magic
# writes around a ptap, and its four met1 bands.
proc haa::ring {args} {
    set command haa::ring
    set o [ringoptions $command $args]
    set around [dict get $o around]
    dict set o around [ringsides $command $around [magicbox $command $around]]
    keepbox {
        set result [ringpaint $o "$command $args"]
    }
    return $result
}

# haa::ring with -around in um whatever Magic's units, for the primitives
# and layout scripts that compute their boxes.
proc haa::ringdraw {args} {
    set command haa::ringdraw
    set o [ringoptions $command $args]
    set around [dict get $o around]
    if {![string is list $around] || [llength $around] != 4} {
        error "$command: -around \"$around\" is not a box of four numbers x1 y1 x2 y2 in um"
    }
    foreach value $around {
        number $command -around $value
    }
    dict set o around [ringsides $command $around $around]
    return [ringpaint $o "$command $args"]
}

proc haa::ringoptions {command arguments} {
    variable ringtypes
    variable ringrule
    variable ringspace
    variable ringlimits
    set o [options $command {type "" around "" space "" width 0.48 label "" name ""} $arguments]
    foreach key {type around} {
        if {[dict get $o $key] eq ""} {
            error "$command: option \"-$key\" is required"
        }
    }
    set type [dict get $o type]
    if {![dict exists $ringtypes $type]} {
        error "$command: -type \"$type\" is not a tap ring type (known: [join [dict keys $ringtypes] {, }])"
    }

    if {[dict get $o space] eq ""} {
        dict set o space [dict get $ringspace $type]
    }
    set space [number $command -space [dict get $o space]]
    lassign [dict get $ringlimits space] least most
    if {$space < $least - 1e-9} {
        error "$command: -space $space is under $least; the range is $least to $most um"
    }
    if {$space > $most + 1e-9} {
        error "$command: -space $space is over $most; the range is $least to $most um"
    }

    set width [number $command -width [dict get $o width]]
    set least [trim [expr {[dict get $ringrule contact] + 2 * [dict get $ringrule tapover]}]]
    set most [dict get $ringlimits width]
    if {$width < $least - 1e-9} {
        error "$command: -width $width is under the legal minimum $least for a tap ring (licon.7); the range is $least to $most um"
    }
    if {$width > $most + 1e-9} {
        error "$command: -width $width is over $most; the range is $least to $most um"
    }
    if {abs([snapped $width] - $width) > 1e-9} {
        error "$command: -width $width must lie on the 5 nm grid"
    }
    return $o
}

proc haa::ringsides {command given b} {
    variable ringlimits
    lassign $b x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$command: -around \"$given\" is empty; x2 must exceed x1 and y2 must exceed y1"
    }
    set most [dict get $ringlimits side]
    set side [expr {max($x2 - $x1, $y2 - $y1)}]
    if {$side > $most + 1e-9} {
        error "$command: -around \"$given\" has a side of [trim $side] um, over $most; the range of a side is up to $most um"
    }
    return $b
}

# The box -around in um. Four numbers are converted by Magic as the box
# command reads them, each plain or with a suffix um, i or l. Under Magic's
# default units a plain number is read as an internal unit, because that is
# what box values prints there, although Magic itself would read it in its
# snap units. One word names a cell in memory.
proc haa::magicbox {command around} {
    variable grid
    set current [::magic::units]
    if {[string is list $around] && [llength $around] == 1 && $around in [cellname list allcells]} {
        set b [cellbox $around]
        lassign $b x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$command: -around \"$around\" names a cell with nothing drawn in it"
        }
        return $b
    }
    if {![string is list $around] || [llength $around] != 4} {
        error "$command: -around \"$around\" is not a box of four numbers in Magic's current units ([unitname $current]), or the name of a cell in memory"
    }

    # magic reads garbled text as 0 with no more than a warning, so the
    # numbers are checked here
    set parts {}
    foreach value $around {
        if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(um|i|l)?$} $value -> number suffix]} {
            error "$command: -around \"$value\" is not a number in Magic's current units ([unitname $current]) or one with a suffix um, i or l, in the box \"$around\""
        }
        if {$suffix eq "" && [lindex $current 0] eq "default"} {
            set suffix i
        }
        lappend parts $number $suffix
    }

    # the scale of each suffix, so that an edge between grid points is kept
    # and rounded away from the box when the ring is drawn
    set scales {}
    set b {}
    keepbox {
        foreach {number suffix} $parts axis {x y x y} {
            if {![dict exists $scales $suffix]} {
                dict set scales $suffix [magicscale $current $suffix]
            }
            lassign [dict get $scales $suffix] x0 xscale y0 yscale
            lappend b [expr {$axis eq "x" ? $x0 + $number * $xscale : $y0 + $number * $yscale}]
        }
    }
    return [lmap value $b {expr {$value * $grid}}]
}

# Run BODY in the caller, then give Magic back its units and box.
proc haa::keepbox {body} {
    set units [::magic::units]
    ::magic::units internal noprint
    set box [expr {[box exists] ? [box values] : ""}]
    try {
        uplevel 1 $body
    } finally {
        ::magic::units internal noprint
        if {$box eq ""} {
            box remove
        } else {
            box values {*}$box
        }
        ::magic::units {*}$units
    }
}

# Where Magic in UNITS puts 0 with SUFFIX and how many internal units one
# unit with SUFFIX is, along x and then along y, since grid units may differ.
proc haa::magicscale {units suffix} {
    ::magic::units {*}$units
    box values 0$suffix 0$suffix 1000$suffix 1000$suffix
    ::magic::units internal noprint
    lassign [box values] x0 y0 x1 y1
    return [list $x0 [expr {($x1 - $x0) / 1000.0}] $y0 [expr {($y1 - $y0) / 1000.0}]]
}

proc haa::unitname {units} {
    set word [lindex $units 0]
    if {$word eq "microns"} {
        return microns
    }
    if {$word eq "user"} {
        return "grid units"
    }
    keepbox {
        set plain [lindex [magicscale $units [expr {$word eq "default" ? "i" : ""}]] 1]
        set micron [lindex [magicscale $units um] 1]
    }
    set size [trim [expr {$plain / $micron}]]
    if {$word eq "lambda"} {
        return "lambda of $size um"
    }
    if {$word eq "default"} {
        return "internal units of $size um, as box values prints them"
    }
    return "internal units of $size um"
}

# The bounding box of CELL in um, read with the cell in the window for a
# moment.
proc haa::cellbox {cell} {
    variable grid
    set window [cellname list window]
    keepbox {
        load $cell -silent
        select top cell
        set b [box values]
        # the box that magic gives a cell with nothing in it
        if {$b eq {0 0 1 1}} {
            select area
            if {[llength [concat {*}[what -list]]] == 0} {
                set b {0 0 0 0}
            }
        }
        select clear
        load $window -silent
    }
    return [lmap value $b {expr {$value * $grid}}]
}

proc haa::ringpaint {o generator} {
    variable ringtypes
    variable ringrule
    variable grid
    set kind [dict get $ringtypes [dict get $o type]]
    lassign [dict get $o around] x1 y1 x2 y2
    set space [dict get $o space]
    set width [dict get $o width]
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
        writenetlist $name $generator [list $net] {}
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
