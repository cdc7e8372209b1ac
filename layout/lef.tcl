# Write the LEF of one cell (CELL in the environment) from build/mag.
#
# A cell that holds nwell gets a hidden abstract ("lef write -hide"): each
# routing layer is one obstruction over its extent, cut back around the pins.
# A cell without nwell gets the full obstruction geometry instead. Magic
# 8.3.629 starts the -hide obstruction pass with nwell, the first routing type
# of the kit's LEF section, from a rectangle whose y bounds it never sets; a
# cell with nwell overwrites them, a cell without paints from whatever lay on
# the stack and can crash, depending on the machine and the environment
# (valgrind reports the uninitialised reads in GeoClip and DBPaint for
# unit_nfet and mim1p, and none for ucell, ubias or dac16).
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
cd [file join $root build mag]
load $cell
select top cell
expand
select area nwell
set has_nwell [expr {[lsearch -exact [lindex [what -list] 0] nwell] >= 0}]
select clear
select top cell
if {$has_nwell} {
    lef write [file join $root build lef $cell.lef] -hide
} else {
    lef write [file join $root build lef $cell.lef]
}
quit -noprompt
