namespace import ::tcltest::*

# Magic's full rules over a pair, as a list of rule and count, and the
# distinct nets on its nfet terminals, extracted and read from its netlist.
proc paircheck {cell} {
    global netdir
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
            if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 } $line -> d g s b]} {
                foreach net [list $d $g $s $b] {
                    dict set nets $net 1
                }
            }
        }
        close $in
        lappend counts [dict size $nets]
    }
    list $found $counts
}

# haa::pair

foreach {case arguments} {
    smallest {-w 0.42 -l 0.15 -nf 2 -dummy 0}
    short-dummies {-w 0.42 -l 0.15 -nf 8 -dummy 2}
    input {-w 10 -l 3 -nf 2 -dummy 1}
    most-fingers {-w 10 -l 1.95 -nf 8 -dummy 2 -place {{p n} {n p}}}
    longest {-w 10 -l 10 -nf 2 -dummy 0}
    at-reach {-w 0.42 -l 4.42 -nf 2 -dummy 2}
} {
    test pair-draws-$case "the pair draws clean in Magic's full rules, with the nets of its netlist ($case)" -body {
        haa::pair nfet_01v8 {*}$arguments -name pair_[string map {- _} $case]
        paircheck pair_[string map {- _} $case]
    } -result {{} {6 6}}
}

test pair-netlist {one line a finger, side n and side p each on their own drain and gate} -body {
    haa::pair nfet_01v8 -w 2 -l 0.5 -nf 4 -name pair_net
    set in [open [file join $netdir pair_net.spice]]
    set text [read $in]
    close $in
    list [regexp -all -line {^XMn_\d dn gn s b sky130_fd_pr__nfet_01v8 w=2 l=0.5$} $text] \
        [regexp -all -line {^XMp_\d dp gp s b sky130_fd_pr__nfet_01v8 w=2 l=0.5$} $text] \
        [regexp -line {^\.subckt pair_net dn dp gn gp s b$} $text]
} -result {8 8 1}

test pair-ports {the drain lines stand either side of the centre, the gate lines outside the quarters} -body {
    set ports [haa::pair nfet_01v8 -w 1 -l 0.5 -name pair_ports]
    set x [lmap port {gn dn dp gp} {lindex [haa::centre [dict get $ports $port]] 0}]
    list [expr {[lsort -real $x] eq $x}] [expr {abs([lindex $x 1] + [lindex $x 2] - [lindex $x 0] - [lindex $x 3]) < 1e-6}]
} -result {1 1}

foreach {case arguments message} {
    device {pfet_01v8 -w 1 -l 1} {"pfet_01v8" is not a kit device that haa::pair draws (known: nfet_01v8)}
    w-under {nfet_01v8 -w 0.415 -l 1} {-w 0.415 is under the kit's minimum 0.42 for nfet_01v8}
    l-under {nfet_01v8 -w 1 -l 0.145} {-l 0.145 is under the kit's minimum 0.15 for nfet_01v8}
    w-over {nfet_01v8 -w 10.005 -l 1} {-w 10.005 is over the largest 10 um}
    l-over {nfet_01v8 -w 1 -l 10.005 -dummy 0} {-l 10.005 is over the largest 10 um}
    nf-over {nfet_01v8 -w 1 -l 0.15 -nf 10} {-nf 10 is over the largest 8}
    nf-odd {nfet_01v8 -w 1 -l 1 -nf 3} {-nf 3 is odd, and a quarter needs a source at each end for its dummies}
    nf-one {nfet_01v8 -w 1 -l 1 -nf 1} {-nf 1 is odd, and a quarter needs a source at each end for its dummies}
    nf-zero {nfet_01v8 -w 1 -l 1 -nf 0} {-nf "0" must be a whole number of at least 1}
    dummy-over {nfet_01v8 -w 1 -l 1 -dummy 3} {-dummy 3 is over the largest 2}
    dummy-under {nfet_01v8 -w 1 -l 1 -dummy -1} {-dummy "-1" must be a whole number of at least 0}
    reach {nfet_01v8 -w 0.42 -l 4.425 -nf 2 -dummy 2} {-l 4.425 with -nf 2 and -dummy 2 draws a diffusion 28.82 um long, over the largest 28.79 um that keeps it within 15 um of a tap (LU.3)}
    grid {nfet_01v8 -w 1.002 -l 1} {-w 1.002 is off the 5 nm grid}
    missing-l {nfet_01v8 -w 1} {option "-l" is required}
    unknown {nfet_01v8 -w 1 -l 1 -rows 2} {unknown option "-rows" (known: -w, -l, -nf, -dummy, -place, -name)}
    no-value {nfet_01v8 -w 1 -l} {option "-l" has no value ("-name" follows it)}
    place-rows {nfet_01v8 -w 1 -l 1 -place {{n n} {p p}}} {-place "{n n} {p p}" is not one of the two common centroids {{n p} {p n}} and {{p n} {n p}}}
    place-columns {nfet_01v8 -w 1 -l 1 -place {{n p} {n p}}} {-place "{n p} {n p}" is not one of the two common centroids {{n p} {p n}} and {{p n} {n p}}}
    place-flat {nfet_01v8 -w 1 -l 1 -place {n p p n}} {-place "n p p n" is not one of the two common centroids {{n p} {p n}} and {{p n} {n p}}}
    place-side {nfet_01v8 -w 1 -l 1 -place {{n p} {p a}}} {-place "{n p} {p a}" is not one of the two common centroids {{n p} {p n}} and {{p n} {n p}}}
    place-three {nfet_01v8 -w 1 -l 1 -place {{n p} {p n} {n p}}} {-place "{n p} {p n} {n p}" is not one of the two common centroids {{n p} {p n}} and {{p n} {n p}}}
} {
    test pair-refused-$case "a value past the accepted range stops before drawing and names it ($case)" -body {
        refused [list haa::pair {*}$arguments -name bad_pair]
    } -result "haa::pair: $message"
}

test pair-name {a cell name with a dot stops before drawing} -body {
    refused {haa::pair nfet_01v8 -w 1 -l 1 -name bad.pair}
} -match glob -result {*is not a name of letters, digits, _ and -*}

# haa::place

test place-180 {a cell turned by 180 degrees has its pins turned about its origin} -body {
    haa::unit nfet_01v8 -w 1 -l 0.5 -name place_unit
    haa::fresh place_parent
    set turned [haa::place place_unit 10 20 180]
    lassign [dict get $haa::pins(place_unit) g] x1 y1 x2 y2
    expr {[dict get $turned g] eq [list [expr {10 - $x2}] [expr {20 - $y2}] [expr {10 - $x1}] [expr {20 - $y1}]]}
} -result 1

test place-unknown {an orientation that haa::place does not know stops and names it} -body {
    catch {haa::place place_unit 0 0 90} message
    set message
} -result {haa::place: orientation "90" is not "", v, h or 180}
