set netdir [file join [tcltest::temporaryDirectory] nets]
set haa::netdir $netdir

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

