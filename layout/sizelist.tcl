# draws every cell of layout/sizes.list into build/sizes; a failure stops
# the run with the entry's name
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
set status [catch {
    package require haarow
    source [file join $root layout buscell.tcl]
    source [file join $root layout ringcell.tcl]
    set out [file join $root build sizes]
    set haa::netdir [file join $out cells]
    set haa::magdir [file join $out mag]
    set names [haa::drawsizes [file join $root layout sizes.list] [file join $root signoff sizes.toml] [file join $out gds] [file join $out lef]]
    puts "size list: [llength $names] cells drawn"
} message]
if {$status != 0} {
    puts "size list: FAIL, $message"
    exit 1
}
quit -noprompt
