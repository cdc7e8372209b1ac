source [file join [file dirname [info script]] common.tcl]

# one mirror finger and one cascode finger carry the 10 uA reference, eight
# of each carry the 80 uA output
set sink(mirror) {w 2 l 4}
set sink(cascode) {w 8 l 1}
set sink(bias) 32k
set sink(filter) 125k
set sink(cap) 2p

# fingers of each part; isink_out is drawn twice, a row under the reference
# finger and a row over it
set parts {isink_ref {mirror 1} isink_out {mirror 4} isink_cref {cascode 1} isink_cout {cascode 8}}

haa::parts {
    foreach {name part} $parts {
        lassign $part device nf
        haa::unit nfet_01v8 {*}[haa::unitargs [dict merge $sink($device) [list nf $nf dummy 1]]] -name $name
    }
    set bias [haa::res -r $sink(bias) -name isink_rb]
    set filter [haa::res -r $sink(filter) -w 0.35 -name isink_rf]
    set cap [haa::mim -c $sink(cap) -name isink_cf]
}

haa::fresh isink

# mirror rows, the reference finger centred between the two output rows
set x0 1.0
set shift [haa::snapped [expr {[lindex [haa::centre [dict get $haa::pins(isink_out) s]] 0] - [lindex [haa::centre [dict get $haa::pins(isink_ref) s]] 0]}]]
set rows {}
foreach part {isink_out isink_ref isink_out} y {2.5 8.5 14.5} {
    set x [expr {$part eq "isink_ref" ? $x0 + $shift : $x0}]
    set p [haa::place $part $x $y]
    lassign [dict get $p s] sx1 sy1 sx2 sy2
    haa::rect m1 [expr {$x0 - 0.72}] $sy1 $sx2 $sy2
    lappend rows $p
}
lassign $rows low ref high

# cascodes above the mirror
set yc 20.5
set cout [haa::place isink_cout $x0 $yc]
set xc [haa::snapped [expr {[lindex [dict get $cout g] 2] + 0.6 + 0.81}]]
set cref [haa::place isink_cref $xc $yc]

# vss strip over the body taps, and the reference cascode's body
set bottom -1.165
set left [expr {$x0 - 0.8}]
haa::rect m1 $left $bottom [lindex [dict get $low b] 2] [lindex [dict get $cout b] 3]
set by1 [lindex [dict get $cout b] 1]
lassign [dict get $cref b] rx1 - rx2 ry2
haa::rect m1 [expr {[lindex [dict get $cout g] 2] - 0.85}] $by1 $rx2 [expr {$by1 + 0.3}]
haa::rect m1 $rx1 $by1 $rx2 $ry2

# xo, output drains to cascode sources
set xo [expr {$x0 + 6.0}]
set ylow [lindex [haa::centre [dict get $low d]] 1]
set ytop [lindex [haa::centre [dict get $cout s]] 1]
foreach y [list $ylow [lindex [haa::centre [dict get $high d]] 1] $ytop] {
    haa::via1 $xo $y
}
haa::rect m2 [expr {$xo - 0.16}] $ylow [expr {$xo + 0.16}] $ytop

# xr, reference drain to its cascode's source; the via keeps clear of the
# drain column's met1 (m1.2)
set xa [expr {$x0 + $shift + 7.5}]
set xb [expr {$xc + 1.6}]
set ya [lindex [haa::centre [dict get $ref d]] 1]
set yb [lindex [haa::centre [dict get $cref s]] 1]
set turn 12.2
haa::via1 $xa $ya
haa::via1 $xb $yb
haa::rect m2 [expr {$xa - 0.16}] $ya [expr {$xa + 0.16}] $turn
haa::rect m2 [expr {$xa - 0.16}] [expr {$turn - 0.16}] [expr {$xb + 0.16}] [expr {$turn + 0.16}]
haa::rect m2 [expr {$xb - 0.16}] $turn [expr {$xb + 0.16}] $yb

# vb, reference cascode drain to the reference gate and the resistors
lassign [dict get $ref g] gx1 gy1 - gy2
set yvb [lindex [haa::centre [dict get $ref g]] 1]
set xvb [expr {$x0 + 29.5}]
set xd [expr {$xc + 2.7}]
haa::rect m1 [expr {min($gx1, $xd - 0.16)}] $gy1 [expr {$xvb + 0.16}] $gy2
set yd [lindex [haa::centre [dict get $cref d]] 1]
haa::via1 $xd $yd
haa::via1 $xd $yvb
haa::rect m2 [expr {$xd - 0.16}] $yvb [expr {$xd + 0.16}] $yd
haa::via1 $xvb $yvb

# resistors right of the gate rails, their lower ends level with the bus
set bus 1.0
set yr [expr {$bus - [lindex [haa::centre [dict get $bias a]] 1]}]
set xr1 [haa::snapped [expr {$xvb + 0.16 + 0.3 - [lindex [dict get $bias bbox] 0]}]]
set rb [haa::place isink_rb $xr1 $yr]
set xr2 [haa::snapped [expr {[lindex [dict get $rb bbox] 2] + 0.4 - [lindex [dict get $filter bbox] 0]}]]
set rf1 [haa::place isink_rf $xr2 $yr]
set xr3 [haa::snapped [expr {[lindex [dict get $rf1 bbox] 2] + 0.4 - [lindex [dict get $filter bbox] 0]}]]
set rf2 [haa::place isink_rf $xr3 $yr]

# vss bus under the devices, joining the rings
haa::rect m1 $left $bottom [lindex [dict get $rf2 vss] 2] [expr {$bottom + 0.48}]

# vb on m2 along the bus to the lower ends of rb and the first filter half
set xrb [lindex [haa::centre [dict get $rb a]] 0]
set xrf1 [lindex [haa::centre [dict get $rf1 a]] 0]
haa::via1 $xrb $bus
haa::via1 $xrf1 $bus
haa::rect m2 [expr {$xvb - 0.16}] [expr {$bus - 0.16}] [expr {$xvb + 0.16}] $yvb
haa::rect m2 [expr {$xvb - 0.16}] [expr {$bus - 0.16}] [expr {$xrf1 + 0.16}] [expr {$bus + 0.16}]

# the filter halves meet at their upper ends
set ymid [lindex [haa::centre [dict get $rf1 b]] 1]
set xrf2 [lindex [haa::centre [dict get $rf2 b]] 0]
haa::via1 $xrf1 $ymid
haa::via1 $xrf2 $ymid
haa::rect m2 [expr {$xrf1 - 0.16}] [expr {$ymid - 0.16}] [expr {$xrf2 + 0.16}] [expr {$ymid + 0.16}]

# vf rail on the output gates, fed on m3 from the filter and the capacitor
set xvf [lindex [haa::centre [dict get $low g]] 0]
set ygate1 [lindex [haa::centre [dict get $low g]] 1]
set ygate2 [lindex [haa::centre [dict get $high g]] 1]
haa::via1 $xvf $ygate1
haa::via1 $xvf $ygate2
haa::rect m2 [expr {$xvf - 0.16}] [expr {$bus - 0.16}] [expr {$xvf + 0.16}] $ygate2
haa::via2 $xvf $bus
haa::via1 $xrf2 $bus
haa::via2 $xrf2 $bus

# capacitor over the devices, bottom plate on vss at the left; the plate
# stays 1.2 um clear of the vf bus on m3 (capm.2b)
set xm [expr {$left + 1.1}]
set ym [expr {$bus + 1.7}]
set c [haa::place isink_cf $xm $ym]
lassign [dict get $c top] tx1 ty1 tx2 -
set xtop [lindex [haa::centre [dict get $c top]] 0]
haa::rect m4 $tx1 [expr {$bus - 0.2}] $tx2 $ty1
haa::via3 $xtop $bus
haa::rect m3 [expr {$xtop - 0.2}] [expr {$bus - 0.15}] [expr {$xrf2 + 0.25}] [expr {$bus + 0.15}]
set xv [expr {$left + 0.16}]
foreach y [list $ylow [expr {$yc + 3.0}] [expr {$yc + 7.0}]] {
    haa::via1 $xv $y
    haa::via2 $xv $y
}

# iref, cascode gates to the upper end of rb
set yiref [expr {[lindex [dict get $cref d] 3] + 0.9}]
set xrbb [lindex [haa::centre [dict get $rb b]] 0]
set yrbb [lindex [haa::centre [dict get $rb b]] 1]
set gates {}
foreach p [list $cout $cref] {
    lassign [haa::centre [dict get $p g]] gx gy
    haa::via1 $gx $gy
    haa::rect m2 [expr {$gx - 0.16}] $gy [expr {$gx + 0.16}] $yiref
    lappend gates $gx
}
haa::via1 $xrbb $yrbb
haa::rect m2 [expr {$xrbb - 0.16}] $yrbb [expr {$xrbb + 0.16}] [expr {$yiref + 0.16}]
haa::rect m2 [expr {[lindex $gates 0] - 0.16}] [expr {$yiref - 0.16}] [expr {$xrbb + 0.16}] [expr {$yiref + 0.16}]

# ports at the upper edge, over the capacitor's height
set top [lindex [dict get $c bbox] 3]
set xout [expr {$x0 + 4.0}]
set yout [lindex [haa::centre [dict get $cout d]] 1]
haa::via1 $xout $yout
haa::rect m2 [expr {$xout - 0.16}] $yout [expr {$xout + 0.16}] $top
haa::pin out m2 [expr {$xout - 0.16}] [expr {$top - 0.5}] [expr {$xout + 0.16}] $top 1
set xin [expr {[lindex $gates 1] + 1.0}]
haa::rect m2 [expr {[lindex $gates 1] - 0.16}] [expr {$yiref - 0.16}] [expr {$xin + 0.16}] [expr {$yiref + 0.16}]
haa::rect m2 [expr {$xin - 0.16}] $yiref [expr {$xin + 0.16}] $top
haa::pin iref m2 [expr {$xin - 0.16}] [expr {$top - 0.5}] [expr {$xin + 0.16}] $top 2
haa::pin vss m1 $left $bottom [expr {$left + 2.0}] [expr {$bottom + 0.48}] 3
save isink

# netlist, one line a finger
set nfet sky130_fd_pr__nfet_01v8
set lines {}
foreach {prefix part rows d g s} {
    Mr isink_ref 1 xr vb vss
    Mcr isink_cref 1 vb iref xr
    Mo isink_out 2 xo vf vss
    Mco isink_cout 1 out iref xo
} {
    lassign [dict get $parts $part] device nf
    for {set i 1} {$i <= $rows * $nf} {incr i} {
        lappend lines [haa::fetline ${prefix}_$i $d $g $s vss $nfet {*}[dict values $sink($device)]]
    }
}
lappend lines [format "XRb iref vb vss %s l=%s" [dict get $bias device] [haa::trim [dict get $bias l]]]
foreach name {XRf1_1 XRf1_2} ends {{vb fm} {vf fm}} {
    lappend lines [format "%s %s vss %s l=%s" $name [join $ends] [dict get $filter device] [haa::trim [dict get $filter l]]]
}
for {set i 1} {$i <= [dict get $cap units]} {incr i} {
    lappend lines [format "XCf1_%d vf vss sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" $i [dict get $cap side] [dict get $cap side]]
}
haa::writenetlist isink "layout/isink.tcl" {out iref vss} $lines
finish isink
