namespace import ::tcltest::*

# The current a bench printed, or "none".
proc drawn {found} {
    expr {[dict exists $found i_sink_ua] ? [dict get $found i_sink_ua] : "none"}
}

# An ideal current beside a resistance to a second 0.9 V source: the bench
# reads the current, and the resistance alone at 1 kHz.
proc norton {microamps megohms} {
    list "Inorton out 0 ${microamps}u" "Rnorton out mid ${megohms}meg" {Vmid mid 0 0.9}
}

# stand-ins

foreach {current resistance} {80 20 80 6} {
    test sink-norton-$current-$resistance "$current uA beside $resistance MOhm reads back both" -body {
        set found [spice sink-norton-$current-$resistance [swapped sink [norton $current $resistance]]]
        list [within $found i_sink_ua $current 0.001] [within $found rout_mohm $resistance 0.01]
    } -result {ok ok}
}

# just past each bound of the rows, the bench reads the value itself
foreach {current resistance} {77.9 20 82.1 20 80 4.9} {
    test sink-past-$current-$resistance "$current uA beside $resistance MOhm reads as such" -body {
        set found [spice sink-past-$current-$resistance [swapped sink [norton $current $resistance]]]
        list [within $found i_sink_ua $current 0.0002] [within $found rout_mohm $resistance 0.002]
    } -result {ok ok}
}

test sink-wrong-sense {a stand-in that sources 80 uA reads -80 uA and has no impedance} -body {
    set found [spice sink-wrong-sense [swapped sink {{Inorton 0 out 80u} {Rnorton out mid 20meg} {Vmid mid 0 0.9}}]]
    list [within $found i_sink_ua -80 0.001] [dict exists $found rout_mohm]
} -result {ok 0}

test sink-no-cell {an open output draws no current and has no impedance} -body {
    set found [spice sink-no-cell [swapped sink {}]]
    list [expr {abs([drawn $found]) < 1e-3}] [dict exists $found rout_mohm]
} -result {1 0}

test sink-floating {a cell whose output is joined to nothing gives no passing figure} -body {
    set found [spice sink-floating [swapped sink {
        {Iref vdd iref 10u}
        {Xsink out iref vss isink}
        {.subckt isink out iref vss}
        {Rload iref vss 10k}
        {.ends isink}}]]
    list [expr {abs([drawn $found]) < 1e-3}] [dict exists $found rout_mohm]
} -result {1 0}

test sink-undefined {an undefined cell gives no figure} -body {
    set found [spice sink-undefined [swapped sink {{Iref vdd iref 10u} {Xsink out iref vss isink}}]]
    list [dict exists $found i_sink_ua] [dict exists $found rout_mohm]
} -result {0 0}

# hand checks on the schematic at tt, 27 C

# The bench with the schematic netlist and the operating point of one finger
# of each device printed after its own figures.
proc sinkschematic {} {
    if {[info exists ::sinkfound]} {
        return $::sinkfound
    }
    set probes {}
    foreach {name device} {mr xmr_1 mo xmo_1 mco xmco_1} {
        foreach parameter {id gm gmbs gds} {
            lappend probes "let ${name}_$parameter = @m.xsink.$device.msky130_fd_pr__nfet_01v8\[$parameter\]" \
                "echo \"${name}_$parameter = \$&${name}_$parameter\""
        }
    }
    set library [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice]
    set deck [list "isink on the schematic" ".lib $library tt" \
        ".include [file join $::root cells isink.spice]" {.param vdd=1.8}]
    set in [open [file join $::root benches sink.sp]]
    set lines [lrange [split [read $in] \n] 1 end]
    close $in
    foreach line $lines {
        if {$line eq ".endc"} {
            lappend deck {*}$probes
        }
        lappend deck $line
    }
    set ::sinkfound [spice sink-schematic [join $deck \n]]
    return $::sinkfound
}

# The output mirror has eight times the fingers of the reference mirror, so
# the sink carries eight times the bench's 10 uA reference.
test sink-hand-ratio {the sink current against the 8:1 finger ratio times the reference} -body {
    set in [open [file join $::root cells isink.spice]]
    set netlist [read $in]
    close $in
    set ratio [expr {double([llength [regexp -all -inline -line {^XMo_\d+ } $netlist]]) \
        / [llength [regexp -all -inline -line {^XMr_\d+ } $netlist]]}]
    list $ratio [within [sinkschematic] i_sink_ua [expr {$ratio * 10.0}] 0.005]
} -result {8.0 ok}

# Eight cascode fingers on eight mirror fingers: gm and gmbs add, and each
# output conductance is eight times a finger's, so
# rout = ro_c + ro_m + (gm_c + gmbs_c) ro_c ro_m with ro = 1 / (8 gds).
test sink-hand-rout {rout against gm ro squared of the output cascode and mirror} -body {
    set found [sinkschematic]
    dict with found {}
    set rc [expr {1.0 / (8 * $mco_gds)}]
    set rm [expr {1.0 / (8 * $mo_gds)}]
    set hand [expr {($rc + $rm + 8 * ($mco_gm + $mco_gmbs) * $rc * $rm) * 1e-6}]
    within $found rout_mohm $hand 0.1
} -result ok
