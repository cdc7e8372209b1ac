set cases [file join $root tests cases]
set sixteen {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

proc uses {selections cells} {
    set counts [lrepeat $cells 0]
    foreach chosen $selections {
        foreach position $chosen {
            lset counts $position [expr {[lindex $counts $position] + 1}]
        }
    }
    return $counts
}

# selectors

test loop-normal {normal order against a worked sequence} -body {
    haa::selections loop normal {3 1 0} 16
} -result {{0 1 2} 0 {}}

test loop-barrel {barrel shift starts at the clock count modulo 16} -body {
    haa::selections loop barrel {3 3 2} 16
} -result {{0 1 2} {1 2 3} {2 3}}

test loop-barrel-wrap {barrel shift wraps at the 16th cell} -body {
    lindex [haa::selections loop barrel [concat [lrepeat 15 0] 2] 16] 15
} -result {15 0}

test loop-dwa {DWA moves its pointer on by each code} -body {
    haa::selections loop dwa {3 5 10} 16
} -result {{0 1 2} {3 4 5 6 7} {8 9 10 11 12 13 14 15 0 1}}

test loop-dwa-full {code 16 gives 16 distinct cells at every pointer} -body {
    set result {}
    for {set pointer 0} {$pointer < 16} {incr pointer} {
        set chosen [lindex [haa::selections loop dwa [list $pointer 16] 16] 1]
        lappend result [expr {[lsort -integer -unique $chosen] eq [lsort -integer [lrange [lseq16] 0 end]]}]
    }
    lsort -unique $result
} -setup {
    proc lseq16 {} {
        set result {}
        for {set i 0} {$i < 16} {incr i} {
            lappend result $i
        }
        return $result
    }
} -result 1

test loop-barrel-full {code 16 gives 16 distinct cells at every clock} -body {
    set selections [haa::selections loop barrel [lrepeat 16 16] 16]
    uses $selections 16
} -result [lrepeat 16 16]

test loop-dwa-three {a constant code 3 uses each cell exactly 3 times in 16 clocks} -body {
    uses [haa::selections loop dwa [lrepeat 16 3] 16] 16
} -result [lrepeat 16 3]

test loop-code-range {code 17 on 16 cells stops} -body {
    haa::selections loop dwa {3 17} 16
} -returnCodes error -result {loop: code "17" is not 0 to 16}

test loop-kind {an unknown selector stops} -body {
    haa::selections loop scrambled {3} 16
} -returnCodes error -result {loop: "scrambled" is not normal, barrel or dwa}

test loop-output {each selected cell adds its own current} -body {
    haa::output {{0 2} {} {1}} {1.0 2.0 4.0}
} -result {5.0 0.0 2.0}

# noise shaper

test loop-shaper-constant {a word on a code passes unchanged} -body {
    lassign [haa::shaper loop [lrepeat 8 [expr {8 << 16}]] 16 17] codes clips
    list [lsort -unique $codes] $clips
} -result {8 0}

test loop-shaper-half {a word between codes averages to it} -body {
    lassign [haa::shaper loop [lrepeat 1000 [expr {(17 << 16) / 2}]] 16 17] codes clips
    format %.3f [expr {[tcl::mathop::+ {*}$codes] / 1000.0}]
} -result 8.500

test loop-shaper-chosen {no clips at the amplitude that equation 1 picks} -body {
    lassign [haa::solveeq1 loop 58 17 2 0.75] osr amplitude
    lindex [haa::shaper loop [haa::sine 32768 127 $amplitude 17 16] 16 17] 1
} -result 0

test loop-shaper-osr8 {the amplitude of OSR 8, 0.93, clips} -body {
    expr {[lindex [haa::shaper loop [haa::sine 32768 127 0.93 17 16] 16 17] 1] > 0}
} -result 1

miss loop-shaper-above {clips just above an amplitude of 0.75} -body {
    expr {[lindex [haa::shaper loop [haa::sine 32768 127 0.76 17 16] 16 17] 1] > 0}
} -result 1

test loop-shaper-last-clean {no clips at 0.876193, the last amplitude of the search below the first clip} -body {
    lindex [haa::shaper loop [haa::sine 32768 127 0.876193 17 16] 16 17] 1
} -result 0

test loop-shaper-first-clip {the first clip of the search, one word at 0.876194} -body {
    lindex [haa::shaper loop [haa::sine 32768 127 0.876194 17 16] 16 17] 1
} -result 1

test loop-shaper-garbled {a word that is not an integer stops} -body {
    haa::shaper loop {524288 524288.5} 16 17
} -returnCodes error -result {loop: the input word "524288.5" is not an integer}

# spectrum

test loop-fft {the FFT against the direct DFT on 16 samples} -body {
    set re {0.3 -1.2 2.5 0.0 1.1 0.7 -0.4 3.3 -2.2 0.9 0.05 -0.6 1.8 -1.0 0.2 0.4}
    set im {0.1 0.0 -0.3 0.2 0.0 0.5 0.0 -0.7 0.0 0.0 0.3 0.0 -0.1 0.0 0.6 0.0}
    lassign [haa::fft loop $re $im] fr fi
    lassign [haa::dft $re $im] dr di
    set worst 0.0
    foreach a [concat $fr $fi] b [concat $dr $di] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-9}
} -result 1

test loop-fft-length {a record that is not a power of two stops} -body {
    haa::fft loop {1 2 3} {0 0 0}
} -returnCodes error -result {loop: a record of 3 samples is not a power of two}

test loop-snr {a tone a tenth of the signal gives 20 dB} -body {
    set samples {}
    for {set k 0} {$k < 64} {incr k} {
        lappend samples [expr {3.0 + sin(2 * acos(-1) * 5 * $k / 64) + 0.1 * sin(2 * acos(-1) * 7 * $k / 64)}]
    }
    format %.3f [haa::snr loop [haa::powers loop $samples] 5 10]
} -result 20.000

test loop-snr-band {a signal outside the band stops} -body {
    haa::snr loop [lrepeat 33 1.0] 12 10
} -returnCodes error -result {loop: the signal bin 12 is outside the band 1 .. 10}

test loop-powers-garbled {a record with a word that is no number stops} -body {
    haa::powers loop {1.0 2.0 x 4.0}
} -returnCodes error -result {loop: the record holds "x", which is not a number}

# equations 1 and 7

test loop-eq1-solve {58 dB: OSR 9, the smallest with an amplitude of at most 0.75} -body {
    lassign [haa::solveeq1 loop 58 17 2 0.75] osr amplitude
    list $osr [format %.4f $amplitude] [format %.3f [haa::eq1 $amplitude 17 2 $osr]]
} -result {9 0.6930 58.000}

test loop-eq1-osr8 {OSR 8 would need an amplitude of 0.93} -body {
    lassign [haa::solveeq1 loop 58 17 2 0.95] osr amplitude
    list $osr [format %.3f $amplitude]
} -result {8 0.930}

test loop-eq1-textbook {(nl - 1) squared reads 0.53 dB lower} -body {
    format %.3f [expr {[haa::eq1 0.693 17 2 9] - [haa::eq1 0.693 17 2 9 1]}]
} -result [format %.3f [expr {20 * log10(17 / 16.0)}]]

test loop-eq7 {equation 7 against a worked figure: 0.4 % at a mean code of 8} -body {
    format %.2f [haa::eq7 loop 0.004 17 0.69 8]
} -result [format %.2f [expr {10 * log10((0.69 ** 2 / 8) / ((0.004 / (2 * sqrt(17))) ** 2 * 8))}]]

test loop-eq7-forms {a full scale of 16 cells gains 5.76 dB, the endpoint form 3.01 dB more} -body {
    set printed [haa::eq7 loop 0.004 17 0.69 8]
    set fullscale [haa::eq7 loop 0.004 17 0.69 8 fullscale]
    set endpoint [haa::eq7 loop 0.004 17 0.69 8 endpoint]
    list [format %.2f [expr {$fullscale - $printed}]] [format %.2f [expr {$endpoint - $fullscale}]]
} -result [list [format %.2f [expr {20 * log10(16 / (2 * sqrt(17)))}]] 3.01]

test loop-eq7-endpoint-loss {equation 7 without the gain error at 0.354 % costs a loop of 57.37 dB 4.44 dB} -body {
    format %.2f [haa::addedloss 57.37 [haa::eq7 loop 0.00354 17 0.693 8 endpoint]]
} -result [format %.2f [expr {10 * log10(1 + 10 ** ((57.37 - 10 * log10((0.693 ** 2 / 8) / (0.5 * (0.00354 / 16) ** 2 * 8))) / 10))}]]

test loop-eq7-form {an unknown form of equation 7 stops} -body {
    haa::eq7 loop 0.004 17 0.69 8 textbook
} -returnCodes error -result {loop: "textbook" is not printed, fullscale or endpoint}

test loop-combined {two equal SNRs lose 3 dB} -body {
    format %.2f [haa::combined 50 50]
} -result 46.99

# current files

test loop-currents {currents in the sequence's order} -body {
    set currents [haa::readcurrents loop [file join $cases currents_16.txt] [lreverse $sixteen]]
    list [llength $currents] [lindex $currents 0] [lindex $currents end]
} -result {16 10.1e-6 10.0e-6}

test loop-currents-missing {a missing current file stops} -body {
    haa::readcurrents loop [file join $cases no_such.txt] $sixteen
} -returnCodes error -match glob -result {loop: no current file *no_such.txt"}

test loop-currents-garbled {a garbled current stops} -body {
    haa::readcurrents loop [file join $cases currents_garbled.txt] $sixteen
} -returnCodes error -match glob -result {*line 6: "10.0e-6u" is not a current}

test loop-currents-short {a file without a cell stops} -body {
    haa::readcurrents loop [file join $cases currents_short.txt] $sixteen
} -returnCodes error -match glob -result {*gives no current for cell 9}

# drawn cells

proc squares {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$k * $k}]
    }
    return $result
}

test loop-percentile-rising {5 and 95 % points of 31 rising squares lie halfway between two values} -body {
    set values [squares 31]
    list [format %.4f [haa::percentile loop $values 5]] [format %.4f [haa::percentile loop $values 95]]
} -result {2.5000 812.5000}

test loop-percentile-falling {the same squares in falling order give the same points} -body {
    set values [lreverse [squares 31]]
    list [format %.4f [haa::percentile loop $values 5]] [format %.4f [haa::percentile loop $values 95]]
} -result {2.5000 812.5000}

test loop-percentile-shortest {21 values give the second least and the second greatest} -body {
    set values [lreverse [squares 21]]
    list [format %.4f [haa::percentile loop $values 5]] [format %.4f [haa::percentile loop $values 95]]
} -result {1.0000 361.0000}

test loop-percentile-short {20 values are too few for a 5 % point} -body {
    haa::percentile loop [squares 20] 5
} -returnCodes error -result {loop: 20 values give no 5 % point}

test loop-percentile-short-high {20 values are too few for a 95 % point} -body {
    haa::percentile loop [squares 20] 95
} -returnCodes error -result {loop: 20 values give no 95 % point}

test loop-percentile-garbled {a value that is not a number stops} -body {
    haa::percentile loop [lreplace [squares 31] 7 7 4x9] 5
} -returnCodes error -result {loop: "4x9" is not a number}

test loop-losses {losses against the reference, their mean, its error, points and the greatest} -body {
    set losses [haa::losses loop 60.0 [lmap value [squares 31] {expr {60.0 - $value / 100.0}}]]
    list [format %.3f [lindex [dict get $losses losses] 3]] [format %.3f [dict get $losses mean]] \
        [format %.4f [dict get $losses error]] [format %.4f [dict get $losses low]] \
        [format %.4f [dict get $losses high]] [format %.2f [dict get $losses worst]]
} -result [list 0.090 [format %.3f [expr {[tcl::mathop::+ {*}[squares 31]] / 3100.0}]] \
    [format %.4f [expr {[haa::sigma loop [lmap value [squares 31] {expr {$value / 100.0}}]] / sqrt(31)}]] 0.0250 8.1250 9.00]

test loop-losses-falling {the greatest loss is found with the SNRs in either order} -body {
    set snrs [lmap value [squares 31] {expr {60.0 - $value / 100.0}}]
    list [dict get [haa::losses loop 60.0 $snrs] worst] [dict get [haa::losses loop 60.0 [lreverse $snrs]] worst]
} -result {9.0 9.0}

test loop-losses-one {one SNR gives no spread} -body {
    haa::losses loop 60.0 {59.0}
} -returnCodes error -result {loop: 1 SNRs give no spread of losses}

test loop-draws-sigma {200 sets of 16 cells hold a sigma of 0.354 % within three of its standard errors} -body {
    set weights [haa::readcurrents loop [file join $cases currents_16.txt] $sixteen]
    set drawn [haa::drawcells loop $weights 0.00354 200 1]
    set ratio [expr {[haa::drawnsigma loop $weights $drawn] / 0.00354}]
    expr {abs($ratio - 1) < 3 / sqrt(2 * 200 * 15)}
} -result 1

test loop-draws-seed {the same seed gives the same sets, another seed others} -body {
    set weights [lrepeat 16 1.0]
    set first [haa::drawcells loop $weights 0.01 3 7]
    list [expr {[haa::drawcells loop $weights 0.01 3 7] eq $first}] [expr {[haa::drawcells loop $weights 0.01 3 8] eq $first}]
} -result {1 0}

test loop-draws-sigma-zero {a sigma of 0 stops} -body {
    haa::drawcells loop [lrepeat 16 1.0] 0 200 1
} -returnCodes error -result {loop: 200 draws at a sigma of 0 give no spread}

test loop-draws-gaussian {Box-Muller values have a mean near 0 and a sigma near 1} -body {
    expr {srand(3)}
    set values [haa::gaussians 4000]
    set mean [expr {[tcl::mathop::+ {*}$values] / 4000.0}]
    list [expr {abs($mean) < 3 / sqrt(4000)}] [expr {abs([haa::sigma loop $values] - 1) < 3 / sqrt(8000)}]
} -result {1 1}

test loop-cellspectra {the cell spectra give the SNR of the whole record} -body {
    set codes [lindex [haa::shaper loop [haa::sine 512 5 0.69 17 16] 16 17] 0]
    set weights [lmap value [haa::gaussians 16] {expr {1.0 + 0.05 * $value}}]
    set result {}
    foreach kind {normal barrel dwa} {
        set selections [haa::selections loop $kind $codes 16]
        set direct [haa::snr loop [haa::powers loop [haa::output $selections $weights]] 5 28]
        set spread [haa::drawsnr loop [haa::cellspectra loop $selections 16 28] $weights 5]
        lappend result [expr {abs($direct - $spread) < 1e-9}]
    }
    set result
} -setup {
    expr {srand(5)}
} -result {1 1 1}

test loop-drawsnr-count {15 currents for 16 cell spectra stop} -body {
    set selections [haa::selections loop normal [lrepeat 64 8] 16]
    haa::drawsnr loop [haa::cellspectra loop $selections 16 8] [lrepeat 15 1.0] 3
} -returnCodes error -result {loop: 15 currents for 16 cells}

test loop-draws-study-garbled {the study stops on a garbled current file} -body {
    set run [file join [tcltest::temporaryDirectory] snr_garbled]
    foreach corner {tt ss ff} {
        file mkdir [file join $run spec snr $corner]
        file copy -force [file join $cases currents_16.txt] [file join $run spec snr $corner currents_extracted.txt]
        write_text [file join $run spec snr $corner command.log] "snr_normal_db = 57.3728\nsnr_barrel_db = 57.3722\nsnr_db = 57.3727\n"
    }
    file copy -force [file join $cases currents_garbled.txt] [file join $run spec snr ss currents_extracted.txt]
    list [catch {exec tclsh [file join $root doc snr_draws.tcl] $run [file join $cases mc_report.rst] test} message] $message
} -match glob -result {1 {snr_draws: ss: *line 6: "10.0e-6u" is not a current*}}
