namespace eval haa {
    variable taplayers {ntap {nsd nsc} ptap {psd psc}}
    # drawn lengths (um) by which the placement check tells the devices apart
    variable checklengths {quarter 6 cascode 0.5 switch 0.15}
    variable scratches 0
}

# layout and scratch space

# CELL is a path to a .mag file, with or without its extension, or the name
# of a cell already in memory. Returns the cell's name. Note that Magic uses
# a cell of the same name already in memory rather than the file.
proc haa::layoutcell {command cell} {
    set stem [expr {[file extension $cell] eq ".mag" ? [file rootname $cell] : $cell}]
    set name [file tail $stem]
    if {[file readable $stem.mag]} {
        load $stem -silent
    } elseif {$name in [cellname list allcells]} {
        load $name -silent
    } else {
        error "$command: no layout \"$cell\" (no $stem.mag and no cell $name in memory)"
    }
    return $name
}

# Flatten CELL into a scratch cell, run BODY there in a scratch folder with
# the variables scratch (the cell) and folder set, and remove both after.
proc haa::inscratch {cell options body} {
    variable scratches
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base haarow-check-[pid]-[incr scratches]]
    set scratch ${cell}_check_scratch
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    upvar 1 scratch outerscratch folder outerfolder
    set outerscratch $scratch
    set outerfolder $folder
    try {
        if {$scratch in [cellname list allcells]} {
            cellname delete $scratch -noprompt
        }
        load $cell -silent
        flatten {*}$options $scratch
        load $scratch -silent
        select top cell
        cd $folder
        uplevel 1 $body
    } finally {
        cd $here
        if {$scratch in [cellname list allcells]} {
            cellname delete $scratch -noprompt
        }
        load $cell -silent
        file delete -force $folder
    }
}

proc haa::decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# The text of a file that Magic was to write for CELL.
proc haa::written {command what cell path} {
    if {![file readable $path]} {
        error "$command: Magic wrote no $what of $cell"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# rings

# The ring list holds one ring a line, "ntap|ptap x1 y1 x2 y2" in um, with
# blank lines and # comments allowed.
proc haa::readrings {path} {
    variable taplayers
    set command haa::checkrings
    set rings {}
    foreach {number line} [readlines $command "ring list" $path] {
        set where "$path line $number"
        if {![string is list $line] || [llength $line] != 5} {
            error "$command: $where: \"$line\" is not a ring type and four box corners"
        }
        lassign $line type x1 y1 x2 y2
        if {![dict exists $taplayers $type]} {
            error "$command: $where: \"$type\" is not a ring type (known: [join [dict keys $taplayers] {, }])"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![decimal $value]} {
                error "$command: $where: \"$value\" is not a number"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$command: $where: the box $x1 $y1 $x2 $y2 is empty; x2 must exceed x1 and y2 must exceed y1"
        }
        lappend rings [list $type [list $x1 $y1 $x2 $y2]]
    }
    if {[llength $rings] == 0} {
        error "$command: the ring list \"$path\" names no ring"
    }
    return $rings
}

# Check that each ring of the list LISTFILE closes around its box in the
# layout CELL. Returns one message for each ring that does not.
proc haa::checkrings {cell listfile} {
    set rings [readrings $listfile]
    set name [layoutcell haa::checkrings $cell]
    set shapes [dict create]
    set failures {}
    foreach ring $rings {
        lassign $ring type box
        if {![dict exists $shapes $type]} {
            dict set shapes $type [tapshapes $name $type]
        }
        set problem [enclosure [dict get $shapes $type] $box]
        if {$problem ne ""} {
            lappend failures "$type ring around [join $box] $problem"
        }
    }
    return $failures
}

# The tap of TYPE in CELL as rectangles on an integer grid, with the grid's
# unit in um. Every other layer is erased from a flat copy, and the copy is
# written as CIF, whose TAP layer is then exactly the tap and its contacts.
proc haa::tapshapes {cell type} {
    variable taplayers
    set command haa::checkrings
    set keep [dict get $taplayers $type]
    inscratch $cell -nolabels {
        erase *,[join [lmap layer $keep {string cat - $layer}] ,]
        erase labels
        cif ostyle gdsii
        cif write [file join $folder $scratch]
        set text [written $command "CIF" $cell [file join $folder $scratch.cif]]
    }

    set unit ""
    set layer ""
    set symbols 0
    set rectangles {}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {[regexp {^DS\s+\d+\s+(\d+)\s+(\d+)$} $statement - a b]} {
            # CIF corners are in 10 nm times a/b; the grid here is half a CIF unit
            set unit [expr {$a / double($b) / 200.0}]
            incr symbols
        } elseif {[regexp {^L\s+(\S+)$} $statement - layer]} {
        } elseif {$layer eq "TAP" && [string index $statement 0] eq "B"} {
            if {![regexp {^B\s+(\d+)\s+(\d+)\s+(-?\d+)\s+(-?\d+)$} $statement - length width cx cy]} {
                error "$command: unread CIF box \"$statement\" in the tap of $cell"
            }
            lappend rectangles [list [expr {2 * $cx - $length}] [expr {2 * $cy - $width}] \
                [expr {2 * $cx + $length}] [expr {2 * $cy + $width}]]
        } elseif {$layer eq "TAP" && [regexp {^[PWR]} $statement]} {
            error "$command: the tap of $cell holds a shape that is not a box: \"$statement\""
        }
    }
    if {$symbols != 1 || $unit eq ""} {
        error "$command: the CIF of the flat copy of $cell has $symbols cells, not one"
    }
    return [list $unit $rectangles]
}

# Whether the rectangles close around BOX (um). Returns "" when every path
# from the box to the outside meets tap, else what is wrong.
proc haa::enclosure {shapes box} {
    lassign $shapes unit rectangles
    if {[llength $rectangles] == 0} {
        return "is missing (the layout holds no tap of its type)"
    }
    set target [lmap value $box {expr {round($value / $unit)}}]
    lassign $target tx1 ty1 tx2 ty2

    # the ring candidates: connected pieces of tap whose extent holds the box
    set ring {}
    foreach piece [pieces $rectangles] {
        lassign [extent $piece] x1 y1 x2 y2
        if {$x1 <= $tx1 && $y1 <= $ty1 && $x2 >= $tx2 && $y2 >= $ty2} {
            lappend ring {*}$piece
        }
    }
    if {[llength $ring] == 0} {
        return "is missing (no tap of its type reaches round the box)"
    }

    # grid of every rectangle edge, with one free cell beyond on each side
    lassign [extent [concat $ring [list $target]]] ex1 ey1 ex2 ey2
    set xs [list [expr {$ex1 - 1}] [expr {$ex2 + 1}]]
    set ys [list [expr {$ey1 - 1}] [expr {$ey2 + 1}]]
    foreach r [concat $ring [list $target]] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set xat($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set yat($y) $index
        incr index
    }
    set tap [lrepeat [expr {$columns * $rows}] 0]
    foreach r $ring {
        lassign $r x1 y1 x2 y2
        for {set i $xat($x1)} {$i < $xat($x2)} {incr i} {
            for {set j $yat($y1)} {$j < $yat($y2)} {incr j} {
                lset tap [expr {$i * $rows + $j}] 1
            }
        }
    }

    # flood from the box through tap-free cells; cells that meet only at a
    # corner still pass, so two taps that touch only at a corner leave a gap
    set from [lrepeat [expr {$columns * $rows}] -2]
    set queue {}
    for {set i $xat($tx1)} {$i < $xat($tx2)} {incr i} {
        for {set j $yat($ty1)} {$j < $yat($ty2)} {incr j} {
            set square [expr {$i * $rows + $j}]
            lset from $square -1
            lappend queue $square
        }
    }
    foreach square $queue {
        if {[lindex $tap $square]} {
            return "crosses its box, at [lindex [square $xs $ys $rows $square $unit] 0]"
        }
    }
    set head 0
    set escape -1
    while {$head < [llength $queue]} {
        set square [lindex $queue $head]
        incr head
        set i [expr {$square / $rows}]
        set j [expr {$square % $rows}]
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            set escape $square
            break
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set next [expr {($i + $di) * $rows + $j + $dj}]
            if {[lindex $from $next] == -2 && [lindex $tap $next] == 0} {
                lset from $next $square
                lappend queue $next
            }
        }
    }
    if {$escape < 0} {
        return ""
    }

    # the gap is where the path last stands inside the ring's extent
    lassign [extent $ring] rx1 ry1 rx2 ry2
    set gap $escape
    for {set square $escape} {$square >= 0} {set square [lindex $from $square]} {
        set i [expr {$square / $rows}]
        set j [expr {$square % $rows}]
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
        if {$x > $rx1 && $x < $rx2 && $y > $ry1 && $y < $ry2} {
            set gap $square
            break
        }
    }
    lassign [square $xs $ys $rows $gap $unit] where size
    return "is open, with a gap of $size um at $where"
}

# The centre and size of grid square INDEX, in um.
proc haa::square {xs ys rows index unit} {
    set i [expr {$index / $rows}]
    set j [expr {$index % $rows}]
    lassign [lrange $xs $i [expr {$i + 1}]] x1 x2
    lassign [lrange $ys $j [expr {$j + 1}]] y1 y2
    return [list "[trim [expr {($x1 + $x2) / 2.0 * $unit}]], [trim [expr {($y1 + $y2) / 2.0 * $unit}]]" \
        "[trim [expr {($x2 - $x1) * $unit}]] x [trim [expr {($y2 - $y1) * $unit}]]"]
}

proc haa::extent {rectangles} {
    set first [lindex $rectangles 0]
    lassign $first x1 y1 x2 y2
    foreach r $rectangles {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Rectangles grouped into connected pieces. Rectangles join when they
# overlap or share an edge, not when they touch only at a corner.
proc haa::pieces {rectangles} {
    set count [llength $rectangles]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rectangles $i] ax1 ay1 ax2 ay2
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            lassign [lindex $rectangles $k] bx1 by1 bx2 by2
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} continue
            set a $i
            while {[lindex $parent $a] != $a} {
                set a [lindex $parent $a]
            }
            set b $k
            while {[lindex $parent $b] != $b} {
                set b [lindex $parent $b]
            }
            lset parent $b $a
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} {
            set root [lindex $parent $root]
        }
        dict lappend groups $root [lindex $rectangles $i]
    }
    return [dict values $groups]
}



# The devices of a flat extraction of CELL, with its top-cell labels as the
# only node names. Each is a dict of model, x and y (its lower left corner),
# l and w in um, and the nodes gate, body and diffusion (two, in the order
# Magic wrote them).
proc haa::devices {cell} {
    set command haa::checkplacement
    inscratch $cell {-nolabels -dotoplabels} {
        extract all
        set text [written $command "extraction" $cell [file join $folder $scratch.ext]]
    }

    set unit ""
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)$} $line - scale]} {
            # lengths are in 1e-8 um, 500000 for the kit's 5 nm grid
            set unit [expr {$scale * 1e-8}]
            continue
        }
        if {![string match "device *" $line]} continue
        if {$unit eq ""} {
            error "$command: the extraction of $cell has no scale line before its devices"
        }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set model [lindex $words 2]
        lassign [lrange $words 3 4] x y
        set index 7
        set parameters [dict create]
        while {[regexp {^(\w+)=(\S+)$} [lindex $words $index] - key value]} {
            dict set parameters $key $value
            incr index
        }
        set nodes [lmap word [lrange $words $index end] {
            expr {[string index $word 0] eq "\"" ? [string trim $word \"] : [continue]}
        }]
        if {![string is integer -strict $x] || ![string is integer -strict $y]
            || ![dict exists $parameters l] || ![dict exists $parameters w] || [llength $nodes] != 4} {
            error "$command: unread device line in the extraction of $cell: \"$line\""
        }
        lassign $nodes body gate first second
        lappend devices [dict create model $model x $x y $y \
            l [expr {[dict get $parameters l] * $unit}] w [expr {[dict get $parameters w] * $unit}] \
            gate $gate body $body diffusion [list $first $second]]
    }
    return $devices
}

proc haa::pfets {devices length} {
    lmap device $devices {
        expr {[string match *pfet* [dict get $device model]] && abs([dict get $device l] - $length) < 1e-6 ? $device : [continue]}
    }
}

# The devices of LIST with one diffusion on NODE and the other elsewhere,
# each as {device far}, far being the other diffusion's node.
proc haa::onnode {list node} {
    set result {}
    foreach device $list {
        lassign [dict get $device diffusion] first second
        if {$first eq $second} continue
        if {$first eq $node} {
            lappend result [list $device $second]
        } elseif {$second eq $node} {
            lappend result [list $device $first]
        }
    }
    return $result
}

# Check the quarter grid of CELL against the placement table TABLEFILE: the
# grid of quarters, the dummies on vdd, each cell's four quarters on one
# drain node that reaches its own head and drive pins, and the replica
# quarters on the bias's replica cascode. Returns one message a failure.
proc haa::checkplacement {cell tablefile} {
    variable checklengths
    set table [readplacement $tablefile]
    set name [layoutcell haa::checkplacement $cell]
    set devices [devices $name]
    set sites [dict get $table sites]
    set rows [dict get $table rows]
    set columns [dict get $table columns]

    # quarters onto the grid, rows from the bottom and columns from the left
    set quarters [pfets $devices [dict get $checklengths quarter]]
    set xs [lsort -integer -unique [lmap device $quarters {dict get $device x}]]
    set ys [lsort -integer -unique [lmap device $quarters {dict get $device y}]]
    if {[llength $xs] != $columns || [llength $ys] != $rows} {
        return [list "the [llength $quarters] quarters (pfets of L [dict get $checklengths quarter] um) stand in [llength $ys] rows and [llength $xs] columns, the table gives $rows and $columns"]
    }
    lassign [sitequarters $sites $quarters $xs $ys] at failures

    # dummies wholly on vdd, and each quarter's drain node
    lassign [quarterdrains $sites $at] drains found
    lappend failures {*}$found
    set groups [quartergroups $sites]
    set nodes [drainnodes $groups $drains]
    lappend failures {*}[drainfailures $sites $groups $drains $nodes]

    # the replica's cascode, then each cell's head
    set cascodes [pfets $devices [dict get $checklengths cascode]]
    set switches [pfets $devices [dict get $checklengths switch]]
    lassign [replicacascode $cascodes $nodes] vbias vcasc found
    lappend failures {*}$found
    lappend failures {*}[headfailures [dict get $table cells] $nodes $cascodes $switches $vcasc]

    # every quarter's gate on vbias
    if {$vbias ne ""} {
        lappend failures {*}[gatefailures $sites $at $vbias]
    }
    return $failures
}

# The quarter on each site of the table, keyed by "row column", with the
# quarters' devices sorted into rows YS and columns XS. Returns it and one
# message for each site with no quarter or more than one.
proc haa::sitequarters {sites quarters xs ys} {
    set found [dict create]
    foreach device $quarters {
        set row [lsearch -exact -integer $ys [dict get $device y]]
        set column [lsearch -exact -integer $xs [dict get $device x]]
        dict lappend found "$row $column" $device
    }
    set at [dict create]
    set failures {}
    dict for {site kind} $sites {
        lassign $site row column
        set where "row $row column $column ([sitename $kind])"
        if {![dict exists $found $site]} {
            lappend failures "$where: no quarter"
            continue
        }
        set held [dict get $found $site]
        if {[llength $held] > 1} {
            lappend failures "$where: [llength $held] quarters on one site"
            continue
        }
        dict set at $site [lindex $held 0]
    }
    return [list $at $failures]
}

# The drain of each quarter, its diffusion off vdd, keyed by "row column".
# Returns it and one message for each dummy not wholly on vdd and each
# quarter with neither or both diffusions on vdd.
proc haa::quarterdrains {sites at} {
    set drains [dict create]
    set failures {}
    dict for {site kind} $sites {
        if {![dict exists $at $site]} continue
        set device [dict get $at $site]
        lassign $site row column
        set where "row $row column $column ([sitename $kind])"
        if {[lindex $kind 0] eq "dummy"} {
            set off {}
            foreach {terminal node} [list gate [dict get $device gate] source [lindex [dict get $device diffusion] 0] \
                drain [lindex [dict get $device diffusion] 1] body [dict get $device body]] {
                if {$node ne "vdd"} {
                    lappend off "$terminal on $node"
                }
            }
            if {[llength $off] > 0} {
                lappend failures "$where: [join $off {, }], not vdd"
            }
            continue
        }
        set diffusion [dict get $device diffusion]
        switch -- [llength [lsearch -all -exact $diffusion vdd]] {
            0 { lappend failures "$where: neither source nor drain on vdd ([join $diffusion {, }])" }
            2 { lappend failures "$where: source and drain both on vdd" }
            default { dict set drains $site [lindex [lsearch -all -inline -not -exact $diffusion vdd] 0] }
        }
    }
    return [list $drains $failures]
}

# The sites of each cell's quarters, keyed by the cell's number, and those
# of the replica, keyed by replica.
proc haa::quartergroups {sites} {
    set groups [dict create]
    dict for {site kind} $sites {
        lassign $kind what number quarter
        if {$what eq "cell"} {
            dict lappend groups $number $site
        } elseif {$what eq "replica"} {
            dict lappend groups replica $site
        }
    }
    return $groups
}

# The drain node of each group, as most of its quarters have it.
proc haa::drainnodes {groups drains} {
    set nodes [dict create]
    dict for {group members} $groups {
        set count [dict create]
        foreach site $members {
            if {[dict exists $drains $site]} {
                dict incr count [dict get $drains $site]
            }
        }
        set best ""
        dict for {node times} $count {
            if {$best eq "" || $times > [dict get $count $best]} {
                set best $node
            }
        }
        if {$best ne ""} {
            dict set nodes $group $best
        }
    }
    return $nodes
}

# One message for each drain node that two groups share and each quarter
# whose drain is off the node of its group.
proc haa::drainfailures {sites groups drains nodes} {
    set failures {}
    set owner [dict create]
    dict for {group node} $nodes {
        set label [expr {$group eq "replica" ? "the replica" : "cell $group"}]
        if {[dict exists $owner $node]} {
            lappend failures "[dict get $owner $node] and $label share one drain node"
            continue
        }
        dict set owner $node $label
    }
    dict for {group members} $groups {
        set label [expr {$group eq "replica" ? "the replica" : "cell $group"}]
        foreach site $members {
            if {![dict exists $drains $site]} continue
            set drain [dict get $drains $site]
            if {$drain eq [dict get $nodes $group]} continue
            lassign $site row column
            set other [expr {[dict exists $owner $drain] ? "the node of [dict get $owner $drain]" : "a node of no other quarter"}]
            lappend failures "row $row column $column ([sitename [dict get $sites $site]]): drain on $other, not on that of $label"
        }
    }
    return $failures
}

# The replica's cascode, from its drain node to the quarters' gate. Returns
# the quarters' gate node vbias and the cascode's gate vcasc, both empty
# when no single cascode is found, and the failures.
proc haa::replicacascode {cascodes nodes} {
    set vbias ""
    set vcasc ""
    set failures {}
    if {[dict exists $nodes replica]} {
        set replica [onnode $cascodes [dict get $nodes replica]]
        set far [lsort -unique [lmap pair $replica {lindex $pair 1}]]
        if {[llength $far] == 0} {
            lappend failures "the replica: no cascode on its drain node"
        } elseif {[llength $far] > 1} {
            lappend failures "the replica: cascodes from its drain node to [llength $far] nodes, not one"
        } else {
            set vbias [lindex $far 0]
            set vcasc [dict get [lindex $replica 0 0] gate]
        }
    }
    return [list $vbias $vcasc $failures]
}

# One message for each cell of CELLS whose head is not a cascode on its
# drain node, gated by VCASC, and then a switch pair on d and db.
proc haa::headfailures {cells nodes cascodes switches vcasc} {
    set failures {}
    foreach number $cells {
        if {![dict exists $nodes $number]} continue
        set node [dict get $nodes $number]
        set cascode [onnode $cascodes $node]
        set far [lsort -unique [lmap pair $cascode {lindex $pair 1}]]
        if {[llength $far] == 0} {
            lappend failures "cell $number: no cascode on its drain node"
            continue
        }
        if {[llength $far] > 1} {
            lappend failures "cell $number: cascodes from its drain node to [llength $far] nodes, not one"
            continue
        }
        set gates [lsort -unique [lmap device $cascode {dict get [lindex $device 0] gate}]]
        if {$vcasc ne "" && $gates ne [list $vcasc]} {
            lappend failures "cell $number: cascode gate on [join $gates {, }], not on the replica cascode's gate"
        }
        set pair [onnode $switches [lindex $far 0]]
        set gates [lsort [lmap device $pair {dict get [lindex $device 0] gate}]]
        if {[lsort -unique $gates] ne [lsort [list d$number db$number]] || [llength $gates] < 2} {
            lappend failures "cell $number: the switches on its cascode are driven by [expr {[llength $gates] ? [join $gates {, }] : "nothing"}], not by d$number and db$number"
        }
    }
    return $failures
}

# One message for each quarter whose gate is off VBIAS.
proc haa::gatefailures {sites at vbias} {
    set failures {}
    dict for {site kind} $sites {
        if {[lindex $kind 0] eq "dummy" || ![dict exists $at $site]} continue
        set gate [dict get $at $site gate]
        if {$gate ne $vbias} {
            lassign $site row column
            lappend failures "row $row column $column ([sitename $kind]): gate on $gate, not on the replica cascode's drain"
        }
    }
    return $failures
}
