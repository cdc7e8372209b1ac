set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]
source [file join $root tcl haarow verify inl.tcl]
source [file join $root tcl haarow verify mc.tcl]
foreach part {shaper spectrum theory} {
    source [file join $root tcl haarow loop $part.tcl]
}

proc fail {message} {
    puts stderr $message
    exit 1
}

# the loop of the reference paper's study
set loop [haa::looppoint]
dict with loop {}
set seed 1

if {[catch {haa::benchsetup snr "tclsh benches/snr.tcl CELL" $argv} setup]} {
    fail $setup
}
dict with setup {}

if {[catch {
    set table [haa::readplacement [file join $root cells $cell.placement] snr]
    set subckt [haa::readsubckt snr $netlist $cell]
    set in [open $header]
    set headertext [read $in]
    close $in
} message]} {
    fail $message
}
set cells [dict get $table cells]
set sequence [dict get $table sequence]
if {[llength $cells] != $levels - 1} {
    fail "snr: $cell has [llength $cells] cells, not the [expr {$levels - 1}] of a $levels-level loop"
}

# a copy of the header with the kit's mismatch on and a fixed seed
if {![regsub -line {^\.param MC_MM_SWITCH=0$} $headertext {.param MC_MM_SWITCH=1} mismatched]} {
    fail "snr: the header has no \".param MC_MM_SWITCH=0\" line to switch mismatch on"
}
if {![regsub -line {^\.option seed=.*$} $mismatched ".option seed=$seed" mismatched]} {
    set mismatched ".option seed=$seed\n$mismatched"
}
set out [open [file join $dir header_mc.spice] w]
puts $out $mismatched
close $out

# single-cell currents, nominal and with one mismatch sample
foreach {set headerpath} [list extracted $header mc [file join $dir header_mc.spice]] {
    set text [haa::testcircuit "snr bench of $cell, $set currents" $cell [dict get $subckt ports] $table \
        $headerpath $netlist $vdd]
    append text ".control\nset numdgt=15\ndc vcell 0 [llength $cells] 1\n"
    set names {}
    foreach number [concat 0 $cells] {
        append text "let u_$number = i(vp)\[$number\]\nprint u_$number\n"
        lappend names u_$number
    }
    append text ".endc\n.end"
    if {[catch {haa::ngspice snr $dir $set $text $names} values]} {
        fail $values
    }
    set out [open [file join $dir currents_$set.txt] w]
    puts $out "# cell and its current alone in A, offset current of code 0 taken off"
    foreach number $cells {
        puts $out "$number [format %.12e [expr {[dict get $values u_$number] - [dict get $values u_0]}]]"
    }
    close $out
}

# the loop
if {[catch {
    lassign [haa::solveeq1 snr $target $levels $order $limit] osr amplitude
    set eq1 [haa::eq1 $amplitude $levels $order $osr]
    set textbook [haa::eq1 $amplitude $levels $order $osr 1]
    set band [expr {$count / (2 * $osr)}]
    lassign [haa::shaper snr [haa::sine $count $bin $amplitude $levels $fraction] $fraction $levels] codes clips
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set figures [dict create]
    foreach set {extracted mc} {
        set weights [haa::readcurrents snr [file join $dir currents_$set.txt] $sequence]
        set average [expr {[tcl::mathop::+ {*}$weights] / double([llength $weights])}]
        dict set figures $set sigma [expr {100.0 * [haa::sigma snr [lmap weight $weights {expr {$weight / $average}}]]}]
        foreach kind {normal barrel dwa} {
            set powers [haa::powers snr [haa::output [haa::selections snr $kind $codes [llength $cells]] $weights]]
            dict set figures $set $kind [haa::snr snr $powers $bin $band]
            set out [open [file join $dir spectrum_${set}_$kind.txt] w]
            puts $out "# bin and power of the $kind selector with $set currents, $count clocks, band 1 .. $band, signal at $bin"
            for {set b 1} {$b < [llength $powers]} {incr b} {
                puts $out "$b [format %.6e [lindex $powers $b]]"
            }
            close $out
        }
    }
    set ideal [haa::snr snr [haa::powers snr [haa::output [haa::selections snr dwa $codes [llength $cells]] [lrepeat [llength $cells] 1.0]]] $bin $band]
    set eq7 [haa::eq7 snr [expr {[dict get $figures mc sigma] / 100.0}] $levels $amplitude $mean]
} message]} {
    fail $message
}

proc figure {name value} {
    puts "$name = [format %.6g $value]"
}
figure snr_db [dict get $figures extracted dwa]
figure snr_eq1_db $eq1
figure snr_gap_db [expr {$eq1 - [dict get $figures extracted dwa]}]
figure snr_textbook_db $textbook
figure snr_ideal_db $ideal
figure osr $osr
figure amplitude $amplitude
figure clips $clips
foreach kind {normal barrel} {
    figure snr_${kind}_db [dict get $figures extracted $kind]
}
foreach kind {normal barrel dwa} {
    figure snr_mc_${kind}_db [dict get $figures mc $kind]
}
figure sigma_extracted_pct [dict get $figures extracted sigma]
figure sigma_mc_pct [dict get $figures mc sigma]
figure snr_eq7_db $eq7
figure snr_eq1_eq7_db [haa::combined $eq1 $eq7]
