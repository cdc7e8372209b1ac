set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]
source [file join $root tcl haarow verify mc.tcl]

# messages of the package's readers name mc_report already
proc fail {message} {
    if {![string match "mc_report: *" $message]} {
        set message "mc_report: $message"
    }
    puts stderr $message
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

# specification

# One value of a limits file: a string, a number, a boolean, an array of
# these or an inline table of them.
proc tomlvalue {where text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        if {[string trim $inside] eq ""} {
            return {}
        }
        return [lmap item [split $inside ,] {tomlvalue $where $item}]
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set table {}
        foreach {- key item} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,]+)} $inside] {
            dict set table $key [tomlvalue $where $item]
        }
        return $table
    }
    fail "$where: \"$text\" is not a value"
}

# The [[spec]] tables of the limits file PATH, each a dict of its keys.
proc specrows {path} {
    if {[catch {haa::readlines mc_report "limits file" $path} lines]} {
        fail $lines
    }
    set rows {}
    set inside 0
    foreach {number line} $lines {
        set where "$path line $number"
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[spec]]}}]
            if {$inside} {
                lappend rows {}
            }
        } elseif {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            fail "$where: \"$line\" is not a key and value"
        } elseif {$inside} {
            set row [lindex $rows end]
            dict set row $key [tomlvalue $where $text]
            lset rows end $row
        }
    }
    return $rows
}

# The rows that the mc bench answers, each with the sample field it judges.
proc mcrows {path} {
    set fields {unit_dev_pct unit inl_lsb inl}
    set rows {}
    foreach row [specrows $path] {
        if {![dict exists $row figure] || ![string match mc.* [dict get $row figure]]} {
            continue
        }
        set name [expr {[dict exists $row name] ? [dict get $row name] : "?"}]
        set figure [string range [dict get $row figure] 3 end]
        if {![dict exists $fields $figure]} {
            fail "$path: row $name judges mc.$figure, which the sample file does not hold"
        }
        if {![dict exists $row samples] || ![string is integer -strict [dict get $row samples]] || [dict get $row samples] < 2} {
            fail "$path: row $name has no count of samples"
        }
        if {[dict exists $row min]} {
            fail "$path: row $name has a min, which the report does not judge"
        }
        if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
            fail "$path: row $name has no max"
        }
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "every"}]
        if {$statistic ni {every sigma}} {
            fail "$path: row $name asks for the $statistic of its samples, which the report does not compute"
        }
        if {![dict exists $row corners] || [llength [dict get $row corners]] == 0} {
            fail "$path: row $name names no corners"
        }
        if {![dict exists $row at] || [catch {dict get $row at temp} temps] || [llength $temps] == 0} {
            fail "$path: row $name gives no temperatures (at = {temp = \[...\]})"
        }
        dict set row statistic $statistic
        dict set row field [dict get $fields $figure]
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no row of the mc bench"
    }
    return $rows
}

# "tt_temp_27.0" as "tt, 27 C"
proc pointname {point} {
    if {![regexp {^(\w+?)_temp_(-?[0-9.]+)$} $point -> corner temp]} {
        return $point
    }
    return "$corner, [format %g $temp] C"
}

# The figure that ROW judges at one point: the sigma of the samples, or the
# greatest sample with its number.
proc rowfigure {row samples} {
    set field [dict get $row field]
    if {[dict get $row statistic] eq "sigma"} {
        return [list [haa::sigma mc_report [lmap sample $samples {dict get $sample $field}]] ""]
    }
    lassign [haa::worstsample mc_report $samples $field] - number worst
    return [list $worst $number]
}

# the kit's law is checked to within this factor
set band 1.33
set cells 16
set limits {0.1 0.05}

if {[llength $argv] != 5} {
    fail "usage: tclsh doc/mc_report.tcl MC_RUN HEADROOM_RUN NAME OUT_DIR LIMITS"
}
lassign $argv mcrun headroomrun name out limitsfile
set specrows [mcrows $limitsfile]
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
set counts {}
foreach point $points {
    set these [lsearch -all -inline -index 1 -exact $samples $point]
    dict set counts $point [llength $these]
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
set fewest [tcl::mathfunc::min {*}[dict values $counts]]

# report
set header {Point Samples "Pooled sigma (%)" "Kit's law (%)" "Ratio" "unit_dev_pct sigma (%)" "INL yield at 0.1 LSB" "INL yield at 0.05 LSB" "Worst INL (LSB)" "Worst sample" "gm/I (1/V)"}
set table [list $header]
foreach row $rows {
    lappend table [list \
        [pointname [lindex $row 0]] [lindex $row 1] \
        [format %.3f [lindex $row 2]] [format %.3f [lindex $row 3]] [format %.3f [lindex $row 4]] \
        [format %.3f [lindex $row 5]] [format %.3f [lindex $row 6]] [format %.3f [lindex $row 7]] \
        [format %.4f [lindex $row 8]] [lindex $row 9] [format %.3f [lindex $row 10]]]
}
set file [open [file join $out mc_long.rst] w]
puts $file ".. Written by doc/mc_report.tcl from $name; not edited by hand."
puts $file ""
puts $file ".. list-table:: Monte Carlo of ``dac16`` ($name)"
puts $file "   :header-rows: 1"
puts $file ""
foreach row $table {
    set first 1
    foreach cell $row {
        puts $file [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}
close $file

# the figures, then each row of the specification at each point
puts "Monte Carlo of dac16 ($name), report in $out"
set widths [lmap column [lindex $table 0] {expr {0}}]
foreach row $table {
    set index 0
    foreach cell $row {
        lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
        incr index
    }
}
foreach row $table {
    puts [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
}

set unjudged [lmap row $specrows {expr {$fewest < [dict get $row samples] ? "[dict get $row name] asks for [dict get $row samples]" : [continue]}}]
if {[llength $unjudged] == [llength $specrows]} {
    puts "Nothing is judged: this run has $fewest samples at a point, and the specification's [join $unjudged { and }]."
    exit 0
}
set missed 0
foreach row $specrows {
    set rowname [dict get $row name]
    set needed [dict get $row samples]
    if {$fewest < $needed} {
        puts "$rowname: not judged, as this run has $fewest samples at a point and the row asks for $needed"
        continue
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    foreach point $points {
        set these [lsearch -all -inline -index 1 -exact $samples $point]
        if {[catch {rowfigure $row $these} figure]} {
            fail "$rowname at $point: $figure"
        }
        lassign $figure value number
        set what [expr {$number eq "" ? "sigma of [llength $these] samples" : "sample $number of [llength $these]"}]
        if {$value <= [dict get $row max]} {
            set verdict met
        } elseif {$stretch} {
            set verdict "missed, a stretch row that gates nothing"
        } else {
            set verdict missed
            set missed 1
        }
        puts "$rowname at [pointname $point]: [format %.6g $value]$unit ($what), at most [dict get $row max]: $verdict"
    }

    # points of the specification that the run left out
    set absent {}
    foreach corner [dict get $row corners] {
        foreach temp [dict get $row at temp] {
            set found 0
            foreach point $points {
                if {[regexp {^(\w+?)_temp_(-?[0-9.]+)$} $point -> c t] && $c eq $corner && $t == $temp} {
                    set found 1
                }
            }
            if {!$found} {
                lappend absent "$corner, $temp C"
            }
        }
    }
    if {[llength $absent] > 0} {
        puts "$rowname: not judged at [join $absent {; }], which this run left out"
    }
}
if {$missed} {
    exit 1
}
