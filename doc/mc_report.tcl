set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]
source [file join $root tcl haarow verify mc.tcl]

proc fail {message} {
    puts stderr "mc_report: $message"
    exit 1
}

proc logvalues {path} {
    if {[catch {haa::readfigures mc_report $path} values]} {
        fail $values
    }
    return $values
}

proc value {values name path} {
    if {![dict exists $values $name]} {
        fail "$path lacks $name"
    }
    return [dict get $values $name]
}

# the kit's law is checked to within this factor
set band 1.33
set cells 16
set limits {0.1 0.05}

if {[llength $argv] != 4} {
    fail "usage: tclsh doc/mc_report.tcl MC_RUN HEADROOM_RUN NAME OUT_DIR"
}
lassign $argv mcrun headroomrun name out
file mkdir $out

namespace eval layout [list source [file join $root layout sizes.tcl]]
set area [expr {4 * [dict get $layout::sizes(src) w] * [dict get $layout::sizes(src) l]}]

# the samples, one line each
set folders [glob -nocomplain -directory [file join $mcrun spec mc] -type d *_sample_*]
if {[llength $folders] == 0} {
    fail "no samples under $mcrun/spec/mc"
}
set path [file join $out samples.txt]
set file [open $path w]
puts $file "# point sample unit_dev_pct inl_lsb dev1_pct .. dev${cells}_pct, from $name"
foreach folder [lsort -dictionary $folders] {
    if {![regexp {^(.*)_sample_([0-9]+)$} [file tail $folder] -> point sample]} {
        fail "cannot read the point and sample of $folder"
    }
    set log [file join $folder run.log]
    set values [logvalues $log]
    set line [list $point $sample [value $values unit_dev_pct $log] [value $values inl_lsb $log]]
    for {set cell 1} {$cell <= $cells} {incr cell} {
        lappend line [value $values dev${cell}_pct $log]
    }
    puts $file [join $line]
}
close $file
if {[catch {haa::readsamples mc_report $path $cells} samples]} {
    fail $samples
}

# statistics a point
set points [lsort -unique [lmap sample $samples {dict get $sample point}]]
set rows {}
foreach point $points {
    set these [lsearch -all -inline -index 1 -exact $samples $point]
    set log [file join $headroomrun spec headroom $point run.log]
    set gmi [value [logvalues $log] gm_over_i $log]
    if {[catch {
        set pooled [haa::pooledsigma mc_report $these]
        set law [haa::lawsigma mc_report $gmi $area]
        set ratio [haa::lawcheck mc_report $pooled $law $band]
        set unit [haa::sigma mc_report [lmap sample $these {dict get $sample unit}]]
        set inls [lmap sample $these {dict get $sample inl}]
        set yields [lmap limit $limits {haa::yield mc_report $inls $limit}]
        lassign [haa::worstsample mc_report $these inl] -> worstsample worstinl
    } message]} {
        fail "$point: $message"
    }
    lappend rows [list $point [llength $these] $pooled $law $ratio $unit {*}$yields $worstinl $worstsample $gmi]
}

# report
set file [open [file join $out mc_long.rst] w]
puts $file ".. Written by doc/mc_report.tcl from $name; not edited by hand."
puts $file ""
puts $file ".. list-table:: Monte Carlo of ``dac16`` ($name)"
puts $file "   :header-rows: 1"
puts $file ""
set header {Point Samples "Pooled sigma (%)" "Kit's law (%)" "Ratio" "unit_dev_pct sigma (%)" "INL yield at 0.1 LSB" "INL yield at 0.05 LSB" "Worst INL (LSB)" "Worst sample" "gm/I (1/V)"}
foreach row [linsert $rows 0 $header] {
    set first 1
    set cellsout [expr {$row eq $header ? $row : [list \
        [string map {_temp_ ", " .0 " C"} [lindex $row 0]] [lindex $row 1] \
        [format %.3f [lindex $row 2]] [format %.3f [lindex $row 3]] [format %.3f [lindex $row 4]] \
        [format %.3f [lindex $row 5]] [format %.3f [lindex $row 6]] [format %.3f [lindex $row 7]] \
        [format %.4f [lindex $row 8]] [lindex $row 9] [format %.3f [lindex $row 10]]]}]
    foreach cell $cellsout {
        puts $file [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}
close $file
