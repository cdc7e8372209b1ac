source [file join [file dirname [info script]] common.tcl]

# dac16_linear sets these before it reads this script
if {![info exists name]} {
    set name dac16
    set place quadquad
}

haa::parts {
    haa::bias -casc $sizes(casc) -weak $sizes(weak) -copy $sizes(copy) -mirror $sizes(mirror) -fingers $sizes(fingers) -name ${name}_bias
}

# ucell as layout/ucell.tcl saved it, which make runs first
haa::usecell ucell
set n 16
set array [haa::array -cell ucell -n $n -place $place -dummies 1 -name $name]

# the block's own ports take the place of the array's
select top cell
erase labels
lassign [dict get $array grid] gx1 gy1 gx2 gy2
lassign [dict get $array heads] hx1 hy1 hx2 hy2
lassign [dict get $array pitch] pitchx pitchy

# bias under the grid, its rails and vdd strap in the site zone of column 1
set core $haa::pins(${name}_bias)
set bx [expr {$pitchx + 0.8}]
set by [haa::snapped [expr {[lindex [dict get $array vcasc] 1] - 0.6 - [lindex [dict get $core bbox] 3]}]]
set bias [haa::place ${name}_bias $bx $by]

# ntap ring around the grid and the heads, clear of the heads' wells
set inner [list $hx1 [expr {$gy1 - 0.7}] $hx2 $hy2]
set ntap [haa::ringdraw -type ntap -around $inner -space 1.3]
lassign [dict get $ntap m1] nbottom ntop nleft nright
foreach rail [dict get $array rails] {
    lassign $rail x1 y1 x2 y2
    haa::rect m1 [lindex $nleft 2] $y1 $x1 $y2
    haa::rect m1 $x2 $y1 [lindex $nright 0] $y2
}

# ptap ring around the nmos mirror, tied to its vss bar
set ptap [haa::ringdraw -type ptap -around [dict get $bias nmos] -space 0.5]
lassign [dict get $ptap m1] pbottom ptop pleft pright
lassign [dict get $bias vss] vx1 vy1 vx2 vy2
haa::rect m1 $vx1 [lindex $pbottom 1] $vx2 $vy2

# bias rails up to the grid's lines, vcasc across to its feed
foreach net {ar vbias} {
    lassign [dict get $bias $net] rx1 ry1 rx2 ry2
    lassign [dict get $array $net] lx1 ly1 lx2 ly2
    set ly [expr {($ly1 + $ly2) / 2.0}]
    haa::rect m2 $rx1 $ry2 $rx2 [expr {$ly + 0.225}]
    haa::via2 [expr {($rx1 + $rx2) / 2.0}] $ly
}
lassign [dict get $bias vcasc] rx1 ry1 rx2 ry2
lassign [dict get $array vcasc] fx1 fy1 fx2 fy2
set vy [haa::snapped [expr {($fy1 + $fy2) / 2.0}]]
haa::rect m2 $rx1 $ry2 $rx2 [expr {$vy + 0.225}]
haa::via2 [expr {($rx1 + $rx2) / 2.0}] $vy
haa::via2 [expr {($fx1 + $fx2) / 2.0}] $vy
haa::rect m3 [expr {$rx1 - 0.09}] [expr {$vy - 0.15}] [expr {$fx2 + 0.09}] [expr {$vy + 0.15}]

# vdd of the vcasc diode up to the ntap ring
lassign [haa::centre [dict get $bias vdd]] vdx vdy
set ny [haa::snapped [expr {([lindex $nbottom 1] + [lindex $nbottom 3]) / 2.0}]]
haa::via1 $vdx $vdy
haa::rect m2 [expr {$vdx - 0.16}] $vdy [expr {$vdx + 0.16}] $ny
haa::via1 $vdx $ny

# block edges
set left [haa::snapped [expr {[lindex [dict get $ntap outer] 0] - 2.5}]]
set right [haa::snapped [expr {[lindex [dict get $ntap outer] 2] + 1.0}]]

# vss up the left edge to the output shields
lassign $pbottom px1 py1 px2 py2
set sx [expr {$left + 0.15}]
set sy [haa::snapped [expr {($py1 + $py2) / 2.0}]]
haa::rect m1 [expr {$sx - 0.16}] $py1 $px1 $py2
haa::via1 $sx $sy
haa::via2 $sx $sy

# outputs on m3 above the ring, shielded by vss on both sides
set busy [haa::snapped [expr {[lindex [dict get $ntap outer] 3] + 0.6}]]
set bus [haa::route -bus {outp outn} -shield vss -from [list $left $busy] -length [expr {$right - $left}] -space 0.5]
set tracks [dict get $bus tracks]
haa::rect m3 $left [expr {$sy - 0.25}] [expr {$left + 0.3}] [lindex [lindex $tracks 0 1] 3]
set top [haa::snapped [expr {[lindex [dict get $bus bbox] 3] + 1.0}]]

# heads to the bus, drives across it on m2 to the top edge
for {set i 1} {$i <= $n} {incr i} {
    foreach net {outp outn d db} {
        lassign [haa::centre [dict get $array $net$i]] x y
        haa::via1 $x $y
        if {$net in {outp outn}} {
            set track [lindex $tracks [expr {$net eq "outp" ? 1 : 2}] 1]
            set ty [haa::snapped [expr {([lindex $track 1] + [lindex $track 3]) / 2.0}]]
            haa::rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$ty + 0.225}]
            haa::via2 $x $ty
        } else {
            haa::rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $top
            set pin$net$i [list [expr {$x - 0.16}] [expr {$top - 0.4}] [expr {$x + 0.16}] $top]
        }
    }
}

# iref out to the right edge
lassign [dict get $bias iref] ix1 iy1 ix2 iy2
haa::rect m3 $ix1 $iy1 $right $iy2

# ports
set index 0
haa::pin vdd m1 {*}$nbottom [incr index]
haa::pin vss m1 {*}$pbottom [incr index]
haa::pin iref m3 [expr {$right - 0.4}] $iy1 $right $iy2 [incr index]
foreach net {d db} {
    for {set i 1} {$i <= $n} {incr i} {
        haa::pin $net$i m2 {*}[set pin$net$i] [incr index]
    }
}
foreach net {outp outn} position {1 2} {
    lassign [lindex $tracks $position 1] x1 y1 x2 y2
    haa::pin $net m3 [expr {$x2 - 0.4}] $y1 $x2 $y2 [incr index]
}
save $name

# netlist
set ports [list vdd vss iref]
foreach net {d db} {
    for {set i 1} {$i <= $n} {incr i} {
        lappend ports $net$i
    }
}
lappend ports outp outn
set lines [list "Xbias vdd vss iref vcasc ubias"]
for {set i 1} {$i <= $n} {incr i} {
    lappend lines "X$i vdd iref vcasc d$i db$i outp outn ucell"
}
haa::writenetlist $name "layout/$name.tcl" $ports $lines
finish $name
