namespace eval haa {
    # channel tracks: m2 verticals beside each site column, m3 horizontals
    variable vpitch 0.6
    variable hpitch 0.8
    # largest array that haa::array draws: cells and dummy rings
    variable largestarray {n 64 dummies 3}
}

# Sites of an array of N cells with DUMMIES rings of dummy quarters, as a list
# of {kind cell quarter row column}, rows counted from the bottom and columns
# from the left, ring included. Kind is cell, replica or dummy; cells are
# numbered in switching order.
proc haa::placement {command place n dummies {pitchx 1.0} {pitchy 1.0}} {
    set side [side $command $n]
    count $command -dummies $dummies 1
    set last [expr {2 * $dummies + 2 * $side - 1}]
    set sites {}
    switch -- $place {
        quadquad {
            foreach position [sequence $side $dummies $pitchx $pitchy] cell [lseq $n] {
                lassign $position row column
                foreach quarter {1 2 3 4} r [list $row $row [expr {$last - $row}] [expr {$last - $row}]] \
                    c [list $column [expr {$last - $column}] $column [expr {$last - $column}]] {
                    lappend sites [list cell $cell $quarter $r $c]
                }
            }
        }
        linear {
            for {set cell 1} {$cell <= $n} {incr cell} {
                set block [expr {$cell - 1}]
                set row [expr {$dummies + 2 * ($block / $side)}]
                set column [expr {$dummies + 2 * ($block % $side)}]
                foreach quarter {1 2 3 4} dr {0 0 1 1} dc {0 1 0 1} {
                    lappend sites [list cell $cell $quarter [expr {$row + $dr}] [expr {$column + $dc}]]
                }
            }
        }
        default {
            error "$command: -place \"$place\" is not quadquad or linear"
        }
    }

    # replica quarters on four point-symmetric sites of the innermost ring
    set inner [expr {$dummies - 1}]
    set middle [expr {$dummies + $side - 1}]
    set replicas [list \
        [list $inner $middle] [list [expr {$last - $inner}] [expr {$last - $middle}]] \
        [list [expr {$middle + 1}] $inner] [list [expr {$last - $middle - 1}] [expr {$last - $inner}]]]
    set quarter 0
    foreach site $replicas {
        lappend sites [list replica - [incr quarter] {*}$site]
    }

    set taken {}
    foreach site $sites {
        dict set taken [lrange $site 3 4] 1
    }
    for {set row 0} {$row <= $last} {incr row} {
        for {set column 0} {$column <= $last} {incr column} {
            if {![dict exists $taken [list $row $column]]} {
                lappend sites [list dummy - - $row $column]
            }
        }
    }
    return $sites
}

proc haa::side {command n} {
    if {![string is integer -strict $n] || $n < 4 || round(sqrt($n)) ** 2 != $n} {
        error "$command: -n $n is not a square number of cells of at least 4"
    }
    return [expr {round(sqrt($n))}]
}

proc haa::lseq {n} {
    set result {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend result $i
    }
    return $result
}

# Switching order of the sites of the lower left quadrant. Each step takes the
# site that keeps the running sum of squared distances from the array centre,
# in um with the site pitches given, closest to its mean, so that a
# bowl-shaped gradient adds little to the partial sums. Ties go to the lower
# row, then the lower column.
proc haa::sequence {side dummies {pitchx 1.0} {pitchy 1.0}} {
    set last [expr {2 * $dummies + 2 * $side - 1}]
    set left {}
    set total 0.0
    for {set row $dummies} {$row < $dummies + $side} {incr row} {
        for {set column $dummies} {$column < $dummies + $side} {incr column} {
            set distance [expr {($pitchy * (2 * $row - $last)) ** 2 + ($pitchx * (2 * $column - $last)) ** 2}]
            lappend left [list $row $column $distance]
            set total [expr {$total + $distance}]
        }
    }
    set count [llength $left]
    set sum 0.0
    set order {}
    while {[llength $left] > 0} {
        set best ""
        set index 0
        foreach site $left {
            set error [expr {abs($sum + $count * [lindex $site 2] - $total)}]
            if {$best eq "" || $error < $best - 1e-9 * $total} {
                set best $error
                set chosen $index
            }
            incr index
        }
        set site [lindex $left $chosen]
        set left [lreplace $left $chosen $chosen]
        set sum [expr {$sum + $count * [lindex $site 2] - $total}]
        lappend order [lrange $site 0 1]
    }
    return $order
}

proc haa::padbox {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Pads of one net on a line, closer than the layer's spacing, leave a notch
# between their overhangs, so the gap is filled.
proc haa::closegaps {layer pads space} {
    foreach a $pads {
        lassign $a - ay1 ax2 ay2
        foreach b $pads {
            lassign $b bx1 by1 - by2
            set gap [expr {$bx1 - $ax2}]
            if {$gap > 1e-6 && $gap < $space - 1e-6} {
                rect $layer $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
            }
        }
    }
}

proc haa::writeplacement {name generator sites n pitch} {
    set path [file join [folder netdir] $name.placement]
    set out [openview $name placement]
    puts $out "# $name placement, written by $generator"
    puts $out "# sequence: cells in the order that rising codes switch them to outp"
    puts $out "sequence [lseq $n]"
    puts $out "# site pitch in um, columns then rows"
    puts $out "pitch [join [lmap value $pitch {format %.3f $value}]]"
    puts $out "# kind cell quarter row column, rows from the bottom and columns from the left, ring included"
    foreach site $sites {
        puts $out [join $site]
    }
    close $out
    return $path
}

# The quarter grid of a current-cell array with its dummy ring and replica
# sites, and a row of the cells' heads above it. Draws cell NAME from the
# parts of CELL that haa::cell drew, writes NAME.placement, and returns the
# boxes that the caller connects to the bias, the rings and the outputs.
proc haa::array {args} {
    variable pins
    variable vpitch
    variable hpitch
    set command haa::array
    set o [arrayoptions $command $args]
    dict with o {}

    # site pitch from the quarter and a channel of tracks on its right
    set q $pins(${cell}_src)
    lassign [dict get $q bbox] ux1 uy1 ux2 uy2
    set slots [expr {$side + 2}]
    set channel [expr {$ux2 + 0.3 + 0.16}]
    set pitchx [snapped [expr {$ux2 - [lindex [dict get $q b] 0] + 0.92 + ($slots - 1) * $vpitch}]]
    set pitchy [snapped [expr {$uy2 - $uy1 + 0.4}]]
    set sites [placement $command $place $n $dummies $pitchx $pitchy]
    set count [expr {2 * $dummies + 2 * $side}]
    set width [expr {$count * $pitchx}]
    set height [expr {$count * $pitchy}]
    set grid [dict create cell $cell pitchx $pitchx pitchy $pitchy ux1 $ux1 uy1 $uy1 ux2 $ux2 uy2 $uy2 \
        left [lindex [dict get $q b] 0] channel $channel count $count width $width height $height \
        slot [channelslots $sites $slots $count]]

    # The signoff of an array grows faster than its size once the head row
    # passes 1 mm (over 3 minutes for one of 4 mm), so longer rows are refused.
    lassign [dict get $pins(${cell}_head) bbox] hx1 - hx2 -
    set headrow [expr {$n * ($hx2 - $hx1 + 1.3) - 1.3}]
    if {$headrow > 1000.0} {
        error "$command: the row of $n heads of $cell is [format %.1f $headrow] um long, over the largest 1000 um"
    }

    fresh $name
    set reach [gridsites $grid $sites]
    set rails [gridrails $grid]

    # below the grid: the vbias and replica drain lines
    set below [expr {-4.0}]
    set arline [expr {$below - $hpitch}]
    set lines [dict create vbias $below ar $arline]
    set spans [channelspans $grid $reach $lines]
    set result [bottomlines $spans $lines]

    # heads over the grid, node a and vcasc up to them
    set first [expr {$height + 1.5}]
    set vcascy [snapped [expr {$first + $n * $hpitch + 0.2}]]
    set row [headrow $grid $n $vcascy]
    set heads [dict get $row heads]
    nodelines $heads $spans $first
    set vcasc [vcascline $grid $heads $vcascy [expr {$arline - $hpitch}]]

    # result
    dict set result vcasc $vcasc
    dict set result rails $rails
    dict set result grid [list 0 0 [expr {$width - $pitchx + $ux2 - $ux1}] $height]
    dict set result heads [dict get $row box]
    set number 0
    foreach head $heads {
        incr number
        foreach port {outp outn d db} {
            dict set result $port$number [dict get $head $port]
        }
    }
    dict set result pitch [list $pitchx $pitchy]

    arraypins $result $n
    save $name
    writeplacement $name "$command [join $args]" $sites $n [list $pitchx $pitchy]
    writenetlist $name "$command [join $args]" [arrayports $n] [arraylines $cell $sites]
    return $result
}

# The options of haa::array, checked, with the side of the grid added.
proc haa::arrayoptions {command arguments} {
    variable pins
    variable largestarray
    set o [options $command {cell "" n 16 place quadquad dummies 1 name array} $arguments]
    set cell [dict get $o cell]
    if {$cell eq ""} {
        error "$command: option \"-cell\" is required"
    }
    foreach part {src head} {
        if {![info exists pins(${cell}_$part)]} {
            error "$command: cell \"$cell\" has no drawn ${cell}_$part (draw it with haa::cell first)"
        }
    }
    set n [dict get $o n]
    dict set o side [side $command $n]
    if {$n > [dict get $largestarray n]} {
        error "$command: -n $n is over the largest [dict get $largestarray n]"
    }
    set dummies [count $command -dummies [dict get $o dummies] 1]
    if {$dummies > [dict get $largestarray dummies]} {
        error "$command: -dummies $dummies is over the largest [dict get $largestarray dummies]"
    }
    dict set o dummies $dummies
    return $o
}

# The slot of each net in the channel of each column, keyed by "column,net":
# vbias first, the cells' node a in order, the replica's ar last, and vcasc
# in slot 1 of the last column.
proc haa::channelslots {sites slots count} {
    set nets [dict create]
    foreach site $sites {
        lassign $site kind number quarter row column
        switch $kind {
            cell { dict lappend nets $column a$number vbias }
            replica { dict lappend nets $column ar vbias }
        }
    }
    set slot [dict create]
    dict for {column list} $nets {
        set list [lsort -unique $list]
        set cells [lsort -dictionary [lsearch -all -inline $list a*]]
        set index 1
        foreach net $cells {
            dict set slot $column,$net $index
            incr index
        }
        dict set slot $column,vbias 0
        dict set slot $column,ar [expr {$slots - 1}]
    }
    dict set slot [expr {$count - 1}],vcasc 1
    return $slot
}

# The quarters on their sites, their drains and gates on m1 to the channel,
# and the dummies tied to vdd. Returns the lowest and highest via on each
# channel track, keyed by "column,net".
proc haa::gridsites {grid sites} {
    variable vpitch
    dict with grid {}
    set reach [dict create]
    foreach site $sites {
        lassign $site kind number quarter row column
        set x [expr {$column * $pitchx - $ux1}]
        set y [expr {$row * $pitchy - $uy1}]
        set p [place ${cell}_src $x $y]
        lassign [dict get $p b] bx1 by1 bx2 by2
        lassign [dict get $p s] sx1 sy1 sx2 sy2
        lassign [dict get $p d] dx1 dy1 dx2 dy2
        lassign [dict get $p g] gx1 gy1 gx2 gy2
        rect m1 $bx1 $sy1 $sx2 $sy2
        if {$row < $count - 1} {
            rect m1 $bx1 $by2 $bx2 [expr {$by2 + $pitchy - ($uy2 - $uy1)}]
        }
        if {$kind eq "dummy"} {
            rect m1 $bx1 $dy1 $dx1 $dy2
            rect m1 [expr {$dx2 - 0.3}] $gy1 $gx2 $dy2
            continue
        }
        set net [expr {$kind eq "cell" ? "a$number" : "ar"}]
        set base [expr {$x + $channel}]
        set tx [snapped [expr {$base + [dict get $slot $column,$net] * $vpitch}]]
        set vx [snapped [expr {$base + [dict get $slot $column,vbias] * $vpitch}]]
        rect m1 $dx1 [expr {$dy2 - 0.32}] [expr {$tx + 0.16}] $dy2
        set dy [snapped [expr {$dy2 - 0.16}]]
        via1 $tx $dy
        rect m1 $gx1 $gy1 [expr {$vx + 0.16}] $gy2
        set gy [snapped [expr {($gy1 + $gy2) / 2.0}]]
        via1 $vx $gy
        foreach key [list $column,$net $column,vbias] at [list $dy $gy] {
            if {![dict exists $reach $key]} {
                dict set reach $key [list $at $at]
            }
            lassign [dict get $reach $key] low high
            dict set reach $key [list [expr {min($low, $at)}] [expr {max($high, $at)}]]
        }
    }
    return $reach
}

# One well over the grid, and vdd rails along every row across the channels.
# Returns the rails.
proc haa::gridrails {grid} {
    dict with grid {}
    rect nwell 0 0 [expr {$width - $pitchx + $ux2 - $ux1}] $height
    set rails {}
    for {set row 0} {$row < $count} {incr row} {
        set y1 [expr {$row * $pitchy}]
        set x1 [expr {$left - $ux1}]
        set x2 $width
        rect m1 $x1 $y1 $x2 [expr {$y1 + 0.3}]
        lappend rails [list $x1 $y1 $x2 [expr {$y1 + 0.3}]]
    }
    return $rails
}

# Each channel track as {x low high}, keyed by "column,net". The vbias and
# ar tracks reach down to their lines below the grid, at the heights LINES.
proc haa::channelspans {grid reach lines} {
    variable vpitch
    dict with grid {}
    set spans [dict create]
    dict for {key range} $reach {
        lassign [split $key ,] column net
        lassign $range low high
        set tx [snapped [expr {$column * $pitchx - $ux1 + $channel + [dict get $slot $key] * $vpitch}]]
        if {$net in {vbias ar}} {
            set low [expr {[dict get $lines $net] - 0.16}]
        }
        dict set spans $key [list $tx $low $high]
    }
    return $spans
}

# The vbias and ar lines on m3 below the grid, fed by their channel tracks.
# Returns the box of each line.
proc haa::bottomlines {spans lines} {
    foreach net {vbias ar} {
        set xs {}
        dict for {key span} $spans {
            if {[lindex [split $key ,] 1] ne $net} continue
            lassign $span tx low high
            rect m2 [expr {$tx - 0.16}] $low [expr {$tx + 0.16}] $high
            via2 $tx [dict get $lines $net]
            lappend xs $tx
        }
        set y [dict get $lines $net]
        set line [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]]
        rect m3 {*}$line
        dict set result $net $line
    }
    return $result
}

# The heads in switching order, centred over the grid, their lower edge
# 0.8 um above the vcasc line at VCASCY. Returns the placed heads and the
# box of the row.
proc haa::headrow {grid n vcascy} {
    variable pins
    dict with grid {}
    set h $pins(${cell}_head)
    lassign [dict get $h bbox] hx1 hy1 hx2 hy2
    set pitchh [snapped [expr {$hx2 - $hx1 + 1.3}]]
    set rowwidth [expr {$n * $pitchh - 1.3}]
    set hx0 [snapped [expr {($width - $pitchx + $ux2 - $ux1 - $rowwidth) / 2.0 - $hx1}]]
    set hy [snapped [expr {$vcascy + 0.8 - $hy1}]]
    set heads {}
    for {set number 1} {$number <= $n} {incr number} {
        lappend heads [place ${cell}_head [expr {$hx0 + ($number - 1) * $pitchh}] $hy]
    }
    set box [list [expr {$hx0 + $hx1}] [expr {$hy + $hy1}] [expr {$hx0 + ($n - 1) * $pitchh + $hx2}] [expr {$hy + $hy2}]]
    return [dict create heads $heads box $box]
}

# Node a of each cell: its channel tracks up to an m3 line of its own, from
# FIRST upwards, and m4 up to the head.
proc haa::nodelines {heads spans first} {
    variable hpitch
    set number 0
    foreach head $heads {
        incr number
        set y [snapped [expr {$first + ($number - 1) * $hpitch}]]
        lassign [centre [dict get $head a]] jx jy
        set xs [list $jx]
        set pads [list [padbox $jx $y 0.2]]
        dict for {key span} $spans {
            if {[lindex [split $key ,] 1] ne "a$number"} continue
            lassign $span tx low high
            rect m2 [expr {$tx - 0.16}] [expr {$low - 0.16}] [expr {$tx + 0.16}] $y
            via2 $tx $y
            lappend xs $tx
            lappend pads [padbox $tx $y 0.25]
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
        closegaps m3 $pads 0.3
        via3 $jx $y
        rect m4 [expr {$jx - 0.2}] $y [expr {$jx + 0.2}] $jy
        via3 $jx $jy
        via2 $jx $jy
        via1 $jx $jy
    }
}

# The vcasc line under the heads at VCASCY, fed up the last channel from
# FEED below the grid. Returns the box of the feed's foot.
proc haa::vcascline {grid heads vcascy feed} {
    variable vpitch
    dict with grid {}
    set xs {}
    foreach head $heads {
        lassign [dict get $head vcasc] vx1 vy1 vx2 vy2
        set vx [snapped [expr {($vx1 + $vx2) / 2.0}]]
        rect m2 $vx1 [expr {$vcascy - 0.225}] $vx2 $vy2
        via2 $vx $vcascy
        lappend xs $vx
    }
    set column [expr {$count - 1}]
    set tx [snapped [expr {$column * $pitchx - $ux1 + $channel + [dict get $slot $column,vcasc] * $vpitch}]]
    rect m2 [expr {$tx - 0.16}] [expr {$feed - 0.225}] [expr {$tx + 0.16}] $vcascy

    # a feed closer than 0.8 um to a head's via would leave notches in both
    # metals, so it lands on that via instead of one of its own
    set near ""
    foreach vx $xs {
        if {abs($vx - $tx) > 1e-6 && abs($vx - $tx) < 0.8} {
            set near $vx
        }
    }
    if {$near eq ""} {
        via2 $tx $vcascy
        lappend xs $tx
    } else {
        rect m2 [expr {min($tx, $near) - 0.225}] [expr {$vcascy - 0.225}] \
            [expr {max($tx, $near) + 0.225}] [expr {$vcascy + 0.225}]
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$vcascy - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$vcascy + 0.15}]
    return [list [expr {$tx - 0.16}] [expr {$feed - 0.225}] [expr {$tx + 0.16}] [expr {$feed + 0.225}]]
}

# The ports: the bias lines, vdd on the first rail and the pins of each head.
proc haa::arraypins {result n} {
    set index 0
    pin vdd m1 {*}[lindex [dict get $result rails] 0] [incr index]
    foreach net {vbias ar vcasc} {
        pin $net [expr {$net eq "vcasc" ? "m2" : "m3"}] {*}[dict get $result $net] [incr index]
    }
    for {set number 1} {$number <= $n} {incr number} {
        foreach port {d db outp outn} {
            set b [dict get $result $port$number]
            rect m1 {*}$b
            pin $port$number m1 {*}$b [incr index]
        }
    }
}

proc haa::arrayports {n} {
    set ports {vdd vbias ar vcasc}
    for {set number 1} {$number <= $n} {incr number} {
        lappend ports d$number db$number outp$number outn$number
    }
    return $ports
}

# The devices of the array from the sizes that haa::cell drew CELL with: the
# quarters of each cell and of the replica, and each cell's head. Dummy
# quarters have every terminal on vdd and are left out, as are the units'
# dummy fingers.
proc haa::arraylines {cell sites} {
    variable cellsizes
    set model sky130_fd_pr__pfet_01v8
    dict with cellsizes $cell {}
    set lines {}
    set heads {}
    foreach site $sites {
        lassign $site kind number quarter
        if {$kind eq "dummy"} {
            continue
        }
        set drain [expr {$kind eq "cell" ? "a$number" : "ar"}]
        set tag [expr {$kind eq "cell" ? $number : "r"}]
        for {set f 1} {$f <= [dict get $src nf]} {incr f} {
            lappend lines [fetline Ms${tag}_${quarter}_$f $drain vbias vdd vdd $model [dict get $src w] [dict get $src l]]
        }
        if {$kind eq "cell" && $number ni $heads} {
            lappend heads $number
        }
    }
    foreach number [lsort -integer $heads] {
        for {set f 1} {$f <= [dict get $casc nf]} {incr f} {
            lappend lines [fetline Mc${number}_$f c$number vcasc a$number a$number $model [dict get $casc w] [dict get $casc l]]
        }
        for {set f 1} {$f <= [dict get $sw nf]} {incr f} {
            lappend lines [fetline Mp${number}_$f outp$number d$number c$number c$number $model [dict get $sw w] [dict get $sw l]]
            lappend lines [fetline Mn${number}_$f outn$number db$number c$number c$number $model [dict get $sw w] [dict get $sw l]]
        }
    }
    return $lines
}
