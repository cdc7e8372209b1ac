namespace import ::tcltest::*

# Magic's units command called as ::units fails with no message, so it is
# called as magic::units
set unitsbefore [magic::units]
magic::units microns
set stylebefore [drc list style]
drc style drc(full)

proc drcfound {cell} {
    load $cell -silent
    select top cell
    drc check
    drc catchup
    set found {}
    foreach {why boxes} [drc listall why] {
        dict incr found $why [llength $boxes]
    }
    return $found
}

# CELL placed in a cell of its own with a ring of TYPE around BOX
proc ringed {name cell type box args} {
    haa::fresh $name
    if {[info exists haa::pins($cell)]} {
        haa::place $cell 0 0
    } else {
        box values 0i 0i 0i 0i
        getcell $cell child 0i 0i parent 0i 0i
    }
    haa::ring -type $type -around $box {*}$args
    save $name
    return $name
}

proc union {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# the two units of the first report, side by side
haa::unit pfet_01v8 -w 2 -l 0.5 -nf 2 -dummy 1 -name rt_u1
haa::unit nfet_01v8 -w 2 -l 0.5 -nf 2 -dummy 1 -name rt_u2
haa::fresh rt_pair
set placed1 [haa::place rt_u1 0 0]
set placed2 [haa::place rt_u2 [expr {[lindex [dict get $placed1 bbox] 2] + 2.81}] 0]
save rt_pair
set pairbox [union [dict get $placed1 bbox] [dict get $placed2 bbox]]
set u1box [dict get $haa::pins(rt_u1) bbox]

foreach type {ntap ptap} {
    test ring-pair-$type "a $type ring at the default space around two units is clean in Magic's full rules" -body {
        drcfound [ringed rt_pair_$type rt_pair $type $pairbox]
    } -result {}
}

# Each default is the least space, so 5 nm less breaks the rule behind it
# around the unit that has that layer on its bounding box.
foreach {type unit space rule} {
    ntap rt_u1 1.265 (nwell.2a)
    ptap rt_u2 0.14 (diff/tap.3)
} {
    test ring-least-$type "the default space of a $type ring is the least: 5 nm less breaks $rule" -body {
        set box [dict get $haa::pins($unit) bbox]
        list [drcfound [ringed rt_least_$type $unit $type $box]] \
            [lmap why [dict keys [drcfound [ringed rt_under_$type $unit $type $box -space $space]]] {lindex $why end}]
    } -result [list {} [list $rule]]
}

haa::unit pfet_01v8 -w 0.42 -l 0.15 -name rt_pmin
haa::unit nfet_01v8 -w 0.42 -l 0.15 -dummy 1 -name rt_nmin
haa::unit pfet_01v8 -w 10 -l 1.95 -nf 8 -dummy 2 -name rt_pbig
haa::unit nfet_01v8 -w 10 -l 1.95 -nf 8 -dummy 2 -name rt_nbig
haa::unit pnp_05v5 -name rt_pnp
haa::res -r 6.25k -name rt_res
haa::mim -c 1p -name rt_mim
source [file join $root layout sizes.tcl]
haa::cell -src $sizes(src) -casc $sizes(casc) -sw $sizes(sw) -name rt_ucell

foreach cell {rt_pmin rt_nmin rt_pbig rt_nbig rt_pnp rt_res rt_mim rt_ucell} {
    foreach type {ntap ptap} {
        test ring-clean-$cell-$type "a $type ring at the default space around $cell is clean in Magic's full rules" -body {
            if {[info exists haa::pins($cell)]} {
                set box [dict get $haa::pins($cell) bbox]
            } else {
                set box $cell
            }
            drcfound [ringed rt_clean_${cell}_$type $cell $type $box]
        } -result {}
    }
}

# -around in Magic's units

set inum [haa::ring -type ntap -around $u1box -name rt_um]

foreach units {default internal lambda microns} {
    test ring-box-values-$units "-around \[box values\] under Magic's $units units gives the ring of the box in um" -body {
        magic::units $units
        load rt_u1 -silent
        select top cell
        set box [box values]
        set ring [haa::ring -type ntap -around $box -name rt_values_$units]
        magic::units microns
        expr {$ring eq $inum}
    } -result 1
}

test ring-keeps-units {Magic's units and box are as they were after a ring} -body {
    haa::fresh rt_keep
    magic::units lambda
    box values 1 2 3 4
    haa::ring -type ptap -around {0 0 10 10}
    set kept [list [magic::units] [box values]]
    magic::units microns
    set kept
} -result {{lambda noprint} {1 2 3 4}}

test ring-cell-name {the name of a cell in memory gives the ring of its bounding box} -body {
    expr {[haa::ring -type ntap -around rt_u1 -name rt_named] eq $inum}
} -result 1

test ring-suffixes {numbers with Magic's suffixes um, i and l are read as Magic reads them} -body {
    lassign $u1box x1 y1 x2 y2
    set box [list ${x1}um [expr {round($y1 / 0.005)}]i [expr {round($x2 / 0.01)}]l ${y2}um]
    expr {[haa::ring -type ntap -around $box -name rt_suffixes] eq $inum}
} -result 1

test ring-off-grid {an edge between grid points is rounded away from the box} -body {
    dict get [haa::ring -type ptap -around {1 2 11 7.002} -space 0.5 -name rt_offgrid] inner
} -result {0.5 1.5 11.5 7.505}

test ringdraw-um {haa::ringdraw reads um whatever Magic's units} -body {
    magic::units internal
    haa::fresh rt_draw
    set ring [haa::ringdraw -type ntap -around $u1box]
    magic::units microns
    expr {$ring eq $inum}
} -result 1

test ring-primitives-units {the pnp and the resistor, which draw their own rings, draw the same under any units} -body {
    set drawn {}
    foreach units {internal microns} {
        magic::units $units
        lappend drawn [haa::unit pnp_05v5 -name rt_pnp_$units] [haa::res -r 6.25k -name rt_res_$units]
    }
    magic::units microns
    expr {[lrange $drawn 0 1] eq [lrange $drawn 2 3]}
} -result 1

foreach {units name} {microns {(microns)} internal {(internal units of 0.005 um)}} {
    test ring-garbled-$units "a garbled -around is refused and names Magic's $units units" -body {
        magic::units $units
        set message [refused {haa::ring -type ntap -around {0 0 a 10} -name bad_ring}]
        magic::units microns
        set message
    } -match glob -result "haa::ring: -around \"a\" is not a number in Magic's current units $name *\"0 0 a 10\""
}

test ring-not-a-cell {a word that is no cell in memory is refused} -body {
    refused {haa::ring -type ptap -around rt_nosuchcell -name bad_ring}
} -result {haa::ring: -around "rt_nosuchcell" is not a box of four numbers in Magic's current units (microns), or the name of a cell in memory}

test ring-empty-cell {a cell with nothing drawn in it is refused} -body {
    cellname create rt_empty
    refused {haa::ring -type ptap -around rt_empty -name bad_ring}
} -result {haa::ring: -around "rt_empty" names a cell with nothing drawn in it}

# bounds

foreach {case arguments message} {
    space-over {-around {0 0 10 10} -space 50.005} {-space 50.005 is over 50; the range is 0 to 50 um}
    space-under {-around {0 0 10 10} -space -0.005} {-space -0.005 is under 0; the range is 0 to 50 um}
    width-under {-around {0 0 10 10} -width 0.405} {-width 0.405 is under the legal minimum 0.41 for a tap ring (licon.7); the range is 0.41 to 5 um}
    width-over {-around {0 0 10 10} -width 5.005} {-width 5.005 is over 5; the range is 0.41 to 5 um}
    width-x {-around {0 0 2000.005 10}} {-around "0 0 2000.005 10" has a side of 2000.005 um, over 2000; the range of a side is up to 2000 um}
    height-y {-around {0 -1000 10 1000.005}} {-around "0 -1000 10 1000.005" has a side of 2000.005 um, over 2000; the range of a side is up to 2000 um}
} {
    test ring-bound-$case "a value just past a bound is refused and names the range ($case)" -body {
        refused [list haa::ring -type ntap {*}$arguments -name bad_ring]
    } -result "haa::ring: $message"
}

test ring-bounds-met {values at the bounds draw} -body {
    set wide [haa::ring -type ptap -around {0 0 2000 10} -space 50 -width 5 -name rt_bounds]
    dict get $wide inner
} -result {-50.0 -50.0 2050.0 60.0}

magic::units {*}$unitsbefore
drc style $stylebefore
