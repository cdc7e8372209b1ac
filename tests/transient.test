namespace import ::tcltest::*

proc missing {found keys} {
    lmap key $keys {expr {[dict exists $found $key] ? [continue] : $key}}
}

# kick

# Each bias line is an RC node kicked through a small capacitor by a drive,
# iref down by d and vcasc up by db. The kick is 1.8 V times the coupling
# capacitor over the node's total, 10 mV on iref and 5 mV on vcasc. Its
# resistor changes with the state of db, so the two edges recover with
# different time constants. The outp current follows db through 0.4 ns on the
# way up and 0.2 ns on the way down.
proc kicklines {tref tcasc} {
    list \
        {.subckt kicked d db iref outp} \
        {Cref iref 0 9.944444p} \
        {Ckref d iref 55.5556f} \
        "Bref iref 0 i = (v(iref) - 0.4) / (v(db) > 0.9 ? [lindex $tref 0] : [lindex $tref 1])" \
        {Ccasc vcasc 0 0.997222p} \
        {Ckcasc db vcasc 2.7778f} \
        "Bcasc vcasc 0 i = (v(vcasc) - 0.25) / (v(db) > 0.9 ? [lindex $tcasc 0] : [lindex $tcasc 1])" \
        {Ron db son 4k} {Con son 0 100f} \
        {Roff db soff 2k} {Coff soff 0 100f} \
        {Bcell 0 outp i = 160u / 1.8 * (v(db) > 0.9 ? v(son) : v(soff))} \
        {.ends} \
        {Xdac d db iref outp kicked}
}

# An RC node driven by a ramp of 100 ps: its peak at the end of the ramp, and
# the time from the middle of the ramp until it stays within the band.
proc peak {kick tau} {
    expr {$kick * $tau / 0.1 * (1 - exp(-0.1 / $tau))}
}
proc recovery {kick tau band} {
    expr {$tau * log(abs([peak $kick $tau]) / $band) + 0.05}
}

proc kicked {} {
    if {![info exists ::kickfound]} {
        set ::kickfound [spice kick-rc [swapped kick [kicklines {10k 20k} {10k 20k}]]]
    }
    return $::kickfound
}

test kick-peak {kicks of 10 mV and 5 mV read with their signs at each edge} -body {
    set found [kicked]
    list [within $found iref_kick_on_mv [peak -10 100] 0.005] \
        [within $found iref_kick_off_mv [peak 10 200] 0.005] \
        [within $found vcasc_kick_on_mv [peak 5 10] 0.005] \
        [within $found vcasc_kick_off_mv [peak -5 20] 0.005]
} -result {ok ok ok ok}

test kick-recovery {lines of 100 ns and 200 ns, 10 ns and 20 ns recover into 0.1 mV} -body {
    set found [kicked]
    list [within $found iref_recover_on_ns [recovery -10 100 0.1] 0.01] \
        [within $found iref_recover_off_ns [recovery 10 200 0.1] 0.01] \
        [within $found vcasc_recover_on_ns [recovery 5 10 0.1] 0.01] \
        [within $found vcasc_recover_off_ns [recovery -5 20 0.1] 0.01]
} -result {ok ok ok ok}

# The current reaches the 1 % band after tau ln(100) from the middle of the
# ramp, to within 0.1 %.
test kick-outp {an outp current of 0.4 ns up and 0.2 ns down settles into 1 %} -body {
    set found [kicked]
    list [within $found t_outp_on_ns [expr {0.4 * log(100)}] 0.01] \
        [within $found t_outp_off_ns [expr {0.2 * log(100)}] 0.01]
} -result {ok ok}

test kick-line-drifting {an iref line of 1 us is still moving at the end of its phase} -body {
    set found [spice kick-line-drifting [swapped kick [kicklines {100k 100k} {10k 20k}]]]
    list [regexp -line {^error: iref has not settled} [dict get $found output]] \
        [missing $found {iref_recover_on_ns iref_recover_off_ns vcasc_recover_on_ns}]
} -result {1 {iref_recover_on_ns iref_recover_off_ns}}

test kick-outp-unsettled {an outp current of 10 ns has not settled before the off edge} -body {
    set deck [string map {{Ron db son 4k} {Ron db son 100k}} [swapped kick [kicklines {10k 20k} {10k 20k}]]]
    set found [spice kick-outp-unsettled $deck]
    list [regexp -line {^error: outp current has not settled} [dict get $found output]] \
        [missing $found {t_outp_on_ns t_outp_off_ns iref_recover_on_ns}]
} -result {1 {t_outp_on_ns t_outp_off_ns}}

# startup

# A 10 uA source charges 30 pF beside 10 kOhm, and 16 copies of the node's
# current reach outp. Switched on at t = 0 it settles into 1 % after
# tau ln(100). Ramped up with vdd instead, it lags the ramp of T = 1 us and
# settles tau ln(lag / 0.01) after it ends, with lag = (tau / T) (1 - exp(-T / tau)).
proc charged {source} {
    list "Ig 0 g $source" {Rg g 0 10k} {Cg g 0 30p} {Bcell 0 outp i = 16 * v(g) / 10k}
}

test startup-step {a source switched on at 0 settles tau ln(100) later, counted from the end of the ramp} -body {
    set found [spice startup-step [swapped startup [charged {pwl(0 0 1n 10u)}]]]
    list [within $found t_start_ns [expr {300 * log(100) + 0.5 - 1000}] 0.01] \
        [within $found i_start_ua 160 0.001]
} -result {ok ok}

test startup-ramp {a source ramped with vdd settles after the ramp by its lag} -body {
    set found [spice startup-ramp [swapped startup [charged {pwl(0 0 1u 10u)}]]]
    set lag [expr {0.3 * (1 - exp(-1 / 0.3))}]
    list [within $found t_start_ns [expr {300 * log($lag / 0.01)}] 0.01] \
        [within $found i_start_ua 160 0.001]
} -result {ok ok}

test startup-dead {a bias that never starts leaves 1 nA and no figure} -body {
    set found [spice startup-dead [swapped startup {{Ileak 0 outp 1n}}]]
    list [regexp -line {^error: outp current has not started} [dict get $found output]] \
        [missing $found {t_start_ns i_start_ua}]
} -result {1 {t_start_ns i_start_ua}}

test startup-slow {a node of 1.5 us is still rising in the last 1 us} -body {
    set deck [string map {{Cg g 0 30p} {Cg g 0 150p}} [swapped startup [charged {pwl(0 0 1n 10u)}]]]
    set found [spice startup-slow $deck]
    list [regexp -line {^error: outp current has not started} [dict get $found output]] \
        [missing $found {t_start_ns i_start_ua}]
} -result {1 {t_start_ns i_start_ua}}
