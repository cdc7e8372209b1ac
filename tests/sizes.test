namespace import ::tcltest::*

# the size list of signoff/sizes.toml: its reader and its drawer

proc case {name} {
    return [file join $::root tests cases $name]
}

# Draw LIST against CONFIG with netlists and GDS in a folder of their own,
# and return the names drawn or the error.
proc drawcase {list config} {
    set folder [file join [tcltest::temporaryDirectory] sizes [file rootname $list]]
    file delete -force $folder
    set saved $haa::netdir
    set haa::netdir [file join $folder cells]
    try {
        if {[catch {haa::drawsizes [case $list] [case $config] [file join $folder gds] [file join $folder lef]} result]} {
            return "error: $result"
        }
        return [list $result [lsort [glob -nocomplain -directory [file join $folder gds] -tails *]] \
            [lsort [glob -nocomplain -directory [file join $folder lef] -tails *]]]
    } finally {
        set haa::netdir $saved
    }
}

test sizes-read {the entries come back in the list's order with their bodies} -body {
    set entries [haa::readsizes [case sizes_good.list]]
    list [dict keys $entries] [string trim [dict get $entries case_nfet]]
} -result {{case_pfet case_nfet} {haa::unit nfet_01v8 -w 1 -l 0.5 -name $cell}}

foreach {list expected} {
    sizes_garbled.list {*is not a complete list*}
    sizes_stray.list {*invalid command name "sise"*}
    sizes_twice.list {*cell "case_pfet" is listed twice*}
    sizes_fields.list {*a size entry is "size NAME BODY"*}
    sizes_empty.list {*lists no cell*}
    sizes_missing.list {*no size list*}
} {
    test sizes-read-[file rootname $list] "a bad list stops the read ($list)" -body {
        catch {haa::readsizes [case $list]} message
        set message
    } -match glob -result $expected
}

test sizes-config-cells {the cells array is read across lines, with a closing comma} -body {
    haa::configcells [case sizes_good.toml]
} -result {case_nfet case_pfet}

foreach {config expected} {
    sizes_garbled.toml {*"case_pfet" is not a quoted cell name*}
    sizes_noarray.toml {*has no cells = *}
    sizes_missing.toml {*no configuration*}
} {
    test sizes-config-[file rootname $config] "a bad configuration stops the read ($config)" -body {
        catch {haa::configcells [case $config]} message
        set message
    } -match glob -result $expected
}

test sizes-draw {a good list draws each cell, its GDS and its LEF} -body {
    drawcase sizes_good.list sizes_good.toml
} -result {{case_nfet case_pfet} {case_nfet.gds case_pfet.gds} {case_nfet.lef case_pfet.lef}}

foreach {list config expected} {
    sizes_good.list sizes_other.toml {error: *differ (not in the list: case_resistor; not in the configuration: case_nfet)*}
    sizes_unknown.list sizes_good.toml {error: *case_nfet: invalid command name "haa::transistor"*}
    sizes_nocell.list sizes_nocell.toml {error: *case_lost: its body drew no cell case_lost*}
} {
    test sizes-draw-[file rootname $list]-[file rootname $config] "a list that cannot be drawn whole fails ($list, $config)" -body {
        drawcase $list $config
    } -match glob -result $expected
}

test sizes-project-list {the project's size list and signoff/sizes.toml name the same cells} -body {
    set listed [lsort [dict keys [haa::readsizes [file join $::root layout sizes.list]]]]
    expr {$listed eq [lsort [haa::configcells [file join $::root signoff sizes.toml]]]}
} -result 1
