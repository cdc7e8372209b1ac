namespace import ::tcltest::*

proc positive {found keys} {
    lmap key $keys {
        if {![dict exists $found $key]} continue
        set value [dict get $found $key]
        if {![string is double -strict $value] || $value <= 0} continue
        set key
    }
}

# rout

foreach resistance {250 40} {
    test rout-norton-$resistance "10 uA beside $resistance MOhm to 0.9 V reads as $resistance MOhm" -body {
        set found [spice rout-norton-$resistance [swapped rout [list \
            {Inorton 0 outp 10u} \
            "Rnorton outp mid ${resistance}meg" \
            {Vmid mid 0 0.9}]]]
        list [within $found rout_ac_mohm $resistance 0.01] [within $found rout_dc_mohm $resistance 0.01]
    } -result {ok ok}
}

# A passive load cannot make the current rise with the output, so a
# transconductance from outp to itself does it: 4 nA/V is -250 MOhm.
test rout-wrong-sense {current that rises with the output gives a negative dc figure} -body {
    set found [spice rout-wrong-sense [swapped rout {
        {Inorton 0 outp 10u}
        {Grise 0 outp outp 0 4n}}]]
    within $found rout_dc_mohm -250 0.01
} -result ok

test rout-no-cell {a floating output gives no figure} -body {
    positive [spice rout-no-cell [swapped rout {}]] {rout_ac_mohm rout_dc_mohm}
} -result {}

test rout-undefined {an undefined cell gives no figure} -body {
    positive [spice rout-undefined [swapped rout {
        {Xcell vdd iref vcasc vss vdd outp outn ucell}}]] {rout_ac_mohm rout_dc_mohm}
} -result {}

# settle

# The copy behind 1 kOhm takes an ideal step, so its current settles with
# 1 kOhm times 200 fF.
proc edges {on off} {
    list \
        "Bcell 0 outp i=10u*(time < 2.05n ? 0 : time < 17.05n ? 1-exp(-(time-2.05n)/${on}n) : (1-exp(-15n/${on}n))*exp(-(time-17.05n)/${off}n))" \
        {Bcell2 0 outp2 i=(time >= 2.05n && time < 17.05n) ? 10u : 0}
}

# The deck takes the on-current as the mean from 15 to 16.9 ns, so a slow rise
# lowers it and narrows the band.
proc on_settle {tau} {
    set tail [expr {1 - $tau / 1.9 * (exp(-12.95 / $tau) - exp(-14.85 / $tau))}]
    expr {-$tau * log(1 - 0.99 * $tail)}
}

proc withheld {found} {
    list [regexp -line {^error: outp current has not settled} [dict get $found output]] \
        [dict exists $found t_settle_ns]
}

foreach {on off} {0.4 0.2 0.2 0.4} {
    test settle-worst-$on-$off "rise $on ns and fall $off ns report the slower edge" -body {
        set found [spice settle-worst-$on-$off [swapped settle [edges $on $off]]]
        list [within $found t_settle_ns [expr {0.4 * log(100)}] 0.02] \
            [within $found t_settle_rvg_ns [expr {0.2 * log(100)}] 0.02]
    } -result {ok ok}
}

test settle-slow-rise {a 2 ns rise settles against its own tail mean} -body {
    within [spice settle-slow-rise [swapped settle [edges 2 0.2]]] t_settle_ns [on_settle 2] 0.02
} -result ok

test settle-rise-too-slow {a 2.8 ns rise leaves the band after 13 ns} -body {
    withheld [spice settle-rise-too-slow [swapped settle [edges 2.8 0.2]]]
} -result {1 0}

test settle-drifting-rise {a 2.6 ns rise, still drifting at the end of the on phase, is refused} -body {
    withheld [spice settle-drifting-rise [swapped settle [edges 2.6 0.2]]]
} -result {1 0}

test settle-rise-inside {a 2.3 ns rise reaches the band before 13 ns and gives its figure} -body {
    within [spice settle-rise-inside [swapped settle [edges 2.3 0.2]]] t_settle_ns [on_settle 2.3] 0.02
} -result ok

test settle-slow-fall {a 2.3 ns fall settles before 28 ns} -body {
    within [spice settle-slow-fall [swapped settle [edges 0.2 2.3]]] t_settle_ns [expr {2.3 * log(100)}] 0.02
} -result ok

test settle-fall-too-slow {a 2.5 ns fall leaves the band after 28 ns} -body {
    withheld [spice settle-fall-too-slow [swapped settle [edges 0.2 2.5]]]
} -result {1 0}

test settle-early {a current already settled at the 50 % point is refused} -body {
    withheld [spice settle-early [swapped settle {
        {Bcell 0 outp i=(time >= 2n && time < 17n) ? 10u : 0}
        {Bcell2 0 outp2 i=(time >= 2.05n && time < 17.05n) ? 10u : 0}}]]
} -result {1 0}

test settle-no-cell {no current at all is refused} -body {
    withheld [spice settle-no-cell [swapped settle {}]]
} -result {1 0}

test settle-undefined {an undefined cell gives no figure} -body {
    dict exists [spice settle-undefined [swapped settle {
        {Xcell vdd iref vcasc d db outp outn ucell}}]] t_settle_ns
} -result 0

# noise

# integrated thermal current noise of R ohm at 27 C over the band, in nA
proc thermal {resistance} {
    expr {sqrt(4 * 1.380649e-23 * 300.15 / $resistance * (1.11e6 - 1e3)) * 1e9}
}

# The reference needs a load once the array is gone, and its ac value names
# the input of the noise analysis.
set reference {{Iref iref 0 dc 10u ac 1} {Rref iref 0 10k}}

test noise-resistor {1 kOhm from outp to ground reads its thermal noise at every code} -body {
    set found [spice noise-resistor [swapped noise [list {*}$reference {Rn outp 0 1k}]]]
    lmap key {in0_na in8_na in16_na in_na} {within $found $key [thermal 1e3] 0.001}
} -result {ok ok ok ok}

# A difference counts a current that leaves outp for outn twice; a sum would
# see none of it.
test noise-across-outputs {1 kOhm from outp to outn reads twice its thermal noise} -body {
    set found [spice noise-across-outputs [swapped noise [list {*}$reference {Rn outp outn 1k}]]]
    within $found in_na [expr {2 * [thermal 1e3]}] 0.001
} -result ok

# Each resistor reaches ground through a conductance of 1 kS that the drives
# close at one code only: dl is high at code 0, dbl and dh both at code 8, and
# dbh at code 16. Open, the conductance is zero and the resistor's noise
# stays in its own loop. The megohm on outn keeps every code above zero, and
# an empty value leaves its part out.
proc coded {low middle high {floor 1meg}} {
    set lines $::reference
    foreach name {low middle high} value [list $low $middle $high] closed {
        {v(dl) > 0.9} {v(dbl) > 0.9 && v(dh) > 0.9} {v(dbh) > 0.9}
    } {
        if {$value ne ""} {
            lappend lines "R$name outp x$name $value" "B$name x$name 0 I = v(x$name) * ($closed ? 1e3 : 0)"
        }
    }
    if {$floor ne ""} {
        lappend lines "Rfloor outn 0 $floor"
    }
    return $lines
}

foreach {low middle high worst} {1k 4k 4k in0_na 4k 1k 4k in8_na 4k 4k 1k in16_na} {
    test noise-worst-$worst "$low, $middle and $high at codes 0, 8 and 16 report the noisiest code" -body {
        set found [spice noise-worst-$worst [swapped noise [coded $low $middle $high]]]
        set hand [expr {sqrt([thermal 1e3] ** 2 + [thermal 1e6] ** 2)}]
        set other [expr {sqrt([thermal 4e3] ** 2 + [thermal 1e6] ** 2)}]
        set quiet [lmap key {in0_na in8_na in16_na} {
            expr {$key eq $worst ? [continue] : [within $found $key $other 0.001]}
        }]
        list [within $found $worst $hand 0.001] [within $found in_na $hand 0.001] {*}$quiet
    } -result {ok ok ok ok}
}

proc noisewithheld {found} {
    list [regexp -line {^error: a noise analysis gave no positive output} [dict get $found output]] \
        [dict exists $found in_na]
}

test noise-silent-code {a code with no noise source withholds the figure} -body {
    noisewithheld [spice noise-silent-code [swapped noise [coded 1k "" 4k ""]]]
} -result {1 0}

# A negative resistance has a negative noise power, which ngspice integrates
# to nan.
test noise-nan {a noise output of nan withholds the figure} -body {
    noisewithheld [spice noise-nan [swapped noise [list {*}$reference {Rn outp 0 -1k}]]]
} -result {1 0}

test noise-no-input {a reference without an ac value stops the analysis and gives no figure} -body {
    noisewithheld [spice noise-no-input [swapped noise {{Iref iref 0 10u} {Rref iref 0 10k} {Rn outp 0 1k}}]]
} -result {1 0}

test noise-undefined {an undefined array gives no figure} -body {
    dict exists [spice noise-undefined [swapped noise [list {*}$reference \
        {Xdac vdd vss iref dl dh dbl dbh outp outn dac16}]]] in_na
} -result 0

# The bench on the schematic netlists at tt, 27 C, with the operating point of
# every source quarter and the noise of iref printed after its own figures.
proc schematicnoise {} {
    if {[info exists ::schematicfound]} {
        return $::schematicfound
    }
    set library [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice]
    set quarters {}
    for {set cell 1} {$cell <= 16} {incr cell} {
        foreach quarter {1 2 3 4} {
            lappend quarters "@m.xdac.x$cell.xms${quarter}_1.msky130_fd_pr__pfet_01v8"
        }
    }
    set replica [lmap quarter {1 2 3 4} {expr {"@m.xdac.xbias.xmr${quarter}_1.msky130_fd_pr__pfet_01v8"}}]
    set probes [list \
        {alter vcode dc=16} op \
        "let gm_cells = [join [lmap device $quarters {expr {"$device\[gm\] + $device\[gmbs\]"}}] { + }]" \
        "let gm_replica = [join [lmap device $replica {expr {"$device\[gm\]"}}] { + }]" \
        {echo "gm_cells = $&gm_cells"} {echo "gm_replica = $&gm_replica"} \
        {destroy all} \
        {noise v(iref) iref lin 200 1k 1.11meg} \
        {echo "vn_iref = $&onoise_total"}]
    set deck [list "dac16 noise on the schematic" ".lib $library tt" \
        ".include [file join $::root cells ubias.spice]" \
        ".include [file join $::root cells ucell.spice]" \
        ".include [file join $::root cells dac16.spice]" \
        {.param vdd=1.8}]
    set in [open [file join $::root benches noise.sp]]
    set lines [lrange [split [read $in] \n] 1 end]
    close $in
    foreach line $lines {
        if {$line eq ".endc"} {
            lappend deck {*}$probes
        }
        lappend deck $line
    }
    set ::schematicfound [spice noise-schematic [join $deck \n]]
    return $::schematicfound
}

# At code 8 the bias noise cancels and each source quarter adds its channel
# noise 4 k T (2/3) n gm, with n gm = gm + gmbs in saturation. The bench
# reads about 8 % more, of which flicker noise is about 3 %.
test noise-hand-code8 {code 8 against the thermal noise of the 64 source quarters} -body {
    set found [schematicnoise]
    set kt [expr {1.380649e-23 * 300.15}]
    set hand [expr {sqrt(4 * $kt * 2 / 3.0 * [dict get $found gm_cells] * (1.11e6 - 1e3)) * 1e9}]
    within $found in8_na $hand 0.25
} -result ok

# At code 16 every cell copies the replica's noise current gm vn(iref), so
# 16 of them add coherently on top of the cells' own noise of code 8.
test noise-hand-code16 {code 16 against 16 copies of the replica's noise} -body {
    set found [schematicnoise]
    set copied [expr {16 * [dict get $found gm_replica] * [dict get $found vn_iref] * 1e9}]
    within $found in16_na [expr {sqrt($copied ** 2 + [dict get $found in8_na] ** 2)}] 0.05
} -result ok
