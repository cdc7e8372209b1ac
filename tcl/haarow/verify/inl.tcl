namespace eval haa {
    # the kit's pfet subcircuit and the device inside it that alter reaches
    variable pfet sky130_fd_pr__pfet_01v8
    variable inner msky130_fd_pr__pfet_01v8
}

# extracted netlist

# The ports of subcircuit CELL in the flat SPICE file PATH and its devices,
# each a dict of name, model, nodes {d g s b} and params. Only X, R and C
# lines may stand in the subcircuit.
proc haa::readsubckt {command path cell} {
    set lines {}
    foreach {number line} [readlines $command netlist $path * +] {
        lappend lines [list $number $line]
    }

    set inside 0
    set found 0
    set devices {}
    foreach entry $lines {
        lassign $entry number line
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$command: $where: a second subcircuit $cell"
                }
                set inside 1
                set found 1
                set ports [lmap word [lrange $words 2 end] {
                    expr {[string first = $word] >= 0 ? [continue] : [string tolower $word]}
                }]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -- [string index $first 0] {
            r - c { continue }
            x {}
            default {
                error "$command: $where: \"$line\" is not an X, R or C line of $cell"
            }
        }
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                if {$key eq "" || $value eq ""} {
                    error "$command: $where: \"$word\" is not a parameter"
                }
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] > 0} {
                error "$command: $where: \"$word\" follows the parameters"
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$model eq "" || [llength $nodes] == 0} {
            error "$command: $where: \"$line\" names no nodes and model"
        }
        lappend devices [dict create name [lindex $words 0] model $model nodes $nodes params $params]
    }
    if {!$found} {
        error "$command: \"$path\" holds no subcircuit $cell"
    }
    if {$inside} {
        error "$command: subcircuit $cell in \"$path\" has no .ends"
    }
    return [dict create ports $ports devices $devices]
}

# Magic's "rc" extraction names the other pieces of net N "N__...".
proc haa::basenet {net} {
    return [string tolower [regsub {__.*$} $net {}]]
}

# The cell that a command bench is given in ARGUMENTS, and the netlist,
# header, run folder and supply that signoff passes to it. Stops unless
# every one is set.
proc haa::benchsetup {command usage arguments} {
    if {[llength $arguments] != 1} {
        error "usage: $usage"
    }
    set result [dict create cell [lindex $arguments 0]]
    foreach name {netlist header dir vdd} {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$command: $variable is not set"
        }
        dict set result $name $::env($variable)
    }
    return $result
}

# Run the deck TEXT as NAME.sp in the run folder DIR, with one thread and the
# same mismatch settings as signoff's own runs, and return the values NAMES
# that it printed. Stops if ngspice stops or prints an error.
proc haa::ngspice {command dir name text names} {
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $out
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out $text
    close $out
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$deck'" > $log 2>@1} message]} {
        error "$command: ngspice stopped on $name.sp: $message"
    }
    set in [open $log]
    set output [read $in]
    close $in
    return [readprinted $command $output $names]
}

# The array CELL with PORTS between ideal supplies, 10 uA into iref and
# both outputs at 0.9 V, for a deck titled TITLE. Source code steers the
# first cells of the table's sequence to outp, one for each volt, and
# source cell steers cell n alone at n volts.
proc haa::testcircuit {title cell ports table header netlist vdd} {
    set sequence [dict get $table sequence]
    set sources {}
    foreach number [dict get $table cells] {
        set rank [expr {[lsearch -exact $sequence $number] + 1}]
        set on "(v(code) > $rank - 0.5) || (abs(v(cell) - $number) < 0.5)"
        append sources "Bd$number d$number 0 V = $on ? 0 : $vdd\nBdb$number db$number 0 V = $on ? $vdd : 0\n"
    }
    set nets [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}]
    return "$title
.include $header
.include $netlist
Vdd vdd 0 $vdd
Iref iref 0 10u
Vp outp 0 0.9
Vn outn 0 0.9
Vcode code 0 0
Vcell cell 0 0
${sources}Xdac [join $nets] $cell
"
}

# classes

# Sort every pfet of DEVICES by the pair of its source and drain nets, in
# either order, into the classes of the array that TABLE describes: four
# quarters of each cell (vdd and xN_a, gate iref), four replica quarters
# (vdd and xbias_ar, gate iref) and the dummies (all vdd), all at the size
# SIZES gives for src, then the heads (only nets of one cell's head) and the
# bias (only vdd, iref, vcasc, xbias_ar and xbias_nb, the drain of the pfet
# that feeds the vcasc branch). Every class must hold exactly its count, and
# a pfet that fits no class stops the sort. Returns a dict of quarters (cell
# to device names), replica, dummy, heads and bias.
proc haa::classify {command devices table sizes} {
    variable pfet
    set cells [dict get $table cells]
    set dummies 0
    dict for {site entry} [dict get $table sites] {
        if {[lindex $entry 0] eq "dummy"} {
            incr dummies
        }
    }
    set src [dict get $sizes src]
    set casc [dict get $sizes casc]
    set sw [dict get $sizes sw]
    set headcount [expr {[dict get $casc nf] + 2 * [dict get $casc dummy] \
        + 2 * ([dict get $sw nf] + 2 * [dict get $sw dummy])}]
    set biascount [expr {[dict get $casc nf] + 2 * [dict get $casc dummy] \
        + [dict get $sizes weak nf] + [dict get $sizes copy nf]}]

    set result [dict create quarters [dict create] replica {} dummy {} heads [dict create] bias {}]
    foreach cell $cells {
        dict set result quarters $cell {}
        dict set result heads $cell {}
    }
    foreach device $devices {
        set name [dict get $device name]
        set model [dict get $device model]
        if {[string first pfet $model] < 0} continue
        if {$model ne $pfet} {
            error "$command: $name is a $model, which the inl bench cannot offset"
        }
        if {[dict exists $device params delvto]} {
            error "$command: $name carries delvto on its instance line, which the kit's subcircuit ignores"
        }
        if {[llength [dict get $device nodes]] != 4} {
            error "$command: $name has [llength [dict get $device nodes]] nodes, not four"
        }
        lassign [lmap node [dict get $device nodes] {basenet $node}] drain gate source body
        set pair [lsort [list $drain $source]]
        set nets [lsort -unique [list $drain $gate $source $body]]
        set w [dict get $device params w]
        set l [dict get $device params l]
        set grid [expr {abs($w - [dict get $src w]) < 1e-6 && abs($l - [dict get $src l]) < 1e-6}]

        set class ""
        if {$grid} {
            if {$pair eq {vdd vdd} && $nets eq {vdd}} {
                set class dummy
            } elseif {$gate eq "iref" && $body eq "vdd" && [lindex $pair 0] eq "vdd"} {
                set other [lindex $pair 1]
                if {$other eq "xbias_ar"} {
                    set class replica
                } elseif {[regexp {^x([0-9]+)_a$} $other -> cell] && $cell in $cells} {
                    set class [list quarters $cell]
                }
            }
        } else {
            set heads [lsort -unique [lmap net $nets {
                expr {[regexp {^x([0-9]+)_[ac]$} $net -> cell] ? $cell : [continue]}
            }]]
            if {[llength $heads] == 1 && [lindex $heads 0] in $cells} {
                set cell [lindex $heads 0]
                set allowed [list x${cell}_a x${cell}_c vcasc d$cell db$cell outp outn]
                if {[llength [lmap net $nets {expr {$net in $allowed ? [continue] : $net}}]] == 0} {
                    set class [list heads $cell]
                }
            } elseif {[llength $heads] == 0} {
                if {[llength [lmap net $nets {expr {$net in {vdd iref vcasc xbias_ar xbias_nb} ? [continue] : $net}}]] == 0} {
                    set class bias
                }
            }
        }
        if {$class eq ""} {
            error "$command: $name ($drain, $gate, $source, $body; w=$w l=$l) fits no class of the array"
        }
        if {[llength $class] == 2} {
            dict set result {*}$class [linsert [dict get $result {*}$class] end $name]
        } else {
            dict lappend result $class $name
        }
    }

    foreach cell $cells {
        set count [llength [dict get $result quarters $cell]]
        if {$count != 4} {
            error "$command: cell $cell has $count source quarters, not 4"
        }
        set count [llength [dict get $result heads $cell]]
        if {$count != $headcount} {
            error "$command: the head of cell $cell has $count pfets, not $headcount"
        }
    }
    foreach {class expected} [list replica 4 dummy $dummies bias $biascount] {
        set count [llength [dict get $result $class]]
        if {$count != $expected} {
            error "$command: $count pfets are $class fingers, not $expected"
        }
    }
    return $result
}

# device positions

# Magic's resistance extraction of CELL that signoff wrote for the run in
# folder DIR, found as cells/CELL/rc/flat.res.ext in DIR or a folder above.
proc haa::positionfile {command dir cell} {
    set folder [file normalize $dir]
    while 1 {
        set path [file join $folder cells $cell rc flat.res.ext]
        if {[file isfile $path]} {
            return $path
        }
        set parent [file dirname $folder]
        if {$parent eq $folder} break
        set folder $parent
    }
    error "$command: no extraction cells/$cell/rc/flat.res.ext in \"$dir\" or a folder above it"
}

# The MOS devices of a resistance extraction PATH (Magic's .res.ext), each a
# dict of gate, body and terminals (the node names as the netlist writes
# them after "__", without the dot), and the width and the corner x y of its
# gate in um.
proc haa::readpositions {command path} {
    set unit ""
    set devices {}
    foreach {number line} [readlines $command "resistance extraction" $path] {
        set where "$path line $number"
        set first [lindex [split $line] 0]
        if {$first eq "scale"} {
            set words [regexp -all -inline {\S+} $line]
            set lscale [lindex $words 3]
            if {[llength $words] != 4 || ![string is double -strict $lscale] || $lscale <= 0} {
                error "$command: $where: \"$line\" is not a scale line"
            }
            # the linear scale is the grid unit in 1e-8 um (500000 for 5 nm)
            set unit [expr {$lscale * 1e-8}]
            continue
        }
        if {$first ne "device" || [lindex [split $line] 1] ne "msubckt"} continue
        if {![string is list $line]} {
            error "$command: $where: \"$line\" is not a device line"
        }
        set words [lmap word [lrange $line 3 end] {
            expr {[string first = $word] >= 0 ? [continue] : $word}
        }]
        lassign $words x1 y1 x2 y2 body gate - - drain drainwidth - source
        if {[llength $words] != 14 || ![string is integer -strict $x1] || ![string is integer -strict $y1]
                || ![string is integer -strict $drainwidth]} {
            error "$command: $where: \"$line\" is not a device with a position, a gate and two terminals"
        }
        if {$unit eq ""} {
            error "$command: $where: a device before the scale line"
        }
        lappend devices [dict create gate [string map {. ""} $gate] body [string map {. ""} $body] \
            terminals [list [string map {. ""} $drain] [string map {. ""} $source]] \
            width [expr {$drainwidth * $unit}] x [expr {$x1 * $unit}] y [expr {$y1 * $unit}]]
    }
    if {[llength $devices] == 0} {
        error "$command: \"$path\" holds no device"
    }
    return $devices
}

# Magic's "rc" piece of a net as the netlist names it (NET__PIECE), or ""
# for the net's own node, which fits any piece.
proc haa::piece {net} {
    return [expr {[regexp {__(.*)$} $net -> piece] ? $piece : ""}]
}

proc haa::fits {nodes position} {
    lassign [lmap node $nodes {piece $node}] drain gate source body
    if {$gate ne "" && $gate ne [dict get $position gate]} {
        return 0
    }
    if {$body ne "" && $body ne [dict get $position body]} {
        return 0
    }
    set left [dict get $position terminals]
    foreach node [list $drain $source] {
        if {$node eq ""} continue
        set index [lsearch -exact $left $node]
        if {$index < 0} {
            return 0
        }
        set left [lreplace $left $index $index]
    }
    return 1
}

# The grid devices of CLASSES, each on the site of TABLE where the extraction
# POSITIONS puts its gate, as a list of {device kind cell quarter row column}.
# A device of DEVICES (the netlist) is found in the extraction by its rc
# pieces, which are the extraction's own node names. A device that fits no
# position or several, that lies on no site or on a site of another cell or
# kind, two devices on one site and a site without a device each stop.
proc haa::assign {command classes devices positions table} {
    lassign [dict get $table pitch] pitchx pitchy
    set byname [dict create]
    foreach device $devices {
        dict set byname [dict get $device name] $device
    }
    set grid [dict create]
    foreach cell [dict keys [dict get $classes quarters]] {
        foreach name [dict get $classes quarters $cell] {
            dict set grid $name [list cell $cell]
        }
    }
    foreach kind {replica dummy} {
        foreach name [dict get $classes $kind] {
            dict set grid $name [list $kind -]
        }
    }

    set taken [dict create]
    set found [dict create]
    dict for {name class} $grid {
        set device [dict get $byname $name]
        set nodes [dict get $device nodes]
        set matches [lsearch -all [lmap position $positions {fits $nodes $position}] 1]
        if {[llength $matches] != 1} {
            error "$command: $name fits [llength $matches] devices of the extraction, not one"
        }
        set index [lindex $matches 0]
        if {[dict exists $found $index]} {
            error "$command: $name and [dict get $found $index] fit the same device of the extraction"
        }
        dict set found $index $name
        set position [lindex $positions $index]
        set width [dict get $device params w]
        if {abs([dict get $position width] - $width) > 1e-3} {
            error "$command: $name is $width um wide in the netlist and [format %.4g [dict get $position width]] um in the extraction"
        }
        set x [dict get $position x]
        set y [dict get $position y]
        set row [expr {int(floor($y / $pitchy))}]
        set column [expr {int(floor($x / $pitchx))}]
        if {![dict exists $table sites "$row $column"]} {
            error "$command: $name at [format %.3f $x], [format %.3f $y] um lies on no site"
        }
        if {[dict exists $taken "$row $column"]} {
            error "$command: [dict get $taken "$row $column"] and $name both sit on row $row column $column"
        }
        dict set taken "$row $column" $name
    }

    set result {}
    foreach site [lsort -dictionary [dict keys [dict get $table sites]]] {
        lassign [dict get $table sites $site] kind cell quarter
        if {![dict exists $taken $site]} {
            error "$command: no device sits on row [lindex $site 0] column [lindex $site 1] ([sitename [list $kind $cell $quarter]])"
        }
        set name [dict get $taken $site]
        lassign [dict get $grid $name] class number
        if {$class ne $kind || ($kind eq "cell" && $number != $cell)} {
            set what [expr {$class eq "cell" ? "a quarter of cell $number" : "a $class quarter"}]
            error "$command: $name, $what, sits on row [lindex $site 0] column [lindex $site 1] ([sitename [list $kind $cell $quarter]])"
        }
        lappend result [list $name $kind $cell $quarter {*}$site]
    }
    return $result
}

# gradients

# Position in um of every site of TABLE and the centre of its active sites.
proc haa::sitecentre {table} {
    lassign [dict get $table pitch] pitchx pitchy
    set rows {}
    set columns {}
    dict for {site entry} [dict get $table sites] {
        if {[lindex $entry 0] eq "cell"} {
            lappend rows [lindex $site 0]
            lappend columns [lindex $site 1]
        }
    }
    set rows [lsort -integer $rows]
    set columns [lsort -integer $columns]
    return [list \
        [expr {([lindex $columns 0] + [lindex $columns end]) * $pitchx / 2.0}] \
        [expr {([lindex $rows 0] + [lindex $rows end]) * $pitchy / 2.0}] \
        [expr {([lindex $columns end] - [lindex $columns 0]) * $pitchx}] \
        [expr {([lindex $rows end] - [lindex $rows 0]) * $pitchy}]]
}

# Vth offset in V at each site ("row column") of TABLE for a plane that rises
# by RISE volts between the centres of the outermost active columns, turned
# ANGLE degrees from the rows towards the columns, with the same slope in
# every direction. Zero at the centre of the active sites.
proc haa::plane {table angle rise} {
    lassign [dict get $table pitch] pitchx pitchy
    lassign [sitecentre $table] xc yc width
    set slope [expr {$rise / $width}]
    set radians [expr {$angle * acos(-1) / 180.0}]
    set result [dict create]
    foreach site [dict keys [dict get $table sites]] {
        lassign $site row column
        set x [expr {$column * $pitchx - $xc}]
        set y [expr {$row * $pitchy - $yc}]
        dict set result $site [expr {$slope * ($x * cos($radians) + $y * sin($radians))}]
    }
    return $result
}

# Vth offset in V at each site of TABLE for a bowl that rises by DEPTH volts
# from the centre of the active sites to the centre of their corner site.
proc haa::bowl {table depth} {
    lassign [dict get $table pitch] pitchx pitchy
    lassign [sitecentre $table] xc yc width height
    set corner [expr {($width / 2.0) ** 2 + ($height / 2.0) ** 2}]
    set result [dict create]
    foreach site [dict keys [dict get $table sites]] {
        lassign $site row column
        set x [expr {$column * $pitchx - $xc}]
        set y [expr {$row * $pitchy - $yc}]
        dict set result $site [expr {$depth * ($x ** 2 + $y ** 2) / $corner}]
    }
    return $result
}

# Greatest less least of VALUES; stops unless it is TARGET within the
# fraction TOLERANCE.
proc haa::checkspan {command values target tolerance} {
    if {[llength $values] < 2} {
        error "$command: [llength $values] offsets give no span"
    }
    set values [lsort -real $values]
    set span [expr {[lindex $values end] - [lindex $values 0]}]
    if {abs($span / $target - 1.0) > $tolerance} {
        error "$command: the applied offsets span [format %.4g [expr {$span * 1e3}]] mV, not [format %.4g [expr {$target * 1e3}]] mV within [expr {$tolerance * 100}] %"
    }
    return $span
}

# INL arithmetic

proc haa::currents {command what values} {
    if {[llength $values] < 3} {
        error "$command: $what holds [llength $values] currents, too few for an endpoint fit"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$command: $what holds \"$value\", which is not a current"
        }
    }
    return $values
}

# Endpoint INL in LSB of the currents at codes 0 to N: each code's distance
# from the line through codes 0 and N, in steps of that line. Returns the
# worst magnitude, its code and every code's INL. The current must rise
# from code 0 to N.
proc haa::endpointinl {command currents} {
    currents $command "the code list" $currents
    set last [expr {[llength $currents] - 1}]
    set first [lindex $currents 0]
    set lsb [expr {([lindex $currents end] - $first) / double($last)}]
    if {$lsb <= 0} {
        error "$command: the current does not rise from code 0 to code $last"
    }
    set inl {}
    set worst 0.0
    set where 0
    for {set code 0} {$code <= $last} {incr code} {
        set value [expr {([lindex $currents $code] - $first) / $lsb - $code}]
        lappend inl $value
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set where $code
        }
    }
    return [list $worst $where $inl]
}

# The code currents that the single-cell currents SINGLES give, added in
# sequence order onto the current ZERO with every cell off.
proc haa::cumulative {command zero singles} {
    currents $command "the single-cell list" [list $zero {*}$singles]
    set sum $zero
    set result [list $zero]
    foreach single $singles {
        set sum [expr {$sum + $single - $zero}]
        lappend result $sum
    }
    return $result
}

# The key of FIGURES (a dict) with the greatest magnitude, and its value.
proc haa::worst {command figures} {
    if {[dict size $figures] == 0} {
        error "$command: no figures to pick the worst of"
    }
    set key ""
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "$command: $name is \"$value\", not a number"
        }
        if {$key eq "" || abs($value) > abs($best)} {
            set key $name
            set best $value
        }
    }
    return [list $key $best]
}

# The hand check of the gradient: the current change that an offset at one
# quarter gives, against gm/I times that offset. BASE is the cell's current,
# STEP its current with every one of its QUARTERS 1 mV higher, and SHIFTED
# its current with OFFSET volts on one quarter. Returns gm/I in 1/V,
# predicted and measured changes and their ratio, and stops outside LIMIT.
proc haa::handcheck {command base step shifted offset quarters limit} {
    currents $command "the hand check" [list $base $step $shifted]
    if {$offset == 0} {
        error "$command: the first quarter has no offset to check"
    }
    set gmi [expr {($step - $base) / ($base * 1e-3)}]
    set predicted [expr {$gmi * $offset * $base / $quarters}]
    set measured [expr {$shifted - $base}]
    if {$predicted == 0} {
        error "$command: a 1 mV step on every quarter left the current unchanged"
    }
    set ratio [expr {$measured / $predicted}]
    if {abs($ratio - 1.0) > $limit} {
        error "$command: the first quarter moved the current by [format %.4g $measured] A, [format %.3f $ratio] times gm/I times its offset"
    }
    return [list [expr {abs($gmi)}] $predicted $measured $ratio]
}

# The cell other than PROBED whose current moved the most from BEFORE to
# AFTER (dicts of cell to current), and that change as a fraction of
# PREDICTED, the change expected of the probed cell. Stops above LIMIT.
proc haa::othercells {command before after probed predicted limit} {
    if {$predicted == 0} {
        error "$command: no change is expected of cell $probed"
    }
    set worst ""
    set largest 0.0
    foreach cell [lsort -integer [dict keys $before]] {
        if {$cell == $probed} continue
        if {![dict exists $after $cell]} {
            error "$command: cell $cell has no current with the quarter offset"
        }
        foreach value [list [dict get $before $cell] [dict get $after $cell]] {
            if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
                error "$command: cell $cell has \"$value\", which is not a current"
            }
        }
        set change [expr {abs(([dict get $after $cell] - [dict get $before $cell]) / $predicted)}]
        if {$worst eq "" || $change > $largest} {
            set worst $cell
            set largest $change
        }
    }
    if {$worst eq ""} {
        error "$command: no cell besides cell $probed to compare"
    }
    if {$largest > $limit} {
        error "$command: cell $worst moved by [format %.3g [expr {$largest * 100}]] % of the change expected of cell $probed, over [expr {$limit * 100}] %"
    }
    return [list $worst $largest]
}

# simulator output

# The "name = value" lines of an ngspice log TEXT, as a dict. Stops on an
# error line and on any of NAMES that the log lacks.
proc haa::readprinted {command text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$command: ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $values [string tolower $name]]} {
            error "$command: ngspice printed no $name"
        }
    }
    return $values
}
