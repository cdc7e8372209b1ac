set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow loop shaper.tcl]

proc fail {message} {
    puts stderr "clip_search: $message"
    exit 1
}

# the sine of the snr bench
set count 32768
set bin 127
set levels 17
set fraction 16

if {[llength $argv] != 3} {
    fail "usage: tclsh doc/clip_search.tcl FROM TO STEP"
}
lassign $argv from to step
foreach value [list $from $to $step] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "\"$value\" is not a positive amplitude or step"
    }
}

# amplitudes are counted in whole steps, so that no sum of steps drifts
set last [expr {int(round(($to - $from) / $step))}]
for {set k 0} {$k <= $last} {incr k} {
    set amplitude [expr {$from + $k * $step}]
    set clips [lindex [haa::shaper clip_search [haa::sine $count $bin $amplitude $levels $fraction] $fraction $levels] 1]
    if {$clips > 0 && $k == 0} {
        fail "$from already clips $clips words, so the search brackets nothing"
    }
    if {$clips > 0} {
        puts "first clip at [format %.7g $amplitude] ($clips of $count words), none at [format %.7g [expr {$from + ($k - 1) * $step}]]"
        exit 0
    }
}
fail "no clip from $from to $to at steps of $step"
