namespace import ::tcltest::*

source [file join $root layout buscell.tcl]

# bad options

foreach {case arguments message} {
    dir-v {-dir v} {-dir "v" is not h, the only direction buscell draws}
    bus {-bus {a b}} {unknown option "-bus" (known: -layer, -width, -space, -length, -dir)}
    no-value {-length} {option "-length" has no value}
} {
    test buscell-refused-$case "an option that buscell does not take stops and draws nothing ($case)" -body {
        refused [list buscell bad_buscell $arguments]
    } -result "buscell: $message"
}

test buscell-too-short {a bus too short for its driver and load stops and names the least length} -body {
    list [catch {buscell short_buscell {-length 6.245}} message] $message
} -result {1 {buscell: -length 6.245 is under 6.25, the least that holds a driver and a load 0.8 um apart on m3}}

# Each bus is drawn and must pass Magic's full rules, the shortest on every
# metal among them.
foreach {case arguments} {
    typed {}
    shortest-m2 {-layer m2 -width 0.14 -space 0.14 -length 6.07}
    shortest-m3 {-length 6.25}
    shortest-m4 {-layer m4 -length 6.15}
    wide-m2 {-layer m2 -width 3.5 -space 0.28}
    wide-m3 {-width 2 -space 2}
    wide-m4 {-layer m4 -width 4 -space 0.4}
} {
    test buscell-drawn-$case "a driven and loaded bus meets Magic's full rules ($case)" -body {
        set cell bus_[string map {- _} $case]
        buscell $cell $arguments
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        list [file exists [file join $netdir $cell.spice]] [drc listall why]
    } -result {1 {}}
}
