namespace eval haa {}

# The lines of a text file as "number line" pairs, trimmed, without blank
# lines and lines that start with COMMENT. A line that starts with
# CONTINUATION is joined to the one before.
proc haa::readlines {command what path {comment #} {continuation ""}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$command: no $what \"$path\""
    }
    set in [open $path]
    set text [read $in]
    close $in
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$continuation ne "" && [string index $line 0] eq $continuation} {
            if {[llength $lines] == 0} {
                error "$command: $path line $number: a continuation with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        if {$line eq "" || [string index $line 0] eq $comment} continue
        lappend lines $number $line
    }
    return $lines
}

# The "name = value" figures that a bench printed into the log PATH.
proc haa::readfigures {command path} {
    set figures [dict create]
    foreach {number line} [readlines $command log $path] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$command: $path line $number: $name is \"$value\""
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# placement

# The placement table: "kind cell quarter row column" lines, kind cell,
# replica or dummy, one "sequence" line and one "pitch" line (column and
# row pitch in um). Returns a dict of sites keyed by "row column", each
# {kind cell quarter}, and the table's cells, rows, columns, sequence and
# pitch.
proc haa::readplacement {path {command haa::checkplacement}} {
    set sites [dict create]
    set sequence ""
    set pitch ""
    set quarters [dict create]
    foreach {number line} [readlines $command "placement table" $path] {
        set where "$path line $number"
        if {![string is list $line]} {
            error "$command: $where: \"$line\" is not a placement line"
        }
        if {[lindex $line 0] eq "sequence"} {
            if {$sequence ne ""} {
                error "$command: $where: a second sequence line"
            }
            set sequence [sequenceline $command $where $line]
            continue
        }
        if {[lindex $line 0] eq "pitch"} {
            if {$pitch ne ""} {
                error "$command: $where: a second pitch line"
            }
            set pitch [pitchline $command $where $line]
            continue
        }
        lassign [siteline $command $where $line] kind cell quarter row column
        if {[dict exists $sites "$row $column"]} {
            error "$command: $where: row $row column $column is listed twice"
        }
        dict set sites "$row $column" [list $kind $cell $quarter]
        if {$kind ne "dummy"} {
            set key [expr {$kind eq "cell" ? $cell : "replica"}]
            if {[dict exists $quarters $key $quarter]} {
                error "$command: $where: [sitename [list $kind $cell $quarter]] is listed twice"
            }
            dict set quarters $key $quarter "$row $column"
        }
    }
    lassign [checktable $command $path $sites $quarters $sequence $pitch] cells rows columns
    return [dict create sites $sites cells $cells rows $rows columns $columns sequence $sequence pitch $pitch]
}

# The cell numbers of a sequence line.
proc haa::sequenceline {command where line} {
    set sequence [lmap value [lrange $line 1 end] {
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
            error "$command: $where: \"$value\" in the sequence is not a cell number"
        }
        scan $value %d
    }]
    if {[llength $sequence] == 0} {
        error "$command: $where: the sequence names no cell"
    }
    return $sequence
}

# The column and row pitch of a pitch line.
proc haa::pitchline {command where line} {
    set pitch [lrange $line 1 end]
    if {[llength $pitch] != 2 || ![string is double -strict [lindex $pitch 0]]
            || ![string is double -strict [lindex $pitch 1]]
            || [lindex $pitch 0] <= 0 || [lindex $pitch 1] <= 0} {
        error "$command: $where: \"$line\" is not a column and a row pitch in um"
    }
    return $pitch
}

# The kind, cell, quarter, row and column of a site line, each number read
# as a decimal.
proc haa::siteline {command where line} {
    if {[llength $line] != 5} {
        error "$command: $where: \"$line\" is not kind, cell, quarter, row and column"
    }
    lassign $line kind cell quarter row column
    foreach {name value} [list row $row column $column] {
        if {![regexp {^[0-9]+$} $value]} {
            error "$command: $where: $name \"$value\" is not a whole number"
        }
    }
    scan $row %d row
    scan $column %d column
    switch -- $kind {
        cell {
            if {![regexp {^[0-9]+$} $cell] || [scan $cell %d] < 1} {
                error "$command: $where: cell \"$cell\" is not a cell number"
            }
            scan $cell %d cell
        }
        replica - dummy {
            if {$cell ne "-"} {
                error "$command: $where: a $kind site names cell \"$cell\""
            }
        }
        default {
            error "$command: $where: \"$kind\" is not cell, replica or dummy"
        }
    }
    if {$kind eq "dummy"} {
        if {$quarter ne "-"} {
            error "$command: $where: a dummy site names quarter \"$quarter\""
        }
    } elseif {$quarter ni {1 2 3 4}} {
        error "$command: $where: quarter \"$quarter\" is not 1, 2, 3 or 4"
    }
    return [list $kind $cell $quarter $row $column]
}

# Stop unless the table fills its grid, numbers its cells from 1 with four
# quarters each and four for the replica, and has a sequence of its cells
# and a pitch. Returns the cells, rows and columns.
proc haa::checktable {command path sites quarters sequence pitch} {
    if {[dict size $sites] == 0} {
        error "$command: the placement table \"$path\" lists no site"
    }
    set rows 0
    set columns 0
    foreach site [dict keys $sites] {
        lassign $site row column
        set rows [expr {max($rows, $row + 1)}]
        set columns [expr {max($columns, $column + 1)}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $sites "$row $column"]} {
                error "$command: the placement table \"$path\" leaves row $row column $column out"
            }
        }
    }
    set cells [lsort -integer [lsearch -all -inline -not [dict keys $quarters] replica]]
    if {[llength $cells] == 0 || [lindex $cells end] != [llength $cells]} {
        error "$command: the placement table \"$path\" does not number its cells 1 to [llength $cells]"
    }
    foreach key [concat $cells replica] {
        if {![dict exists $quarters $key] || [dict size [dict get $quarters $key]] != 4} {
            error "$command: the placement table \"$path\" does not list all four quarters of [expr {$key eq "replica" ? "the replica" : "cell $key"}]"
        }
    }
    if {$sequence eq ""} {
        error "$command: the placement table \"$path\" has no sequence line"
    }
    if {[lsort -integer $sequence] ne $cells} {
        error "$command: the sequence of \"$path\" is not an order of its cells 1 to [llength $cells]"
    }
    if {$pitch eq ""} {
        error "$command: the placement table \"$path\" has no pitch line"
    }
    return [list $cells $rows $columns]
}

proc haa::sitename {site} {
    lassign $site kind cell quarter
    switch -- $kind {
        cell { return "cell $cell quarter $quarter" }
        replica { return "replica quarter $quarter" }
        default { return $kind }
    }
}

# An RST list-table of ROWS under HEADER on stdout, and a blank line after it.
proc haa::listtable {title header rows} {
    puts ".. list-table:: $title"
    puts "   :header-rows: 1"
    puts ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            puts [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts ""
}
