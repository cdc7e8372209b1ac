set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require haarow
cd [file join $root build mag]
haa::writelef $env(CELL) [file join $root build lef $env(CELL).lef]
quit -noprompt
