set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require haarow
source [file join $root layout sizes.tcl]
set haa::netdir [file join $root build cells]
set haa::magdir [file join $root build mag]
set gdsdir [file join $root build gds]
file mkdir [file join $root build mag]
cd [file join $root build mag]

proc finish {cells} {
    global gdsdir
    foreach cell $cells {
        haa::savecell $cell $gdsdir
        haa::savepins $cell
    }
    quit -noprompt
}
