namespace import ::tcltest::*

# Magic's full rules over CELL and its subcells, as a list of rule and count.
proc fulldrc {cell} {
    set style [drc list style]
    drc style drc(full)
    load $cell -silent
    select top cell
    box grow c 2um
    drc check
    drc catchup
    set found {}
    foreach {why boxes} [drc listall why] {
        lappend found $why [llength $boxes]
    }
    drc style $style
    return $found
}

# Distinct nets on transistor terminals, extracted from the layout and read
# from the written netlist. A short makes the first smaller, an open larger.
proc netcount {cell} {
    global netdir
    load $cell -silent
    select top cell
    extract all
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.nets.spice
    set counts {}
    foreach path [list $cell.nets.spice [file join $netdir $cell.spice]] {
        set in [open $path]
        set nets {}
        foreach line [split [read $in] \n] {
            if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_01v8 } $line -> d g s b]} {
                foreach net [list $d $g $s $b] {
                    dict set nets $net 1
                }
            }
        }
        close $in
        lappend counts [dict size $nets]
    }
    return $counts
}

proc checked {cell} {
    list [fulldrc $cell] [netcount $cell]
}

# haa::cell

# The typed command takes the default name, so its cells leave memory and
# the scratch folder again: later tests load dac16 with its own ucell.
test cellsizes-narrow-switch {a narrow switch pair under a narrow cascode shares one well as tall as each switch's} -body {
    haa::cell -src {w 2 l 1} -casc {w 1 l 0.5} -sw {w 0.42 l 0.15}
    checked ucell
} -cleanup {
    load cellsizes_scratch -silent
    foreach cell {ucell ucell_head ucell_src ucell_casc ucell_sw} {
        cellname delete $cell
        file delete -- $cell.mag
    }
} -result {{} {9 9}}

foreach {case src casc sw} {
    smallest {w 0.42 l 0.15 nf 1 dummy 0} {w 0.42 l 0.15 nf 1 dummy 0} {w 0.42 l 0.15 nf 1 dummy 0}
    short-dummies {w 0.42 l 0.15} {w 0.42 l 0.15 nf 1 dummy 2} {w 0.42 l 0.15 nf 8 dummy 2}
    via-beside-finger {w 0.42 l 0.15} {w 2 l 1 nf 2 dummy 1} {w 0.42 l 0.15}
    switch-body-bar {w 0.42 l 0.15} {w 0.42 l 0.15 nf 1 dummy 0} {w 10 l 2.04 nf 8 dummy 2}
    cascode-off-centre {w 0.42 l 0.15} {w 0.42 l 5.37 nf 1 dummy 2} {w 0.42 l 0.15}
    long-source {w 0.42 l 3.23 nf 8 dummy 0} {w 4 l 0.5 nf 2} {w 2 l 0.15}
    largest {w 10 l 10 nf 1 dummy 0} {w 10 l 2.04 nf 8 dummy 2} {w 10 l 2.04 nf 8 dummy 2}
    wide-source-narrow-head {w 10 l 10} {w 0.42 l 0.15 nf 1 dummy 0} {w 0.42 l 0.15 nf 1 dummy 0}
    narrow-source-wide-head {w 0.42 l 0.15} {w 10 l 10 nf 1 dummy 0} {w 10 l 2.04 nf 8 dummy 2}
} {
    test cellsizes-$case "the cell draws clean in Magic's full rules, with the nets of its netlist ($case)" -body {
        haa::cell -src $src -casc $casc -sw $sw -name sizes_[string map {- _} $case]
        checked sizes_[string map {- _} $case]
    } -result {{} {9 9}}
}

test cellsizes-at-reach {a diffusion of exactly 28.79 um, the longest that LU.3 lets two taps cover, draws clean} -body {
    haa::cell -src {w 0.42 l 5.37 nf 1 dummy 2} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name sizes_reach
    fulldrc sizes_reach
} -result {}

foreach {case src casc sw message} {
    w {w 3 l 6} {w 4 l 0.5} {w 10.005 l 0.15} {-sw w 10.005 is over the largest 10 um}
    l {w 3 l 10.005} {w 4 l 0.5} {w 2 l 0.15} {-src l 10.005 is over the largest 10 um}
    nf {w 3 l 6} {w 4 l 0.5 nf 9} {w 2 l 0.15} {-casc nf 9 is over the largest 8}
    dummy {w 3 l 6} {w 4 l 0.5} {w 2 l 0.15 dummy 3} {-sw dummy 3 is over the largest 2}
    grid {w 3.002 l 6} {w 4 l 0.5} {w 2 l 0.15} {-src w 3.002 is off the 5 nm grid}
    reach {w 0.42 l 5.375 nf 1 dummy 2} {w 4 l 0.5} {w 2 l 0.15} {-src l 5.375 with nf 1 and dummy 2 draws a diffusion 28.815 um long, over the largest 28.79 um that keeps it within 15 um of a tap (LU.3)}
    largest {w 10 l 10 nf 8 dummy 2} {w 4 l 0.5} {w 2 l 0.15} {-src l 10 with nf 8 and dummy 2 draws a diffusion 124.25 um long*}
} {
    test cellsizes-over-$case "a size past the accepted range stops before drawing and names it ($case)" -body {
        refused [list haa::cell -src $src -casc $casc -sw $sw -name bad_sizes]
    } -match glob -result "haa::cell: $message"
}

# haa::array

haa::cell -src {w 3 l 1} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name ucl1

foreach {case arguments} {
    source-l1 {-n 16 -place quadquad -dummies 1}
    source-l1-linear {-n 16 -place linear -dummies 1}
    feed-beside-head {-n 16 -place quadquad -dummies 2}
} {
    test cellsizes-array-$case "the array of a cell with a source of l 1 draws clean in Magic's full rules ($case)" -body {
        haa::array -cell ucl1 {*}$arguments -name sizes_[string map {- _} $case]
        fulldrc sizes_[string map {- _} $case]
    } -result {}
}

test cellsizes-array-largest {64 of the smallest cells in three dummy rings draw clean} -body {
    haa::array -cell sizes_smallest -n 64 -dummies 3 -name sizes_array_largest
    fulldrc sizes_array_largest
} -result {}

foreach {case arguments message} {
    n {-n 81} {-n 81 is over the largest 64}
    dummies {-dummies 4} {-dummies 4 is over the largest 3}
    no-dummies {-dummies 0} {-dummies "0" must be a whole number of at least 1}
    not-square {-n 50} {-n 50 is not a square number of cells of at least 4}
} {
    test cellsizes-array-over-$case "an array past the accepted range stops before drawing and names it ($case)" -body {
        refused [list haa::array -cell ucl1 {*}$arguments -name bad_sizes_array]
    } -result "haa::array: $message"
}
