set root [file normalize [file join [file dirname [info script]] ..]]

# a check that stops on an error must still fail, so everything runs caught
set status [catch {
    lappend auto_path [file join $root tcl]
    package require haarow
    set cell [file join $root build mag dac16]
    set failures {}
    foreach {check arguments} [list \
        haa::checkrings [list $cell [file join $root tests cases dac16_rings.txt]] \
        haa::checkplacement [list $cell [file join $root cells dac16.placement]]] {
        if {[catch {$check {*}$arguments} result]} {
            lappend failures $result
        } else {
            lappend failures {*}$result
        }
    }
    set failures
} result]
if {$status != 0} {
    set failures [list "stopped: $result"]
} else {
    set failures $result
}

foreach failure $failures {
    puts "ring check: $failure"
}
if {[llength $failures] > 0} {
    puts "ring check: FAIL, [llength $failures] [expr {[llength $failures] == 1 ? "failure" : "failures"}]"
    exit 1
}
puts "ring check: pass, every listed ring closed and every quarter at its table site"
quit -noprompt
