# Device dicts of haa::cell take w, l and optionally nf and dummy.
proc haa::celldevice {command option value defaults} {
    if {[llength $value] % 2 != 0} {
        error "$command: $option \"$value\" is not a list of keys and values"
    }
    set result $defaults
    dict for {key v} $value {
        if {![dict exists $defaults $key]} {
            error "$command: $option has an unknown key \"$key\" (known: [join [dict keys $defaults] {, }])"
        }
        dict set result $key $v
    }
    foreach key {w l} {
        if {[dict get $result $key] eq ""} {
            error "$command: $option needs its $key"
        }
    }
    return $result
}

# The unit current cell: the source as four parallel quarters (each -src),
# a cascode (-casc) in a well tied to its source and a switch pair (-sw) in
# a well tied to the common node. Draws NAME_src, NAME_head and NAME.
proc haa::cell {args} {
    variable pins
    set command haa::cell
    set o [options $command {src "" casc "" sw "" name ucell} $args]
    set src [celldevice $command -src [dict get $o src] {w "" l "" nf 1 dummy 0}]
    set casc [celldevice $command -casc [dict get $o casc] {w "" l "" nf 2 dummy 1}]
    set sw [celldevice $command -sw [dict get $o sw] {w "" l "" nf 1 dummy 1}]
    set name [dict get $o name]
    foreach {option device} [list -src $src -casc $casc -sw $sw] {
        haa::checksize $command $option pfet_01v8 $device
    }

    set model sky130_fd_pr__pfet_01v8
    parts {
        unit pfet_01v8 {*}[unitargs $src] -name ${name}_src
        unit pfet_01v8 {*}[unitargs $casc] -name ${name}_casc
        unit pfet_01v8 {*}[unitargs $sw] -name ${name}_sw
    }
    head ${name}_head ${name}_casc ${name}_sw [dict get $casc nf]

    fresh $name

    # four quarters in a column, vdd on the left, drains and gates on the right
    set column [column ${name}_src 4 {0.45 1.15}]
    lassign [dict get $column rails] arail brail
    set bottom [dict get $column bottom]
    set top [dict get $column top]
    set gfirst [dict get $column gate]

    # head to the right of the rails, its bottom level with the first quarter
    set h $pins(${name}_head)
    set hx [expr {[lindex $brail 2] + 0.6 - [lindex [dict get $h bbox] 0]}]
    set hy [expr {$bottom - [lindex [dict get $h bbox] 1]}]
    set p [place ${name}_head $hx $hy]

    # rails, the drain rail reaching the head's node a bar
    lassign [centre [dict get $p a]] ax ay
    rect m2 [lindex $arail 0] [expr {$ay - 0.16}] [lindex $arail 2] $top
    rect m2 [lindex $brail 0] [lindex $gfirst 1] [lindex $brail 2] $top
    rect m2 [lindex $arail 0] [expr {$ay - 0.16}] [expr {$ax + 0.16}] [expr {$ay + 0.16}]
    via1 $ax $ay

    # ports
    pin vdd m1 {*}[dict get $column vdd] 1
    pin vbias m2 {*}$gfirst 2
    foreach {port layer index} {vcasc m2 3 d m1 4 db m1 5 outp m1 6 outn m1 7} {
        set b [dict get $p $port]
        rect $layer {*}$b
        pin $port $layer {*}$b $index
    }
    save $name

    set lines {}
    for {set i 1} {$i <= 4} {incr i} {
        for {set f 1} {$f <= [dict get $src nf]} {incr f} {
            lappend lines [fetline Ms${i}_$f a vbias vdd vdd $model [dict get $src w] [dict get $src l]]
        }
    }
    for {set f 1} {$f <= [dict get $casc nf]} {incr f} {
        lappend lines [fetline Mc$f c vcasc a a $model [dict get $casc w] [dict get $casc l]]
    }
    for {set f 1} {$f <= [dict get $sw nf]} {incr f} {
        lappend lines [fetline Mp$f outp d c c $model [dict get $sw w] [dict get $sw l]]
        lappend lines [fetline Mn$f outn db c c $model [dict get $sw w] [dict get $sw l]]
    }
    writenetlist $name "haa::cell $args" {vdd vbias vcasc d db outp outn} $lines
    variable cellsizes
    dict set cellsizes $name [dict create src $src casc $casc sw $sw]
    return $name
}

proc haa::unitargs {device} {
    return [list -w [dict get $device w] -l [dict get $device l] -nf [dict get $device nf] -dummy [dict get $device dummy]]
}

# The size {w l nf dummy} of a primitive's own options O, checked.
proc haa::optionsize {command device o} {
    foreach key {w l} {
        if {[dict get $o $key] eq ""} {
            error "$command: option \"-$key\" is required"
        }
    }
    set size [dict filter $o key w l nf dummy]
    checksize $command "" $device $size
    return $size
}

# Size checks of one transistor ahead of any drawing, so a bad call draws
# nothing: w and l from the kit's minimum to the largest and on the grid, nf
# and dummy whole numbers up to the largest, and a row within reach of its
# taps. OPTION names the device dict, as "-src", or is empty for the
# command's own -w, -l, -nf and -dummy.
proc haa::checksize {command option device values} {
    variable largest
    set model [kitdevice $command $device]
    set names {}
    foreach key {w l nf dummy} {
        dict set names $key [expr {$option eq "" ? "-$key" : "$option $key"}]
    }
    foreach key {w l} {
        set name [dict get $names $key]
        set value [number $command $name [dict get $values $key]]
        set least [kitminimum $model ${key}min]
        if {$value < $least - 1e-9} {
            error "$command: $name $value is under the kit's minimum $least for $device"
        }
        atmost $command $name $value [dict get $largest $key] um
        if {abs([snapped $value] - $value) > 1e-9} {
            error "$command: $name $value is off the 5 nm grid"
        }
    }
    count $command [dict get $names nf] [dict get $values nf]
    count $command [dict get $names dummy] [dict get $values dummy] 0
    foreach key {nf dummy} {
        atmost $command [dict get $names $key] [dict get $values $key] [dict get $largest $key]
    }
    rowcheck $command $option [dict get $values l] [dict get $values nf] [dict get $values dummy]
}

# Cascode with the switch pair stacked on top, each in its own well. The
# switch sources sit on the cascode drain bar (node c), so the head is as
# narrow as the pair and a row of heads matches the source array.
proc haa::head {name casc sw fingers} {
    variable pins
    variable rule
    fresh $name
    set c [place $casc 0 0]
    set cbox [dict get $c d]
    set s $pins($sw)

    # a switch long enough for a second tap strip has a body bar under its
    # source bar, which would cross the cascode's gate pin, so the pair
    # stands on that bar instead
    set lift [expr {[lindex [dict get $s s] 1] - [lindex [dict get $s b] 1]}]
    set sy [expr {[lindex $cbox 1] - [lindex [dict get $s s] 1] + $lift}]

    # the node c strap must clear the cascode's own tap strip, which is node a
    set clear [expr {[lindex [dict get $c b] 2] + 0.3}]
    set x1 [expr {max(0.0, $clear - [lindex [dict get $s b] 0])}]
    set swidth [expr {[lindex [dict get $s g] 2] - [lindex [dict get $s b] 0]}]
    set x2 [snapped [expr {$x1 + $swidth + 0.4}]]
    set p [place $sw $x1 $sy]
    set n [place $sw $x2 $sy]
    if {$lift > 1e-6} {
        foreach unit [list $p $n] {
            rect m1 [lindex [dict get $unit b] 0] {*}[lrange [dict get $unit s] 1 end]
        }
    }

    # one well for the pair, as tall as each unit's own
    lassign [dict get $s well] - wy1 - wy2
    rect nwell [lindex [dict get $p bbox] 0] [expr {$sy + $wy1}] [lindex [dict get $n bbox] 2] [expr {$sy + $wy2}]

    # node c strap, and the cascode's source tied to its well
    set strapx1 [expr {min([lindex $cbox 0], [lindex [dict get $p b] 0])}]
    set strapx2 [expr {max([lindex $cbox 2], [lindex [dict get $n s] 2], [lindex [dict get $n b] 2])}]
    rect m1 $strapx1 [lindex $cbox 1] $strapx2 [lindex $cbox 3]
    lassign [dict get $c b] bx1 by1 bx2 by2
    lassign [dict get $c s] sx1 sy1 sx2 sy2
    rect m1 $bx1 $sy1 $sx2 $sy2

    # outputs and drives on m1 at the top edge
    set ceiling [expr {max([lindex [dict get $p bbox] 3], [lindex [dict get $n bbox] 3]) + 0.6}]
    set ports {}
    foreach {unit out drive} [list $p outp d $n outn db] {
        lassign [dict get $unit d] ux1 uy1 ux2 uy2
        rect m1 $ux1 $uy1 $ux2 $ceiling
        dict set ports $out [list $ux1 [expr {$ceiling - 0.4}] $ux2 $ceiling]
        lassign [dict get $unit g] ux1 uy1 ux2 uy2
        rect m1 $ux1 $uy1 $ux2 $ceiling
        dict set ports $drive [list $ux1 [expr {$ceiling - 0.4}] $ux2 $ceiling]
    }

    # vcasc on m2 down the right of the cascode to the bottom edge
    set floor [expr {$sy1 - 0.6}]
    lassign [dict get $c g] gx1 gy1 gx2 gy2
    set vx [snapped [expr {($gx1 + $gx2) / 2.0}]]
    set vy [snapped [expr {($gy1 + $gy2) / 2.0}]]
    via1 $vx $vy
    rect m2 [expr {$vx - 0.16}] $floor [expr {$vx + 0.16}] [expr {$vy + 0.16}]
    dict set ports vcasc [list [expr {$vx - 0.16}] $floor [expr {$vx + 0.16}] [expr {$floor + 0.4}]]
    dict set ports a [list $bx1 $sy1 $sx2 $sy2]

    # The caller reaches node a through a via in the middle of its bar, and
    # the via's pad stands 0.01 um proud of the bar. A source finger or the
    # tap just beside the pad would leave a notch (met1.2), so the gap is
    # filled up to the via's centre.
    lassign [centre [dict get $ports a]] ax ay
    set finger [expr {[dict get $rule contact] + 2 * [dict get $rule m1over]}]
    set pitch [expr {($sx2 - $sx1 - $finger) / $fingers}]
    set strips [list [list $bx1 $bx2]]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x1 [expr {$sx1 + $k * $pitch}]
        lappend strips [list $x1 [expr {$x1 + $finger}]]
    }
    foreach strip $strips {
        lassign $strip x1 x2
        set right [expr {$x1 - ($ax + 0.16)}]
        set left [expr {($ax - 0.16) - $x2}]
        if {$right > 1e-6 && $right < [dict get $rule m1space]} {
            rect m1 $ax [expr {$ay - 0.16}] $x1 [expr {$ay + 0.16}]
        } elseif {$left > 1e-6 && $left < [dict get $rule m1space]} {
            rect m1 $x2 [expr {$ay - 0.16}] $ax [expr {$ay + 0.16}]
        }
    }
    set right [expr {max([lindex [dict get $n bbox] 2], $vx + 0.16)}]
    dict set ports bbox [list [expr {$bx1 - 0.3}] $floor $right $ceiling]
    foreach port {a vcasc d db outp outn} layer {m1 m2 m1 m1 m1 m1} {
        pin $port $layer {*}[dict get $ports $port]
    }
    save $name
    set pins($name) $ports
}

# COUNT copies of UNIT stacked from the origin up, with their wells and
# sources joined on the left and a vertical met2 rail for the drains and one
# for the gates to the right, RAILS giving each rail's offset from the units'
# right edge. Returns the rails, the first gate jumper, the vdd pin and the
# column's bottom and top.
proc haa::column {unit count rails} {
    variable pins
    set q $pins($unit)
    set pitch [expr {[lindex [dict get $q d] 3] - [lindex [dict get $q bbox] 1] + 0.4}]
    set right [lindex [dict get $q g] 2]
    set boxes {}
    foreach offset $rails {
        lappend boxes [list [expr {$right + $offset}] 0 [expr {$right + $offset + 0.32}] 0]
    }
    lassign $boxes arail brail
    for {set i 0} {$i < $count} {incr i} {
        set p [place $unit 0 [expr {$i * $pitch}]]
        lassign [dict get $p b] bx1 by1 bx2 by2
        lassign [dict get $p s] sx1 sy1 sx2 sy2
        rect m1 $bx1 $sy1 $sx2 $sy2
        if {$i < $count - 1} {
            rect m1 $bx1 $by2 $bx2 [expr {$by2 + 0.4}]
        }
        lassign [dict get $p d] dx1 dy1 dx2 dy2
        rect m1 $dx1 [expr {$dy2 - 0.32}] [lindex $arail 2] $dy2
        via1 {*}[centre [list [lindex $arail 0] [expr {$dy2 - 0.32}] [lindex $arail 2] $dy2]]
        lassign [dict get $p g] gx1 gy1 gx2 gy2
        rect m1 $gx1 $gy1 [lindex $brail 2] $gy2
        via1 {*}[centre [list [lindex $brail 0] $gy1 [lindex $brail 2] $gy2]]
        if {$i == 0} {
            set result [dict create vdd [list $bx1 $sy1 $bx2 $sy2] bottom $sy1 \
                gate [list [lindex $brail 0] $gy1 [lindex $brail 2] $gy2] \
                drain [list [lindex $arail 0] [expr {$dy2 - 0.32}] [lindex $arail 2] $dy2]]
        }
        set top $by2
    }
    dict set result top $top
    dict set result pitch $pitch
    dict set result rails $boxes
    return $result
}
