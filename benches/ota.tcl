set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]
source [file join $root tcl haarow verify inl.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

if {[catch {haa::benchsetup ota "tclsh benches/ota.tcl CELL" $argv} setup]} {
    fail $setup
}
dict with setup {}
if {$cell ne "ota"} {
    fail "ota bench: the decks instantiate ota, not $cell"
}

# each deck runs with signoff's header and netlist in place of its title's
# neighbours, as signoff runs a deck of its own
foreach {deck figures} {ota_gain {gain_db gain_035_db gain_090_db gain_145_db offset_mv} ota_slew {slew_v_us slew_rise_v_us slew_fall_v_us step_up_v step_down_v}} {
    set in [open [file join $root benches $deck.sp]]
    set lines [split [read $in] \n]
    close $in
    set text [join [list [lindex $lines 0] ".include $header" ".include $netlist" {*}[lrange $lines 1 end]] \n]
    if {[catch {haa::ngspice ota $dir $deck $text $figures} values]} {
        fail $values
    }
    foreach name $figures {
        puts "$name = [dict get $values $name]"
    }
}
