namespace import ::tcltest::*

# Sizes of the source and cascode lines of a netlist, as sorted lists of
# "w l", one entry a finger. A cascode has its gate on vcasc and its source
# off vdd. A source finger runs from vdd to the source of a cascode, so the
# pfet that feeds the vcasc branch of ubias is not one.
proc stack_sizes {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set devices {}
    foreach line [split $text \n] {
        if {![string match -nocase X* $line]} continue
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[pn]fet_01v8 w=(\S+) l=(\S+)$} $line - d g s b w l]
            || ![string is double -strict $w] || ![string is double -strict $l]} {
            error "$path: unread device line \"$line\""
        }
        lappend devices [list $d $g $s "$w $l"]
    }
    set sizes [dict create casc {} src {}]
    set nodes {}
    foreach device $devices {
        lassign $device d g s size
        if {$g eq "vcasc" && $s ne "vdd"} {
            dict lappend sizes casc $size
            lappend nodes $s
        }
    }
    foreach device $devices {
        lassign $device d g s size
        if {$s eq "vdd" && $d in $nodes} {
            dict lappend sizes src $size
        }
    }
    dict for {role list} $sizes {
        if {[llength $list] == 0} {
            error "$path: no $role lines"
        }
        dict set sizes $role [lsort $list]
    }
    return $sizes
}

# The roles whose sizes differ between a cell and its replica.
proc replica_differences {cell bias} {
    set ours [stack_sizes $cell]
    set theirs [stack_sizes $bias]
    lmap role {src casc} {
        if {[dict get $ours $role] eq [dict get $theirs $role]} continue
        set role
    }
}

set committed [file join $root cells]
set cases [file join $root tests cases]

test replica-committed {the replica in ubias has the sizes and fingers of the ucell source and cascode} -body {
    replica_differences [file join $committed ucell.spice] [file join $committed ubias.spice]
} -result {}

test replica-cascode-longer {a replica cascode one grid step longer is found} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases ubias_casc_long.spice]
} -result casc

test replica-three-quarters {a replica with three source quarters is found} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases ubias_three_quarters.spice]
} -result src

test replica-cell-wider {a cell source wider than the replica is found, the other way round} -body {
    replica_differences [file join $cases ucell_src_wide.spice] [file join $committed ubias.spice]
} -result src

test replica-garbled {a device line without its sizes stops} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases ubias_garbled.spice]
} -returnCodes error -match glob -result {*unread device line "XMrc2 iref vcasc ar ar sky130_fd_pr__pfet_01v8 w=4"}

test replica-missing {a missing netlist stops} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases no_such.spice]
} -returnCodes error -match glob -result {no netlist *no_such.spice}

test replica-no-cascode {a netlist without cascode lines stops} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases ubias_no_cascode.spice]
} -returnCodes error -match glob -result {*no casc lines}
