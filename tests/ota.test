namespace import ::tcltest::*

# The committed ota bench TEXT with its amplifier replaced by LINES, and the
# kit's typical models and vdd given as signoff gives them.
proc otadeck {bench lines} {
    set in [open [file join $::root benches $bench.sp]]
    set text [read $in]
    close $in
    set library [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice]
    set deck {}
    foreach line [split $text \n] {
        if {[regexp {^Xdut } $line]} {
            lappend deck {*}$lines
            continue
        }
        lappend deck $line
        if {[llength $deck] == 1} {
            lappend deck ".lib $library tt" {.param vdd=1.8}
        }
    }
    return [join $deck \n]
}

proc otarun {name bench lines} {
    spice $name [otadeck $bench $lines] "set ngbehavior=hsa\n"
}

# gain

# An amplifier whose gain is LOW below 0.6 V at the output, MIDDLE up to
# 1.2 V and HIGH above, with 0.9 V at zero input. Every stand-in loads
# ibias, because the bench's 10 uA into an open node crashes ngspice once
# the bench sets a nodeset.
proc threeslopes {low middle high} {
    set x1 [expr {-0.3 / $middle}]
    set x2 [expr {0.3 / $middle}]
    set vd "(v(inp) - v(inn))"
    return [list \
        ".subckt standin vdd vss inp inn out ibias" \
        "Bamp o vss V = 0.9 + $middle * max($x1, min($x2, $vd)) + $low * min($vd - ($x1), 0) + $high * max($vd - $x2, 0)" \
        "Ro o out 1" "Rbias ibias vss 10k" ".ends standin" \
        "Xdut vdd 0 inp inn out ibias standin"]
}

test ota-gain-linear {an amplifier of 3162 reads 70 dB at every output} -body {
    set found [otarun gain-linear ota_gain [threeslopes 3162.3 3162.3 3162.3]]
    list [within $found gain_db 70.0 0.002] [within $found gain_035_db 70.0 0.002] [within $found gain_145_db 70.0 0.002]
} -result {ok ok ok}

foreach {case slopes least} {
    low-first {1000 3162.3 2000} 60
    high-first {2000 3162.3 1000} 60
    middle {3162.3 1000 3162.3} 60
} {
    test ota-gain-least-$case "gains of $slopes at 0.35, 0.9 and 1.45 V report the least" -body {
        within [otarun gain-$case ota_gain [threeslopes {*}$slopes]] gain_db $least 0.002
    } -result ok
}

test ota-gain-past-limit {an amplifier of 59.9 dB reads 59.9 dB} -body {
    within [otarun gain-past ota_gain [threeslopes 988.55 988.55 988.55]] gain_db 59.9 0.001
} -result ok

test ota-gain-inverted {an amplifier of the wrong sense gives no gain} -body {
    set lines [list ".subckt standin vdd vss inp inn out ibias" \
        "Eamp o vss vol='0.9 - 3162.3 * (v(inp) - v(inn))'" "Ro o out 1" "Rbias ibias vss 10k" ".ends standin" \
        "Xdut vdd 0 inp inn out ibias standin"]
    dict exists [otarun gain-inverted ota_gain $lines] gain_db
} -result 0

test ota-gain-stuck {an output stuck at 0.2 V gives no gain} -body {
    set lines [list ".subckt standin vdd vss inp inn out ibias" \
        "Vstuck o vss 0.2" "Ro o out 1" "Rbias ibias vss 10k" ".ends standin" "Xdut vdd 0 inp inn out ibias standin"]
    dict exists [otarun gain-stuck ota_gain $lines] gain_db
} -result 0

test ota-gain-undefined {an undefined amplifier gives no gain} -body {
    dict exists [otarun gain-undefined ota_gain {"Xdut vdd 0 inp inn out ibias ota_missing"}] gain_db
} -result 0

# slew

# An amplifier that charges 1 pF with at most RISE and FALL uA, so that its
# output slews at RISE and FALL V/us.
proc slewing {rise fall} {
    return [list \
        ".subckt standin vdd vss inp inn out ibias" \
        "Bslew vss n I = max(-${fall}u, min(${rise}u, 1m * (v(inp) - v(inn))))" \
        "Cn n vss 1p" "Rn n vss 1g" "Eout out vss n vss 1" "Rbias ibias vss 10k" \
        ".ends standin" \
        "Xdut vdd 0 ref inn out ibias standin"]
}

foreach {rise fall slower} {30 20 20 20 30 20 25 25 25} {
    test ota-slew-$rise-$fall "a rise of $rise and a fall of $fall V/us report $slower V/us" -body {
        set found [otarun slew-$rise-$fall ota_slew [slewing $rise $fall]]
        list [within $found slew_v_us $slower 0.01] [within $found slew_rise_v_us $rise 0.01] [within $found slew_fall_v_us $fall 0.01]
    } -result {ok ok ok}
}

test ota-slew-past-limit {a slew of 19.9 V/us on both edges reads 19.9} -body {
    within [otarun slew-past ota_slew [slewing 19.9 19.9]] slew_v_us 19.9 0.004
} -result ok

test ota-slew-short-step {an output that steps by 0.2 V gives no slew rate} -body {
    set lines [list ".subckt standin vdd vss inp inn out ibias" \
        "Eamp out vss vol='0.9 + 0.2 * (v(inp) - v(inn))'" "Rbias ibias vss 10k" ".ends standin" \
        "Xdut vdd 0 ref inn out ibias standin"]
    dict exists [otarun slew-short ota_slew $lines] slew_v_us
} -result 0

# A clipped output steps by 0.75 V in less time, so 0.8 V over its 10 % to
# 90 % time would read faster than the amplifier slews.
test ota-slew-clipped {an output of 17 V/us that clips at 1.15 V gives no slew rate} -body {
    set lines [lreplace [slewing 17 17] 4 4 "Eout out vss vol='min(v(n), 1.15)'"]
    dict exists [otarun slew-clipped ota_slew $lines] slew_v_us
} -result 0

test ota-slew-undefined {an undefined amplifier gives no slew rate} -body {
    dict exists [otarun slew-undefined ota_slew {"Xdut vdd 0 ref inn out ibias ota_missing"}] slew_v_us
} -result 0

# hand checks on the schematic at tt, 27 C

# The gain bench's circuit at an output of 0.9 V with the operating point of
# every device group printed: gm, gds and current summed over the fingers.
proc otaschematic {} {
    if {[info exists ::otafound]} {
        return $::otafound
    }
    set in [open [file join $::root cells ota.spice]]
    set netlist [read $in]
    close $in
    set groups {}
    foreach {group model} {mp nfet mly pfet mo pfet ms nfet mt nfet} {
        set devices [regexp -all -inline -line -nocase "^X${group}_\\d+" $netlist]
        if {[llength $devices] == 0} {
            error "cells/ota.spice holds no X${group}_ devices"
        }
        dict set groups $group [lmap device $devices {
            string cat "@m.xdut.[string tolower $device].msky130_fd_pr__${model}_01v8"
        }]
    }
    set probes [list {alterparam level = 0.9} reset op]
    dict for {group devices} $groups {
        foreach quantity {gm gds id} {
            lappend probes "let ${group}_$quantity = [join [lmap d $devices {string cat $d \[$quantity\]}] { + }]" \
                "echo \"${group}_$quantity = \$&${group}_$quantity\""
        }
    }
    set library [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice]
    set deck [list "ota gain bench with probes" ".lib $library tt" \
        ".include [file join $::root cells ota.spice]" {.param vdd=1.8}]
    set in [open [file join $::root benches ota_gain.sp]]
    set lines [lrange [split [read $in] \n] 1 end]
    close $in
    foreach line $lines {
        if {$line eq ".control"} {
            lappend deck $line {*}$probes .endc .end
            break
        }
        lappend deck $line
    }
    set ::otafound [spice ota-schematic [join $deck \n] "set ngbehavior=hsa\n"]
    return $::otafound
}

# The gain of each stage is its gm over the conductance at its output: the
# pair's side p with its load, then the output stage with its sink and Rf.
test ota-hand-gain {dc gain against gm and gds of both stages} -body {
    set found [otaschematic]
    set rf [haa::resistance sky130_fd_pr__res_xhigh_po 1.41 3.69]
    dict with found {
        set first [expr {$mp_gm / ($mp_gds + $mly_gds)}]
        set second [expr {$mo_gm / ($mo_gds + $ms_gds + 1.0 / $rf)}]
    }
    set bench [otarun ota-gain-schematic ota_gain [list ".include [file join $::root cells ota.spice]" \
        "Xdut vdd 0 inp inn out ibias ota"]]
    within $bench gain_090_db [expr {20 * log10($first * $second)}] 0.02
} -result ok

# The Miller capacitor carries at most the tail's whole current while the
# output slews, so the tail current over Cc (the slew-rate relation of the
# reference paper, eq. 5) bounds the rate from above. The bench reads less,
# because node y moves with the gate of the output stage during the edge and
# the ends of the 10 % to 90 % span settle linearly; a reading under 0.6 of
# the bound would be a factor of 2 out.
test ota-hand-slew {the slew rate against the tail current over the Miller capacitor} -body {
    set tail [dict get [otaschematic] mt_id]
    set in [open [file join $::root cells ota.spice]]
    regexp -line {^XCc\s.*w=(\S+)\s+l=(\S+)} [read $in] -> w l
    close $in
    set cc [haa::kitvalue sky130_fd_pr__cap_mim_m3_1 carea [list w $w l $l]]
    set bound [expr {$tail / $cc / 1e6}]
    set found [otarun ota-slew-schematic ota_slew [list ".include [file join $::root cells ota.spice]" \
        "Xdut vdd 0 ref inn out ibias ota"]]
    if {![dict exists $found slew_v_us]} {
        return "no slew_v_us"
    }
    set slew [dict get $found slew_v_us]
    expr {$slew <= $bound && $slew >= 0.6 * $bound ? "ok" : "slew_v_us = $slew against a bound of $bound"}
} -result ok
