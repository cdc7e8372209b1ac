namespace import ::tcltest::*

# haa::unit

test unit-nokit {a device that is not a kit device stops and names it} -body {
    refused {haa::unit nokit -w 1 -l 1 -name bad_nokit}
} -match glob -result {*"nokit" is not a kit device*}

foreach device {pfet_01v8 nfet_01v8} {
    test unit-$device-w-under {width just under the kit minimum} -body {
        refused [list haa::unit $device -w 0.415 -l 0.15 -name bad_w]
    } -match glob -result {*-w 0.415 is under the kit's minimum 0.42 for *}

    test unit-$device-l-under {length just under the kit minimum} -body {
        refused [list haa::unit $device -w 0.42 -l 0.145 -name bad_l]
    } -match glob -result {*-l 0.145 is under the kit's minimum 0.15 for *}

    test unit-$device-at-minimum {exactly the kit minimum draws the cell and its netlist} -body {
        haa::unit $device -w 0.42 -l 0.15 -name min_$device
        list [expr {"min_$device" in [cells_now]}] [file exists [file join $netdir min_$device.spice]]
    } -result {1 1}
}

test unit-unknown-option {an unknown option stops and names it} -body {
    refused {haa::unit pfet_01v8 -w 1 -l 1 -wide 2 -name bad_opt}
} -match glob -result {*unknown option "-wide"*}

test unit-missing-value {an option without its value stops and names it} -body {
    refused {haa::unit pfet_01v8 -w 1 -l}
} -match glob -result {*option "-l" has no value*}

test unit-missing-size {a unit without its length stops} -body {
    refused {haa::unit pfet_01v8 -w 1 -name bad_size}
} -match glob -result {*option "-l" is required*}

test unit-not-a-number {a width that is not a number stops and names it} -body {
    refused {haa::unit pfet_01v8 -w wide -l 1 -name bad_number}
} -match glob -result {*-w "wide" is not a number*}

test unit-off-grid {a size off the 5 nm grid stops} -body {
    refused {haa::unit pfet_01v8 -w 1.002 -l 1 -name bad_grid}
} -match glob -result {*-w 1.002 is off the 5 nm grid*}

test unit-bad-fingers {a finger count of zero stops} -body {
    refused {haa::unit pfet_01v8 -w 1 -l 1 -nf 0 -name bad_nf}
} -match glob -result {*-nf "0" must be a whole number of at least 1*}

test unit-netlist {the netlist comes from the parameters, one line a finger} -body {
    haa::unit pfet_01v8 -w 2 -l 0.5 -nf 3 -dummy 1 -name net_pfet
    set in [open [file join $netdir net_pfet.spice]]
    set text [read $in]
    close $in
    list [regexp -all -line {^XM\d d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.5$} $text] \
        [regexp -line {^\.subckt net_pfet d g s b$} $text]
} -result {3 1}

# haa::cell

set good {-src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15}}

test cell-missing-length {a device without its length stops and names it} -body {
    refused {haa::cell -src {w 3} -casc {w 4 l 0.5} -sw {w 2 l 0.15} -name bad_cell}
} -match glob -result {*-src needs its l*}

test cell-under-minimum {a switch just under the kit's minimum length stops} -body {
    refused {haa::cell -src {w 3 l 6} -casc {w 4 l 0.5} -sw {w 2 l 0.145} -name bad_cell}
} -match glob -result {*-sw l 0.145 is under the kit's minimum 0.15*}

test cell-narrow {a cascode just under the kit's minimum width stops} -body {
    refused {haa::cell -src {w 3 l 6} -casc {w 0.415 l 0.5} -sw {w 2 l 0.15} -name bad_cell}
} -match glob -result {*-casc w 0.415 is under the kit's minimum 0.42*}

test cell-unknown-key {an unknown key in a device stops and names it} -body {
    refused {haa::cell -src {w 3 l 6 m 2} -casc {w 4 l 0.5} -sw {w 2 l 0.15} -name bad_cell}
} -match glob -result {*-src has an unknown key "m"*}

test cell-unknown-option {an unknown option stops and names it} -body {
    refused {haa::cell {*}$good -bias {w 1 l 1} -name bad_cell}
} -match glob -result {*unknown option "-bias"*}

test cell-missing-value {an option without its value stops and names it} -body {
    refused {haa::cell {*}$good -name}
} -match glob -result {*option "-name" has no value*}

test cell-odd-list {a device that is not a key and value list stops} -body {
    refused {haa::cell -src {w 3 l} -casc {w 4 l 0.5} -sw {w 2 l 0.15} -name bad_cell}
} -match glob -result {*-src "w 3 l" is not a list of keys and values*}

test cell-draws {the cell at its minimum sizes draws and writes its netlist} -body {
    haa::cell -src {w 0.42 l 0.15} -casc {w 0.42 l 0.15 nf 1} -sw {w 0.42 l 0.15} -name min_cell
    list [expr {"min_cell" in [cells_now]}] [file exists [file join $netdir min_cell.spice]]
} -result {1 1}

test unit-redraw {drawing a cell again replaces it, also when an earlier run saved it} -body {
    haa::unit pfet_01v8 -w 1 -l 0.5 -nf 4 -name redrawn
    set wide [haa::boxwidth [dict get $haa::pins(redrawn) bbox]]
    # drop it from memory so that the next drawing finds only the saved copy
    cellname delete redrawn
    haa::unit pfet_01v8 -w 1 -l 0.5 -nf 1 -name redrawn
    load redrawn
    select top cell
    set drawn [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
    list [expr {$wide > 3}] [expr {abs($drawn - [haa::boxwidth [dict get $haa::pins(redrawn) bbox]]) < 0.01}]
} -result {1 1}

# haa::ring

set around {0 0 10 10}

test ring-unknown-type {a type that is not a tap ring stops and names it} -body {
    refused {haa::ring -type pwell -around $around -name bad_ring}
} -match glob -result {*-type "pwell" is not a tap ring type*}

test ring-missing-box {a ring without its box stops} -body {
    refused {haa::ring -type ntap -name bad_ring}
} -match glob -result {*option "-around" is required*}

test ring-three-numbers {a box of three numbers stops and names it} -body {
    refused {haa::ring -type ntap -around {0 0 10} -name bad_ring}
} -match glob -result {*-around "0 0 10" is not a box of four numbers*}

test ring-not-a-number {a box corner that is not a number stops and names it} -body {
    refused {haa::ring -type ptap -around {0 0 ten 10} -name bad_ring}
} -match glob -result {*-around "ten" is not a number*}

foreach box {{0 0 0 10} {0 10 10 5}} {
    test ring-empty-[join $box _] {a box with x2 <= x1 or y2 <= y1 stops} -body {
        refused [list haa::ring -type ntap -around $box -name bad_ring]
    } -match glob -result "*-around \"$box\" is empty*"
}

test ring-narrow {a tap just under the legal width stops} -body {
    refused {haa::ring -type ptap -around $around -width 0.405 -name bad_ring}
} -match glob -result {*-width 0.405 is under the legal minimum 0.41*}

test ring-unknown-option {an unknown option stops and names it} -body {
    refused {haa::ring -type ntap -around $around -gap 1 -name bad_ring}
} -match glob -result {*unknown option "-gap"*}

test ring-missing-value {an option without its value stops and names it} -body {
    refused {haa::ring -type ntap -around $around -space}
} -match glob -result {*option "-space" has no value*}

proc inside {inner outer} {
    lassign $inner a b c d
    lassign $outer e f g h
    expr {$e <= $a + 1e-9 && $f <= $b + 1e-9 && $g >= $c - 1e-9 && $h >= $d - 1e-9}
}

foreach type {ntap ptap} {
    test ring-$type-encloses {the ring keeps its space from the box and draws nothing inside} -body {
        set ring [haa::ring -type $type -around {1 2 11 7.002} -space 0.5 -name box_$type]
        select top cell
        set drawn [box values]
        box values {*}[haa::corners {*}[dict get $ring inner]]
        select area
        list [inside {0.5 1.5 11.5 7.502} [dict get $ring inner]] [inside [dict get $ring inner] $drawn] \
            [inside $drawn [dict get $ring outer]] [llength [lindex [what -list] 0]]
    } -result {1 1 1 0}

    # signoff's lvs takes no cell without devices, so this stands in for it
    test ring-$type-one-net {the whole ring is the one port net} -body {
        haa::ring -type $type -around $around -name net_$type
        select top cell
        extract all
        set in [open net_$type.ext]
        set nodes [regexp -all -inline -line {^(?:node|substrate) "[^"]*"} [read $in]]
        close $in
        set in [open [file join $netdir net_$type.spice]]
        set netlist [lrange [split [string trim [read $in]] \n] 1 end]
        close $in
        list $nodes $netlist
    } -result [dict get {
        ntap {{{node "vdd"} {substrate "VSUBS"}} {{.subckt net_ntap vdd} {.ends net_ntap}}}
        ptap {{{substrate "vss"}} {{.subckt net_ptap vss} {.ends net_ptap}}}
    } $type]
}

# haa::route

foreach {case arguments message} {
    empty-bus {-bus {} -shield vss -from {0 0} -length 20} {-bus names no net}
    shield-on-bus {-bus {outp vss} -shield vss -from {0 0} -length 20} {shield "vss" is also a bus net}
    from-one-number {-bus {outp outn} -shield vss -from 0 -length 20} {-from "0" is not two numbers}
    from-not-numbers {-bus {outp outn} -shield vss -from {0 up} -length 20} {-from "0 up" is not two numbers}
    length-zero {-bus {outp outn} -shield vss -from {0 0} -length 0} {-length 0 must be positive}
    length-negative {-bus {outp outn} -shield vss -from {0 0} -length -5} {-length -5 must be positive}
    dir {-bus {outp outn} -shield vss -from {0 0} -length 20 -dir d} {-dir "d" is not h or v}
    layer-nokit {-bus {outp outn} -shield vss -from {0 0} -length 20 -layer nokit} {-layer "nokit" is not a metal*}
    layer-m9 {-bus {outp outn} -shield vss -from {0 0} -length 20 -layer m9} {-layer "m9" is not a metal*}
    width {-bus {outp outn} -shield vss -from {0 0} -length 20 -width 0.295} {-width 0.295 is under the m3 minimum width 0.3 (met3.1)}
    width-m2 {-bus {outp outn} -shield vss -from {0 0} -length 20 -layer m2 -width 0.135} {-width 0.135 is under the m2 minimum width 0.14 (met2.1)}
    space {-bus {outp outn} -shield vss -from {0 0} -length 20 -space 0.295} {-space 0.295 is under the m3 minimum spacing 0.3 (met3.2)}
    unknown-option {-bus {outp outn} -shield vss -from {0 0} -length 20 -pitch 0.6} {unknown option "-pitch"}
    missing-value {-bus {outp outn} -shield vss -from {0 0} -length 20 -width} {option "-width" has no value}
} {
    test route-$case "a bad bus stops, names the fault and draws nothing ($case)" -body {
        refused [list haa::route -name bad_route {*}$arguments]
    } -match glob -result "haa::route: $message*"
}

foreach {dir tracks} {
    h {{s {1 2 11 2.3}} {a {1 2.7 11 3}} {b {1 3.4 11 3.7}} {c {1 4.1 11 4.4}} {s {1 4.8 11 5.1}}}
    v {{s {1 2 1.3 12}} {a {1.7 2 2 12}} {b {2.4 2 2.7 12}} {c {3.1 2 3.4 12}} {s {3.8 2 4.1 12}}}
} {
    test route-tracks-$dir {three nets give five tracks in order at the asked spacing} -body {
        dict get [haa::route -bus {a b c} -shield s -from {1 2} -length 10 -space 0.4 -dir $dir -name bus_$dir] tracks
    } -result $tracks
}

# A bus alone has no device for signoff's lvs, which judges route_pair with
# its drivers and loads, so the ports of a bare extracted bus are held to its
# netlist here.
proc extracted {cell} {
    global netdir
    load $cell
    select top cell
    extract all
    set in [open $cell.ext]
    set text [read $in]
    close $in
    set in [open [file join $netdir $cell.spice]]
    regexp -line {^\.subckt \S+ (.*)$} [read $in] -> ports
    close $in
    set found {}
    foreach kind {port node} {
        dict set found $kind [lsort [lmap {- name} [regexp -all -line -inline "^$kind \"(\[^\"\]+)\"" $text] {set name}]]
    }
    return [list [lsort $ports] [dict get $found port] [dict get $found node]]
}

foreach layer {m2 m3 m4} {
    foreach dir {h v} {
        test route-ports-$layer-$dir {the extracted bus has the netlist's ports, each a net of its own, and no other net} -body {
            haa::route -bus {outp outn} -shield vss -from {0 0} -length 20 -layer $layer -dir $dir -name pair_${layer}_$dir
            extracted pair_${layer}_$dir
        } -result {{outn outp vss} {outn outp vss} {outn outp vss}}
    }
}

# values and the kit's models

test value-suffixes {SPICE suffixes scale a value} -body {
    lmap text {1p 6.25k 2meg 10 0.5P 3.3f} {haa::value test -x $text}
} -result {1e-12 6250.0 2000000.0 10.0 5e-13 3.3e-15}

test value-bad-suffix {a value with a suffix that SPICE does not know stops and names it} -body {
    list [catch {haa::value test -x 1q} message] $message
} -result {1 {test: -x "1q" is not a value (a number with an optional suffix such as p or k)}}

test kit-mim-model {the kit's typical MiM model is 2 fF/um2 over the drawn size plus 0.15 um} -body {
    expr {abs([haa::kitvalue sky130_fd_pr__cap_mim_m3_1 carea {w 10 l 10}] / (2e-15 * 10.15 * 10.15) - 1) < 1e-9}
} -result 1

test kit-res-model {the kit's typical 2 kohm/sq model: heads of 188.2 / (w - 0.056 + 1.41) and a body of 2000 (l - 0.0592) / (w - 0.056)} -body {
    set w 1.41
    set l 4.2
    expr {abs([haa::resistance sky130_fd_pr__res_xhigh_po $w $l] / (2 * 188.2 / ($w - 0.056 + 1.41) + 2000 * ($l - 0.0592) / ($w - 0.056)) - 1) < 1e-9}
} -result 1

# The cell as Magic extracts it, with every parasitic capacitance and the
# substrate on ground, as a subcircuit of the cell's name.
proc drawnspice {cell} {
    load $cell
    select top cell
    extract all
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.drawn.spice
    set in [open $cell.drawn.spice]
    set text [read $in]
    close $in
    regsub -all {\mVSUBS\M} $text 0 text
    return $text
}

proc kitdeck {title cell lines} {
    set library [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice]
    return [join [list $title ".lib $library tt" [drawnspice $cell] {*}$lines .end] \n]
}

# plate capacitance in pF at 1 MHz, the bottom plate held at 0 V
proc plates {cell} {
    spice $cell [kitdeck "$cell plates" $cell [list \
        "Xdut top bot $cell" {Vtop top 0 dc 0 ac 1} {Vbot bot 0 0} \
        .control {ac lin 1 1meg 1meg} {let c = imag(i(vbot)) / (2 * pi * 1e6) * 1e12} {echo "c_pf = $&c"} .endc]]
}

# resistance in kohm with 0.1 V across it
proc ends {cell} {
    spice $cell [kitdeck "$cell ends" $cell [list \
        "Xdut a b vss $cell" {Va a 0 0.1} {Vb b 0 0} {Vss vss 0 0} \
        .control op {let r = 0.1 / i(vb) / 1e3} {echo "r_kohm = $&r"} .endc]]
}

# haa::mim

test mim-nokit {a type that is not a kit device stops and names it} -body {
    refused {haa::mim -type nokit -c 1p -name bad_mim}
} -match glob -result {*"nokit" is not a kit device*}

test mim-under {a value under the kit's 2 um square stops and names the smallest} -body {
    refused {haa::mim -c 5f -name bad_mim}
} -match glob -result {*-c 5f is under the smallest accepted 9.517fF for cap_mim_m3_1, one 2 um square}

test mim-unknown-option {an unknown option stops and names it} -body {
    refused {haa::mim -c 1p -area 500 -name bad_mim}
} -match glob -result {*unknown option "-area"*}

test mim-missing-value {an option without its value stops and names it} -body {
    refused {haa::mim -name bad_mim -c}
} -match glob -result {*option "-c" has no value*}

test mim-missing-c {a cap without its value stops} -body {
    refused {haa::mim -name bad_mim}
} -match glob -result {*option "-c" is required*}

test mim-not-a-value {a value that is not a number stops and names it} -body {
    refused {haa::mim -c one -name bad_mim}
} -match glob -result {*-c "one" is not a value*}

test mim-netlist {the netlist comes from the parameters, one line a unit, top plate first} -body {
    haa::mim -c 2p -name net_mim
    set in [open [file join $netdir net_mim.spice]]
    set text [read $in]
    close $in
    list [regexp -all -line {^XC\d top bot sky130_fd_pr__cap_mim_m3_1 w=([\d.]+) l=\1$} $text] \
        [regexp -line {^\.subckt net_mim top bot$} $text]
} -result {2 1}

foreach {value pf units} {10f 0.01 1 0.5p 0.5 1 1p 1 1 2p 2 2 5p 5 3} {
    set cell mim_[string map {. p} $value]
    test mim-$value-extracted "-c $value is drawn as $units square units and, extracted by Magic, reads $pf pF between its plates at 1 MHz within 0.5 %" -body {
        set drawn [haa::mim -c $value -name $cell]
        list [dict get $drawn units] [within [plates $cell] c_pf $pf 0.005]
    } -result [list $units ok]
}

# haa::res

test res-nokit {a type that is not a kit device stops and names it} -body {
    refused {haa::res -type nokit -r 6.25k -name bad_res}
} -match glob -result {*"nokit" is not a kit device*}

test res-under {a value under the shortest body stops and names the smallest} -body {
    refused {haa::res -type res_xhigh_po -r 500 -name bad_res}
} -match glob -result {*-r 500 is under the smallest accepted 802.1 ohm for res_xhigh_po at w 1.41 (l 0.51 um)}

test res-width {a width that the kit does not model stops and lists the kit's widths} -body {
    refused {haa::res -r 6.25k -w 1 -name bad_res}
} -match glob -result {*-w 1 is not a width that the kit models for res_xhigh_po (known: 0.35, 0.69, 1.41, 2.85, 5.73)}

test res-unknown-option {an unknown option stops and names it} -body {
    refused {haa::res -r 6.25k -l 4 -name bad_res}
} -match glob -result {*unknown option "-l"*}

test res-missing-value {an option without its value stops and names it} -body {
    refused {haa::res -name bad_res -r}
} -match glob -result {*option "-r" has no value*}

test res-missing-r {a resistor without its value stops} -body {
    refused {haa::res -type res_xhigh_po -name bad_res}
} -match glob -result {*option "-r" is required*}

test res-netlist {the netlist names the kit's device of the drawn width and its l} -body {
    haa::res -r 6.25k -name net_res
    set in [open [file join $netdir net_res.spice]]
    set text [read $in]
    close $in
    list [regexp -line {^XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4\.2$} $text] \
        [regexp -line {^\.subckt net_res a b vss$} $text]
} -result {1 1}

foreach {value w kohm} {6.25k 1.41 6.25 1k 1.41 1 10k 1.41 10 20k 0.35 20 10k 0.69 10 2k 5.73 2 100k 2.85 100} {
    set cell res_[string map {. p} $value]_[string map {. p} $w]
    test res-$value-w$w-extracted "-r $value at -w $w, extracted by Magic, reads $kohm kohm with 0.1 V across it within 0.5 %" -body {
        haa::res -r $value -w $w -name $cell
        within [ends $cell] r_kohm $kohm 0.005
    } -result ok
}

# haa::unit pnp_05v5

test pnp-under {an emitter under the kit's smallest stops and names it} -body {
    refused {haa::unit pnp_05v5 -w 0.5 -l 0.5 -name bad_pnp}
} -match glob -result {*-w 0.5 is under the kit's smallest emitter 0.68 for pnp_05v5}

test pnp-size {an emitter that the kit does not model stops and lists the kit's emitters} -body {
    refused {haa::unit pnp_05v5 -w 1 -l 1 -name bad_pnp}
} -match glob -result {*-w 1 -l 1 is not an emitter that the kit models for pnp_05v5 (known: 0.68 x 0.68, 3.4 x 3.4)}

test pnp-unknown-option {fingers are not an option of the fixed pnp} -body {
    refused {haa::unit pnp_05v5 -nf 2 -name bad_pnp}
} -match glob -result {*unknown option "-nf"*}

test pnp-missing-value {an option without its value stops and names it} -body {
    refused {haa::unit pnp_05v5 -name bad_pnp -w}
} -match glob -result {*option "-w" has no value*}

foreach {w device} {0.68 W0p68L0p68 3.4 W3p40L3p40} {
    test pnp-$w-extracted "an emitter of $w um square is extracted as the kit's $device device, with c b e in the netlist's order" -body {
        haa::unit pnp_05v5 -w $w -l $w -name pnp_$device
        set in [open [file join $netdir pnp_$device.spice]]
        set written [lindex [regexp -all -inline -line {^XQ1 (.*)$} [read $in]] 1]
        close $in
        list [regexp -all -inline -line {^X\S+ (.*)$} [drawnspice pnp_$device]] $written
    } -result [list [list "X0 c b e sky130_fd_pr__pnp_05v5_$device" "c b e sky130_fd_pr__pnp_05v5_$device"] "c b e sky130_fd_pr__pnp_05v5_$device"]
}
