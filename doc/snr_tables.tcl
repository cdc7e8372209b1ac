set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]

proc fail {message} {
    puts stderr "snr_tables: $message"
    exit 1
}

proc figures {path} {
    if {[catch {haa::readfigures snr_tables $path} values]} {
        fail $values
    }
    return $values
}

proc value {values name {format %.2f}} {
    if {![dict exists $values $name]} {
        fail "the log lacks $name"
    }
    return [format $format [dict get $values $name]]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/snr_tables.tcl RUN NAME"
}
lassign $argv run name

set rows {}
foreach corner {tt ss ff} {
    set path [file join $run spec snr $corner command.log]
    set values [figures $path]
    lappend rows [list $corner \
        [value $values snr_normal_db] [value $values snr_barrel_db] [value $values snr_db] \
        [value $values snr_mc_normal_db] [value $values snr_mc_barrel_db] [value $values snr_mc_dwa_db] \
        [value $values snr_ideal_db] [value $values snr_eq1_db] [value $values snr_gap_db] \
        [value $values sigma_extracted_pct %.4f] [value $values sigma_mc_pct %.3f] [value $values snr_eq1_eq7_db]]
}

puts ".. Written by doc/snr_tables.tcl from the logs of $name; not edited by hand."
puts ""
puts ".. list-table:: SNR in dB of the loop with the currents of ``dac16`` ($name)"
puts "   :header-rows: 1"
puts ""
set header {Corner "Normal" "Barrel shift" "DWA" "Normal, MC" "Barrel shift, MC" "DWA, MC" "Equal cells" "Eq. 1" "Gap, DWA" "Extracted sigma (%)" "MC sigma (%)" "Eq. 1 with eq. 7, MC"}
foreach row [linsert $rows 0 $header] {
    set first 1
    foreach cell $row {
        puts [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}
