source [file join [file dirname [info script]] common.tcl]

set devices {
    diode  {nfet_01v8 w 5 l 1 nf 2 dummy 1}
    tail   {nfet_01v8 w 5 l 1 nf 8 dummy 1}
    sink   {nfet_01v8 w 10 l 1 nf 8 dummy 1}
    input  {nfet_01v8 w 10 l 3 nf 2 dummy 1}
    load   {pfet_01v8 w 8 l 2 nf 4 dummy 1}
    output {pfet_01v8 w 10 l 0.5 nf 8 dummy 0}
}
# units of each role, the pair's counted for one side
set units {diode 1 tail 1 sink 4 input 2 load 1 output 3}

haa::parts {
    dict for {role size} $devices {
        set size [lassign $size device]
        haa::unit $device {*}[haa::unitargs $size] -name ota_$role
    }
    set ccsize [haa::mim -c 1p -name ota_cc]
    set rzsize [haa::res -type res_xhigh_po -r 3k -name ota_rz]

    # input quarters, top row first; side n has its gate on inn and drain on x
    set quarters {
        {n p}
        {p n}
    }
    set size [lassign [dict get $devices input] device]
    haa::pair $device {*}[haa::unitargs $size] -place $quarters -name ota_pair
}

haa::fresh ota

# m1 bar at X, a met2 strap to LEVEL and a via2 there
proc drop {x bar level} {
    set y [haa::barvia $x $bar]
    haa::vertical m2 $x $y $level
    haa::via2 $x $level
}

# a gate pad up or down to a met3 track at LEVEL
proc gatedrop {pad level} {
    lassign [haa::centre $pad] x y
    haa::via1 $x $y
    haa::vertical m2 $x $y $level
    haa::via2 $x $level
}

proc mid {b} { haa::snapped [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] }
proc lo {b} { lindex $b 1 }
proc hi {b} { lindex $b 3 }

# nmos sinks on the vss rail
set rail {0 0 0 1.9}
set sinkbase [expr {[lindex $rail 3] - [lo [dict get $haa::pins(ota_sink) s]]}]
set sinkx 1.0
set sinkpitch 16.0
set sinks {}
for {set i 0} {$i < [dict get $units sink]} {incr i} {
    lappend sinks [haa::place ota_sink [expr {$sinkx + $i * $sinkpitch}] $sinkbase]
}
set railx1 [expr {[lindex [dict get [lindex $sinks 0] b] 0]}]
set railx2 [expr {[lindex [dict get [lindex $sinks end] b] 2]}]
foreach unit $sinks {
    set railx2 [expr {max($railx2, [lindex [dict get $unit s] 2] + 2.1)}]
}
haa::rect m1 $railx1 0 $railx2 [lindex $rail 3]

# sink drains and gates onto out and ibias tracks
set outlow [expr {[hi [dict get [lindex $sinks 0] d]] + 1.14}]
set ibiaslow [expr {$outlow + 1.25}]
foreach unit $sinks {
    set x0 [lindex [dict get $unit d] 0]
    foreach offset {0.64 3.44 6.24 9.04} {
        drop [expr {$x0 + $offset}] [dict get $unit d] $outlow
    }
    gatedrop [dict get $unit g] $ibiaslow
}

# input pair on its tracks above the sinks' tracks
set pair [haa::place ota_pair 0.8 [expr {$ibiaslow + 1.3}]]
set xline [lindex [haa::centre [dict get $pair dn]] 0]
set yline [lindex [haa::centre [dict get $pair dp]] 0]
set centre [expr {($xline + $yline) / 2.0}]
set pairtop [hi [dict get $pair bbox]]
set plate [dict get $pair s]

# bias diode and tail beside the pair, on a vss strip of their own
set biasy [expr {$ibiaslow + 2.0}]
set biasx [expr {[lindex [dict get $pair bbox] 2] + 2.0}]
set tailunit [haa::place ota_tail $biasx $biasy]
set diodex [expr {[lindex [dict get $tailunit g] 2] + 0.35 - [lindex [dict get $haa::pins(ota_diode) b] 0]}]
set diode [haa::place ota_diode $diodex $biasy]
haa::rect m1 [lindex [dict get $tailunit b] 0] [lo [dict get $tailunit b]] [lindex [dict get $diode s] 2] [hi [dict get $tailunit s]]
lassign [dict get $diode d] dx1 dy1 dx2 dy2
lassign [dict get $diode g] gx1 gy1 gx2 gy2
haa::rect m1 $dx2 $dy1 $gx2 $dy2
haa::rect m1 $gx1 $gy1 $gx2 $dy2
drop [mid [dict get $diode d]] [dict get $diode d] $ibiaslow
gatedrop [dict get $tailunit g] $ibiaslow
haa::horizontal m3 [lindex [haa::centre [dict get [lindex $sinks 0] g]] 0] [lindex [haa::centre [dict get [lindex $sinks end] g]] 0] $ibiaslow

# tail down from the right plate to the tail transistor's drain
set taillevel [expr {[hi [dict get $tailunit d]] + 0.6}]
set tx [haa::snapped [expr {[lindex $plate 2] - 1.0}]]
haa::vertical m2 $tx [lindex [haa::centre $plate] 1] $taillevel
haa::via2 $tx $taillevel
set tdx [expr {[lindex [dict get $tailunit d] 0] + 1.0}]
haa::horizontal m3 $tx $tdx $taillevel
drop $tdx [dict get $tailunit d] $taillevel

# vss straps down to the rail
set railbar [list 0 [expr {[lindex $rail 3] - 0.6}] 0 [lindex $rail 3]]
proc strap {x y} {
    global railbar
    haa::via1 $x $y
    haa::vertical m2 $x $y [haa::barvia $x $railbar]
}
set pairbody [dict get $pair b]
strap [mid $pairbody] [expr {[lo $pairbody] + 0.5}]
set biasbar [list 0 [lo [dict get $tailunit b]] 0 [expr {[lo [dict get $tailunit b]] + 0.3}]]
strap [expr {$biasx + 6.0}] [haa::snapped [expr {[lo $biasbar] + 0.15}]]

# miller capacitor over the bias, nulling resistor beside it
set cc $haa::pins(ota_cc)
set ccx [expr {[lindex [dict get $pair bbox] 2] + 0.45 - [lindex [dict get $cc bbox] 0]}]
# metal3 of other nets keeps 1.34 um from the cap (capm.11)
set ccy [expr {$taillevel + 1.6}]
set cap [haa::place ota_cc $ccx $ccy]
set rz $haa::pins(ota_rz)
set rzx [expr {[lindex [dict get $cap bbox] 2] + 0.5 - [lindex [dict get $rz bbox] 0]}]
set rzy [expr {$ccy + 12.0}]
set res [haa::place ota_rz $rzx $rzy]
set ringbar [dict get $res vss]
strap [expr {[lindex $ringbar 0] + 0.3}] [haa::snapped [expr {([lo $ringbar] + [hi $ringbar]) / 2.0}]]
lassign [haa::centre [dict get $res a]] ax ay
haa::via1 $ax $ay
haa::via2 $ax $ay
haa::horizontal m3 [expr {[lindex [dict get $cap bbox] 2] - 0.5}] $ax $ay 0.5

# pmos row, vdd rail on top
set ylevel [expr {max($pairtop + 0.4, $ccy + [dict get $ccsize side] + 1.6)}]
set outhigh [expr {$ylevel + 1.2}]
set pmosy [expr {$outhigh + 0.8 + [hi [dict get $haa::pins(ota_output) d]]}]
set loadg [lindex [dict get $haa::pins(ota_load) g] 2]
set gap [dict get $haa::pairrule gap]
set loadx [expr {$centre - $gap / 2.0 - $loadg}]
set loady [expr {$centre + $gap / 2.0 + $loadg}]
set lx [haa::place ota_load $loadx $pmosy v]
set ly [haa::place ota_load $loady $pmosy 180]
set outputs {}
for {set i 0} {$i < [dict get $units output]} {incr i} {
    lappend outputs [haa::place ota_output [expr {$loady + 2.02 + $i * 8.7}] $pmosy v]
}
set wells [list [dict get $lx well] [dict get $ly well] {*}[lmap unit $outputs {dict get $unit well}]]
set wx1 [tcl::mathfunc::min {*}[lmap b $wells {lindex $b 0}]]
set wy1 [tcl::mathfunc::min {*}[lmap b $wells {lindex $b 1}]]
set wx2 [tcl::mathfunc::max {*}[lmap b $wells {lindex $b 2}]]
set wy2 [tcl::mathfunc::max {*}[lmap b $wells {lindex $b 3}]]
haa::rect nwell $wx1 $wy1 $wx2 $wy2
set vddrail [list [lindex [dict get $lx b] 0] [lo [dict get $lx s]] [lindex [dict get [lindex $outputs end] s] 2] [expr {[lo [dict get $lx s]] + 1.6}]]
haa::rect m1 {*}$vddrail

# loads: gates joined across the centre, x diode on the left
set lxg [dict get $lx g]
set lyg [dict get $ly g]
haa::rect m1 [lindex $lxg 0] [lo $lxg] [lindex $lyg 2] [hi $lxg]
set bar [dict get $lx d]
haa::rect m1 [lindex $bar 2] [lo $bar] [expr {$xline + 0.16}] [hi $bar]
haa::rect m1 [lindex $lxg 0] [lo $bar] [lindex $lxg 2] [hi $lxg]
set bar [dict get $ly d]
haa::rect m1 [expr {$yline - 0.16}] [lo $bar] [lindex $bar 0] [hi $bar]
foreach x [list $xline $yline] {
    set y [haa::barvia $x [list 0 [lo $bar] 0 [hi $bar]]]
}
haa::vertical m2 $xline [lo [dict get $pair dn]] $y 0.4
haa::vertical m2 $yline [lo [dict get $pair dp]] $y 0.4
haa::via2 $yline $ylevel

# output stage: gates on y, drains on the out track
foreach unit $outputs {
    gatedrop [dict get $unit g] $ylevel
    set x0 [lindex [dict get $unit d] 0]
    foreach offset {0.8 2.6 4.4 6.2} {
        drop [expr {$x0 + $offset}] [dict get $unit d] $outhigh
    }
}
set ytrack [list $yline [lindex [haa::centre [dict get [lindex $outputs end] g]] 0]]
haa::horizontal m3 {*}$ytrack $ylevel

# capacitor's top plate up to the y track
set top [dict get $cap top]
haa::rect m4 {*}[lrange $top 0 2] [expr {$ylevel + 0.2}]
haa::via3 [mid $top] $ylevel

# out: a wide met3 line on the right from the sinks to the pmos row
set lastgate [lindex [haa::centre [dict get [lindex $sinks end] g]] 0]
set outx [expr {max($ax + 1.1, $lastgate + 1.1)}]
haa::horizontal m3 [expr {[lindex [dict get [lindex $sinks 0] d] 0] + 0.64}] $outx $outlow 1.0
haa::horizontal m3 [expr {[lindex [dict get [lindex $outputs 0] d] 0] + 0.8}] $outx $outhigh 1.0
haa::vertical m3 $outx $outlow $outhigh 1.0
lassign [haa::centre [dict get $res b]] bx by
haa::via1 $bx $by
haa::via2 $bx $by
haa::horizontal m3 $bx $outx $by 0.5

# ports
haa::pin vdd m1 {*}$vddrail 1
haa::pin vss m1 $railx1 0 $railx2 [lindex $rail 3] 2
foreach {port line index} {inp gp 3 inn gn 4} {
    lassign [dict get $pair $line] x1 y1 x2
    haa::rect m2 $x1 $y1 $x2 [expr {$y1 + 0.4}]
    haa::pin $port m2 $x1 $y1 $x2 [expr {$y1 + 0.4}] $index
}
haa::pin out m3 [expr {$outx - 0.5}] [expr {$outlow + 1.0}] [expr {$outx + 0.5}] [expr {$outlow + 2.0}] 5
set ibx [lindex [haa::centre [dict get [lindex $sinks 0] g]] 0]
haa::pin ibias m3 [expr {$ibx - 0.15}] [expr {$ibiaslow - 0.15}] [expr {$ibx + 1.0}] [expr {$ibiaslow + 0.15}] 6
save ota

# netlist
set lines {}
proc fingers {prefix count d g s b device size} {
    upvar lines lines
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [haa::fetline ${prefix}_$i $d $g $s $b sky130_fd_pr__$device [dict get $size w] [dict get $size l]]
    }
}
foreach {prefix role d g s b} {
    Md diode ibias ibias vss vss
    Mt tail tail ibias vss vss
    Ms sink out ibias vss vss
    Mn input x inn tail vss
    Mp input y inp tail vss
    Mlx load x x vdd vdd
    Mly load y x vdd vdd
    Mo output out y vdd vdd
} {
    set size [lassign [dict get $devices $role] device]
    set count [expr {[dict get $units $role] * [dict get $size nf]}]
    fingers $prefix $count $d $g $s $b $device $size
}
lappend lines [format "XCc y cz sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" [haa::trim [dict get $ccsize side]] [haa::trim [dict get $ccsize side]]]
lappend lines [format "XRz cz out vss %s l=%s" [dict get $rzsize device] [haa::trim [dict get $rzsize l]]]
haa::writenetlist ota "layout/ota.tcl" {vdd vss inp inn out ibias} $lines
finish ota
