set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]

proc fail {message} {
    puts stderr "gradient_tables: $message"
    exit 1
}

proc figures {path} {
    if {[catch {haa::readfigures gradient_tables $path} values]} {
        fail $values
    }
    return $values
}

proc points {folder} {
    set result {}
    foreach corner {tt ss ff} {
        foreach path [glob -nocomplain -directory $folder -type d ${corner}*] {
            set temp 27
            regexp {_temp_(-?[0-9.]+)$} $path -> temp
            lappend result [list $corner [format %g $temp] $path]
        }
    }
    set result [lsort -real -index 1 $result]
    set result [lsort -command {apply {{a b} {
        expr {[lsearch {tt ss ff} [lindex $a 0]] - [lsearch {tt ss ff} [lindex $b 0]]}
    }}} $result]
    if {[llength $result] == 0} {
        fail "no runs under $folder"
    }
    return $result
}


proc value {values name {scale 1} {format %.2g}} {
    if {![dict exists $values $name]} {
        fail "the log lacks $name"
    }
    return [format $format [expr {[dict get $values $name] * $scale}]]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/gradient_tables.tcl RUN NAME"
}
lassign $argv run name

puts ".. Written by doc/gradient_tables.tcl from the logs of $name; not edited by hand."
puts ""
foreach {bench cell} {inl dac16 inl_linear dac16_linear} {
    set rows {}
    foreach point [points [file join $run spec $bench]] {
        lassign $point corner temp path
        set values [figures [file join $path command.log]]
        set row [list "$corner, $temp C"]
        foreach angle {0 45 90 135} {
            lappend row [value $values inl_steps_a${angle}_lsb 1e3 %.3f]
        }
        lappend row [value $values inl_sum_lsb 1e3 %.3f] [value $values flat_steps_lsb 1e3 %.3f] \
            [value $values bowl_steps_lsb 1e3 %.2f] [value $values bowl_sum_lsb 1e3 %.2f]
        lappend rows $row
    }
    haa::listtable "Endpoint INL of ``$cell`` in mLSB ($name)" \
        {Point "0 deg" "45 deg" "90 deg" "135 deg" "Sum, worst" "No gradient" "Bowl" "Bowl, sum"} $rows
}

set rows {}
foreach point [points [file join $run spec inl]] {
    lassign $point corner temp path
    set values [figures [file join $path command.log]]
    lappend rows [list "$corner, $temp C" [value $values offset_span_mv 1 %.3f] \
        [value $values gm_over_i 1 %.3f] [value $values gm_over_i_op 1 %.3f] \
        [value $values hand_ratio 1 %.3f] [value $values other_cells_ratio 100 %.4f]]
}
haa::listtable "Hand check of ``dac16`` ($name)" \
    {Point "Span at 0 deg (mV)" "gm/I, 1 mV step (1/V)" "gm/Id, op point (1/V)" "Quarter ratio" "Other cells, worst (%)"} $rows
