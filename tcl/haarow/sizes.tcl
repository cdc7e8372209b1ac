# Read a size list: a file of "size NAME BODY" commands and nothing else.
# It is read in a safe interpreter that knows only "size", so a stray word,
# an unbalanced brace or a name given twice stops the read. Returns the
# entries as a list of name and body.
proc haa::readsizes {path} {
    if {![file readable $path]} {
        error "haa::readsizes: no size list $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![info complete $text]} {
        error "haa::readsizes: $path is not a complete list (a brace or quote is open)"
    }
    set reader [interp create -safe]
    set entries {}
    interp alias $reader size {} haa::sizeentry entries
    try {
        $reader eval $text
    } on error message {
        error "haa::readsizes: $path: $message"
    } finally {
        interp delete $reader
    }
    if {[llength $entries] == 0} {
        error "haa::readsizes: $path lists no cell"
    }
    return $entries
}

proc haa::sizeentry {listname args} {
    upvar 1 $listname entries
    if {[llength $args] != 2} {
        error "a size entry is \"size NAME BODY\", not \"size $args\""
    }
    lassign $args name body
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "\"$name\" is not a cell name (lower case letters, digits and _)"
    }
    if {[dict exists $entries $name]} {
        error "cell \"$name\" is listed twice"
    }
    dict set entries $name $body
}

# The cell names of the [library] cells array of a sign-off configuration.
proc haa::configcells {path} {
    if {![file readable $path]} {
        error "haa::configcells: no configuration $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {(?w)^\s*cells\s*=\s*\[([^\]]*)\]} $text -> inside]} {
        error "haa::configcells: $path has no cells = \[...\] array"
    }
    set names {}
    foreach item [split $inside ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([^"]+)"$} $item -> name]} {
            error "haa::configcells: $path: \"$item\" is not a quoted cell name"
        }
        lappend names $name
    }
    return $names
}

# Draw every entry of the size list at PATH, each body run with "cell" set to
# its name, and write the cell's GDS into GDSDIR and its LEF into LEFDIR. Each
# cell must come out of its body drawn and with its netlist written, and the
# list must name exactly the cells of the sign-off configuration CONFIG.
proc haa::drawsizes {path config gdsdir lefdir} {
    set entries [readsizes $path]
    set listed [lsort [dict keys $entries]]
    set signed [lsort [configcells $config]]
    if {$listed ne $signed} {
        set missing [lmap name $signed {expr {$name in $listed ? [continue] : $name}}]
        set extra [lmap name $listed {expr {$name in $signed ? [continue] : $name}}]
        error "haa::drawsizes: the size list and $config differ (not in the list: [join $missing {, }]; not in the configuration: [join $extra {, }])"
    }
    file mkdir $gdsdir
    dict for {name body} $entries {
        if {[catch {apply [list {cell} $body ::haa] $name} message]} {
            error "haa::drawsizes: $name: $message"
        }
        if {$name ni [cellname list allcells]} {
            error "haa::drawsizes: $name: its body drew no cell $name"
        }
        if {![file exists [file join [folder netdir] $name.spice]]} {
            error "haa::drawsizes: $name: its body wrote no netlist $name.spice"
        }
        savecell $name $gdsdir
        writelef $name [file join $lefdir $name.lef]
    }
    return $listed
}
