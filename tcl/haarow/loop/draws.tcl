namespace eval haa {}

# drawn cells

# COUNT standard normal values by Box-Muller from Tcl's rand().
proc haa::gaussians {count} {
    set pi [expr {acos(-1)}]
    set result {}
    while {[llength $result] < $count} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend result [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $result 0 [expr {$count - 1}]]
}

# DRAWS sets of cell currents, each current of WEIGHTS times 1 + SIGMA (a
# fraction) times a standard normal value. The generator is seeded with SEED
# on every call, so that every corner gets the same normal values.
proc haa::drawcells {command weights sigma draws seed} {
    if {$sigma <= 0 || $draws < 1} {
        error "$command: $draws draws at a sigma of $sigma give no spread"
    }
    expr {srand($seed)}
    set sets {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        lappend sets [lmap weight $weights value [gaussians [llength $weights]] {
            expr {$weight * (1.0 + $sigma * $value)}
        }]
    }
    return $sets
}

# spectra by cell

# The output is a weighted sum of the cells' on and off records, so its
# transform is the same sum of theirs. Returns, for each position of CELLS,
# the real and imaginary parts of bins 1 .. BAND of the record of that cell
# under SELECTIONS.
proc haa::cellspectra {command selections cells band} {
    set count [llength $selections]
    if {$band < 2 || $band > $count / 2} {
        error "$command: a band of $band bins does not fit a record of $count"
    }
    set spectra {}
    for {set position 0} {$position < $cells} {incr position} {
        set record [lmap chosen $selections {expr {$position in $chosen ? 1.0 : 0.0}}]
        lassign [fft $command $record [lrepeat $count 0.0]] xr xi
        lappend spectra [list [lrange $xr 1 $band] [lrange $xi 1 $band]]
    }
    return $spectra
}

# SNR in dB of the output that the cell currents WEIGHTS give through
# SPECTRA from haa::cellspectra: the signal bin BIN against every other bin of
# the band, as haa::snr counts them.
proc haa::drawsnr {command spectra weights bin} {
    if {[llength $weights] != [llength $spectra]} {
        error "$command: [llength $weights] currents for [llength $spectra] cells"
    }
    set band [llength [lindex $spectra 0 0]]
    if {$bin < 1 || $bin > $band} {
        error "$command: the signal bin $bin is outside the band 1 .. $band"
    }
    set re [lrepeat $band 0.0]
    set im [lrepeat $band 0.0]
    foreach weight $weights spectrum $spectra {
        lassign $spectrum cellre cellim
        set re [lmap sum $re value $cellre {expr {$sum + $weight * $value}}]
        set im [lmap sum $im value $cellim {expr {$sum + $weight * $value}}]
    }
    set signal 0.0
    set noise 0.0
    set b 0
    foreach r $re i $im {
        incr b
        if {$b == $bin} {
            set signal [expr {$r * $r + $i * $i}]
        } else {
            set noise [expr {$noise + $r * $r + $i * $i}]
        }
    }
    if {$noise <= 0} {
        error "$command: the band holds no noise"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# statistics of the draws

# The PERCENT point of VALUES, taken linearly between the sorted values at
# position PERCENT / 100 times (N - 1), counted from 0. At least one value
# must lie beyond each of the two values it is taken between, because a
# point that falls on the least or the greatest value is no percentile.
proc haa::percentile {command values percent} {
    set count [llength $values]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$command: \"$value\" is not a number"
        }
    }
    if {$percent <= 0 || $percent >= 100} {
        error "$command: a point of $percent % is not between 0 and 100 %"
    }
    set position [expr {$percent / 100.0 * ($count - 1)}]
    set below [expr {int(floor($position))}]
    set above [expr {int(ceil($position))}]
    if {$below < 1 || $above > $count - 2} {
        error "$command: $count values give no $percent % point"
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted $below]
    set high [lindex $sorted $above]
    return [expr {$low + ($position - $below) * ($high - $low)}]
}

# The loss in dB of each SNR of SNRS against REFERENCE. Returns a dict of
# the losses, their mean with its standard error, the 5 % and 95 % points and
# the greatest loss.
proc haa::losses {command reference snrs} {
    if {[llength $snrs] < 2} {
        error "$command: [llength $snrs] SNRs give no spread of losses"
    }
    set losses [lmap snr $snrs {expr {$reference - $snr}}]
    set count [llength $losses]
    return [dict create losses $losses \
        mean [expr {[tcl::mathop::+ {*}$losses] / double($count)}] \
        error [expr {[sigma $command $losses] / sqrt($count)}] \
        low [percentile $command $losses 5] high [percentile $command $losses 95] \
        worst [tcl::mathfunc::max {*}$losses]]
}

# The sigma of DRAWN against the currents WEIGHTS they were drawn from, as a
# fraction: the relative deviations of each set are taken against their own
# mean and pooled with n - 1 degrees of freedom a set.
proc haa::drawnsigma {command weights drawn} {
    set samples {}
    set number 0
    foreach set $drawn {
        if {[llength $set] != [llength $weights]} {
            error "$command: a drawn set of [llength $set] cells against [llength $weights] currents"
        }
        lappend samples [dict create sample [incr number] devs [lmap value $set weight $weights {
            expr {$value / $weight - 1.0}
        }]]
    }
    return [pooledsigma $command $samples]
}
