set netdir [file join [tcltest::temporaryDirectory] nets]
set haa::netdir $netdir
set haa::magdir [tcltest::temporaryDirectory]

proc cells_now {} {
    return [lsort [cellname list allcells]]
}

proc written {} {
    set netdir $haa::netdir
    return [lsort [glob -nocomplain -directory $netdir -tails *.spice]]
}

# Run a bad call and return its message, but only if it drew no cell and wrote
# no netlist.
proc refused {script} {
    set cells [cells_now]
    set files [written]
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {[cells_now] ne $cells} {
        return "drew [list {*}[lmap c [cells_now] {expr {$c in $cells ? [continue] : $c}}]]: $message"
    }
    if {[written] ne $files} {
        return "wrote a netlist: $message"
    }
    return $message
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Run SCRIPT in a Magic of its own, from folder HERE, and return its output.
proc child_magic {here script} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $here
    write_text [file join $here run.tcl] "$script\nquit -noprompt\n"
    set saved [pwd]
    cd $here
    set status [catch {exec magic -dnull -noconsole -rcfile $rc run.tcl 2>@1} output]
    cd $saved
    file delete [file join $here run.tcl]
    return $output
}

# Run a deck in its own folder and return the name = value lines it printed
# as a dict, along with its whole output under "output". INIT adds lines to
# its .spiceinit.
proc spice {name deck {init ""}} {
    set dir [file join [tcltest::temporaryDirectory] benches $name]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\n$init"
    write_text [file join $dir deck.sp] $deck

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $dir
    set here [pwd]
    cd $dir
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    write_text [file join $dir ngspice.log] $output

    set found [dict create output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (.*)$} $output] {
        dict set found $key [string trim $value]
    }
    return $found
}

proc within {found key hand tolerance} {
    if {![dict exists $found $key]} {
        return "no $key"
    }
    set value [dict get $found $key]
    if {[string is double -strict $value] && abs($value / $hand - 1) <= $tolerance} {
        return ok
    }
    return "$key = $value, by hand $hand"
}

# A case that fails today stays in as a listed miss: its failure is printed
# and not counted. A listed miss that passes is counted as a failure, so the
# list is mended.
set misses {}
proc miss {name description args} {
    global misses
    set before $tcltest::numTests(Failed)
    uplevel 1 [list test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        incr tcltest::numTests(Failed) -1
        lappend misses $name
    } else {
        puts "listed miss $name passes: take it off the list"
        incr tcltest::numTests(Failed)
    }
}

# Return the committed bench with its cell, array, bias and reference lines
# replaced by the given lines, and vdd set as signoff would set it.
proc swapped {bench lines} {
    set in [open [file join $::root benches $bench.sp]]
    set text [read $in]
    close $in
    set deck {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp {^(Xbias|Xcell|Xdac|Xsink|Iref|Bref)2? } $line]} {
            if {!$placed} {
                lappend deck {*}$lines
                set placed 1
            }
            continue
        }
        lappend deck $line
        if {[llength $deck] == 1} {
            lappend deck {.param vdd=1.8}
        }
    }
    return [join $deck \n]
}
