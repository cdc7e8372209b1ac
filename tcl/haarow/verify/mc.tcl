namespace eval haa {
    # the kit's Vth mismatch of pfet_01v8, in V um
    variable avt 5.856e-3
}

# Monte Carlo samples

# One sample a line: "point sample unit_dev_pct inl_lsb dev1_pct ...
# devN_pct", with # comments. Returns a list of dicts with point, sample,
# unit, inl and devs. Every sample must carry CELLS deviations.
proc haa::readsamples {command path cells} {
    set samples {}
    set seen [dict create]
    foreach {number line} [readlines $command "sample file" $path] {
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $cells + 4} {
            error "$command: $where: [llength $words] fields, not point, sample, unit, INL and $cells deviations"
        }
        lassign $words point sample unit inl
        if {![regexp {^[0-9]+$} $sample]} {
            error "$command: $where: sample \"$sample\" is not a whole number"
        }
        foreach value [lrange $words 2 end] {
            if {![string is double -strict $value]} {
                error "$command: $where: \"$value\" is not a number"
            }
        }
        if {[dict exists $seen $point,$sample]} {
            error "$command: $where: sample $sample of $point is listed twice"
        }
        dict set seen $point,$sample 1
        lappend samples [dict create point $point sample $sample unit $unit inl $inl devs [lrange $words 4 end]]
    }
    if {[llength $samples] == 0} {
        error "$command: the sample file \"$path\" holds no sample"
    }
    return $samples
}

# The unit sigma in percent pooled over every cell of every sample. Each
# sample's deviations are taken against its own mean, so a sample of n cells
# gives n - 1 degrees of freedom.
proc haa::pooledsigma {command samples} {
    set sum 0.0
    set freedom 0
    foreach sample $samples {
        set devs [dict get $sample devs]
        set count [llength $devs]
        if {$count < 2} {
            error "$command: sample [dict get $sample sample] has $count deviations"
        }
        set mean [expr {[tcl::mathop::+ {*}$devs] / double($count)}]
        foreach dev $devs {
            set sum [expr {$sum + ($dev - $mean) ** 2}]
        }
        incr freedom [expr {$count - 1}]
    }
    if {$freedom == 0} {
        error "$command: no samples to pool"
    }
    return [expr {sqrt($sum / $freedom)}]
}

# Sample sigma of VALUES, about their mean.
proc haa::sigma {command values} {
    if {[llength $values] < 2} {
        error "$command: [llength $values] values give no sigma"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Fraction of VALUES at or under LIMIT.
proc haa::yield {command values limit} {
    if {[llength $values] == 0} {
        error "$command: no values to count"
    }
    set good 0
    foreach value $values {
        if {$value <= $limit} {
            incr good
        }
    }
    return [expr {$good / double([llength $values])}]
}

# The sample of SAMPLES with the greatest value of KEY, and that value.
proc haa::worstsample {command samples key} {
    if {[llength $samples] == 0} {
        error "$command: no samples to pick the worst of"
    }
    set worst ""
    foreach sample $samples {
        set value [dict get $sample $key]
        if {$worst eq "" || $value > [dict get $worst $key]} {
            set worst $sample
        }
    }
    return [list [dict get $worst point] [dict get $worst sample] [dict get $worst $key]]
}

# The unit sigma in percent that the kit's mismatch law gives for a source of
# AREA um2 of gate at a gm/I of GMI per volt.
proc haa::lawsigma {command gmi area} {
    variable avt
    if {$gmi <= 0 || $area <= 0} {
        error "$command: gm/I $gmi and gate area $area must both be positive"
    }
    return [expr {100.0 * $gmi * $avt / sqrt($area)}]
}

# The ratio of MEASURED to LAW, which must lie within a factor of BAND.
proc haa::lawcheck {command measured law band} {
    set ratio [expr {$measured / $law}]
    if {$ratio > $band || $ratio < 1.0 / $band} {
        error "$command: the pooled sigma is [format %.3f $ratio] times the kit's law, outside a factor of $band"
    }
    return $ratio
}

# The pooled sigma in percent of POINT ("tt, 27 C") in the Monte Carlo report
# PATH that doc/mc_report.tcl writes, with the point's sample count and the
# run that the table's title names. Returns {sigma samples run}.
proc haa::readmcreport {command path point} {
    set run ""
    set rows {}
    foreach {number line} [readlines $command "Monte Carlo report" $path] {
        if {[regexp {^\.\. list-table::.*\(([^()]+)\)$} $line -> name]} {
            set run $name
        } elseif {[regexp {^\* - (.*)$} $line -> cell]} {
            lappend rows [list $number $cell]
        } elseif {[regexp {^- (.*)$} $line -> cell]} {
            if {[llength $rows] == 0} {
                error "$command: $path line $number: a cell before any row"
            }
            lset rows end [concat [lindex $rows end] [list $cell]]
        }
    }
    if {$run eq "" || [llength $rows] < 2} {
        error "$command: \"$path\" holds no Monte Carlo table with its run"
    }
    set header [lrange [lindex $rows 0] 1 end]
    set columns [dict create]
    foreach name {Point Samples "Pooled sigma (%)"} {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "$command: the table of \"$path\" has no column \"$name\""
        }
        dict set columns $name $column
    }
    set found {}
    foreach row [lrange $rows 1 end] {
        set cells [lrange $row 1 end]
        if {[llength $cells] != [llength $header]} {
            error "$command: $path line [lindex $row 0]: [llength $cells] cells under [llength $header] headings"
        }
        if {[lindex $cells [dict get $columns Point]] ne $point} continue
        if {[llength $found]} {
            error "$command: $path line [lindex $row 0]: point \"$point\" is listed twice"
        }
        set samples [lindex $cells [dict get $columns Samples]]
        set sigma [lindex $cells [dict get $columns "Pooled sigma (%)"]]
        if {![regexp {^[0-9]+$} $samples] || ![string is double -strict $sigma] || $sigma <= 0} {
            error "$command: $path line [lindex $row 0]: \"$samples\" samples and \"$sigma\" % are no count and sigma"
        }
        set found [list $sigma [scan $samples %d] $run]
    }
    if {[llength $found] == 0} {
        error "$command: \"$path\" has no point \"$point\""
    }
    return $found
}
