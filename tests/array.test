namespace import ::tcltest::*

proc kinds {sites} {
    set count [dict create cell 0 replica 0 dummy 0]
    foreach site $sites {
        dict incr count [lindex $site 0]
    }
    return $count
}

proc cellsites {sites} {
    set result [dict create]
    foreach site $sites {
        lassign $site kind cell quarter row column
        if {$kind eq "cell"} {
            dict set result $cell $quarter [list $row $column]
        }
    }
    return $result
}

# placement

test placement-count {16 cells with one dummy ring fill a 10 x 10 grid} -body {
    set sites [haa::placement test quadquad 16 1]
    list [llength $sites] [kinds $sites] [llength [lsort -unique [lmap s $sites {lrange $s 3 4}]]]
} -result {100 {cell 64 replica 4 dummy 32} 100}

test placement-point-symmetric {each cell's quarters pair up about the centre, one in each quadrant} -body {
    set bad {}
    dict for {cell quarters} [cellsites [haa::placement test quadquad 16 1]] {
        set quadrants {}
        dict for {quarter site} $quarters {
            lassign $site row column
            lappend quadrants [expr {($row > 4) * 2 + ($column > 4)}]
        }
        lassign [dict get $quarters 1] r1 c1
        lassign [dict get $quarters 4] r4 c4
        lassign [dict get $quarters 2] r2 c2
        lassign [dict get $quarters 3] r3 c3
        if {[lsort $quadrants] ne {0 1 2 3} || $r1 + $r4 != 9 || $c1 + $c4 != 9 || $r2 + $r3 != 9 || $c2 + $c3 != 9} {
            lappend bad $cell
        }
    }
    set bad
} -result {}

test placement-replicas {the replica quarters sit on point-symmetric ring sites} -body {
    lmap site [haa::placement test quadquad 16 1] {
        if {[lindex $site 0] ne "replica"} continue
        lrange $site 3 4
    }
} -result {{0 4} {9 5} {5 0} {4 9}}

test placement-linear {linear places each cell as a 2 x 2 block in raster order} -body {
    set quarters [cellsites [haa::placement test linear 16 1]]
    list [dict get $quarters 1] [dict get $quarters 2] [dict get $quarters 5] [dict get $quarters 16]
} -result {{1 {1 1} 2 {1 2} 3 {2 1} 4 {2 2}} {1 {1 3} 2 {1 4} 3 {2 3} 4 {2 4}} {1 {3 1} 2 {3 2} 3 {4 1} 4 {4 2}} {1 {7 7} 2 {7 8} 3 {8 7} 4 {8 8}}}

# Four sites of a 2 x 2 quadrant, squared distances 18, 10, 10 and 2 from
# the centre (in quarter pitches, doubled): the first pick passes over a
# larger error to a smaller one, the second finds the smaller one in the
# middle, and the tie of the third goes to the lower row.
test sequence-by-hand {the switching order of a 2 x 2 quadrant} -body {
    haa::sequence 2 1
} -result {{1 2} {2 1} {1 1} {2 2}}

test sequence-balanced {under a bowl in um the running sum never strays further from its mean than the largest single site} -body {
    set order [haa::sequence 4 1 11.79 5.76]
    set distances [lmap site $order {
        lassign $site row column
        expr {(5.76 * (2 * $row - 9)) ** 2 + (11.79 * (2 * $column - 9)) ** 2}
    }]
    set mean [expr {[tcl::mathop::+ {*}$distances] / 16.0}]
    set sum 0.0
    set worst 0.0
    set largest 0.0
    foreach distance $distances {
        set sum [expr {$sum + $distance - $mean}]
        set worst [expr {max($worst, abs($sum))}]
        set largest [expr {max($largest, abs($distance - $mean))}]
    }
    list [llength [lsort -unique $order]] [expr {abs($sum) < 1e-6 * $mean}] [expr {$worst <= $largest}]
} -result {16 1 1}

foreach {case arguments message} {
    not-square {test quadquad 15 1} {-n 15 is not a square number of cells of at least 4}
    too-few {test quadquad 1 1} {-n 1 is not a square number of cells of at least 4}
    no-ring {test quadquad 16 0} {-dummies "0" must be a whole number of at least 1}
    bad-place {test spiral 16 1} {-place "spiral" is not quadquad or linear}
} {
    test placement-$case "bad placement input stops: $case" -body {
        haa::placement {*}$arguments
    } -returnCodes error -match glob -result "*$message*"
}

# haa::array

test array-no-cell {an array of a cell that was never drawn stops and names it} -body {
    refused {haa::array -cell nokit -n 16 -name bad_array}
} -match glob -result {*cell "nokit" has no drawn nokit_src*}

test array-missing-cell {an array without -cell stops} -body {
    refused {haa::array -n 16 -name bad_array}
} -match glob -result {*option "-cell" is required*}

test array-unknown-option {an unknown option stops and names it} -body {
    refused {haa::array -cell ucell -n 16 -rows 8 -name bad_array}
} -match glob -result {*unknown option "-rows"*}

test array-small {a 4-cell array draws and writes a 6 x 6 placement table} -setup {
    haa::parts {
        haa::cell -src {w 1 l 1} -casc {w 1 l 0.5 nf 1} -sw {w 1 l 0.15} -name small
    }
} -body {
    set result [haa::array -cell small -n 4 -place quadquad -dummies 1 -name small_array]
    set in [open [file join $haa::netdir small_array.placement]]
    set lines [split [string trim [read $in]] \n]
    close $in
    list [string match "# small_array placement, written by haa::array*" [lindex $lines 0]] \
        [lindex $lines 2] [llength [lsearch -all -regexp $lines {^(cell|replica|dummy) }]] \
        [lsort [lsearch -all -inline -glob [dict keys $result] d*]]
} -result {1 {sequence 1 2 3 4} 36 {d1 d2 d3 d4 db1 db2 db3 db4}}

# haa::bias

set bias {-casc {w 4 l 0.5 nf 2} -weak {w 1 l 4.5} -copy {w 3.5 l 7} -mirror {w 8 l 0.5} -fingers {vcasc 2 ref 2}}

test bias-fingers-missing {a vcasc branch without the fingers of its diode stops} -body {
    refused {haa::bias {*}[dict replace $bias -fingers {vcasc 2}] -name bad_bias}
} -match glob -result {*-fingers "vcasc 2" must give the fingers of ref and vcasc*}

test bias-fingers-old {the fingers of the former vbias mirror branch are refused} -body {
    refused {haa::bias {*}[dict replace $bias -fingers {vcasc 1 vbias 4 ref 4}] -name bad_bias}
} -match glob -result {*-fingers "vcasc 1 vbias 4 ref 4" must give the fingers of ref and vcasc*}

test bias-fingers-zero {a branch without fingers stops} -body {
    refused {haa::bias {*}[dict replace $bias -fingers {vcasc 0 ref 2}] -name bad_bias}
} -match glob -result {*-fingers vcasc "0" must be a whole number of at least 1*}

test bias-short-mirror {an nmos just under the kit's minimum length stops} -body {
    refused {haa::bias {*}[dict replace $bias -mirror {w 8 l 0.145}] -name bad_bias}
} -match glob -result {*-mirror l 0.145 is under the kit's minimum 0.15 for nfet_01v8*}

test bias-no-copy {a bias without the pfet that feeds the vcasc branch stops} -body {
    refused {haa::bias {*}[dict remove $bias -copy] -name bad_bias}
} -match glob -result {*-copy needs its w*}

test bias-unknown-option {an unknown option stops and names it} -body {
    refused {haa::bias {*}$bias -sink {w 1 l 1} -name bad_bias}
} -match glob -result {*unknown option "-sink"*}

test bias-netlist {the replica cascode ends on iref, and the copy feeds the nmos diode and the vcasc sink} -body {
    haa::bias {*}$bias -name net_bias
    set in [open [file join $haa::netdir net_bias.spice]]
    set text [read $in]
    close $in
    list [regexp -all -line {^XMrc\d iref vcasc ar ar sky130_fd_pr__pfet_01v8 w=4 l=0.5$} $text] \
        [regexp -all -line {^XMx\d nb iref vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=7$} $text] \
        [regexp -all -line {^XMref_\d nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5$} $text] \
        [regexp -all -line {^XMvcasc_\d vcasc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5$} $text] \
        [regexp -line {^\.subckt net_bias vdd vss iref vcasc ar$} $text]
} -result {2 1 2 2 1}
