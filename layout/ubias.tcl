source [file join [file dirname [info script]] common.tcl]

# replica of the cell's source and cascode, vcasc from a long diode, NMOS mirror
set src $sizes(src)
set casc $sizes(casc)
set weak {w 1 l 5 nf 1 dummy 0}
set mirror {w 8 l 4 dummy 0}
set fingers {ref 4 vbias 4 vcasc 1}

haa::parts {
    haa::unit pfet_01v8 {*}[haa::unitargs $src] -name ubias_src
    haa::unit pfet_01v8 {*}[haa::unitargs $casc] -name ubias_casc
    haa::unit pfet_01v8 {*}[haa::unitargs $weak] -name ubias_weak
    foreach {role nf} $fingers {
        haa::unit nfet_01v8 -w [dict get $mirror w] -l [dict get $mirror l] -nf $nf -dummy [dict get $mirror dummy] -name ubias_n$role
    }
}

haa::fresh ubias

# replica quarters, then the vcasc diode on top of the same vdd strip
set column [haa::column ubias_src 4 {0.45 1.85 1.15}]
lassign [dict get $column rails] arail brail crail
set bottom [dict get $column bottom]
set top [dict get $column top]
set pitch [dict get $column pitch]
set w $haa::pins(ubias_weak)
set wy [expr {4 * $pitch - [lindex [dict get $w s] 1] + [lindex [dict get $haa::pins(ubias_src) s] 1]}]
set p [haa::place ubias_weak 0 $wy]
lassign [dict get $p b] bx1 by1 bx2 by2
lassign [dict get $p s] sx1 sy1 sx2 sy2
haa::rect m1 $bx1 $sy1 $sx2 $sy2
haa::rect m1 $bx1 $top $bx2 $by1
lassign [dict get $p d] dx1 dy1 dx2 dy2
lassign [dict get $p g] gx1 gy1 gx2 gy2
haa::rect m1 $dx1 $dy1 $gx2 $dy2
haa::rect m1 $gx1 $gy1 $gx2 $dy2
haa::rect m1 $gx1 $gy1 [lindex $crail 2] $gy2
haa::via1 {*}[haa::centre [list [lindex $crail 0] $gy1 [lindex $crail 2] $gy2]]
set vtop $gy2

# replica cascode, mirrored so that its gate faces the rails
set c $haa::pins(ubias_casc)
set cx [expr {[lindex $brail 2] + 1.0 + [lindex [dict get $c g] 2]}]
set p [haa::place ubias_casc $cx 0 h]
lassign [dict get $p b] bx1 by1 bx2 by2
lassign [dict get $p s] sx1 sy1 sx2 sy2
haa::rect m1 $sx1 $sy1 $bx2 $sy2
set cascy $sy1
haa::rect m1 [lindex $arail 0] $sy1 $sx2 [expr {$sy1 + 0.32}]
haa::via1 {*}[haa::centre [list [lindex $arail 0] $sy1 [lindex $arail 2] [expr {$sy1 + 0.32}]]]
lassign [dict get $p g] gx1 gy1 gx2 gy2
haa::rect m1 [lindex $crail 0] $gy1 $gx2 $gy2
haa::via1 {*}[haa::centre [list [lindex $crail 0] $gy1 [lindex $crail 2] $gy2]]
lassign [dict get $p d] dx1 dy1 dx2 dy2
set ty [expr {$dy2 + 0.6}]
haa::via1 {*}[haa::centre [list $dx1 [expr {$dy2 - 0.32}] $dx2 $dy2]]
set dxm [lindex [haa::centre [list $dx1 $dy1 $dx2 $dy2]] 0]
haa::rect m2 [expr {$dxm - 0.16}] [expr {$dy2 - 0.32}] [expr {$dxm + 0.16}] [expr {$ty + 0.32}]
haa::rect m2 [lindex $brail 0] $ty [expr {$dxm + 0.16}] [expr {$ty + 0.32}]
set cright [expr {$bx2 + 1.0}]

# nmos mirror stacked on one vss strip, gates and the diode's drain on the iref rail
set ny $bottom
set nx [expr {$cright - [lindex [dict get $haa::pins(ubias_nref) b] 0] + 0.5}]
set widest 0
foreach {role nf} $fingers {
    set widest [expr {max($widest, [lindex [dict get $haa::pins(ubias_n$role) g] 2])}]
}
set irail [list [expr {$nx + $widest + 0.45}] 0 [expr {$nx + $widest + 0.77}] 0]
set first 1
foreach role {vcasc vbias ref} {
    set u $haa::pins(ubias_n$role)
    set y [expr {$ny - [lindex [dict get $u bbox] 1]}]
    set p [haa::place ubias_n$role $nx $y]
    lassign [dict get $p b] bx1 by1 bx2 by2
    lassign [dict get $p s] sx1 sy1 sx2 sy2
    haa::rect m1 $bx1 $sy1 $sx2 $sy2
    if {!$first} {
        haa::rect m1 $bx1 $lasttop $bx2 $by1
    } else {
        set vsspin [list $bx1 $sy1 $bx2 $sy2]
        set first 0
    }
    set lasttop $by2
    lassign [dict get $p g] gx1 gy1 gx2 gy2
    haa::rect m1 $gx1 $gy1 [lindex $irail 2] $gy2
    haa::via1 {*}[haa::centre [list [lindex $irail 0] $gy1 [lindex $irail 2] $gy2]]
    lassign [dict get $p d] dx1 dy1 dx2 dy2
    set dy1 [expr {$dy2 - 0.32}]
    switch $role {
        ref {
            haa::rect m1 $dx1 $dy1 [lindex $irail 2] $dy2
            haa::via1 {*}[haa::centre [list [lindex $irail 0] $dy1 [lindex $irail 2] $dy2]]
            set itop $dy2
            set irefpin [list [lindex $irail 0] $dy1 [lindex $irail 2] $dy2]
        }
        vbias {
            set yy [lindex [haa::centre [list 0 $dy1 0 $dy2]] 1]
            haa::jump [lindex [haa::centre [list $dx1 0 $dx2 0]] 0] [lindex [haa::centre $brail] 0] $yy
            set bstop $yy
        }
        vcasc {
            set yy [lindex [haa::centre [list 0 $dy1 0 $dy2]] 1]
            haa::jump [lindex [haa::centre [list $dx1 0 $dx2 0]] 0] [lindex [haa::centre $crail] 0] $yy
            set cslow $yy
        }
    }
    set ny [expr {$by2 + 0.4}]
    if {$role eq "vcasc"} { set ibottom $gy1 }
}

# rails
set gatey [lindex [dict get $column gate] 1]
haa::rect m2 [lindex $arail 0] $cascy [lindex $arail 2] $top
haa::rect m2 [lindex $brail 0] [expr {min($gatey, $bstop - 0.25)}] [lindex $brail 2] [expr {max($top, $ty + 0.32)}]
haa::rect m2 [lindex $crail 0] [expr {min($cslow - 0.25, $gatey)}] [lindex $crail 2] $vtop
haa::rect m2 [lindex $irail 0] $ibottom [lindex $irail 2] $itop

# ports
haa::pin vdd m1 {*}[dict get $column vdd] 1
haa::pin vss m1 {*}$vsspin 2
haa::pin iref m2 {*}$irefpin 3
haa::pin vbias m2 {*}[dict get $column gate] 4
haa::pin vcasc m2 [lindex $crail 0] [expr {$vtop - 0.4}] [lindex $crail 2] $vtop 5
save ubias

set model sky130_fd_pr__pfet_01v8
set lines {}
for {set i 1} {$i <= 4} {incr i} {
    for {set f 1} {$f <= [dict get $src nf]} {incr f} {
        lappend lines [haa::fetline Mr${i}_$f ar vbias vdd vdd $model [dict get $src w] [dict get $src l]]
    }
}
for {set f 1} {$f <= [dict get $casc nf]} {incr f} {
    lappend lines [haa::fetline Mrc$f vbias vcasc ar ar $model [dict get $casc w] [dict get $casc l]]
}
for {set f 1} {$f <= [dict get $weak nf]} {incr f} {
    lappend lines [haa::fetline Mw$f vcasc vcasc vdd vdd $model [dict get $weak w] [dict get $weak l]]
}
set model sky130_fd_pr__nfet_01v8
foreach {role nf} $fingers drain {iref vbias vcasc} {
    for {set f 1} {$f <= $nf} {incr f} {
        lappend lines [haa::fetline M${role}_$f $drain iref vss vss $model [dict get $mirror w] [dict get $mirror l]]
    }
}
haa::writenetlist ubias "layout/ubias.tcl" {vdd vss iref vbias vcasc} $lines
finish ubias
