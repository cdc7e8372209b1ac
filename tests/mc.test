namespace import ::tcltest::*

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

# the report of make mc, run on sample folders written here

# An mc run and a headroom run of COUNT samples at POINT, in folder NAME.
# The unit deviations alternate in sign so that their sample sigma is
# UNITSIGMA, sample WORST has INL WORSTINL and the others 0.02 LSB, and the
# cells' deviations pool to the kit's law at a gm/I of 5 /V.
proc mcfolders {name count unitsigma worstinl {worst 7} {point tt_temp_27.0}} {
    set top [file join [tcltest::temporaryDirectory] mc_cases $name]
    file delete -force $top
    set unit [expr {$unitsigma * sqrt(($count - 1.0) / $count)}]
    set dev [expr {[haa::lawsigma mc 5.0 72] * sqrt(15.0 / 16)}]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set folder [file join $top mc spec mc ${point}_sample_$sample]
        file mkdir $folder
        set lines [list "unit_dev_pct = [expr {$sample % 2 ? $unit : -$unit}]"]
        lappend lines "inl_lsb = [expr {$sample == $worst ? $worstinl : 0.02}]"
        for {set cell 1} {$cell <= 16} {incr cell} {
            lappend lines "dev${cell}_pct = [expr {$cell % 2 ? $dev : -$dev}]"
        }
        write_text [file join $folder run.log] "[join $lines \n]\n"
    }
    set folder [file join $top headroom spec headroom $point]
    file mkdir $folder
    write_text [file join $folder run.log] "gm_over_i = 5.0\n"
    return $top
}

# Run the report on TOP with LIMITS and return its exit status and output.
proc mcreport {top {limits ""}} {
    if {$limits eq ""} {
        set limits [file join $::root signoff dac16.limits.toml]
    }
    set status [catch {
        exec tclsh [file join $::root doc mc_report.tcl] [file join $top mc] [file join $top headroom] \
            "case" [file join $top out] $limits 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

test mc-report-39 {39 samples a point, one under the specification's 40, judge nothing} -body {
    lassign [mcreport [mcfolders short 39 0.6 0.2]] status output
    list $status [regexp -all -line {^tt, 27 C +39 } $output] [regexp -inline -line {^Nothing is judged.*$} $output] \
        [regexp {\mmet\M|missed} $output]
} -result {0 1 {{Nothing is judged: this run has 39 samples at a point, and the specification's unit_sigma asks for 40 and mc_inl asks for 40.}} 0}

test mc-report-40-met {40 samples judge; a sigma of 0.4999 % and a worst INL of 0.1 LSB hold} -body {
    lassign [mcreport [mcfolders met 40 0.4999 0.1]] status output
    list $status [regexp -all -inline -line {^(?:unit_sigma|mc_inl)[ :].*$} $output]
} -result {0 {{unit_sigma at tt, 27 C: 0.4999 % (sigma of 40 samples), at most 0.5: met} {unit_sigma: not judged at tt, -40 C; tt, 85 C; ss, -40 C; ss, 27 C; ss, 85 C; ff, -40 C; ff, 27 C; ff, 85 C, which this run left out} {mc_inl at tt, 27 C: 0.1 LSB (sample 7 of 40), at most 0.1: met} {mc_inl: not judged at tt, -40 C; tt, 85 C; ss, -40 C; ss, 27 C; ss, 85 C; ff, -40 C; ff, 27 C; ff, 85 C, which this run left out}}}

test mc-report-sigma-over {a sigma of 0.5001 % misses and the report fails} -body {
    lassign [mcreport [mcfolders sigma 40 0.5001 0.05]] status output
    list $status [regexp -inline -line {^unit_sigma at .*$} $output]
} -result {1 {{unit_sigma at tt, 27 C: 0.5001 % (sigma of 40 samples), at most 0.5: missed}}}

test mc-report-inl-over {an INL of 0.1001 LSB misses the stretch row, which gates nothing} -body {
    lassign [mcreport [mcfolders inl 40 0.3 0.1001 40]] status output
    list $status [regexp -inline -line {^mc_inl at .*$} $output]
} -result {0 {{mc_inl at tt, 27 C: 0.1001 LSB (sample 40 of 40), at most 0.1: missed, a stretch row that gates nothing}}}

test mc-report-inl-first {the worst INL is found as the first sample too} -body {
    lassign [mcreport [mcfolders first 40 0.3 0.1001 1]] status output
    regexp -inline -line {^mc_inl at .*$} $output
} -result {{mc_inl at tt, 27 C: 0.1001 LSB (sample 1 of 40), at most 0.1: missed, a stretch row that gates nothing}}

# Copy the first COUNT samples of tt_temp_27.0 under TOP to POINT.
proc addpoint {top point count} {
    for {set sample 1} {$sample <= $count} {incr sample} {
        file copy [file join $top mc spec mc tt_temp_27.0_sample_$sample] [file join $top mc spec mc ${point}_sample_$sample]
    }
    file copy [file join $top headroom spec headroom tt_temp_27.0] [file join $top headroom spec headroom $point]
}

foreach {case short} {first ss_temp_27.0 last tt_temp_27.0} {
    test mc-report-fewest-$case "a point of 39 samples, $case of two, judges nothing" -body {
        set top [mcfolders fewest_$case 40 0.3 0.05]
        addpoint $top ss_temp_27.0 40
        file delete -force [file join $top mc spec mc ${short}_sample_40]
        lassign [mcreport $top] status output
        list $status [regexp -inline -line {^Nothing is judged.*$} $output]
    } -result {0 {{Nothing is judged: this run has 39 samples at a point, and the specification's unit_sigma asks for 40 and mc_inl asks for 40.}}}
}

test mc-report-garbled-sample {a sample log with a letter in a figure fails} -body {
    set top [mcfolders garbled 40 0.3 0.05]
    set log [file join $top mc spec mc tt_temp_27.0_sample_12 run.log]
    write_text $log [string map {"inl_lsb = 0.02" "inl_lsb = 0.O2"} [read [set in [open $log]]][close $in]]
    mcreport $top
} -match glob -result {1 {mc_report: *sample_12/run.log line 2: inl_lsb is "0.O2"}}

test mc-report-missing-sample {a sample folder without its log fails} -body {
    set top [mcfolders missing 40 0.3 0.05]
    file delete [file join $top mc spec mc tt_temp_27.0_sample_3 run.log]
    mcreport $top
} -match glob -result {1 {mc_report: no log "*sample_3/run.log"}}

test mc-report-missing-figure {a sample log without its INL fails} -body {
    set top [mcfolders lacking 40 0.3 0.05]
    write_text [file join $top mc spec mc tt_temp_27.0_sample_5 run.log] "unit_dev_pct = 0.1\n"
    mcreport $top
} -match glob -result {1 {mc_report: *sample_5/run.log lacks inl_lsb}}

test mc-report-no-samples {a run without samples fails} -body {
    set top [mcfolders none 40 0.3 0.05]
    file delete -force [file join $top mc spec mc]
    mcreport $top
} -match glob -result {1 {mc_report: no samples under *}}

test mc-report-no-limits {a missing limits file fails} -body {
    mcreport [mcfolders nolimits 40 0.3 0.05] [file join $cases no_such.toml]
} -match glob -result {1 {mc_report: no limits file "*no_such.toml"}}

test mc-report-garbled-limits {a line of the limits file that is not a key and value fails} -body {
    mcreport [mcfolders badlimits 40 0.3 0.05] [file join $cases mc_limits_garbled.toml]
} -match glob -result {1 {mc_report: *mc_limits_garbled.toml line 7: "samples 40" is not a key and value}}

test mc-report-no-rows {a limits file without a row of the mc bench fails} -body {
    mcreport [mcfolders norows 40 0.3 0.05] [file join $cases mc_limits_norows.toml]
} -match glob -result {1 {mc_report: *mc_limits_norows.toml holds no row of the mc bench}}

test mc-report-statistic {a statistic that the report does not compute fails} -body {
    mcreport [mcfolders statistic 40 0.3 0.05] [file join $cases mc_limits_3sigma.toml]
} -match glob -result {1 {mc_report: *row unit_sigma asks for the 3sigma of its samples, which the report does not compute}}

test mc-report-min {a row with a lower bound, which the report does not judge, fails} -body {
    mcreport [mcfolders minimum 40 0.3 0.05] [file join $cases mc_limits_min.toml]
} -match glob -result {1 {mc_report: *row mc_inl has a min, which the report does not judge}}

test mc-report-no-corners {a row without its corners fails, as the points it leaves out cannot be named} -body {
    mcreport [mcfolders nocorners 40 0.3 0.05] [file join $cases mc_limits_nocorners.toml]
} -match glob -result {1 {mc_report: *row unit_sigma names no corners}}
