namespace eval haa {}

# Equation 1 of the reference paper: SNR in dB of a quantizer of LEVELS in a
# loop of ORDER at OSR with a sine of AMPLITUDE. With TEXTBOOK set, levels - 1
# takes the place of levels.
proc haa::eq1 {amplitude levels order osr {textbook 0}} {
    set n [expr {$textbook ? $levels - 1 : $levels}]
    set pi [expr {acos(-1)}]
    set snr [expr {1.5 * $pi * $amplitude ** 2 * $n ** 2 * (2 * $order + 1) * ($osr / $pi) ** (2 * $order + 1)}]
    return [expr {10.0 * log10($snr)}]
}

# The smallest integer OSR at which equation 1 reaches TARGET dB with an
# amplitude of at most LIMIT, and that amplitude. Returns {osr amplitude}.
proc haa::solveeq1 {command target levels order limit} {
    set pi [expr {acos(-1)}]
    for {set osr 1} {$osr <= 4096} {incr osr} {
        set amplitude [expr {sqrt(10.0 ** ($target / 10.0) / (1.5 * $pi * $levels ** 2 * (2 * $order + 1) * ($osr / $pi) ** (2 * $order + 1)))}]
        if {$amplitude <= $limit} {
            return [list $osr $amplitude]
        }
    }
    error "$command: no OSR up to 4096 reaches $target dB with an amplitude of at most $limit"
}

# Equation 7: the SNR in dB that a cell sigma SIGMA (a fraction) leaves for a
# sine of AMPLITUDE on LEVELS levels, with the error of equation 7 taken at
# the mean code MEAN and all of it in the band. FORM "printed" divides by
# 2 root nl as the paper does, "fullscale" by the LEVELS - 1 cells of the full
# scale instead, and "endpoint" also halves the variance, because the
# endpoint INL of a random walk at mid-scale keeps half the variance of the
# walk and the rest is gain error.
proc haa::eq7 {command sigma levels amplitude mean {form printed}} {
    if {$sigma <= 0 || $mean <= 0} {
        error "$command: a sigma of $sigma at a mean code of $mean gives no error"
    }
    switch -- $form {
        printed { set error [expr {($sigma / (2.0 * sqrt($levels))) ** 2 * $mean}] }
        fullscale { set error [expr {($sigma / ($levels - 1.0)) ** 2 * $mean}] }
        endpoint { set error [expr {0.5 * ($sigma / ($levels - 1.0)) ** 2 * $mean}] }
        default { error "$command: \"$form\" is not printed, fullscale or endpoint" }
    }
    set signal [expr {$amplitude ** 2 / 8.0}]
    return [expr {10.0 * log10($signal / $error)}]
}

# Two SNRs in dB of independent errors, combined.
proc haa::combined {first second} {
    return [expr {-10.0 * log10(10.0 ** (-$first / 10.0) + 10.0 ** (-$second / 10.0))}]
}

# The loss in dB of a loop of SNR when an independent error of SNR ADDED
# joins its noise.
proc haa::addedloss {snr added} {
    return [expr {$snr - [combined $snr $added]}]
}

# design point of the loop that the snr bench and the SNR study run
proc haa::looppoint {} {
    return {target 58.0 levels 17 order 2 limit 0.75 count 32768 bin 127 fraction 16}
}
