package provide haarow 0.1

namespace eval haa {
    variable dir [file dirname [info script]]
    # folders for netlists and .mag files; haa::outdir sets both
    variable netdir ""
    variable magdir ""
    variable grid 0.005
    # the largest sizes that the primitives accept, each drawn in the size list
    variable largest {w 10 l 10 nf 8 dummy 2}
}

# every length the package takes is in um, and so is a box in Magic's own
# commands once the package is loaded
if {[info commands ::magic::units] ne ""} {
    magic::units microns
}

# options

# Parse "-name value" pairs against a dict of defaults. Unknown options and
# options without a value stop with an error that names them. A value that is
# itself one of the command's options is taken as a missing value, so that
# "-w -l 1" names -w rather than drawing with a width of "-l".
proc haa::options {command defaults arguments} {
    set result $defaults
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $arguments $i]
        if {![string match -* $word]} {
            error "$command: unexpected argument \"$word\""
        }
        set key [string range $word 1 end]
        if {![dict exists $defaults $key]} {
            error "$command: unknown option \"$word\" (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        if {$i + 1 >= $count} {
            error "$command: option \"$word\" has no value"
        }
        set next [lindex $arguments [expr {$i + 1}]]
        if {[string match -* $next] && [dict exists $defaults [string range $next 1 end]]} {
            error "$command: option \"$word\" has no value (\"$next\" follows it)"
        }
        incr i
        dict set result $key $next
    }
    return $result
}

proc haa::number {command name value} {
    if {![string is double -strict $value]} {
        error "$command: $name \"$value\" is not a number"
    }
    return $value
}

proc haa::count {command name value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$command: $name \"$value\" must be a whole number of at least $least"
    }
    return $value
}

# Stop if VALUE is over HIGH, the largest that the primitive accepts; UNIT
# follows the number.
proc haa::atmost {command name value high {unit ""}} {
    if {$value > $high + 1e-9} {
        error "$command: $name $value is over the largest [trim $high][expr {$unit eq "" ? "" : " $unit"}]"
    }
    return $value
}

# geometry, in um on the kit's 5 nm grid

proc haa::internal {um} {
    variable grid
    # magic's internal unit in the sky130A tech is half a lambda, 5 nm
    return [expr {round($um / $grid)}]
}

proc haa::snapped {um} {
    variable grid
    return [expr {round($um / $grid) * $grid}]
}

proc haa::corners {x1 y1 x2 y2} {
    return [lmap v [list $x1 $y1 $x2 $y2] {string cat [internal $v] i}]
}

proc haa::rect {layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    paint $layer
}

proc haa::erase_rect {layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    erase $layer
}

# A port label on metal in the current cell.
proc haa::pin {name layer x1 y1 x2 y2 {index ""}} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc haa::boxwidth {b} { expr {[lindex $b 2] - [lindex $b 0]} }
proc haa::boxheight {b} { expr {[lindex $b 3] - [lindex $b 1]} }

# kit devices

# The kit's device generator knows each device's minimum sizes, so they are
# read from it rather than written here. KINDS names the table of devices that
# the calling primitive draws. A device that the kit holds in a few fixed
# sizes has defaults for each size and none of its own.
proc haa::kitdevice {command device {kinds devices}} {
    variable $kinds
    set known [set $kinds]
    if {![dict exists $known $device]} {
        error "$command: \"$device\" is not a kit device that $command draws (known: [join [dict keys $known] {, }])"
    }
    set model sky130_fd_pr__$device
    if {[info procs ::sky130::${model}_defaults] eq "" && [info procs ::sky130::${model}_*_defaults] eq ""} {
        error "$command: the kit on this machine has no device \"$device\" (no sky130::${model}_defaults)"
    }
    return $model
}

proc haa::kitminimum {model key} {
    set defaults [::sky130::${model}_defaults]
    return [dict get $defaults $key]
}

# A value with an optional SPICE suffix, such as 1p or 6.25k.
proc haa::value {command name text} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "$command: $name \"$text\" is not a value (a number with an optional suffix such as p or k)"
    }
    return [expr {double($number) * [dict get $scales [string tolower $suffix]]}]
}

# VALUE with a SPICE suffix and four digits, as 147.8k or 14.59p.
proc haa::suffixed {value} {
    foreach {suffix scale} {g 1e9 meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.99995} {
            return [format %.4g [expr {$value / $scale}]]$suffix
        }
    }
    return [format %.4g $value]
}

# kit models

# The combined models that signoff simulates, at the typical corner. Only the
# nominal part of each parameter is kept: the Monte Carlo terms that follow it
# are zero there.
namespace eval haa {
    variable models
    namespace eval tcl::mathfunc {
        proc AGAUSS {args} { return 0.0 }
        proc GAUSS {args} { return 0.0 }
        proc pwr {base power} { return [expr {$base ** $power}] }
    }
}

proc haa::kitfolder {} {
    if {[info exists ::PDK_ROOT]} {
        set root $::PDK_ROOT
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set root $::env(PDK_ROOT)
    } else {
        error "haa: PDK_ROOT is not set, so the kit's models cannot be read"
    }
    return [file join $root sky130A libs.tech combined]
}

# The cards of a SPICE file with comments cut and continuation lines joined.
proc haa::cards {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set cards {}
    foreach line [split $text \n] {
        regsub {;.*|\s\$.*} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Name and expression pairs of a list of SPICE parameter assignments.
proc haa::assignments {text} {
    set pairs {}
    foreach {- name expression} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s\{']+)} $text] {
        lappend pairs [string tolower $name] $expression
    }
    return $pairs
}

# Read the typical section of the kit's library once: its global parameters
# and the parameters of each subcircuit in its model files.
proc haa::kitmodels {} {
    variable models
    if {[info exists models]} {
        return $models
    }
    set folder [kitfolder]
    set library [file join $folder sky130.lib.spice]
    if {![file readable $library]} {
        error "haa: the kit has no model library $library"
    }
    set globals {}
    set subcircuits {}
    set inside 0
    foreach card [cards $library] {
        if {[regexp -nocase {^\.lib\s+tt$} $card]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $card]} {
            break
        } elseif {$inside && [regexp -nocase {^\.param\s+(.*)} $card -> text]} {
            set globals [dict merge $globals [assignments $text]]
        } elseif {$inside && [regexp -nocase {^\.include\s+"?(continuous/[^"\s]+)} $card -> file]} {
            # skip the 2 MB of transistor models, which no primitive here reads
            if {[string match *models_fet* $file]} {
                continue
            }
            set subcircuit ""
            foreach line [cards [file join $folder $file]] {
                if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)} $line -> subcircuit rest]} {
                    set subcircuit [string tolower $subcircuit]
                    dict set subcircuits $subcircuit [assignments $rest]
                } elseif {[regexp -nocase {^\.ends} $line]} {
                    set subcircuit ""
                } elseif {[regexp -nocase {^\.param\s+(.*)} $line -> text]} {
                    if {$subcircuit eq ""} {
                        set globals [dict merge $globals [assignments $text]]
                    } else {
                        dict set subcircuits $subcircuit [dict merge [dict get $subcircuits $subcircuit] [assignments $text]]
                    }
                }
            }
        }
    }
    set models [dict create globals $globals subcircuits $subcircuits]
    return $models
}

# The nominal value of parameter NAME in the kit's subcircuit MODEL for the
# instance parameters GIVEN, in the model's own units.
proc haa::kitvalue {model name {given {}}} {
    set models [kitmodels]
    set model [string tolower $model]
    if {![dict exists $models subcircuits $model]} {
        error "haa: the kit's typical models hold no subcircuit $model"
    }
    set scope [dict get $models subcircuits $model]
    dict for {key value} $given {
        dict set scope [string tolower $key] $value
    }
    return [evaluate $name $scope [dict get $models globals] {}]
}

proc haa::evaluate {name scope globals seen} {
    set name [string tolower $name]
    if {$name in $seen} {
        error "haa: the kit's parameter $name refers to itself"
    }
    if {[dict exists $scope $name]} {
        set expression [dict get $scope $name]
    } elseif {[dict exists $globals $name]} {
        set expression [dict get $globals $name]
        set scope {}
    } else {
        error "haa: the kit's models do not define $name"
    }
    set expression [string map {\{ ( \} ) ' ""} $expression]
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set tcl ""
    set rest $expression
    while {$rest ne ""} {
        if {[regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])(.*)} $rest -> number suffix rest]} {
            set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
            append tcl [expr {double($number) * $scale}]
        } elseif {[regexp {^([A-Za-z_]\w*)(\s*\()(.*)} $rest -> function bracket rest]} {
            append tcl $function $bracket
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)} $rest -> word rest]} {
            append tcl ( [evaluate $word $scope $globals [list {*}$seen $name]] )
        } else {
            append tcl [string index $rest 0]
            set rest [string range $rest 1 end]
        }
    }
    return [namespace eval ::haa [list expr $tcl]]
}

# A parasitic capacitance of Magic's extraction, in aF/um2 for KIND overlap or
# aF/um for sideoverlap, of metal UPPER over metal LOWER. The first of the
# tech file's sets is the typical one.
proc haa::techcap {kind upper lower} {
    variable techcaps
    set key "$kind $upper $lower"
    if {[info exists techcaps] && [dict exists $techcaps $key]} {
        return [dict get $techcaps $key]
    }
    set path [tech filename]
    if {![file readable $path]} {
        error "haa: Magic's tech file $path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set pattern "^\\s*default$kind\\s+all$upper\\s+\\S+\\s+all$lower\\s+\\S+\\s+(\\S+)"
    if {![regexp -line $pattern $text -> value]} {
        error "haa: Magic's tech file gives no $kind capacitance of $upper over $lower"
    }
    dict set techcaps $key $value
    return $value
}

# hierarchy

# output

# Set both folders, or with no argument return the netlist folder. Until a
# caller sets them, they are one folder of the process under the system's
# temporary folder, so that drawing writes nothing into the current folder.
proc haa::outdir {{folder ""}} {
    variable netdir
    variable magdir
    if {$folder ne ""} {
        set netdir [file normalize $folder]
        set magdir $netdir
    }
    return [folder netdir]
}

proc haa::folder {kind} {
    variable $kind
    if {[set $kind] eq ""} {
        set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set $kind [file join $temporary haarow-[pid]]
    }
    file mkdir [set $kind]
    return [set $kind]
}

# The primitives call "save" inside the namespace, where this is found ahead
# of Magic's. Magic writes a new cell into its current folder, so the save
# runs from the .mag folder.
proc haa::save {name} {
    set here [pwd]
    cd [folder magdir]
    try {
        magic::save $name
    } finally {
        cd $here
    }
}

# Start cell NAME empty. A copy saved by an earlier run is removed first,
# because load would read it back and the new drawing would land on top.
proc haa::fresh {name} {
    # Magic hands a name with a dot to Tcl's own load, as a library file
    if {![regexp {^[A-Za-z_][A-Za-z0-9_-]*$} $name]} {
        error "haa: cell name \"$name\" is not a name of letters, digits, _ and -"
    }
    if {$name in [cellname list allcells]} {
        load $name -silent
        select top cell
        erase *
        erase labels
        select area
        delete
    } else {
        file delete -- [file join [folder magdir] $name.mag]
        load $name -silent
    }
    select top cell
}

# Place CELL with its origin at (X, Y), flipped top to bottom with "v", left
# to right with "h" or both with "180", and return its pin boxes in the
# parent's frame.
proc haa::place {cell x y {orient ""}} {
    variable pins
    if {$orient ni {"" v h 180}} {
        error "haa::place: orientation \"$orient\" is not \"\", v, h or 180"
    }
    box values 0i 0i 0i 0i
    if {$orient eq ""} {
        getcell $cell child 0i 0i parent [internal $x]i [internal $y]i
    } else {
        getcell $cell $orient child 0i 0i parent [internal $x]i [internal $y]i
    }
    set placed {}
    dict for {name b} $pins($cell) {
        lassign $b x1 y1 x2 y2
        switch -- $orient {
            "" { set b [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] }
            v  { set b [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]] }
            h  { set b [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]] }
            180 { set b [list [expr {$x - $x2}] [expr {$y - $y2}] [expr {$x - $x1}] [expr {$y - $y1}]] }
        }
        dict set placed $name $b
    }
    return $placed
}

# A via1 with its metal pads, centred on (X, Y).
proc haa::via1 {x y} {
    set half 0.16
    rect m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A via2 with its met2 and met3 pads, centred on (X, Y).
proc haa::via2 {x y} {
    rect m2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A via3 with its met3 and met4 pads, centred on (X, Y).
proc haa::via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met3 from a met1 point at X1 to a met2 rail at X2, level at Y
proc haa::jump {x1 x2 y} {
    via1 $x1 $y
    via2 $x1 $y
    via2 $x2 $y
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
}

proc haa::centre {b} {
    lassign $b x1 y1 x2 y2
    return [list [snapped [expr {($x1 + $x2) / 2.0}]] [snapped [expr {($y1 + $y2) / 2.0}]]]
}

# netlists

# Run BODY with netlists going to the parts folder, for the subcells of a
# larger cell, which are not compared on their own.
proc haa::parts {body} {
    variable netdir
    set saved [folder netdir]
    set netdir [file join $saved parts]
    try {
        uplevel 1 $body
    } finally {
        set netdir $saved
    }
}

# A view file NAME.EXTENSION in the netlist folder, open for writing.
proc haa::openview {name extension} {
    return [open [file join [folder netdir] $name.$extension] w]
}

proc haa::writenetlist {cell generator ports lines} {
    set path [file join [folder netdir] $cell.spice]
    set out [openview $cell spice]
    puts $out "* $cell, written by $generator from its parameters"
    puts $out ".subckt $cell [join $ports]"
    foreach line $lines {
        puts $out $line
    }
    puts $out ".ends $cell"
    close $out
    return $path
}

proc haa::fetline {name d g s b model w l} {
    return [format "X%s %s %s %s %s %s w=%s l=%s" $name $d $g $s $b $model [trim $w] [trim $l]]
}

proc haa::trim {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# output

# The LEF of CELL. A cell that holds nwell gets a hidden abstract ("lef write
# -hide"), each routing layer one obstruction over its extent cut back around
# the pins; a cell without nwell gets its full obstruction geometry. Magic
# 8.3.629 starts the -hide obstruction pass with nwell, the first routing type
# of the kit's LEF section, from a rectangle whose y bounds it never sets: a
# cell with nwell overwrites them, a cell without paints from whatever lay on
# the stack, and can crash, depending on the machine and the environment.
proc haa::writelef {cell path} {
    load $cell -silent
    select top cell
    expand
    select area nwell
    set hasnwell [expr {"nwell" in [lindex [what -list] 0]}]
    select clear
    select top cell
    file mkdir [file dirname $path]
    if {$hasnwell} {
        lef write $path -hide
    } else {
        lef write $path
    }
}

proc haa::savecell {cell gdsdir} {
    load $cell -silent
    select top cell
    file mkdir $gdsdir
    gds write [file join $gdsdir $cell.gds]
}

# CELL and every cell under it, CELL first
proc haa::hierarchy {cell} {
    set names [list $cell]
    foreach child [cellname list children $cell] {
        foreach name [hierarchy $child] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

# The boxes that the primitives keep for CELL and the cells under it, and the
# sizes that haa::cell drew them with, in CELL.pins beside CELL.mag.
proc haa::savepins {cell} {
    variable pins
    variable cellsizes
    set boxes {}
    set sizes {}
    foreach name [hierarchy $cell] {
        if {[info exists pins($name)]} {
            dict set boxes $name $pins($name)
        }
        if {[info exists cellsizes] && [dict exists $cellsizes $name]} {
            dict set sizes $name [dict get $cellsizes $name]
        }
    }
    set out [open [file join [folder magdir] $cell.pins] w]
    puts $out [list pins $boxes sizes $sizes]
    close $out
}

# Load CELL as the script that draws it saved it, with its boxes and sizes,
# so that a larger cell places its parts without drawing them again. Two
# scripts that draw one cell in a parallel build would both write its .mag
# and netlist at once. Like a primitive, this leaves CELL the edit cell.
proc haa::usecell {cell} {
    variable pins
    variable cellsizes
    set command haa::usecell
    set folder [folder magdir]
    if {$cell in [cellname list allcells]} {
        error "$command: $cell is in memory already, drawn or loaded in this run"
    }
    set path [file join $folder $cell.pins]
    if {![file readable $path]} {
        error "$command: no \"$path\"; the script that draws $cell must run first"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {
        set boxes [dict get $text pins]
        set sizes [dict get $text sizes]
        dict size $boxes
        dict size $sizes
    }]} {
        error "$command: \"$path\" does not hold the pins and sizes of $cell"
    }
    if {![file readable [file join $folder $cell.mag]]} {
        error "$command: no \"[file join $folder $cell.mag]\" beside its pins"
    }

    # Magic reads the children from its current folder first, and only
    # when they are expanded
    set here [pwd]
    cd $folder
    try {
        load $cell -silent
        select top cell
        expand
        select clear
    } finally {
        cd $here
    }
    set names [hierarchy $cell]
    foreach name $names {
        if {![file readable [file join $folder $name.mag]]} {
            error "$command: $cell holds $name, which has no .mag in \"$folder\""
        }
    }
    foreach name [dict keys $boxes] {
        if {$name ni $names} {
            error "$command: \"$path\" gives the pins of $name, which $cell does not hold"
        }
    }

    dict for {name box} $boxes {
        set pins($name) $box
    }
    dict for {name size} $sizes {
        dict set cellsizes $name $size
    }
    return $names
}

source [file join $haa::dir unit.tcl]
source [file join $haa::dir mim.tcl]
source [file join $haa::dir res.tcl]
source [file join $haa::dir pair.tcl]
source [file join $haa::dir cell.tcl]
source [file join $haa::dir array.tcl]
source [file join $haa::dir bias.tcl]
source [file join $haa::dir ring.tcl]
source [file join $haa::dir route.tcl]
source [file join $haa::dir verify table.tcl]
source [file join $haa::dir verify inl.tcl]
source [file join $haa::dir verify mc.tcl]
source [file join $haa::dir loop shaper.tcl]
source [file join $haa::dir loop spectrum.tcl]
source [file join $haa::dir loop theory.tcl]
source [file join $haa::dir loop draws.tcl]
source [file join $haa::dir verify check.tcl]
source [file join $haa::dir sizes.tcl]
