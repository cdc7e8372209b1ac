namespace eval haa {
    # Bus metals with the kit's track rules (width, spacing, spacing beside
    # tracks wider than 3 um, area) and the via that joins a shield to the
    # strap on the metal below, with its pad on the bus metal and on the strap.
    variable metals {
        m2 {width 0.14 space 0.14 widespace 0.28 area 0.0676 rules {met2.1 met2.2 met2.3b}
            below m1 via via1 pad 0.32 low 0.32}
        m3 {width 0.3 space 0.3 widespace 0.4 area 0.24 rules {met3.1 met3.2 met3.3d}
            below m2 via via2 pad 0.5 low 0.45}
        m4 {width 0.3 space 0.3 widespace 0.4 area 0.24 rules {met4.1 met4.2 met4.5b}
            below m3 via via3 pad 0.4 low 0.4}
    }
    # bounds of a bus, the widths, spaces and lengths in um
    variable buslimits {nets 16 width 5 space 5 length 2000}
    variable netname {^[A-Za-z][A-Za-z0-9_\[\]]*$}
}

# A bus of parallel tracks between two shield tracks, the shields joined at
# the start by a strap on the metal below. Paints into the edit cell, or with
# -name draws cell NAME with its ports and writes its netlist. Returns a dict
# of the tracks ({net box} from the first to the last), the metal, the strap
# metal and box, the pitch and the box of all that was drawn.
proc haa::route {args} {
    variable pins
    set command haa::route
    # 0.3 um at 0.3 um is legal on every bus metal, so a bus keeps its pitch
    # when it changes metal. The default length is that of route_pair, the
    # cell that signoff checks, so the bare command draws the checked bus.
    set o [options $command {bus "" shield "" from {0 0} length 20 dir h layer m3 width 0.3 space 0.3 name ""} $args]
    set o [busoptions $command $o]
    dict with o {}
    if {$name ne ""} {
        fresh $name
    }

    # tracks, across the bus from the first shield
    set nets [list $shield {*}$bus $shield]
    set count [llength $nets]
    set pitch [expr {$width + $space}]
    if {$dir eq "h"} {
        lassign $from a0 c0
    } else {
        lassign $from c0 a0
    }
    set a1 [expr {$a0 + $length}]
    set geometry [dict create dir $dir width $width pitch $pitch count $count a0 $a0 a1 $a1 c0 $c0]
    set tracks [bustracks $nets $layer $geometry]
    lassign [shieldstrap $metal $geometry] below strap bbox
    set result [dict create tracks $tracks layer $layer below $below strap $strap pitch [trim $pitch] bbox $bbox]
    if {$name eq ""} {
        return $result
    }

    # ports at the far end, the shield on its first track
    set ports [list {*}$bus $shield]
    set tip [expr {min($width, $length)}]
    set boxes [dict create]
    foreach track [lrange $tracks 0 end-1] {
        lassign $track net box
        set c1 [lindex $box [expr {$dir eq "h" ? 1 : 0}]]
        set b [oriented $dir [expr {$a1 - $tip}] $c1 $a1 [expr {$c1 + $width}]]
        pin $net $layer {*}$b [expr {[lsearch -exact $ports $net] + 1}]
        dict set boxes $net $b
    }
    save $name
    dict set boxes bbox $bbox
    set pins($name) $boxes

    writenetlist $name "haa::route $args" $ports {}
    return $result
}

# The options of haa::route, checked, with the rules of the bus metal added
# as metal.
proc haa::busoptions {command o} {
    variable metals
    set bus [dict get $o bus]
    set shield [dict get $o shield]
    busnets $command $bus $shield
    set from [dict get $o from]
    if {![string is list $from] || [llength $from] != 2 || ![string is double -strict [lindex $from 0]] || ![string is double -strict [lindex $from 1]]} {
        error "$command: -from \"$from\" is not two numbers"
    }
    set length [number $command -length [dict get $o length]]
    set dir [dict get $o dir]
    if {$dir ni {h v}} {
        error "$command: -dir \"$dir\" is not h or v"
    }
    set layer [dict get $o layer]
    if {![dict exists $metals $layer]} {
        error "$command: -layer \"$layer\" is not a metal that haa::route draws (known: [join [dict keys $metals] {, }])"
    }
    set metal [dict get $metals $layer]
    set width [number $command -width [dict get $o width]]
    set space [number $command -space [dict get $o space]]
    buswidths $command $layer $metal $width $space
    foreach {option value} [list -from [lindex $from 0] -from [lindex $from 1] -length $length -width $width -space $space] {
        if {abs([snapped $value] - $value) > 1e-9} {
            error "$command: $option $value must lie on the 5 nm grid"
        }
    }
    buslength $command $layer $metal $width $length
    return [dict create bus $bus shield $shield from $from length $length dir $dir layer $layer metal $metal \
        width $width space $space name [dict get $o name]]
}

# Stop unless BUS names distinct nets, no more than a bus holds, and SHIELD
# names one other net.
proc haa::busnets {command bus shield} {
    variable buslimits
    variable netname
    set most [dict get $buslimits nets]
    if {![string is list $bus]} {
        error "$command: -bus \"$bus\" is not a list of nets"
    }
    if {[llength $bus] == 0} {
        error "$command: -bus names no net and must name 1 to $most"
    }
    if {[llength $bus] > $most} {
        error "$command: -bus names [llength $bus] nets and must name 1 to $most"
    }
    foreach net $bus {
        if {![regexp $netname $net]} {
            error "$command: -bus net \"$net\" is not a net name (a letter, then letters, digits, _ or \[\])"
        }
    }
    if {[llength [lsort -unique $bus]] != [llength $bus]} {
        error "$command: -bus \"$bus\" names a net twice"
    }
    if {$shield eq ""} {
        error "$command: option \"-shield\" is required"
    }
    if {![string is list $shield] || [llength $shield] != 1 || ![regexp $netname $shield]} {
        error "$command: -shield \"$shield\" is not one net"
    }
    if {$shield in $bus} {
        error "$command: shield \"$shield\" is also a bus net"
    }
}

# Stop unless the track width and spacing meet the rules of METAL and lie
# within the bounds of a bus.
proc haa::buswidths {command layer metal width space} {
    variable buslimits
    lassign [dict get $metal rules] widthrule spacerule widerule
    foreach {key value rule} [list width $width $widthrule space $space $spacerule] {
        set least [dict get $metal $key]
        set most [dict get $buslimits $key]
        set range "must lie from $least to $most um"
        if {$value < $least - 1e-9} {
            error "$command: -$key $value is under the $layer minimum [dict get {width width space spacing} $key] $least ($rule) and $range"
        }
        if {$value > $most + 1e-9} {
            error "$command: -$key $value is over the [dict get {width "widest track" space "widest spacing"} $key] and $range"
        }
    }
    if {$width > 3.0 && $space < [dict get $metal widespace] - 1e-9} {
        error "$command: -space $space is under the $layer spacing [dict get $metal widespace] beside tracks wider than 3 um ($widerule)"
    }
}

# Stop unless the bus is long enough for the shield via and the area rule
# of METAL, and no longer than the longest bus.
proc haa::buslength {command layer metal width length} {
    variable buslimits
    set pad [dict get $metal pad]
    set least [trim [expr {max($pad, [upward [expr {[dict get $metal area] / $width}]])}]]
    set most [dict get $buslimits length]
    if {$length <= 0} {
        error "$command: -length $length must be positive and lie from $least to $most um"
    }
    if {$length < $least - 1e-9} {
        error "$command: -length $length is under $least, the least that holds the shield via and meets the $layer area rule, and must lie from $least to $most um"
    }
    if {$length > $most + 1e-9} {
        error "$command: -length $length is over the longest bus and must lie from $least to $most um"
    }
}

# One track for each of NETS on LAYER. Returns them as {net box}.
proc haa::bustracks {nets layer geometry} {
    dict with geometry {}
    set tracks {}
    for {set i 0} {$i < $count} {incr i} {
        set c1 [expr {$c0 + $i * $pitch}]
        set box [oriented $dir $a0 $c1 $a1 [expr {$c1 + $width}]]
        rect $layer {*}$box
        lappend tracks [list [lindex $nets $i] $box]
    }
    return $tracks
}

# The shields' vias and the strap under the bus at its start that joins
# them. Returns the strap's metal, the strap and the box of the whole bus.
proc haa::shieldstrap {metal geometry} {
    dict with geometry {}
    set pad [dict get $metal pad]
    set low [dict get $metal low]

    # Each shield via sits flush with the shield's inner edge, so a pad wider
    # than the track grows outwards and leaves the spacing to the bus alone.
    set along [expr {$a0 + [upward [expr {max($pad, $low) / 2.0}]]}]
    set reach [upward [expr {max($width, $pad) / 2.0}]]
    set first [expr {$c0 + $width - $reach}]
    set last [expr {$c0 + ($count - 1) * $pitch + $reach}]
    [dict get $metal via] {*}[oriented $dir $along $first]
    [dict get $metal via] {*}[oriented $dir $along $last]

    set below [dict get $metal below]
    set half [expr {$low / 2.0}]
    set strap [oriented $dir [expr {$along - $half}] [expr {$first - $half}] [expr {$along + $half}] [expr {$last + $half}]]
    rect $below {*}$strap

    set outer [expr {max($pad, $low) / 2.0}]
    set bbox [oriented $dir $a0 [expr {min($c0, $first - $outer)}] \
        $a1 [expr {max($c0 + ($count - 1) * $pitch + $width, $last + $outer)}]]
    return [list $below $strap $bbox]
}

# Coordinates along and across a bus as x and y for direction DIR, each
# rounded to the grid.
proc haa::oriented {dir along across args} {
    set values [list $along $across {*}$args]
    if {$dir eq "v"} {
        set values [lmap {a c} $values {list $c $a}]
        set values [concat {*}$values]
    }
    return [lmap v $values {trim [snapped $v]}]
}

proc haa::upward {um} {
    variable grid
    return [expr {ceil($um / $grid - 1e-6) * $grid}]
}
