namespace eval haa {
    variable devices {
        pfet_01v8 {type p diff pdiff contact pdc well nwell tap nsd tapcontact nsc}
        nfet_01v8 {type n diff ndiff contact ndc well {} tap psd tapcontact psc}
        pnp_05v5 {type pnp emitter pdiff contact pdc well pnp tap nsd tapcontact nsc}
    }
    # pnp rules (um): the emitter contact's inset and the li and m1 over it,
    # the emitter's gap to the base tap ring, the ring's width and contact,
    # the base well's enclosure of the ring and the collector ring's space
    # to the base well
    variable pnprule {inset 0.085 liover 0.08 m1over 0.06 gap 0.4 tapwidth 0.41 contact 0.17 wellenclose 0.18 ringspace 0.05}
    # finger rules (um): contact to gate, contact, diffusion end beyond contact
    variable rule {
        contact 0.17 togate 0.08 diffend 0.06 endcap 0.13 liover 0.08
        m1over 0.03 m1end 0.06 polypad 0.33 polyenclose 0.08 wellenclose 0.2
        tapwidth 0.41 tapspace 0.4 barspace 0.25 m1bar 0.3 m1space 0.3
    }
}

# One transistor as a row of fingers with optional dummy fingers at each end,
# its own well (pfet) and a body tap strip on the left. Draws cell NAME and
# writes its netlist; returns a dict of the port boxes in the cell.
proc haa::unit {device args} {
    variable devices
    variable pins
    set command "haa::unit"
    set model [kitdevice $command $device]
    if {[dict get $devices $device type] eq "pnp"} {
        return [pnp $device $model $args]
    }
    set o [options $command {w "" l "" nf 1 dummy 0 name ""} $args]
    set size [optionsize $command $device $o]
    dict with size {}
    set name [dict get $o name]
    if {$name eq ""} {
        set name unit_[string range $device 0 3]
    }

    fresh $name
    set ports [fingers [dict get $devices $device] $w $l $nf $dummy]
    foreach {port layer} {d m1 g m1 s m1 b m1} index {1 2 3 4} {
        pin $port $layer {*}[dict get $ports $port] $index
    }
    save $name
    set pins($name) $ports

    set lines {}
    for {set i 1} {$i <= $nf} {incr i} {
        lappend lines [fetline M$i d g s b $model $w $l]
    }
    writenetlist $name "haa::unit $device [join $args]" {d g s b} $lines
    return $ports
}

# A long row of fingers has a tap strip at each end, and Magic's full rules
# reach 14.915 um out of a tap contact (LU.2, LU.3), so the middle of the
# diffusion must lie within that reach of both. OPTION names the device dict,
# as "-src", or is empty for haa::unit's own options.
proc haa::rowcheck {command option l nf dummy} {
    variable rule
    dict with rule {}
    set gates [expr {$nf + 2 * $dummy}]
    set length [expr {2 * ($diffend + $contact + $togate) + $gates * $l + ($gates - 1) * (2 * $togate + $contact)}]
    set longest [expr {2 * (14.915 - $tapspace - ($tapwidth - $contact) / 2.0)}]
    if {$length > $longest + 1e-9} {
        set sizes [expr {$option eq "" ? "-l $l with -nf $nf and -dummy $dummy" : "$option l $l with nf $nf and dummy $dummy"}]
        error "$command: $sizes draws a diffusion [trim $length] um long, over the largest [trim $longest] um that keeps it within 15 um of a tap (LU.3)"
    }
}

# Paint the fingers into the current cell with the diffusion's lower left at
# the origin. Returns the port boxes {d .. g .. s .. b .. bbox ..}.
proc haa::fingers {kind w l nf dummy} {
    variable rule
    dict with rule {}
    set diff [dict get $kind diff]
    set gates [expr {$nf + 2 * $dummy}]
    set middle [expr {2 * $togate + $contact}]
    set end [expr {$diffend + $contact + $togate}]
    set width [expr {2 * $end + $gates * $l + ($gates - 1) * $middle}]

    rect $diff 0 0 $width $w
    lassign [fingercolumns $kind $w $l $gates] columns gatex

    # the first active column is a source; sources and drains alternate
    set first $dummy
    set last [expr {$dummy + $nf}]
    lassign [fingerbars $w $columns $first $last $width] sbar dbar

    # A second tap strip on the right keeps every part of a wide diffusion
    # within the 15 um of a tap that the latch-up rule asks for.
    set righttap [expr {$width > 12.0}]
    set rx1 [expr {$width + $tapspace}]
    set rx2 [expr {$rx1 + $tapwidth}]

    set gpin [fingergate $w $l $gatex $first $last [expr {($righttap ? $rx2 : $width) + $m1space}]]
    dummygates $l $columns $gatex $dummy
    set taps [bodytaps $kind $w $width $sbar $dbar $righttap $rx1 $rx2]
    dict with taps {}

    set well [dict get $kind well]
    if {$well ne ""} {
        # a narrow device still needs the well's minimum width of 0.84 um
        set grow [snapped [expr {max($wellenclose, (0.84 - $w) / 2.0 + 0.005)}]]
        set wellbox [list [expr {$tx1 - $wellenclose}] [expr {-$grow}] [expr {$wellx2 + $wellenclose}] [expr {$w + $grow}]]
        rect $well {*}$wellbox
    }
    set left [expr {$tx1 - ($well eq "" ? 0 : $wellenclose)}]
    set right [expr {max([lindex $gpin 2], $wellx2 + ($well eq "" ? 0 : $wellenclose))}]
    set ports [dict create s $sbar d $dbar g $gpin b $bpin bbox [list $left $ty1 $right [lindex $dbar 3]]]
    if {$well ne ""} {
        dict set ports well $wellbox
    }
    return $ports
}

# The gates, and a contact column on li at each end and between each two.
# Returns the x of the columns and of the gates.
proc haa::fingercolumns {kind w l gates} {
    variable rule
    dict with rule {}
    set columns {}
    set x $diffend
    for {set i 0} {$i <= $gates} {incr i} {
        lappend columns $x
        set x [expr {$x + $contact + $togate + $l + $togate}]
    }
    set gatex {}
    foreach column [lrange $columns 0 end-1] {
        lappend gatex [expr {$column + $contact + $togate}]
    }
    foreach x1 $gatex {
        rect poly $x1 -$endcap [expr {$x1 + $l}] [expr {$w + $endcap}]
    }
    set cy1 $diffend
    set cy2 [expr {$w - $diffend}]
    foreach x1 $columns {
        set x2 [expr {$x1 + $contact}]
        rect li $x1 [expr {$cy1 - $liover}] $x2 [expr {$cy2 + $liover}]
        rect [dict get $kind contact] $x1 $cy1 $x2 $cy2
    }
    return [list $columns $gatex]
}

# The active columns FIRST to LAST on m1, the sources down to a bar below
# the diffusion and the drains up to a bar above it. Returns both bars.
proc haa::fingerbars {w columns first last width} {
    variable rule
    dict with rule {}
    set cy1 $diffend
    set cy2 [expr {$w - $diffend}]
    set sbar [list 0 [expr {-$barspace - $polypad - $m1space - $m1bar}] $width [expr {-$barspace - $polypad - $m1space}]]
    set dbar [list 0 [expr {$w + $barspace + $polypad + $m1space}] $width [expr {$w + $barspace + $polypad + $m1space + $m1bar}]]
    for {set i $first} {$i <= $last} {incr i} {
        set x1 [lindex $columns $i]
        set x2 [expr {$x1 + $contact}]
        rect m1c $x1 $cy1 $x2 $cy2
        if {($i - $first) % 2 == 0} {
            rect m1 [expr {$x1 - $m1over}] [lindex $sbar 1] [expr {$x2 + $m1over}] [expr {$cy2 + $m1end}]
        } else {
            rect m1 [expr {$x1 - $m1over}] [expr {$cy1 - $m1end}] [expr {$x2 + $m1over}] [lindex $dbar 3]
        }
    }
    set sx1 [expr {[lindex $columns $first] - $m1over}]
    set sx2 [expr {[lindex $columns $last] + $contact + $m1over}]
    lset sbar 0 $sx1
    lset sbar 2 $sx2
    lset dbar 0 $sx1
    lset dbar 2 $sx2
    rect m1 {*}$sbar
    rect m1 {*}$dbar
    return [list $sbar $dbar]
}

# The active gates joined by a poly bar above the diffusion, and an li strip
# along the bar to the gate pin at PADX1, beyond the drain columns. Returns
# the pin.
proc haa::fingergate {w l gatex first last padx1} {
    variable rule
    dict with rule {}
    set gx1 [expr {[lindex $gatex $first] - $polyenclose}]
    set gx2 [expr {[lindex $gatex [expr {$last - 1}]] + $l + $polyenclose}]
    set py1 [expr {$w + $barspace}]
    set py2 [expr {$py1 + $polypad}]
    rect poly $gx1 $py1 $gx2 $py2
    foreach x1 [lrange $gatex $first [expr {$last - 1}]] {
        rect poly $x1 $w [expr {$x1 + $l}] $py1
        set cx1 [snapped [expr {$x1 + ($l - $contact) / 2.0}]]
        rect pc $cx1 [expr {$py1 + $polyenclose}] [expr {$cx1 + $contact}] [expr {$py2 - $polyenclose}]
    }

    # gate pin
    set padx2 [expr {$padx1 + $contact + 2 * $m1over}]
    rect li $gx1 $py1 [expr {$padx2 - $m1over}] $py2
    rect m1c [expr {$padx1 + $m1over}] [expr {$py1 + $polyenclose}] [expr {$padx2 - $m1over}] [expr {$py2 - $polyenclose}]
    set gpin [list $padx1 [expr {$py1 - 0.04}] $padx2 [expr {$py2 + 0.04}]]
    rect m1 {*}$gpin
    return $gpin
}

# The DUMMY gates at each end, each tied through a poly pad below the
# diffusion to both neighbouring columns.
proc haa::dummygates {l columns gatex dummy} {
    variable rule
    dict with rule {}
    set gates [llength $gatex]
    set cy1 $diffend
    set dummies {}
    for {set i 0} {$i < $dummy} {incr i} {
        lappend dummies $i [expr {$gates - 1 - $i}]
    }
    set qy2 [expr {-$barspace}]
    set qy1 [expr {$qy2 - $polypad}]
    set pads {}
    foreach g $dummies {
        set x1 [lindex $gatex $g]
        set xm [expr {$x1 + $l / 2.0}]
        set px1 [snapped [expr {min($x1, $xm - $contact / 2.0 - $polyenclose)}]]
        set px2 [snapped [expr {max($x1 + $l, $xm + $contact / 2.0 + $polyenclose)}]]
        rect poly $x1 [expr {-$endcap}] [expr {$x1 + $l}] 0
        rect poly $x1 $qy2 [expr {$x1 + $l}] [expr {-$endcap}]
        rect poly $px1 $qy1 $px2 $qy2
        lappend pads [list $px1 $px2]
        set cx1 [snapped [expr {$xm - $contact / 2.0}]]
        rect pc $cx1 [expr {$qy1 + $polyenclose}] [expr {$cx1 + $contact}] [expr {$qy2 - $polyenclose}]
        set left [lindex $columns $g]
        set right [expr {[lindex $columns [expr {$g + 1}]] + $contact}]
        rect li $left $qy1 $right $qy2
        rect li $left $qy1 [expr {$left + $contact}] $cy1
        rect li [expr {$right - $contact}] $qy1 $right $cy1
    }

    # pads of neighbouring short dummies sit closer than the poly spacing
    # (poly.2), so they are joined
    set pads [lsort -real -index 0 $pads]
    foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
        if {[lindex $b 0] > [lindex $a 1] && [lindex $b 0] - [lindex $a 1] < 0.21} {
            rect poly [lindex $a 1] $qy1 [lindex $b 0] $qy2
        }
    }
}

# The body tap strip on the left, and with RIGHTTAP a second one from RX1 to
# RX2, joined to the first by a bar under the source bar. Returns the body
# pin bpin, its lower edge ty1, the strip's left edge tx1 and the right edge
# wellx2 that the well must cover.
proc haa::bodytaps {kind w width sbar dbar righttap rx1 rx2} {
    variable rule
    dict with rule {}
    set cy1 $diffend
    set cy2 [expr {$w - $diffend}]
    set tx2 [expr {-$tapspace}]
    set tx1 [expr {$tx2 - $tapwidth}]
    set ty1 [lindex $sbar 1]
    set ty2 [lindex $dbar 3]
    rect [dict get $kind tap] $tx1 0 $tx2 $w
    set kx1 [expr {($tx1 + $tx2 - $contact) / 2.0}]
    rect li $kx1 [expr {$cy1 - $liover}] [expr {$kx1 + $contact}] [expr {$cy2 + $liover}]
    rect [dict get $kind tapcontact] $kx1 $cy1 [expr {$kx1 + $contact}] $cy2
    rect m1c $kx1 $cy1 [expr {$kx1 + $contact}] $cy2
    if {$righttap} {
        set ty1 [expr {$ty1 - $m1space - $m1bar}]
    }
    set bpin [list [expr {$kx1 - $m1over}] $ty1 [expr {$kx1 + $contact + $m1over}] $ty2]
    rect m1 {*}$bpin
    set wellx2 $width
    if {$righttap} {
        rect [dict get $kind tap] $rx1 0 $rx2 $w
        set kx1 [expr {($rx1 + $rx2 - $contact) / 2.0}]
        rect li $kx1 [expr {$cy1 - $liover}] [expr {$kx1 + $contact}] [expr {$cy2 + $liover}]
        rect [dict get $kind tapcontact] $kx1 $cy1 [expr {$kx1 + $contact}] $cy2
        rect m1c $kx1 $cy1 [expr {$kx1 + $contact}] $cy2
        rect m1 [expr {$kx1 - $m1over}] $ty1 [expr {$kx1 + $contact + $m1over}] [expr {$cy2 + $m1end}]
        rect m1 [lindex $bpin 0] $ty1 [expr {$kx1 + $contact + $m1over}] [expr {$ty1 + $m1bar}]
        set wellx2 $rx2
    }
    return [dict create bpin $bpin ty1 $ty1 tx1 $tx1 wellx2 $wellx2]
}

# The pnp is a fixed device: the kit models a few emitter sizes, each a device
# of its own, and -w and -l must name one of them. Draws the emitter in the
# middle of a base tap ring in the base well, inside a ptap collector ring.
proc haa::pnp {device model arguments} {
    variable devices
    variable pins
    set command haa::unit
    set o [options $command {w "" l "" name unit_pnp} $arguments]
    set emitters [kitemitters $model]
    set sizes [lsort -real -unique [concat {*}[dict values $emitters]]]
    set smallest [lindex $sizes 0]
    foreach key {w l} {
        if {[dict get $o $key] eq ""} {
            dict set o $key $smallest
        }
        set value [number $command -$key [dict get $o $key]]
        if {$value < $smallest - 1e-9} {
            error "$command: -$key $value is under the kit's smallest emitter $smallest for $device"
        }
    }
    set w [dict get $o w]
    set l [dict get $o l]
    set variant ""
    dict for {name size} $emitters {
        if {abs([lindex $size 0] - $w) < 1e-6 && abs([lindex $size 1] - $l) < 1e-6} {
            set variant $name
        }
    }
    if {$variant eq ""} {
        error "$command: -w $w -l $l is not an emitter that the kit models for $device (known: [join [lmap size [dict values $emitters] {join $size { x }}] {, }])"
    }
    set name [dict get $o name]

    fresh $name
    set ports [pnpdraw [dict get $devices $device] $w $l]
    foreach {port index} {c 1 b 2 e 3} {
        pin $port m1 {*}[dict get $ports $port] $index
    }
    save $name
    set pins($name) $ports

    writenetlist $name "haa::unit $device [join $arguments]" {c b e} [list "XQ1 c b e $variant"]
    return $ports
}

# The kit's fixed pnp devices of MODEL as a dict of device and emitter {w l}.
proc haa::kitemitters {model} {
    set emitters {}
    foreach defaults [lsort [info procs ::sky130::${model}_W*L*_defaults]] {
        if {[regexp {_W(\d+)p(\d+)L(\d+)p(\d+)_defaults$} $defaults -> wi wf li lf]} {
            set device [namespace tail [string range $defaults 0 end-9]]
            dict set emitters $device [list [trim $wi.$wf] [trim $li.$lf]]
        }
    }
    return $emitters
}

# Paint the pnp with its emitter centred on the origin. Returns the port
# boxes {c .. b .. e .. bbox ..}.
proc haa::pnpdraw {kind w l} {
    variable pnprule
    dict with pnprule {}
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]

    # emitter
    rect [dict get $kind emitter] -$hw -$hl $hw $hl
    set cx [expr {$hw - $inset}]
    set cy [expr {$hl - $inset}]
    rect [dict get $kind contact] -$cx -$cy $cx $cy
    rect li [expr {-$cx - $liover}] [expr {-$cy - $liover}] [expr {$cx + $liover}] [expr {$cy + $liover}]
    rect m1c -$cx -$cy $cx $cy
    set emitter [list [expr {-$cx - $m1over}] [expr {-$cy - $m1over}] [expr {$cx + $m1over}] [expr {$cy + $m1over}]]
    rect m1 {*}$emitter

    # base tap ring and the base well around it
    set inner [lmap value [list [expr {-$hw - $gap}] [expr {-$hl - $gap}] [expr {$hw + $gap}] [expr {$hl + $gap}]] {internal $value}]
    set tap [internal $tapwidth]
    set cut [internal $contact]
    set inside [expr {($tap - $cut) / 2}]
    annulus [dict get $kind tap] $inner 0 $tap
    annulus li $inner 0 $tap
    annulus [dict get $kind tapcontact] $inner $inside $cut
    annulus m1c $inner $inside $cut
    set base [annulus m1 $inner 0 $tap]
    set well [lmap value [grownbox $inner [expr {$tap + [internal $wellenclose]}]] {units $value}]
    rect [dict get $kind well] {*}$well

    # collector ring in the substrate
    set ring [ringdraw -type ptap -around $well -space $ringspace]
    return [dict create c [lindex [dict get $ring m1] 0] b [lindex $base 0] e $emitter bbox [dict get $ring outer]]
}
