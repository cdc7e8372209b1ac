namespace import ::tcltest::*

# The package as a user types it: the rows of the usage table of doc/haarow.rst
# that the unit, mim, res and array primitives answer, and the bounds of each.

test usage-unit-missing-value {a width whose value is left out names -w, not the next option} -body {
    refused {haa::unit pfet_01v8 -w -l 1 -name bad_missing}
} -match glob -result {*option "-w" has no value ("-l" follows it)*}

test usage-negative-value-kept {a negative number after an option is still its value} -body {
    refused {haa::route -bus {outp outn} -shield vss -from {0 0} -length -5}
} -match glob -result {*-length -5*}

foreach {key value expected} {
    w 10.005 {*-w 10.005 is over the largest 10 um*}
    l 10.005 {*-l 10.005 is over the largest 10 um*}
    nf 9 {*-nf 9 is over the largest 8*}
    dummy 3 {*-dummy 3 is over the largest 2*}
} {
    test usage-unit-$key-over "haa::unit -$key just over its largest is refused" -body {
        set given {w 1 l 1}
        dict set given $key $value
        refused [list haa::unit nfet_01v8 {*}[concat {*}[lmap {k v} $given {list -$k $v}]] -name bad_$key]
    } -match glob -result $expected
}

test usage-unit-at-largest-nf {eight fingers with two dummies at each end are accepted} -body {
    haa::unit nfet_01v8 -w 0.42 -l 0.15 -nf 8 -dummy 2 -name most_fingers
    file exists [file join $netdir most_fingers.spice]
} -result 1

test usage-mim-farads {-c 1 is one farad and is refused by the largest value before anything is drawn} -body {
    refused {haa::mim -c 1 -name bad_farad}
} -match glob -result {*-c 1 is over the largest accepted 14.59pF for cap_mim_m3_1, 8 units of 30 um square*}

test usage-mim-over {a value just over eight units of the largest side is refused} -body {
    refused {haa::mim -c 14.6p -name bad_mim}
} -match glob -result {*-c 14.6p is over the largest accepted 14.59pF*}

test usage-mim-under {a value just under one unit of the smallest side is refused} -body {
    refused {haa::mim -c 9.5f -name bad_mim_small}
} -match glob -result {*-c 9.5f is under the smallest accepted 9.517fF*}

test usage-res-giga {-r 1g is refused by the longest body instead of drawing 677 mm} -body {
    refused {haa::res -type res_xhigh_po -r 1g -name bad_giga}
} -match glob -result {*-r 1g is over the largest accepted 295.5k ohm for res_xhigh_po at w 1.41 (l 200 um*}

foreach width {0.35 0.69 1.41 2.85 5.73} {
    test usage-res-over-$width "just over the longest body at w $width is refused" -body {
        set most [haa::resistance sky130_fd_pr__res_xhigh_po $width $haa::reslength]
        set over [format %.6g [expr {$most * 1.001}]]
        list [string match "*-r $over is over the largest accepted*at w $width*" [refused [list haa::res -r $over -w $width -name bad_long]]] \
            [expr {![catch {haa::res -r [format %.6g [expr {$most * 0.999}]] -w $width -name long_[string map {. p} $width]}]}]
    } -result {1 1}
}

test usage-res-ohms {a value without a suffix is in ohms} -body {
    set r [haa::res -r 6250 -name plain_ohms]
    expr {abs([dict get $r ohms] - 6250) < 10}
} -result 1

test usage-array-netlist {haa::array writes the array's netlist with a port for each head pin} -body {
    haa::parts {
        haa::cell -src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name net_cell
    }
    haa::array -cell net_cell -n 4 -place quadquad -dummies 1 -name net_array
    set in [open [file join $netdir net_array.spice]]
    set text [read $in]
    close $in
    list [regexp -line {^\.subckt net_array vdd vbias ar vcasc d1 db1 outp1 outn1 d2 } $text] \
        [regexp -all -line {^XMs\d+_\d_1 a\d+ vbias vdd vdd } $text] \
        [regexp -all -line {^XMsr_\d_1 ar vbias vdd vdd } $text] \
        [regexp -all -line {^XMc\d_\d c\d vcasc a\d a\d } $text] \
        [regexp -all -line {^XMp\d_1 outp\d d\d c\d c\d } $text]
} -result {1 16 4 8 4}

test usage-array-bounds {an array of more than 64 cells is refused} -body {
    refused {haa::array -cell net_cell -n 81 -name bad_array}
} -match glob -result {*-n 81 is over the largest 64*}

test usage-unit-row {a row of fingers past the reach of its two taps is refused} -body {
    refused {haa::unit pfet_01v8 -w 1 -l 2.05 -nf 8 -dummy 2 -name bad_row}
} -match glob -result {*-l 2.05 with -nf 8 and -dummy 2 draws a diffusion 28.85 um long, over the largest 28.79 um*}

# loading and drawing as the README shows, from a folder of its own
test usage-loading-writes-nothing-here {loading and drawing write nothing into the current folder} -body {
    set here [file join [tcltest::temporaryDirectory] fresh_folder]
    file delete -force $here
    set output [child_magic $here [join [list \
        [list lappend auto_path [file join $::root tcl]] \
        {package require haarow} \
        {haa::unit pfet_01v8 -w 2 -l 0.15 -name unit_pfet} \
        {puts "folder [haa::outdir]"}] \n]]
    regexp -line {^folder (.*)$} $output -> folder
    list [glob -nocomplain -directory $here -tails *] \
        [file exists [file join $folder unit_pfet.spice]] [file exists [file join $folder unit_pfet.mag]]
} -result {{} 1 1}

test usage-outdir {haa::outdir sends the netlists and cells to the folder given} -body {
    set here [file join [tcltest::temporaryDirectory] outdir_folder]
    file delete -force $here
    set out [file join [tcltest::temporaryDirectory] outdir_cells]
    file delete -force $out
    child_magic $here [join [list \
        [list lappend auto_path [file join $::root tcl]] \
        {package require haarow} \
        [list haa::outdir $out] \
        {haa::unit nfet_01v8 -w 1 -l 0.5 -name given_nfet}] \n]
    list [glob -nocomplain -directory $here -tails *] [lsort [glob -nocomplain -directory $out -tails *]]
} -result {{} {given_nfet.mag given_nfet.spice}}

# The README's example, run as it stands apart from its package path, must
# draw its ring and bus into a cell of their own, not into dac16.
test usage-readme-example {the README's example leaves dac16 without the ring and the bus} -body {
    set in [open [file join $::root README.md]]
    set text [read $in]
    close $in
    if {![regexp {```\n(lappend auto_path [^\n]*\npackage require haarow\n.*?)```} $text -> block]} {
        return "no example in the README"
    }
    regsub {^lappend auto_path [^\n]*} $block [list lappend auto_path [file join $::root tcl]] block
    set out [file join [tcltest::temporaryDirectory] example_cells]
    file delete -force $out
    regsub -line {^haa::outdir .*$} $block [list haa::outdir $out] block
    set here [file join [tcltest::temporaryDirectory] example_folder]
    file delete -force $here
    set output [child_magic $here "$block
load dac16
select top cell
unexpand
select area nsd
puts \"dac16 taps: \[llength \[lindex \[what -list\] 0\]\]\"
load example
select top cell
select area nsd
puts \"example taps: \[llength \[lindex \[what -list\] 0\]\]\"
select area m3
puts \"example m3: \[llength \[lindex \[what -list\] 0\]\]\""]
    list [regexp -inline -line {^dac16 taps: .*$} $output] [regexp -inline -line {^example taps: .*$} $output] \
        [regexp -inline -line {^example m3: .*$} $output] [glob -nocomplain -directory $here -tails *]
} -result {{{dac16 taps: 0}} {{example taps: 1}} {{example m3: 1}} {}}

test usage-array-head-row {25 heads of a wide switch pair make a row over 1 mm and are refused} -body {
    haa::parts {
        haa::cell -src {w 1 l 1} -casc {w 10 l 0.5} -sw {w 10 l 2 nf 8} -name wide_heads
    }
    refused {haa::array -cell wide_heads -n 25 -name bad_row}
} -match glob -result {*the row of 25 heads of wide_heads is * um long, over the largest 1000 um*}

test usage-cell-name {a cell name with a dot is refused with a message that names it} -body {
    refused {haa::unit nfet_01v8 -w 1 -l 0.5 -name long_0.35}
} -match glob -result {*cell name "long_0.35" is not a name of letters, digits, _ and -*}
