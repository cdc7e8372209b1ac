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

test inl-assign {quarters in quarter order, dummies in table order, each class in netlist order} -body {
    set grid [haa::assign [classified inl_small] $smalltable]
    lmap name {X1 X4 X6 X11 X13 X16} {lrange [lsearch -inline -index 0 $grid $name] 1 end}
} -result {{cell 1 1 1 0} {cell 1 4 2 3} {cell 2 2 1 2} {replica - 3 3 1} {dummy - - 0 0} {dummy - - 3 3}}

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
