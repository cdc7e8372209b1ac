set cases [file join $root tests cases]
set mcsamples [haa::readsamples mc [file join $cases mc_samples.txt] 4]

test mc-read {three samples of four cells} -body {
    list [llength $mcsamples] [dict get [lindex $mcsamples 2] sample] \
        [dict get [lindex $mcsamples 2] inl] [dict get [lindex $mcsamples 2] devs]
} -result {3 3 0.1000001 {-0.5 0.5 0.25 -0.25}}

test mc-read-missing {a missing sample file stops} -body {
    haa::readsamples mc [file join $cases no_such.txt] 4
} -returnCodes error -match glob -result {mc: no sample file *no_such.txt"}

test mc-read-garbled {a letter among the deviations stops} -body {
    haa::readsamples mc [file join $cases mc_garbled.txt] 4
} -returnCodes error -match glob -result {*line 3: "-2.O" is not a number}

test mc-read-short {a sample with a deviation missing stops} -body {
    haa::readsamples mc [file join $cases mc_short.txt] 4
} -returnCodes error -match glob -result {*line 4: 7 fields, not point, sample, unit, INL and 4 deviations}

test mc-read-empty {a file without samples stops} -body {
    haa::readsamples mc [file join $cases mc_empty.txt] 4
} -returnCodes error -match glob -result {*holds no sample}

test mc-pooled {pooled over cells with n - 1 degrees of freedom a sample} -body {
    format %.5f [haa::pooledsigma mc $mcsamples]
} -result [format %.5f [expr {sqrt((2 + 8 + 0.625) / 9.0)}]]

test mc-pooled-own-mean {each sample's deviations are taken against its own mean} -body {
    set shifted [lmap sample $mcsamples {
        dict set sample devs [lmap dev [dict get $sample devs] {expr {$dev + 0.3}}]
    }]
    format %.5f [haa::pooledsigma mc $shifted]
} -result [format %.5f [expr {sqrt((2 + 8 + 0.625) / 9.0)}]]

test mc-sigma {sample sigma of the first cell} -body {
    format %.5f [haa::sigma mc [lmap sample $mcsamples {dict get $sample unit}]]
} -result [format %.5f [expr {sqrt(3.1666667 / 2)}]]

test mc-sigma-one {one value gives no sigma} -body {
    haa::sigma mc {0.3}
} -returnCodes error -result {mc: 1 values give no sigma}

test mc-yield {0.1 LSB holds, 0.1000001 LSB does not} -body {
    set inls [lmap sample $mcsamples {dict get $sample inl}]
    list [format %.4f [haa::yield mc $inls 0.1]] [format %.4f [haa::yield mc $inls 0.05]]
} -result {0.6667 0.3333}

test mc-yield-empty {no values stop} -body {
    haa::yield mc {} 0.1
} -returnCodes error -result {mc: no values to count}

test mc-worst-last {the worst sample last} -body {
    haa::worstsample mc $mcsamples inl
} -result {tt_temp_27 3 0.1000001}

test mc-worst-first {the worst sample first} -body {
    haa::worstsample mc [lreverse $mcsamples] inl
} -result {tt_temp_27 3 0.1000001}

test mc-law {5.856 mV um over the root of 72 um2, times 5.7 /V} -body {
    format %.4f [haa::lawsigma mc 5.7 72]
} -result 0.3934

test mc-law-garbled {a gm/I that is not positive stops} -body {
    haa::lawsigma mc 0 72
} -returnCodes error -result {mc: gm/I 0 and gate area 72 must both be positive}

test mc-lawcheck-inside {1.32 times the law holds} -body {
    format %.2f [haa::lawcheck mc 0.528 0.4 1.33]
} -result 1.32

test mc-lawcheck-over {1.34 times the law stops} -body {
    haa::lawcheck mc 0.536 0.4 1.33
} -returnCodes error -result {mc: the pooled sigma is 1.340 times the kit's law, outside a factor of 1.33}

test mc-lawcheck-under {1 / 1.34 times the law stops} -body {
    haa::lawcheck mc [expr {0.4 / 1.34}] 0.4 1.33
} -returnCodes error -result {mc: the pooled sigma is 0.746 times the kit's law, outside a factor of 1.33}

test mc-lawcheck-double {a factor of 2 stops} -body {
    haa::lawcheck mc 0.8 0.4 1.33
} -returnCodes error -match glob -result {*2.000 times the kit's law*}

# the report that the SNR study reads

test mc-report {the pooled sigma, samples and run of one point} -body {
    haa::readmcreport mc [file join $cases mc_report.rst] "tt, 27 C"
} -result {0.352 8 {make mc-long N=8 of test, tt at -40,27 C}}

test mc-report-other {the other point of the same report} -body {
    lindex [haa::readmcreport mc [file join $cases mc_report.rst] "tt, -40 C"] 0
} -result 0.401

test mc-report-point {a point that the report lacks stops} -body {
    haa::readmcreport mc [file join $cases mc_report.rst] "ss, 27 C"
} -returnCodes error -match glob -result {*has no point "ss, 27 C"}

test mc-report-garbled {a letter in the sigma stops} -body {
    haa::readmcreport mc [file join $cases mc_report_garbled.rst] "tt, 27 C"
} -returnCodes error -match glob -result {*line 14: "8" samples and "0.3S2" % are no count and sigma}

test mc-report-short {a row with a cell missing stops} -body {
    haa::readmcreport mc [file join $cases mc_report_short.rst] "tt, 27 C"
} -returnCodes error -match glob -result {*line 10: 3 cells under 4 headings}

test mc-report-missing {a missing report stops} -body {
    haa::readmcreport mc [file join $cases no_such.rst] "tt, 27 C"
} -returnCodes error -match glob -result {mc: no Monte Carlo report *no_such.rst"}
