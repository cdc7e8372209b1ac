namespace import ::tcltest::*

# haa::route as typed

proc drawn {} {
    select top cell
    return [lmap value [box values] {haa::trim $value}]
}

test route-typed {the bare command paints the 20 um m3 pair at the origin into the edit cell, and draws no cell and writes no netlist} -body {
    load route_typed
    set cells [cells_now]
    set files [written]
    set bus [haa::route -bus {outp outn} -shield vss]
    list [dict get $bus tracks] [dict get $bus layer] [dict get $bus below] [dict get $bus pitch] \
        [dict get $bus bbox] [drawn] [expr {[cells_now] eq $cells}] [expr {[written] eq $files}]
} -result {{{vss {0 0 20 0.3}} {outp {0 0.6 20 0.9}} {outn {0 1.2 20 1.5}} {vss {0 1.8 20 2.1}}} m3 m2 0.6 {0 -0.2 20 2.3} {0 -0.2 20 2.3} 1 1}

test route-typed-defaults {the bare command draws what the defaults spelt out draw} -body {
    load route_spelt
    set spelt [haa::route -bus {outp outn} -shield vss -from {0 0} -length 20 -dir h -layer m3 -width 0.3 -space 0.3]
    load route_bare
    set bare [haa::route -bus {outp outn} -shield vss]
    expr {$spelt eq $bare}
} -result 1

# bounds

set sixteen {a b c d e f g h i j k l m n o p}
set pair {-bus {outp outn} -shield vss}

foreach {case arguments message} [list \
    length-under [list {*}$pair -length 0.795] {-length 0.795 is under 0.8, the least that holds the shield via and meets the m3 area rule, and must lie from 0.8 to 2000 um} \
    length-under-m2 [list {*}$pair -layer m2 -width 0.14 -length 0.48] {-length 0.48 is under 0.485, the least that holds the shield via and meets the m2 area rule, and must lie from 0.485 to 2000 um} \
    length-under-wide [list {*}$pair -width 1 -length 0.495] {-length 0.495 is under 0.5, the least that holds the shield via and meets the m3 area rule, and must lie from 0.5 to 2000 um} \
    length-over [list {*}$pair -length 2000.005] {-length 2000.005 is over the longest bus and must lie from 0.8 to 2000 um} \
    width-under [list {*}$pair -width 0.295] {-width 0.295 is under the m3 minimum width 0.3 (met3.1) and must lie from 0.3 to 5 um} \
    width-under-m2 [list {*}$pair -layer m2 -width 0.135] {-width 0.135 is under the m2 minimum width 0.14 (met2.1) and must lie from 0.14 to 5 um} \
    width-over [list {*}$pair -width 5.005 -space 0.4] {-width 5.005 is over the widest track and must lie from 0.3 to 5 um} \
    space-under [list {*}$pair -space 0.295] {-space 0.295 is under the m3 minimum spacing 0.3 (met3.2) and must lie from 0.3 to 5 um} \
    space-under-m4 [list {*}$pair -layer m4 -space 0.295] {-space 0.295 is under the m4 minimum spacing 0.3 (met4.2) and must lie from 0.3 to 5 um} \
    space-over [list {*}$pair -space 5.005] {-space 5.005 is over the widest spacing and must lie from 0.3 to 5 um} \
    bus-none {-bus {} -shield vss} {-bus names no net and must name 1 to 16} \
    bus-over [list -bus [list {*}$sixteen q] -shield vss] {-bus names 17 nets and must name 1 to 16} \
] {
    test route-bound-$case "a value just past a bound stops and names the option, the value and the range ($case)" -body {
        refused [list haa::route -name bad_route {*}$arguments]
    } -result "haa::route: $message"
}

# Each bus at a bound is drawn and must pass Magic's full rules, so that no
# bound admits a bus that the kit refuses.
foreach {case arguments tracks} [list \
    shortest [list {*}$pair -length 0.8] 4 \
    shortest-m2 [list {*}$pair -layer m2 -width 0.14 -space 0.14 -length 0.485] 4 \
    shortest-m4 [list {*}$pair -layer m4 -length 0.8] 4 \
    shortest-wide [list {*}$pair -width 1 -length 0.5] 4 \
    longest-widest [list {*}$pair -width 5 -space 5 -length 2000] 4 \
    widest-m2-v [list {*}$pair -layer m2 -width 5 -space 0.28 -length 2000 -dir v] 4 \
    one {-bus outp -shield vss} 3 \
    sixteen [list -bus $sixteen -shield vss -length 0.8] 18 \
] {
    test route-bound-at-$case "a bus at a bound is drawn and meets Magic's full rules ($case)" -body {
        set bus [haa::route {*}$arguments -name at_$case]
        load at_$case
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        list [llength [dict get $bus tracks]] [drc listall why]
    } -result [list $tracks {}]
}

# garbled nets and start points

foreach {case arguments message} [list \
    bus-open-brace [list -bus "\{outp outn" -shield vss] "-bus \"\{outp outn\" is not a list of nets" \
    bus-nested {-bus {outp {a b}} -shield vss} {-bus net "a b" is not a net name (a letter, then letters, digits, _ or [])} \
    bus-dash {-bus {outp out-n} -shield vss} {-bus net "out-n" is not a net name (a letter, then letters, digits, _ or [])} \
    bus-twice {-bus {outp outp} -shield vss} {-bus "outp outp" names a net twice} \
    no-shield {-bus {outp outn}} {option "-shield" is required} \
    shield-two {-bus {outp outn} -shield {vss gnd}} {-shield "vss gnd" is not one net} \
    shield-open-brace [list -bus {outp outn} -shield "\{vss"] "-shield \"\{vss\" is not one net" \
    from-open-brace [list -bus {outp outn} -shield vss -from "\{0 0"] "-from \"\{0 0\" is not two numbers" \
    from-three {-bus {outp outn} -shield vss -from {0 0 0}} {-from "0 0 0" is not two numbers} \
    from-comma {-bus {outp outn} -shield vss -from 0,0} {-from "0,0" is not two numbers} \
    from-empty {-bus {outp outn} -shield vss -from {}} {-from "" is not two numbers} \
    from-off-grid {-bus {outp outn} -shield vss -from {0 0.002}} {-from 0.002 must lie on the 5 nm grid} \
    length-word {-bus {outp outn} -shield vss -length long} {-length "long" is not a number} \
] {
    test route-garbled-$case "a garbled net list or start point stops and draws nothing ($case)" -body {
        refused [list haa::route -name bad_route {*}$arguments]
    } -result "haa::route: $message"
}
