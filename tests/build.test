namespace import ::tcltest::*

# Run BODY in a Magic of its own with the package loaded and its cells in
# FOLDER, and return the output.
proc outdir_magic {name folder body} {
    set here [file join [tcltest::temporaryDirectory] $name]
    file delete -force $here
    return [child_magic $here [join [list \
        [list lappend auto_path [file join $::root tcl]] \
        {package require haarow} \
        [list haa::outdir $folder] \
        $body] \n]]
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the lines of OUTPUT that start with one of WORDS
proc tagged {output words} {
    return [lmap line [split $output \n] {
        expr {[lindex [split $line] 0] in $words ? $line : [continue]}
    }]
}

# saved in one Magic, placed from its files in another

set kept [file join [tcltest::temporaryDirectory] kept_cells]
file delete -force $kept
set kept_report {
    puts "src $haa::pins(kept_src)"
    puts "head $haa::pins(kept_head)"
    puts "sizes [dict get $haa::cellsizes kept]"
    haa::array -cell kept -n 4 -place quadquad -dummies 1 -name kept_array
}
set kept_drawn [outdir_magic kept_draw $kept "
    haa::cell -src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name kept
    haa::savepins kept
    $kept_report
"]
proc arrayviews {folder} {
    if {[catch {
        lmap extension {spice placement} {read_text [file join $folder kept_array.$extension]}
    } views]} {
        return "no array: $views"
    }
    return $views
}
set kept_drawnviews [arrayviews $kept]
foreach extension {spice placement mag} {
    file delete [file join $kept kept_array.$extension]
}
set kept_used [outdir_magic kept_use $kept "
    puts \"names \[haa::usecell kept\]\"
    $kept_report
"]
set kept_usedviews [arrayviews $kept]

test build-usecell-pins {the boxes and sizes read back equal those drawn} -body {
    regexp -line {^names (.*)$} $kept_used -> names
    list [lsort $names] [expr {[tagged $kept_used {src head sizes}] eq [tagged $kept_drawn {src head sizes}]}] \
        [llength [tagged $kept_drawn {src head sizes}]]
} -result {{kept kept_casc kept_head kept_src kept_sw} 1 3}

test build-usecell-array {an array placed from the saved cell writes the same netlist and table} -body {
    list [llength $kept_usedviews] [expr {$kept_usedviews eq $kept_drawnviews}]
} -result {2 1}

test build-usecell-no-pins {a cell without its pins file stops} -body {
    haa::usecell never_drawn
} -returnCodes error -match glob -result {haa::usecell: no "*never_drawn.pins"; the script that draws never_drawn must run first}

test build-usecell-garbled {a pins file that is not a dict of pins and sizes stops} -body {
    write_text [file join [haa::folder magdir] garbled_cell.pins] "pins {kept_src} sizes {}\n"
    haa::usecell garbled_cell
} -returnCodes error -match glob -result {haa::usecell: "*garbled_cell.pins" does not hold the pins and sizes of garbled_cell}

test build-usecell-no-mag {pins without their .mag stop} -body {
    write_text [file join [haa::folder magdir] lonely_cell.pins] "pins {} sizes {}\n"
    haa::usecell lonely_cell
} -returnCodes error -match glob -result {haa::usecell: no "*lonely_cell.mag" beside its pins}

test build-usecell-in-memory {a cell drawn in this run is not read again} -body {
    haa::unit pfet_01v8 -w 1 -l 1 -nf 1 -dummy 0 -name drawn_here
    haa::savepins drawn_here
    haa::usecell drawn_here
} -returnCodes error -result {haa::usecell: drawn_here is in memory already, drawn or loaded in this run}

test build-usecell-missing-part {a part whose .mag is gone stops} -body {
    set copy [file join [tcltest::temporaryDirectory] kept_without_src]
    file delete -force $copy
    file copy $kept $copy
    file delete [file join $copy kept_src.mag]
    set output [outdir_magic kept_part $copy {
        catch {haa::usecell kept} message
        puts "message $message"
    }]
    tagged $output message
} -match glob -result {{message haa::usecell: kept holds kept_src, which has no .mag in "*kept_without_src"}}

test build-usecell-stray-pins {pins of a cell that the saved cell does not hold stop} -body {
    set copy [file join [tcltest::temporaryDirectory] kept_stray_cells]
    file delete -force $copy
    file copy $kept $copy
    set path [file join $copy kept.pins]
    set views [read_text $path]
    dict set views pins other_src {bbox {0 0 1 1}}
    write_text $path $views
    set output [outdir_magic kept_stray $copy {
        catch {haa::usecell kept} message
        puts "message $message"
    }]
    tagged $output message
} -match glob -result {{message haa::usecell: "*kept.pins" gives the pins of other_src, which kept does not hold}}

# A parallel build of the whole block in a copy of the project, so that the
# build folder of the other tests is left alone. Each Magic run of the
# layout writes its own cells, so every run must write the committed views.

# The netlists, placement tables and LEF that the build in COPY wrote,
# against those committed under ROOT. The LEF is written from the saved
# cells, so it shows a cell that two runs wrote at once.
proc written_views {copy root} {
    if {![regexp -line {^CELLS = (.*)$} [read_text [file join $copy Makefile]] -> cells]} {
        return [list "the Makefile of $copy has no CELLS line"]
    }
    set built [file join $copy build cells]
    set problems {}
    set wanted [lmap cell $cells {string cat $cell .spice}]
    lappend wanted {*}[lsort [glob -nocomplain -directory [file join $root cells] -tails *.placement]]
    foreach name $wanted {
        if {![file exists [file join $built $name]]} {
            lappend problems "$name not written"
        }
    }
    foreach path [lsort [glob -nocomplain -directory $built *.spice *.placement]] {
        set name [file tail $path]
        set committed [file join $root cells $name]
        if {![file exists $committed]} {
            lappend problems "$name written, not committed"
        } elseif {[read_text $path] ne [read_text $committed]} {
            lappend problems "$name differs from cells/$name"
        }
    }
    foreach committed [lsort [glob -nocomplain -directory [file join $root lef] *.lef]] {
        set name [file tail $committed]
        set path [file join $copy build lef $name]
        if {![file exists $path]} {
            lappend problems "$name not written"
        } elseif {[read_text $path] ne [read_text $committed]} {
            lappend problems "$name differs from lef/$name"
        }
    }
    return $problems
}

# Copy the project at PROJECT without its build folder to COPY, run make -j 8
# dac16 there RUNS times from an empty build folder, and return what went
# wrong.
proc parallel_builds {project copy runs} {
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -directory $project -tails *] {
        if {$entry ne "build"} {
            file copy [file join $project $entry] $copy
        }
    }

    # the make that runs the tests must not hand its job slots down
    set saved {}
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set problems {}
    try {
        for {set run 1} {$run <= $runs} {incr run} {
            file delete -force [file join $copy build]
            set log [file join $copy make_$run.log]
            if {[catch {exec make -C $copy -j 8 dac16 >& $log} message]} {
                lappend problems "run $run: make failed ($message), see $log"
                continue
            }
            foreach problem [written_views $copy $project] {
                lappend problems "run $run: $problem"
            }
        }
    } finally {
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    return $problems
}

# A committed tree and a build copy with one view of each kind of problem
proc views_case {} {
    set top [file join [tcltest::temporaryDirectory] views_case]
    file delete -force $top
    set root [file join $top committed]
    set copy [file join $top copy]
    file mkdir [file join $root cells] [file join $root lef] [file join $copy build cells] [file join $copy build lef]
    write_text [file join $copy Makefile] "CELLS = kept changed lost\n"
    foreach {name text} {kept.spice same changed.spice before lost.spice gone table.placement rows block.lef macro} {
        write_text [file join $root [expr {[file extension $name] eq ".lef" ? "lef" : "cells"}] $name] $text
    }
    foreach {name text} {kept.spice same changed.spice after extra.spice new} {
        write_text [file join $copy build cells $name] $text
    }
    write_text [file join $copy build lef block.lef] macro
    return [list $copy $root]
}

test build-views-compared {a view missing, differing, uncommitted or unwritten is named} -body {
    written_views {*}[views_case]
} -result {{lost.spice not written} {table.placement not written} {changed.spice differs from cells/changed.spice} {extra.spice written, not committed}}

test build-views-lef-differs {a LEF that differs from lef/ is named} -body {
    lassign [views_case] copy reference
    write_text [file join $copy build lef block.lef] "macro moved"
    lsearch -all -inline [written_views $copy $reference] *lef*
} -result {{block.lef differs from lef/block.lef}}

test build-views-lef-missing {a LEF that is not written is named} -body {
    lassign [views_case] copy reference
    file delete [file join $copy build lef block.lef]
    lsearch -all -inline [written_views $copy $reference] *lef*
} -result {{block.lef not written}}

test build-views-no-cells {a Makefile without its cell list is named} -body {
    lassign [views_case] copy reference
    write_text [file join $copy Makefile] "dac16:\n"
    written_views $copy $reference
} -match glob -result {{the Makefile of * has no CELLS line}}

test build-parallel {make -j 8 dac16 twice from an empty build folder writes the committed views} -body {
    parallel_builds $::root [file join [tcltest::temporaryDirectory] project] 2
} -result {}

test build-parallel-make-fails {a build that stops is named for each run} -body {
    set broken [file join [tcltest::temporaryDirectory] broken_project]
    file delete -force $broken
    file mkdir $broken
    write_text [file join $broken Makefile] "dac16:\n\tfalse\n"
    parallel_builds $broken [file join [tcltest::temporaryDirectory] broken_copy] 2
} -match glob -result {{run 1: make failed (*), see *make_1.log} {run 2: make failed (*), see *make_2.log}}
