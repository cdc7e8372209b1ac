namespace eval haa {
    variable capacitors {
        cap_mim_m3_1 {cap mimcap contact mimcc bottom m3 top m4}
    }
    # mim rules (um): the bottom plate's margin around the cap (capm.3), the
    # contact strip's inset from the cap's ends and its width, the top metal
    # over the strip (via3.4), the space between units (capm.2a) and the
    # bottom plate's pad for its pin
    variable mimrule {plate 0.2 inset 0.2 strip 0.32 topover 0.005 space 1.2 pad 1.0}
    # a column of at most this many units of the kit's largest side
    variable mimunits 8
}

# A MiM capacitor of value -c as a column of equal square units on one bottom
# plate, their top plates joined by a metal strip down the middle. Draws
# cell NAME with ports top (m4) and bot (m3), writes its netlist and returns
# the port boxes and the geometry.
proc haa::mim {args} {
    variable capacitors
    variable pins
    set command haa::mim
    set o [options $command {type cap_mim_m3_1 c "" name mim} $args]
    if {[dict get $o c] eq ""} {
        error "$command: option \"-c\" is required"
    }
    set type [dict get $o type]
    set model [kitdevice $command $type capacitors]
    set farads [value $command -c [dict get $o c]]
    set name [dict get $o name]

    # the kit's size limits for one unit
    set limits [::sky130::${model}_defaults]
    set least [dict get $limits wmin]
    set most [dict get $limits wmax]
    set smallest [mimunit $model $least 1]
    if {$farads < $smallest * (1 - 1e-9)} {
        error "$command: -c [dict get $o c] is under the smallest accepted [suffixed $smallest]F for $type, one [trim $least] um square"
    }

    variable mimunits
    set largest [expr {$mimunits * [mimunit $model $most $mimunits]}]
    if {$farads > $largest * (1 + 1e-9)} {
        error "$command: -c [dict get $o c] is over the largest accepted [suffixed $largest]F for $type, $mimunits units of [trim $most] um square (a value without a suffix is in farads)"
    }

    # fewest units that reach the value, each solved on the grid
    set units [expr {max(1, int(ceil($farads / [mimunit $model $most 1] - 1e-9)))}]
    set side [mimside $model [expr {$farads / $units}] $least $most $units]

    fresh $name
    set ports [mimdraw [dict get $capacitors $type] $side $units]
    pin top m4 {*}[dict get $ports top] 1
    pin bot m3 {*}[dict get $ports bot] 2
    save $name
    set pins($name) $ports

    set lines {}
    for {set i 1} {$i <= $units} {incr i} {
        lappend lines [format "XC%d top bot %s w=%s l=%s" $i $model [trim $side] [trim $side]]
    }
    writenetlist $name "haa::mim $args" {top bot} $lines
    dict set ports side $side
    dict set ports units $units
    dict set ports farads [expr {$units * [mimunit $model $side $units]}]
    return $ports
}

# The capacitance of one square unit of SIDE um in a column of UNITS, in
# farads: the kit's model, whose width offset holds the fringe at the cap's
# edge, and the share of the top strip's coupling to the bottom plate that
# Magic extracts (its area and its two long edges, with the tech file's
# metal4 to metal3 values).
proc haa::mimunit {model side units} {
    variable mimrule
    dict with mimrule {}
    set device [kitvalue $model carea [list w $side l $side]]
    set length [expr {($units * $side + ($units - 1) * $space - 2 * $inset + 2 * $topover) / $units}]
    set width [expr {$strip + 2 * $topover}]
    set wiring [expr {([techcap overlap m4 m3] * $width * $length + [techcap sideoverlap m4 m3] * 2 * $length) * 1e-18}]
    return [expr {$device + $wiring}]
}

# The side on the grid whose unit comes nearest to FARADS.
proc haa::mimside {model farads least most units} {
    variable grid
    set low [internal $least]
    set high [internal $most]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[mimunit $model [expr {$middle * $grid}] $units] < $farads} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [expr {$farads - [mimunit $model [expr {$low * $grid}] $units]}]
    set above [expr {[mimunit $model [expr {$high * $grid}] $units] - $farads}]
    return [trim [expr {($below <= $above ? $low : $high) * $grid}]]
}

# Paint the units with the first cap's lower left at the origin. Returns the
# port boxes {top .. bot .. bbox ..}.
proc haa::mimdraw {kind side units} {
    variable mimrule
    dict with mimrule {}
    set pitch [expr {$side + $space}]
    set height [expr {$units * $side + ($units - 1) * $space}]

    # units, each with its contact strip in the middle
    set x1 [snapped [expr {($side - $strip) / 2.0}]]
    set x2 [expr {$x1 + $strip}]
    for {set i 0} {$i < $units} {incr i} {
        set y [expr {$i * $pitch}]
        rect [dict get $kind cap] 0 $y $side [expr {$y + $side}]
        rect [dict get $kind contact] $x1 [expr {$y + $inset}] $x2 [expr {$y + $side - $inset}]
    }

    # top strip over every contact; bottom plate with its pad on the left
    set top [list [expr {$x1 - $topover}] [expr {$inset - $topover}] [expr {$x2 + $topover}] [expr {$height - $inset + $topover}]]
    rect [dict get $kind top] {*}$top
    set left [expr {-$plate - $pad}]
    rect [dict get $kind bottom] $left -$plate [expr {$side + $plate}] [expr {$height + $plate}]
    set bot [list $left -$plate -$plate [expr {$height + $plate}]]
    return [dict create top $top bot $bot bbox [list $left -$plate [expr {$side + $plate}] [expr {$height + $plate}]]]
}
