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
set otherlimit 0.01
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

    # Each device is offset where the extraction that wrote this netlist puts
    # it. The layout only knows the sites, and Magic numbers the devices of
    # its netlist in an order of its own, so the rc piece names on the
    # device's terminals are the one link from a netlist line to a position.
    set positions [haa::readpositions inl [haa::positionfile inl $dir $cell]]
    set grid [haa::assign inl $classes [dict get $subckt devices] $positions $table]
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

# offsets of every gradient at each site
set offsets [dict create flat [haa::plane $table 0 0.0]]
foreach angle $directions {
    dict set offsets a$angle [haa::plane $table $angle $rise]
}
dict set offsets bowl [haa::bowl $table $bowldepth]

# the probed quarter: quarter 1 of the first cell, at its 0-degree offset
set quarters {}
foreach entry $grid {
    lassign $entry device kind number quarter row column
    if {$kind eq "cell" && $number == $first} {
        lappend quarters $device
        if {$quarter == 1} {
            set probe $device
            set offset [dict get $offsets a0 "$row $column"]
        }
    }
}

# pass 1: the kit's delvto of every grid device, corner and sample included
set text "${circuit}.control\nset num_threads=1\nset numdgt=15\n"
append text "alter vcell dc = $first\nop\n"
set names {}
foreach entry $grid {
    set device [lindex $entry 0]
    append text "let b_[string tolower $device] = [delvto $device]\nprint b_[string tolower $device]\n"
    lappend names b_[string tolower $device]
}
set inner "@m.xdac.[string tolower $probe].$haa::inner"
append text "let op_gm = $inner\[gm\]\nlet op_id = $inner\[id\]\nprint op_gm op_id\n.endc\n.end"
lappend names op_gm op_id
set base [run base $text $names]

# pass 2: every code, and every cell alone, under each gradient
set text "${circuit}.control\nset num_threads=1\nset numdgt=15\n"
set names {}
set expected [dict create]
foreach gradient [dict keys $offsets] {
    foreach entry $grid {
        lassign $entry device kind number quarter row column
        set site "$row $column"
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

# hand check: gm/I from a 1 mV step on the first cell, then the probed
# quarter alone at its offset, with every cell on in turn
proc reset {devices} {
    global base
    set text ""
    foreach device $devices {
        append text "alter [delvto $device] = [format %.12e [dict get $base b_[string tolower $device]]]\n"
    }
    return $text
}
append text [reset [lmap entry $grid {lindex $entry 0}]]
foreach device $quarters {
    append text "alter [delvto $device] = [format %.12e [expr {[dict get $base b_[string tolower $device]] + 1e-3}]]\n"
}
append text "alter vcode dc = 0\nalter vcell dc = $first\nop\nlet h_step = i(vp)\nprint h_step\n"
append text [reset $quarters]
append text "alter [delvto $probe] = [format %.12e [expr {[dict get $base b_[string tolower $probe]] + $offset}]]\n"
append text "dc vcell 0 $count 1\n"
lappend names h_step
foreach number [dict get $table cells] {
    append text "let p_$number = i(vp)\[$number\]\nprint p_$number\n"
    lappend names p_$number
}
append text ".endc\n.end"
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
    set before [dict create]
    set after [dict create]
    foreach number [dict get $table cells] {
        dict set before $number [dict get $values u_flat_$number]
        dict set after $number [dict get $values p_$number]
    }
    lassign [haa::handcheck inl [dict get $before $first] [dict get $values h_step] [dict get $after $first] $offset 4 $handlimit] gmi predicted measured ratio
    lassign [haa::othercells inl $before $after $first $predicted $otherlimit] othercell otherratio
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
foreach gradient {flat bowl} {
    figure ${gradient}_steps_lsb [dict get $figures $gradient steps]
    figure ${gradient}_sum_lsb [dict get $figures $gradient sum]
}
figure offset_span_mv [expr {$span * 1e3}]
figure gm_over_i [expr {$gmi}]
figure gm_over_i_op [expr {abs([dict get $base op_gm] / [dict get $base op_id])}]
figure hand_ratio $ratio
figure other_cells_ratio $otherratio
figure i_fs_ua [expr {([dict get $values s_flat_[llength $sequence]] - [dict get $values s_flat_0]) * 1e6}]
puts "worst steps at [string range [lindex $worststeps 0] 1 end] degrees, worst sum at [string range [lindex $worstsum 0] 1 end] degrees"
