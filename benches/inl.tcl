set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl haarow verify table.tcl]
source [file join $root tcl haarow verify inl.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc run {deck text names} {
    global dir
    if {[catch {haa::ngspice inl $dir $deck $text $names} values]} {
        fail $values
    }
    return $values
}

# the bench's limits
set rise 0.010
set spantolerance 0.01
set handlimit 0.2
set bowldepth 0.010
set directions {0 45 90 135}

if {[catch {haa::benchsetup inl "tclsh benches/inl.tcl CELL" $argv} setup]} {
    fail $setup
}
dict with setup {}

if {[catch {
    namespace eval layout [list source [file join $root layout sizes.tcl]]
    set sizes [array get layout::sizes]
    set table [haa::readplacement [file join $root cells $cell.placement] inl]
    set subckt [haa::readsubckt inl $netlist $cell]
    set classes [haa::classify inl [dict get $subckt devices] $table $sizes]
    set grid [haa::assign $classes $table]
} message]} {
    fail $message
}
set sequence [dict get $table sequence]
set first [lindex $sequence 0]

set count [llength $sequence]
set circuit [haa::testcircuit "inl bench of $cell" $cell [dict get $subckt ports] $table \
    $header $netlist $vdd]

proc delvto {device} {
    return "@m.xdac.[string tolower $device].$haa::inner\[delvto\]"
}

# pass 1: the kit's delvto of every grid device, corner and sample included
set quarter [lindex [lsearch -inline -index 2 -exact [lsearch -all -inline -index 1 -exact $grid cell] $first] 0]
set text "${circuit}.control\nset num_threads=1\nset numdgt=15\n"
append text "alter vcell dc = $first\nop\n"
set names {}
foreach entry $grid {
    set device [lindex $entry 0]
    append text "let b_[string tolower $device] = [delvto $device]\nprint b_[string tolower $device]\n"
    lappend names b_[string tolower $device]
}
set inner "@m.xdac.[string tolower [lindex $quarter 0]].$haa::inner"
append text "let op_gm = $inner\[gm\]\nlet op_id = $inner\[id\]\nprint op_gm op_id\n.endc\n.end"
lappend names op_gm op_id
set base [run base $text $names]

# offsets of every gradient at each site
set offsets [dict create flat [haa::plane $table 0 0.0]]
foreach angle $directions {
    dict set offsets a$angle [haa::plane $table $angle $rise]
}
dict set offsets bowl [haa::bowl $table $bowldepth]
dict set offsets order [dict get $offsets a0]

# the order probe moves each quarter's offset to the next device of its cell
set rotated [dict create]
foreach entry $grid {
    lassign $entry device kind number quarter row column
    if {$kind eq "cell"} {
        dict lappend rotated $number "$row $column"
    }
}

# pass 2: every code, and every cell alone, under each gradient
set text "${circuit}.control\nset num_threads=1\nset numdgt=15\n"
set names {}
set expected [dict create]
foreach gradient [dict keys $offsets] {
    foreach entry $grid {
        lassign $entry device kind number quarter row column
        set site "$row $column"
        if {$gradient eq "order" && $kind eq "cell"} {
            set sites [dict get $rotated $number]
            set site [lindex $sites [expr {([lsearch -exact $sites $site] + 1) % [llength $sites]}]]
        }
        set value [expr {[dict get $base b_[string tolower $device]] + [dict get $offsets $gradient $site]}]
        dict set expected $gradient $device $value
        set vector v_${gradient}_[string tolower $device]
        append text "alter [delvto $device] = [format %.12e $value]\nlet $vector = [delvto $device]\nprint $vector\n"
        lappend names $vector
    }
    append text "alter vcell dc = 0\ndc vcode 0 $count 1\n"
    for {set code 0} {$code <= $count} {incr code} {
        append text "let s_${gradient}_$code = i(vp)\[$code\]\nprint s_${gradient}_$code\n"
        lappend names s_${gradient}_$code
    }
    append text "alter vcode dc = 0\ndc vcell 0 $count 1\n"
    foreach number [concat 0 [dict get $table cells]] {
        append text "let u_${gradient}_$number = i(vp)\[$number\]\nprint u_${gradient}_$number\n"
        lappend names u_${gradient}_$number
    }
}

# hand check on the first cell of the sequence
set quarters [lmap entry [lsort -index 3 -integer [lsearch -all -inline -index 2 -exact [lsearch -all -inline -index 1 -exact $grid cell] $first]] {lindex $entry 0}]
set shifted [lindex $quarters 0]
set entry [lsearch -inline -index 0 -exact $grid $shifted]
set offset [dict get $offsets a0 "[lindex $entry 4] [lindex $entry 5]"]
foreach entry $grid {
    set device [lindex $entry 0]
    append text "alter [delvto $device] = [format %.12e [dict get $base b_[string tolower $device]]]\n"
}
append text "alter vcode dc = 0\nalter vcell dc = $first\nop\nlet h_base = i(vp)\nprint h_base\n"
foreach device $quarters {
    append text "alter [delvto $device] = [format %.12e [expr {[dict get $base b_[string tolower $device]] + 1e-3}]]\n"
}
append text "op\nlet h_step = i(vp)\nprint h_step\n"
foreach device $quarters {
    append text "alter [delvto $device] = [format %.12e [dict get $base b_[string tolower $device]]]\n"
}
append text "alter [delvto $shifted] = [format %.12e [expr {[dict get $base b_[string tolower $shifted]] + $offset}]]\n"
append text "op\nlet h_shift = i(vp)\nprint h_shift\n.endc\n.end"
lappend names h_base h_step h_shift
set values [run codes $text $names]

# the offsets that ngspice holds
dict for {gradient devices} $expected {
    dict for {device value} $devices {
        set held [dict get $values v_${gradient}_[string tolower $device]]
        if {abs($held - $value) > 1e-9} {
            fail "inl: $device holds delvto [format %.6e $held] under $gradient, not [format %.6e $value]"
        }
    }
}
if {[catch {
    set applied {}
    foreach entry [lsearch -all -inline -index 1 -exact $grid cell] {
        set device [lindex $entry 0]
        lappend applied [expr {[dict get $values v_a0_[string tolower $device]] - [dict get $base b_[string tolower $device]]}]
    }
    set span [haa::checkspan inl $applied $rise $spantolerance]

    set figures [dict create]
    foreach gradient [dict keys $offsets] {
        set steps {}
        for {set code 0} {$code <= [llength $sequence]} {incr code} {
            lappend steps [dict get $values s_${gradient}_$code]
        }
        set singles [lmap number $sequence {dict get $values u_${gradient}_$number}]
        dict set figures $gradient steps [lindex [haa::endpointinl inl $steps] 0]
        dict set figures $gradient sum [lindex [haa::endpointinl inl [haa::cumulative inl [dict get $values u_${gradient}_0] $singles]] 0]
    }
    lassign [haa::handcheck inl [dict get $values h_base] [dict get $values h_step] [dict get $values h_shift] $offset 4 $handlimit] gmi predicted measured ratio
    set worststeps [haa::worst inl [dict create {*}[concat {*}[lmap angle $directions {list a$angle [dict get $figures a$angle steps]}]]]]
    set worstsum [haa::worst inl [dict create {*}[concat {*}[lmap angle $directions {list a$angle [dict get $figures a$angle sum]}]]]]
} message]} {
    fail $message
}

proc figure {name value} {
    puts "$name = [format %.6g $value]"
}
figure inl_steps_lsb [lindex $worststeps 1]
figure inl_sum_lsb [lindex $worstsum 1]
foreach angle $directions {
    figure inl_steps_a${angle}_lsb [dict get $figures a$angle steps]
    figure inl_sum_a${angle}_lsb [dict get $figures a$angle sum]
}
foreach gradient {flat bowl order} {
    figure ${gradient}_steps_lsb [dict get $figures $gradient steps]
    figure ${gradient}_sum_lsb [dict get $figures $gradient sum]
}
figure offset_span_mv [expr {$span * 1e3}]
figure gm_over_i [expr {$gmi}]
figure gm_over_i_op [expr {abs([dict get $base op_gm] / [dict get $base op_id])}]
figure hand_ratio $ratio
figure i_fs_ua [expr {([dict get $values s_flat_[llength $sequence]] - [dict get $values s_flat_0]) * 1e6}]
puts "worst steps at [string range [lindex $worststeps 0] 1 end] degrees, worst sum at [string range [lindex $worstsum 0] 1 end] degrees"
