namespace import ::tcltest::*

# Sizes of the source and cascode lines of a netlist, as sorted lists of
# "w l", one entry a finger. The source has its gate on vbias and its source
# on vdd; the cascode has its gate on vcasc and its source off vdd.
proc stack_sizes {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set sizes [dict create src {} casc {}]
    foreach line [split $text \n] {
        if {![string match -nocase X* $line]} continue
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[pn]fet_01v8 w=(\S+) l=(\S+)$} $line - d g s b w l]
            || ![string is double -strict $w] || ![string is double -strict $l]} {
            error "$path: unread device line \"$line\""
        }
        if {$g eq "vbias" && $s eq "vdd"} {
            dict lappend sizes src "$w $l"
        } elseif {$g eq "vcasc" && $s ne "vdd"} {
            dict lappend sizes casc "$w $l"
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
} -returnCodes error -match glob -result {*unread device line "XMrc2 vbias vcasc ar ar sky130_fd_pr__pfet_01v8 w=4"}

test replica-missing {a missing netlist stops} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases no_such.spice]
} -returnCodes error -match glob -result {no netlist *no_such.spice}

test replica-no-cascode {a netlist without cascode lines stops} -body {
    replica_differences [file join $committed ucell.spice] [file join $cases ubias_no_cascode.spice]
} -returnCodes error -match glob -result {*no casc lines}
