set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]
source [file join $root tcl haarow verify mc.tcl]
foreach part {shaper spectrum theory draws} {
    source [file join $root tcl haarow loop $part.tcl]
}

proc fail {message} {
    puts stderr "snr_draws: $message"
    exit 1
}

proc seconds {start} {
    return [expr {([clock microseconds] - $start) / 1e6}]
}

# the loop of the snr bench
set loop [haa::looppoint]
dict with loop {}

set draws 200
set seed 1
set point "tt, 27 C"
set kinds {normal barrel dwa}
set names {normal Normal barrel "Barrel shift" dwa DWA}
set benchnames {normal snr_normal_db barrel snr_barrel_db dwa snr_db}
set forms {printed fullscale endpoint}

if {[llength $argv] != 3} {
    fail "usage: tclsh doc/snr_draws.tcl SNR_RUN MC_REPORT NAME"
}
lassign $argv run report name
set started [clock microseconds]

if {[catch {
    lassign [haa::readmcreport snr_draws $report $point] sigmapct samples mcrun
    set sigma [expr {$sigmapct / 100.0}]
    set table [haa::readplacement [file join $root cells dac16.placement] snr_draws]
    set sequence [dict get $table sequence]
    set cells [llength $sequence]

    lassign [haa::solveeq1 snr_draws $target $levels $order $limit] osr amplitude
    set band [expr {$count / (2 * $osr)}]
    set codes [lindex [haa::shaper snr_draws [haa::sine $count $bin $amplitude $levels $fraction] $fraction $levels] 0]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
} message]} {
    fail $message
}

# currents and bench figures of every corner, before the long steps
set corners {tt ss ff}
foreach corner $corners {
    set folder [file join $run spec snr $corner]
    if {[catch {
        set weights($corner) [haa::readcurrents snr_draws [file join $folder currents_extracted.txt] $sequence]
        set bench($corner) [haa::readfigures snr_draws [file join $folder command.log]]
        foreach benchname [dict values $benchnames] {
            if {![dict exists $bench($corner) $benchname]} {
                error "the log lacks $benchname"
            }
        }
    } message]} {
        fail "$corner: $message"
    }
}

# spectra of each cell, once a selector
set start [clock microseconds]
foreach kind $kinds {
    if {[catch {
        set selections($kind) [haa::selections snr_draws $kind $codes $cells]
        set spectra($kind) [haa::cellspectra snr_draws $selections($kind) $cells $band]
    } message]} {
        fail $message
    }
}
set spectratime [seconds $start]

set rows {}
set theory {}
set drawtime 0.0
set directtime 0.0
foreach corner $corners {
    if {[catch {
        set drawn [haa::drawcells snr_draws $weights($corner) $sigma $draws $seed]
        set drawnpct [expr {100.0 * [haa::drawnsigma snr_draws $weights($corner) $drawn]}]
        foreach kind $kinds {
            set reference [haa::drawsnr snr_draws $spectra($kind) $weights($corner) $bin]
            set benchfigure [dict get $bench($corner) [dict get $benchnames $kind]]

            # the bench rounds to six digits
            if {abs($reference - $benchfigure) > 1e-3} {
                error "$kind: [format %.4f $reference] dB from the cell spectra, $benchfigure dB from the bench"
            }

            set start [clock microseconds]
            set snrs [lmap set $drawn {haa::drawsnr snr_draws $spectra($kind) $set $bin}]
            set drawtime [expr {$drawtime + [seconds $start]}]

            set start [clock microseconds]
            set direct [haa::snr snr_draws [haa::powers snr_draws [haa::output $selections($kind) [lindex $drawn 0]]] $bin $band]
            set directtime [expr {$directtime + [seconds $start]}]
            if {abs($direct - [lindex $snrs 0]) > 1e-6} {
                error "$kind: the first draw gives [format %.6f [lindex $snrs 0]] dB from the cell spectra and [format %.6f $direct] dB from the record"
            }

            set losses [haa::losses snr_draws $reference $snrs]
            set row [list $corner [dict get $names $kind] [format %.2f $reference]]
            foreach key {mean error low high worst} {
                lappend row [format %.3f [dict get $losses $key]]
            }
            lappend rows $row
            if {$kind eq "normal"} {
                set line [list $corner [format %.3f $drawnpct] [format %.2f [dict get $losses mean]]]
                foreach form $forms {
                    set eq7 [haa::eq7 snr_draws $sigma $levels $amplitude $mean $form]
                    lappend line [format %.2f [haa::addedloss $reference $eq7]]
                }
                lappend theory $line
            }
        }
    } message]} {
        fail "$corner: $message"
    }
}

puts stderr [format "snr_draws: cell spectra %.1f s, %.1f ms a draw of three selectors, direct FFT %.2f s a record, whole study %.1f s" \
    $spectratime [expr {1000.0 * $drawtime / ([llength $corners] * $draws)}] [expr {$directtime / ([llength $corners] * [llength $kinds])}] [seconds $started]]

puts ".. Written by doc/snr_draws.tcl from the currents of $name and the Monte Carlo report of $mcrun; not edited by hand."
puts ""
puts "The cells are drawn with a unit sigma of [format %.3f $sigmapct] %, the pooled sigma of $point in $mcrun ($samples samples), and seed $seed."
puts ""
haa::listtable "SNR loss in dB of $draws drawn sets of $cells cells against the extracted currents ($name)" \
    {Corner Selector "Extracted (dB)" "Mean loss" "Standard error" "5 % point" "95 % point" "Worst"} $rows
haa::listtable "Loss in dB of the normal order, the draws against equation 7 at a mean code of [format %.2f $mean] ($name)" \
    {Corner "Drawn sigma (%)" "Draws, mean" "Eq. 7 as printed" "Full scale of 16 cells" "Gain error removed too"} $theory
