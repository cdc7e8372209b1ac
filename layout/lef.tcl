set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
cd [file join $root build mag]
load $cell
select top cell
lef write [file join $root build lef $cell.lef] -hide
quit -noprompt
