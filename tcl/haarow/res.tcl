namespace eval haa {
    variable resistors {
        res_xhigh_po {body xpres end xpc width 1.41}
    }
    # resistor rules (um): the end contact's length beyond the body (the xpc
    # extend rule), the length that Magic adds to the drawn body when it
    # extracts, the mcon's inset from the sides and ends of the end contact,
    # the m1 overlap of the mcon and the guard ring's space to the resistor
    # the body's least length is the least width of P+poly.1a, which Magic's
    # rule applies along the body too
    variable resrule {endlength 2.16 extracted 0.16 side 0.08 end 0.085 m1side 0.03 m1end 0.06 ringspace 0.48 body 0.35}
    # the longest straight body drawn, in um
    variable reslength 200
}

# A straight poly resistor of value -r and width -w (one of the kit's widths)
# inside a ptap guard ring. Draws cell NAME with ports a and b at its ends and
# vss on the ring, writes its netlist and returns the port boxes and the
# geometry.
proc haa::res {args} {
    variable resistors
    variable resrule
    variable pins
    set command haa::res
    set o [options $command {type res_xhigh_po r "" w "" name res} $args]
    if {[dict get $o r] eq ""} {
        error "$command: option \"-r\" is required"
    }
    set type [dict get $o type]
    set model [kitdevice $command $type resistors]
    set ohms [value $command -r [dict get $o r]]
    set kind [dict get $resistors $type]

    # the kit models this resistor at a few widths, each a device of its own
    set widths [kitwidths $model]
    set w [dict get $o w]
    if {$w eq ""} {
        set w [dict get $kind width]
    }
    number $command -w $w
    set variant ""
    dict for {device width} $widths {
        if {abs($width - $w) < 1e-6} {
            set variant $device
        }
    }
    if {$variant eq ""} {
        error "$command: -w $w is not a width that the kit models for $type (known: [join [lsort -real [dict values $widths]] {, }])"
    }
    set lmin [expr {max([kitminimum $variant lmin], [dict get $resrule body] + [dict get $resrule extracted])}]
    set least [resistance $model $w $lmin]
    if {$ohms < $least * (1 - 1e-9)} {
        error "$command: -r [dict get $o r] is under the smallest accepted [suffixed $least] ohm for $type at w $w (l [trim $lmin] um)"
    }

    variable reslength
    set most [resistance $model $w $reslength]
    if {$ohms > $most * (1 + 1e-9)} {
        error "$command: -r [dict get $o r] is over the largest accepted [suffixed $most] ohm for $type at w $w (l $reslength um; a value without a suffix is in ohms)"
    }

    # the body is linear in l, so two points give the length on the grid
    set slope [expr {[resistance $model $w [expr {$lmin + 1}]] - $least}]
    set l [snapped [expr {$lmin + ($ohms - $least) / $slope}]]
    set name [dict get $o name]

    fresh $name
    set ports [resdraw $kind $w $l]
    pin a m1 {*}[dict get $ports a] 1
    pin b m1 {*}[dict get $ports b] 2
    pin vss m1 {*}[dict get $ports vss] 3
    save $name
    set pins($name) $ports

    writenetlist $name "haa::res $args" {a b vss} [list [format "XR1 a b vss %s l=%s" $variant [trim $l]]]
    dict set ports w $w
    dict set ports l $l
    dict set ports device $variant
    dict set ports ohms [resistance $model $w $l]
    return $ports
}

# The kit's fixed-width devices of MODEL as a dict of device and width.
proc haa::kitwidths {model} {
    set widths {}
    foreach defaults [lsort [info procs ::sky130::${model}_*_defaults]] {
        set device [namespace tail [string range $defaults 0 end-9]]
        dict set widths $device [trim [dict get [$defaults] w]]
    }
    return $widths
}

# The resistance of the kit's model at no bias, in ohms: a head at each end
# and the body between them.
proc haa::resistance {model w l} {
    set size [list w $w l $l]
    return [expr {2 * [kitvalue $model rhead $size] + [kitvalue $model rbody $size]}]
}

# Paint the resistor with its body's lower left at the origin. Returns the
# port boxes {a .. b .. vss .. bbox ..}.
proc haa::resdraw {kind w l} {
    variable resrule
    dict with resrule {}
    set body [expr {$l - $extracted}]
    rect [dict get $kind body] 0 0 $w $body

    # end contacts, each with its mcon and m1
    set ends {}
    foreach {y1 y2} [list -$endlength 0 $body [expr {$body + $endlength}]] {
        rect [dict get $kind end] 0 $y1 $w $y2
        rect m1c $side [expr {$y1 + $end}] [expr {$w - $side}] [expr {$y2 - $end}]
        set metal [list [expr {$side - $m1side}] [expr {$y1 + $end - $m1end}] [expr {$w - $side + $m1side}] [expr {$y2 - $end + $m1end}]]
        rect m1 {*}$metal
        lappend ends $metal
    }

    set ring [ringdraw -type ptap -around [list 0 -$endlength $w [expr {$body + $endlength}]] -space $ringspace]
    return [dict create a [lindex $ends 0] b [lindex $ends 1] vss [lindex [dict get $ring m1] 0] bbox [dict get $ring outer]]
}
