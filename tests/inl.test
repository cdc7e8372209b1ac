namespace import ::tcltest::*
set cases [file join $root tests cases]
set small [file join $cases inl_small.spice]
set smalltable [haa::readplacement [file join $cases inl_small.placement] inl]
set smallsizes {
    src {w 3 l 6 nf 1 dummy 0}
    casc {w 4 l 0.5 nf 1 dummy 0}
    sw {w 2 l 0.15 nf 1 dummy 0}
    weak {w 1 l 5 nf 1 dummy 0}
    copy {w 3.5 l 7 nf 1 dummy 0}
    fingers {vcasc 2 ref 2}
}

proc classified {name} {
    global cases smalltable smallsizes
    set subckt [haa::readsubckt inl [file join $cases $name.spice] tiny]
    return [haa::classify inl [dict get $subckt devices] $smalltable $smallsizes]
}

proc rounded {values {digits 6}} {
    return [lmap value $values {format %.${digits}f $value}]
}

# netlist

test inl-read {ports, X lines with their continuation, and no R or C} -body {
    set subckt [haa::readsubckt inl $small tiny]
    set x3 [lsearch -inline -index 1 [dict get $subckt devices] X3]
    list [dict get $subckt ports] [llength [dict get $subckt devices]] \
        [dict get $x3 nodes] [dict get $x3 params]
} -result {{vdd vss iref d1 d2 db1 db2 outp outn} 26 {x1_a iref vdd vdd} {w 3 l 6}}

test inl-read-missing {a missing netlist stops} -body {
    haa::readsubckt inl [file join $cases no_such.spice] tiny
} -returnCodes error -match glob -result {inl: no netlist *no_such.spice"}

test inl-read-garbled {a node after the parameters stops} -body {
    haa::readsubckt inl [file join $cases inl_garbled.spice] tiny
} -returnCodes error -match glob -result {*line 9: "vdd" follows the parameters}

test inl-read-no-subckt {a netlist without the cell stops} -body {
    haa::readsubckt inl $small dac16
} -returnCodes error -match glob -result {*holds no subcircuit dac16}

test inl-basenet {rc pieces fall back to their net} -body {
    lmap net {vdd__label0xt54 x1_a__w_n2025_14896t7 x3_a OUTP} {haa::basenet $net}
} -result {vdd x1_a x3_a outp}

# classes

test inl-classify {every pfet of the small array in its class, drain and source in either order} -body {
    set classes [classified inl_small]
    list [dict get $classes quarters] [dict get $classes replica] [dict get $classes dummy] \
        [dict get $classes heads] [dict get $classes bias]
} -result {{1 {X1 X2 X3 X4} 2 {X5 X6 X7 X8}} {X9 X10 X11 X12} {X13 X14 X15 X16} {1 {X17 X18 X19} 2 {X20 X21 X22}} {X23 X24 X25}}

test inl-classify-delvto {a delvto on the instance line stops} -body {
    classified inl_delvto
} -returnCodes error -result {inl: X5 carries delvto on its instance line, which the kit's subcircuit ignores}

test inl-classify-unknown {a finger with an unknown drain net stops} -body {
    classified inl_unknown
} -returnCodes error -match glob -result {inl: X7 (x2_b, iref, vdd, vdd; w=3 l=6) fits no class of the array}

test inl-classify-count {a cell with three quarters stops} -body {
    classified inl_three
} -returnCodes error -result {inl: cell 1 has 3 source quarters, not 4}

# device positions: inl_sites.spice on the grid of inl_small.placement

# inl_sites.devices as Magic's resistance extraction, and the cases made from
# it by moving, dropping, widening or garbling one device or by leaving out
# the scale line
set sitecases {
    inl_sites {}
    inl_sites_nosite {{move X3 264 4236}}
    inl_sites_twice {{move X3 264 1236}}
    inl_sites_cell {{move X1 4264 1236} {move X5 6264 2236}}
    inl_sites_kind {{move X10 264 236} {move X14 2264 236}}
    inl_sites_wide {{width X5 800}}
    inl_sites_lost {{drop X6}}
    inl_sites_garbled {{garble X3}}
    inl_sites_noscale {noscale}
}

# Write the extraction case NAME to the scratch folder and return its path.
proc extraction {name} {
    global cases sitecases
    set changes [dict get $sitecases $name]
    set devices {}
    set in [open [file join $cases inl_sites.devices]]
    set table [read $in]
    close $in
    foreach line [split $table \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign $line device x y length body gate first width second
        dict set devices $device [dict create x $x y $y length $length body $body gate $gate \
            first $first width $width second $second]
    }
    set scale 1
    foreach change $changes {
        lassign $change what device a b
        if {$what ne "noscale" && ![dict exists $devices $device]} {
            error "inl_sites.devices has no device $device"
        }
        switch -- $what {
            move { dict set devices $device x $a; dict set devices $device y $b }
            width { dict set devices $device width $a }
            drop { dict unset devices $device }
            garble { dict set devices $device y "[dict get $devices $device y].5" }
            noscale { set scale 0 }
        }
    }

    set text "# $name, written by tests/inl.test from inl_sites.devices\n"
    if {$scale} {
        append text "scale 1000 1 500000\n"
    }
    append text "killnode \"w_30_10#\"\nrnode \"w_30_10.t1\" 0 52.22 6264 2236 0\n"
    dict for {device d} $devices {
        dict with d {
            append text "device msubckt sky130_fd_pr__pfet_01v8 $x $y [expr {int($x) + 1}] [expr {int($y) + 1}]  "
            append text "\"$body\" \"$gate\" $length 0 \"$first\" $width 0 \"$second\" $width 0\n"
        }
    }
    append text "resist \"w_30_10.t1\" \"w_30_10.t2\" 1.5\n"
    set folder [file join [tcltest::temporaryDirectory] extractions]
    file mkdir $folder
    set path [file join $folder $name.res.ext]
    write_text $path $text
    return $path
}

proc sited {positions {classes ""}} {
    global cases smalltable
    set subckt [haa::readsubckt inl [file join $cases inl_sites.spice] tiny]
    if {$classes eq ""} {
        set classes [classified inl_sites]
    }
    set positions [haa::readpositions inl [extraction $positions]]
    return [haa::assign inl $classes [dict get $subckt devices] $positions $smalltable]
}

test inl-positions {gate corners, widths and node names in um and netlist spelling} -body {
    set positions [haa::readpositions inl [extraction inl_sites]]
    set first [lindex $positions 0]
    list [llength $positions] [dict get $first terminals] [dict get $first gate] [dict get $first body] \
        [rounded [list [dict get $first x] [dict get $first y] [dict get $first width]] 3]
} -result {17 {w_70_0t1 label0xt9} label2xt9 label0xt90 {21.320 16.180 3.000}}

test inl-positions-missing {a missing extraction stops} -body {
    haa::readpositions inl [file join $cases no_such.res.ext]
} -returnCodes error -match glob -result {inl: no resistance extraction *no_such.res.ext"}

test inl-positions-garbled {a coordinate that is no whole number stops} -body {
    haa::readpositions inl [extraction inl_sites_garbled]
} -returnCodes error -match glob -result {*inl_sites_garbled.res.ext line 6: "device msubckt * 264 2236.5 *" is not a device with a position, a gate and two terminals}

test inl-positions-no-scale {a device before the scale line stops} -body {
    haa::readpositions inl [extraction inl_sites_noscale]
} -returnCodes error -match glob -result {*inl_sites_noscale.res.ext line 4: a device before the scale line}

test inl-position-file {the extraction is found in a folder above the run} -setup {
    set top [file join [tcltest::temporaryDirectory] positionrun]
    file mkdir [file join $top cells tiny rc] [file join $top spec inl tt]
    write_text [file join $top cells tiny rc flat.res.ext] ""
} -body {
    string equal [haa::positionfile inl [file join $top spec inl tt] tiny] \
        [file normalize [file join $top cells tiny rc flat.res.ext]]
} -cleanup {
    file delete -force $top
} -result 1

test inl-position-file-missing {a run without an extraction of its cell stops} -setup {
    set top [file join [tcltest::temporaryDirectory] positionrun]
    file mkdir [file join $top cells other rc] [file join $top spec inl tt]
    write_text [file join $top cells other rc flat.res.ext] ""
} -body {
    haa::positionfile inl [file join $top spec inl tt] tiny
} -cleanup {
    file delete -force $top
} -returnCodes error -match glob -result {inl: no extraction cells/tiny/rc/flat.res.ext in "*spec/inl/tt" or a folder above it}

test inl-assign {each device on the site where the extraction puts it, not in name order} -body {
    set grid [sited inl_sites]
    list [llength $grid] {*}[lmap name {X1 X2 X3 X4 X5 X10 X14} {lrange [lsearch -inline -index 0 $grid $name] 1 end}]
} -result {16 {cell 1 4 2 3} {cell 1 1 1 0} {cell 1 3 2 0} {cell 1 2 1 3} {cell 2 2 1 2} {replica - 1 0 1} {dummy - - 0 0}}

test inl-assign-no-site {a device above the grid stops} -body {
    sited inl_sites_nosite
} -returnCodes error -result {inl: X3 at 1.320, 21.180 um lies on no site}

test inl-assign-twice {two devices on one site stop} -body {
    sited inl_sites_twice
} -returnCodes error -result {inl: X2 and X3 both sit on row 1 column 0}

test inl-assign-empty {a site without a device stops} -body {
    set classes [classified inl_sites]
    dict set classes dummy [lsearch -all -inline -not -exact [dict get $classes dummy] X16]
    sited inl_sites $classes
} -returnCodes error -result {inl: no device sits on row 0 column 3 (dummy)}

test inl-assign-cell {a quarter on a site of another cell stops} -body {
    sited inl_sites_cell
} -returnCodes error -result {inl: X1, a quarter of cell 1, sits on row 1 column 2 (cell 2 quarter 2)}

test inl-assign-kind {a replica quarter on a dummy site stops} -body {
    sited inl_sites_kind
} -returnCodes error -result {inl: X10, a replica quarter, sits on row 0 column 0 (dummy)}

test inl-assign-width {a device of another width in the extraction stops} -body {
    sited inl_sites_wide
} -returnCodes error -result {inl: X5 is 3 um wide in the netlist and 4 um in the extraction}

test inl-assign-lost {a device that the extraction lacks stops} -body {
    sited inl_sites_lost
} -returnCodes error -result {inl: X6 fits 0 devices of the extraction, not one}

test inl-assign-bare {a device without rc pieces fits every position and stops} -body {
    set devices [dict get [haa::readsubckt inl [file join $cases inl_sites.spice] tiny] devices]
    set index [lsearch -index 1 $devices X3]
    lset devices $index [dict replace [lindex $devices $index] nodes {x1_a iref vdd vdd}]
    set positions [haa::readpositions inl [extraction inl_sites]]
    haa::assign inl [classified inl_sites] $devices $positions $smalltable
} -returnCodes error -result {inl: X3 fits 17 devices of the extraction, not one}

# gradients: columns 0 to 3 at 10 um, rows 1 and 2 active at 5 um

test inl-plane-rows {0 degrees: 10 mV across the outer active columns, zero at the centre} -body {
    set plane [haa::plane $smalltable 0 0.010]
    rounded [lmap site {{1 0} {1 1} {1 2} {1 3} {0 0}} {expr {[dict get $plane $site] * 1e3}}] 4
} -result {-5.0000 -1.6667 1.6667 5.0000 -5.0000}

test inl-plane-columns {90 degrees: the same slope across the rows} -body {
    set plane [haa::plane $smalltable 90 0.010]
    rounded [lmap site {{1 0} {2 0} {3 0}} {expr {[dict get $plane $site] * 1e3}}] 4
} -result {-0.8333 0.8333 2.5000}

test inl-plane-diagonal {45 degrees: the same slope along the diagonal} -body {
    set plane [haa::plane $smalltable 45 0.010]
    rounded [list [expr {([dict get $plane {2 3}] - [dict get $plane {1 0}]) * 1e3}]] 4
} -result [format %.4f [expr {(30 + 5) / sqrt(2) / 3.0}]]

test inl-bowl {10 mV at the corner sites, zero at the centre} -body {
    set bowl [haa::bowl $smalltable 0.010]
    rounded [lmap site {{1 0} {2 3} {1 1}} {expr {[dict get $bowl $site] * 1e3}}] 4
} -result [rounded [list 10 10 [expr {10 * (25 + 6.25) / (225 + 6.25)}]] 4]

test inl-span {the span of the applied offsets at 0 degrees} -body {
    set plane [haa::plane $smalltable 0 0.010]
    set values [lmap site {{1 0} {1 1} {1 2} {1 3}} {dict get $plane $site}]
    format %.6f [haa::checkspan inl $values 0.010 0.01]
} -result 0.010000

test inl-span-inside {10.09 mV is within 1 %} -body {
    format %.5f [haa::checkspan inl {-0.005 0.00509} 0.010 0.01]
} -result 0.01009

test inl-span-over {10.11 mV stops} -body {
    haa::checkspan inl {-0.005 0.00511} 0.010 0.01
} -returnCodes error -result {inl: the applied offsets span 10.11 mV, not 10 mV within 1.0 %}

test inl-span-under {9.89 mV stops} -body {
    haa::checkspan inl {0.00489 -0.005} 0.010 0.01
} -returnCodes error -result {inl: the applied offsets span 9.89 mV, not 10 mV within 1.0 %}

test inl-span-none {offsets that were never applied stop} -body {
    haa::checkspan inl {0 0 0 0} 0.010 0.01
} -returnCodes error -result {inl: the applied offsets span 0 mV, not 10 mV within 1.0 %}

# endpoint INL

test inl-endpoint-first {the worst code first} -body {
    lassign [haa::endpointinl inl {0 1.1 2 2.95 4}] worst code inl
    list [format %.4f $worst] $code [rounded $inl 4]
} -result {0.1000 1 {0.0000 0.1000 0.0000 -0.0500 0.0000}}

test inl-endpoint-last {the worst code last} -body {
    lassign [haa::endpointinl inl {0 1.05 2 2.9 4}] worst code
    list [format %.4f $worst] $code
} -result {0.1000 3}

test inl-endpoint-offset {an offset at code 0 and a gain error fall out of the fit} -body {
    lassign [haa::endpointinl inl {5 7.2 9 11 13}] worst code
    list [format %.4f $worst] $code
} -result {0.1000 1}

test inl-endpoint-empty {an empty list stops} -body {
    haa::endpointinl inl {}
} -returnCodes error -result {inl: the code list holds 0 currents, too few for an endpoint fit}

test inl-endpoint-garbled {a garbled list stops} -body {
    haa::endpointinl inl {0 1.0 x 3}
} -returnCodes error -result {inl: the code list holds "x", which is not a current}

test inl-endpoint-falling {a current that falls with the code stops} -body {
    haa::endpointinl inl {4 3 2 1 0}
} -returnCodes error -result {inl: the current does not rise from code 0 to code 4}

test inl-cumulative {single-cell currents added in sequence order} -body {
    rounded [haa::cumulative inl 0.1 {1.1 1.2 0.9}] 2
} -result {0.10 1.10 2.20 3.00}

test inl-cumulative-garbled {a garbled single-cell list stops} -body {
    haa::cumulative inl 0.1 {1.1 {} 0.9}
} -returnCodes error -result {inl: the single-cell list holds "", which is not a current}

test inl-worst-first {the greatest first} -body {
    haa::worst inl {a0 0.0003 a45 0.0001 a90 -0.0002}
} -result {a0 0.0003}

test inl-worst-last {the greatest last, and a negative one by its magnitude} -body {
    list [haa::worst inl {a0 0.0001 a45 0.0003}] [haa::worst inl {a0 0.0001 a45 -0.0004}]
} -result {{a45 0.0003} {a45 -0.0004}}

test inl-worst-empty {nothing to pick from stops} -body {
    haa::worst inl {}
} -returnCodes error -result {inl: no figures to pick the worst of}

test inl-worst-garbled {a figure that is no number stops} -body {
    haa::worst inl {a0 0.0001 a45 nan?}
} -returnCodes error -result {inl: a45 is "nan?", not a number}

# hand check: 10 uA a cell, 5 /V, so 50 nA a mV over four quarters

test inl-hand {gm/I from the step and the ratio of one quarter's change} -body {
    rounded [haa::handcheck inl 10e-6 10.05e-6 9.9375e-6 -5e-3 4 0.2] 4
} -result [rounded [list 5 -62.5e-9 -62.5e-9 1] 4]

test inl-hand-inside {a ratio of 1.19 passes} -body {
    format %.2f [lindex [haa::handcheck inl 10e-6 10.05e-6 [expr {10e-6 - 1.19 * 62.5e-9}] -5e-3 4 0.2] 3]
} -result 1.19

test inl-hand-over {a ratio of 1.21 stops} -body {
    haa::handcheck inl 10e-6 10.05e-6 [expr {10e-6 - 1.21 * 62.5e-9}] -5e-3 4 0.2
} -returnCodes error -match glob -result {*1.210 times gm/I times its offset}

test inl-hand-under {a ratio of 0.79 stops} -body {
    haa::handcheck inl 10e-6 10.05e-6 [expr {10e-6 - 0.79 * 62.5e-9}] -5e-3 4 0.2
} -returnCodes error -match glob -result {*0.790 times gm/I times its offset}

test inl-hand-sense {an offset applied with the wrong sign stops} -body {
    haa::handcheck inl 10e-6 10.05e-6 10.0625e-6 -5e-3 4 0.2
} -returnCodes error -match glob -result {*-1.000 times gm/I times its offset}

test inl-hand-flat {a step that moved nothing stops} -body {
    haa::handcheck inl 10e-6 10e-6 10e-6 -5e-3 4 0.2
} -returnCodes error -result {inl: a 1 mV step on every quarter left the current unchanged}

# other cells: a change of 100 nA expected of cell 2

test inl-others-first {the greatest change first} -body {
    lassign [haa::othercells inl {1 10e-6 2 10e-6 3 10e-6} {1 10.0008e-6 2 10.1e-6 3 9.9997e-6} 2 100e-9 0.01] cell ratio
    list $cell [format %.4f $ratio]
} -result {1 0.0080}

test inl-others-last {the greatest change last} -body {
    lassign [haa::othercells inl {1 10e-6 2 10e-6 3 10e-6} {1 10.0003e-6 2 10.1e-6 3 9.9992e-6} 2 100e-9 0.01] cell ratio
    list $cell [format %.4f $ratio]
} -result {3 0.0080}

test inl-others-inside {0.99 % of the expected change passes} -body {
    format %.4f [lindex [haa::othercells inl {1 10e-6 2 10e-6} {1 10.00099e-6 2 10.1e-6} 2 100e-9 0.01] 1]
} -result 0.0099

test inl-others-over {1.01 % of the expected change stops} -body {
    haa::othercells inl {1 10e-6 2 10e-6} {1 10.00101e-6 2 10.1e-6} 2 100e-9 0.01
} -returnCodes error -result {inl: cell 1 moved by 1.01 % of the change expected of cell 2, over 1.0 %}

test inl-others-missing {a cell without a current under the probe stops} -body {
    haa::othercells inl {1 10e-6 2 10e-6 3 10e-6} {2 10.1e-6 3 10e-6} 2 100e-9 0.01
} -returnCodes error -result {inl: cell 1 has no current with the quarter offset}

test inl-others-garbled {a current that is no number stops} -body {
    haa::othercells inl {1 10e-6 2 10e-6} {1 nan 2 10.1e-6} 2 100e-9 0.01
} -returnCodes error -result {inl: cell 1 has "nan", which is not a current}

test inl-others-alone {a probed cell with no other stops} -body {
    haa::othercells inl {2 10e-6} {2 10.1e-6} 2 100e-9 0.01
} -returnCodes error -result {inl: no cell besides cell 2 to compare}

# One quarter alone on the extracted dac16 at tt, 27 C: the quarter on row 1
# column 3 (cell 3 quarter 1) is offset by 10 mV and every cell is steered to
# outp in turn. gm/I comes from a 1 mV step on the four quarters of cell 3,
# and by hand from the quarter's operating point as 2 / (|Vgs| - |Vth|),
# which ignores the mobility's fall with the field, so the two agree only to
# about 5 %.
proc delvto {device} {
    return "@m.xdac.[string tolower $device].$haa::inner\[delvto\]"
}

proc siteprobe {} {
    global root
    if {[info exists ::siteprobefound]} {
        return $::siteprobefound
    }
    set netlist [file join $root build extracted dac16.spice]
    set extractions [glob -nocomplain [file join $root build signoff dac16.extract.* cells dac16 rc flat.res.ext]]
    if {![file isfile $netlist] || [llength $extractions] == 0} {
        error "no extracted dac16 with its positions under build/ (make dac16)"
    }
    set extraction [lindex [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} $extractions] end]
    namespace eval layout [list source [file join $root layout sizes.tcl]]
    set table [haa::readplacement [file join $root cells dac16.placement] inl]
    set subckt [haa::readsubckt inl $netlist dac16]
    set classes [haa::classify inl [dict get $subckt devices] $table [array get layout::sizes]]
    set grid [haa::assign inl $classes [dict get $subckt devices] [haa::readpositions inl $extraction] $table]

    set probed [lsearch -inline -index 4 [lsearch -all -inline -index 5 $grid 3] 1]
    lassign $probed probe - cell
    set quarters [lmap entry [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 $grid cell] $cell] {lindex $entry 0}]
    set dir [file join [tcltest::temporaryDirectory] siteprobe]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir header.spice] \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n.temp 27\n"
    set circuit [haa::testcircuit "one quarter of dac16 alone" dac16 [dict get $subckt ports] $table \
        [file join $dir header.spice] $netlist 1.8]

    set text "${circuit}.control\nset num_threads=1\nset numdgt=15\nalter vcell dc = $cell\nop\n"
    set names {}
    foreach device $quarters {
        append text "let b_$device = [delvto $device]\nprint b_$device\n"
        lappend names b_$device
    }
    set inner "@m.xdac.[string tolower $probe].$haa::inner"
    foreach name {gm id vgs vth} {
        append text "let op_$name = $inner\[$name\]\nprint op_$name\n"
        lappend names op_$name
    }
    set base [haa::ngspice inl $dir base "$text.endc\n.end" $names]

    set text "${circuit}.control\nset num_threads=1\nset numdgt=15\ndc vcell 0 16 1\n"
    set names {}
    for {set number 1} {$number <= 16} {incr number} {
        append text "let before_$number = i(vp)\[$number\]\nprint before_$number\n"
        lappend names before_$number
    }
    foreach device $quarters {
        append text "alter [delvto $device] = [format %.12e [expr {[dict get $base b_[string tolower $device]] + 1e-3}]]\n"
    }
    append text "alter vcell dc = $cell\nop\nlet step = i(vp)\nprint step\n"
    foreach device $quarters {
        append text "alter [delvto $device] = [format %.12e [dict get $base b_[string tolower $device]]]\n"
    }
    append text "alter [delvto $probe] = [format %.12e [expr {[dict get $base b_[string tolower $probe]] + 0.010}]]\n"
    append text "dc vcell 0 16 1\n"
    for {set number 1} {$number <= 16} {incr number} {
        append text "let after_$number = i(vp)\[$number\]\nprint after_$number\n"
        lappend names after_$number
    }
    lappend names step
    set values [haa::ngspice inl $dir probe "$text.endc\n.end" $names]
    set ::siteprobefound [dict create cell $cell base $base values $values]
    return $::siteprobefound
}

proc probecurrents {found prefix} {
    set result [dict create]
    for {set number 1} {$number <= 16} {incr number} {
        dict set result $number [dict get $found values ${prefix}_$number]
    }
    return $result
}

test inl-probe-cell {10 mV on the quarter of cell 3 at row 1 column 3 moves cell 3 by gm/I times 10 mV over four, within 5 %} -body {
    set found [siteprobe]
    set cell [dict get $found cell]
    set before [probecurrents $found before]
    set after [probecurrents $found after]
    lassign [haa::handcheck inl [dict get $before $cell] [dict get $found values step] [dict get $after $cell] 0.010 4 0.05] gmi predicted measured ratio
    list $cell [expr {$predicted > 100e-9 && abs($ratio - 1) < 0.05}]
} -result {3 1}

test inl-probe-others {no other cell moves by 1 % of the change of cell 3} -body {
    set found [siteprobe]
    set before [probecurrents $found before]
    set after [probecurrents $found after]
    set values [dict get $found values]
    set gmi [expr {([dict get $values step] - [dict get $before 3]) / ([dict get $before 3] * 1e-3)}]
    set predicted [expr {$gmi * 0.010 * [dict get $before 3] / 4}]
    expr {[lindex [haa::othercells inl $before $after 3 $predicted 0.01] 1] < 0.01}
} -result 1

test inl-probe-gmi {gm/I of the 1 mV step against 2 / (|Vgs| - |Vth|) within 10 % and the operating point's gm/Id within 8 %} -body {
    set found [siteprobe]
    set base [dict get $found base]
    set values [dict get $found values]
    set before [dict get $values before_3]
    set gmi [expr {([dict get $values step] - $before) / ($before * 1e-3)}]
    set hand [expr {2.0 / (abs([dict get $base op_vgs]) - abs([dict get $base op_vth]))}]
    set op [expr {abs([dict get $base op_gm] / [dict get $base op_id])}]
    list [expr {abs($gmi / $hand - 1) < 0.10}] [expr {abs($gmi / $op - 1) < 0.08}]
} -result {1 1}

# simulator output

test inl-printed {values by name} -body {
    set values [haa::readprinted inl "Circuit: x\ns_a0_0 = 5.47e-12\nB_X1 = -1.0e-02\n" {s_a0_0 b_x1}]
    list [dict get $values s_a0_0] [dict get $values b_x1]
} -result {5.47e-12 -1.0e-02}

test inl-printed-missing {a value that ngspice never printed stops} -body {
    haa::readprinted inl "s_a0_0 = 5.47e-12\n" {s_a0_0 s_a0_1}
} -returnCodes error -result {inl: ngspice printed no s_a0_1}

test inl-printed-error {an error line stops} -body {
    haa::readprinted inl "Error: no such vector s_a0_1\ns_a0_0 = 5.47e-12\n" {s_a0_0}
} -returnCodes error -result {inl: ngspice: Error: no such vector s_a0_1}

# placement table pitch

test table-pitch {the pitch line is read} -body {
    dict get $smalltable pitch
} -result {10 5}

test table-pitch-missing {a table without a pitch line stops} -setup {
    set path [file join [tcltest::temporaryDirectory] nopitch.placement]
    set in [open [file join $cases inl_small.placement]]
    set text [read $in]
    close $in
    set out [open $path w]
    puts $out [regsub {pitch 10 5\n} $text {}]
    close $out
} -body {
    haa::readplacement $path inl
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {inl: the placement table "*nopitch.placement" has no pitch line}

test table-pitch-garbled {a pitch of one number stops} -setup {
    set path [file join [tcltest::temporaryDirectory] badpitch.placement]
    set in [open [file join $cases inl_small.placement]]
    set text [read $in]
    close $in
    set out [open $path w]
    puts $out [regsub {pitch 10 5} $text {pitch 10}]
    close $out
} -body {
    haa::readplacement $path inl
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 3: "pitch 10" is not a column and a row pitch in um}
