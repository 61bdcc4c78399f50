# Stress bench measurements

namespace eval restore {
    variable benches [file dirname [file normalize [info script]]]
}

# read the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc restore::read_wrdata {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] < 2} {
        error "$path holds no values"
    }

    # header of vector names
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        dict set columns $name $index
    }

    # rows of numbers, time increasing
    set result [dict create]
    foreach name [dict keys $columns] {
        dict set result $name {}
    }
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields where the header names [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        if {[dict exists $columns time]} {
            set time [lindex $fields [dict get $columns time]]
            if {$time < $previous} {
                error "$path:$number: time runs backwards"
            }
            set previous $time
        }
        dict for {name index} $columns {
            dict lappend result $name [lindex $fields $index]
        }
    }
    return $result
}

# times at which a waveform crosses a level, each as {time rise|fall}
proc restore::crossings {times values level} {
    set result {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set direction rise
        } elseif {$v0 > $level && $v1 <= $level} {
            set direction fall
        } else {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        lappend result [list [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}] $direction]
    }
    return $result
}

# trip point of one sweep: the data input's last level before the output leaves its rail
# A0 sits inside the loop, through the pass device and its driver, so it jumps with the
# output, and the level that counts is the end of the old state's branch.
proc restore::trip_point {wave direction vdd} {
    set a0 [dict get $wave v(a0_sweep)]
    set y [dict get $wave v(y_sweep)]
    set index {}
    for {set i 0} {$i < [llength $y]} {incr i} {
        lappend index $i
    }
    set edges [restore::crossings $index $y [expr {$vdd / 2.0}]]
    set expected [dict get {up fall down rise} $direction]
    set directions [lmap edge $edges {lindex $edge 1}]
    if {$directions ne [list $expected]} {
        error "Y must $expected once through VDD/2 as A0 is swept $direction, but its crossings are {$directions}"
    }
    return [lindex $a0 [expr {int(ceil([lindex $edges 0 0])) - 1}]]
}

# static noise margins: a level must read right whichever way the input came,
# so the low margin takes the lower trip point and the high margin the higher
proc restore::margins {up down vdd} {
    set low [expr {min($up, $down)}]
    set high [expr {max($up, $down)}]
    return [list $low [expr {$vdd - $high}]]
}

# time from the input's mid-level crossing until the output stays within a band of its rail
proc restore::settle_time {times values start stop rail band} {
    set last ""
    set inside 0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set d0 [expr {abs([lindex $values [expr {$i - 1}]] - $rail) - $band}]
        set d1 [expr {abs([lindex $values $i] - $rail) - $band}]
        if {$d0 > 0 && $d1 <= 0} {
            set last [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
        }
        set inside [expr {$d1 <= 0}]
    }
    if {!$inside} {
        error [format "Y is still outside %.3f V of its rail %.3f V at %.3f ns" $band $rail [expr {$stop * 1e9}]]
    }
    if {$last eq "" || $last < $start} {
        error [format "Y does not enter the band of its rail %.3f V after the input edge at %.3f ns" \
            $rail [expr {$start * 1e9}]]
    }
    return [expr {$last - $start}]
}

# settling after each input step, the worse of the two edges
proc restore::settle {wave vdd} {
    set times [dict get $wave time]
    set edges [restore::crossings $times [dict get $wave v(a0)] [expr {$vdd / 2.0}]]
    set directions [lmap edge $edges {lindex $edge 1}]
    if {$directions ne {rise fall}} {
        error "A0 must rise and then fall once through VDD/2, but its crossings are {$directions}"
    }
    lassign [lmap edge $edges {lindex $edge 0}] rise fall
    set y [dict get $wave v(y)]
    set band [expr {0.1 * $vdd}]
    set up [restore::settle_time $times $y $rise $fall 0.0 $band]
    set down [restore::settle_time $times $y $fall [lindex $times end] $vdd $band]
    return [list [expr {max($up, $down)}] $up $down]
}

# figures of one restore run, from the files that its deck writes into a folder
proc restore::dynamic {folder vdd} {
    set trips {}
    foreach direction {up down} {
        set wave [restore::read_wrdata [file join $folder restore_$direction.dat] {v(a0_sweep) v(y_sweep)}]
        lappend trips [restore::trip_point $wave $direction $vdd]
    }
    lassign $trips up down
    lassign [restore::margins $up $down $vdd] low high
    set wave [restore::read_wrdata [file join $folder restore_step.dat] {time v(a0) v(y)}]
    lassign [restore::settle $wave $vdd] settle rise fall
    return [dict create nm_low_v $low nm_high_v $high settle_ns [expr {$settle * 1e9}] \
        trip_up_v $up trip_down_v $down settle_rise_ns [expr {$rise * 1e9}] settle_fall_ns [expr {$fall * 1e9}]]
}

# figure of the static run: the larger drop of the two selections
proc restore::static {paths} {
    set drops {}
    foreach path $paths {
        set wave [restore::read_wrdata $path {drop}]
        set values [dict get $wave drop]
        if {[llength $values] != 1} {
            error "$path holds [llength $values] operating points, not one"
        }
        lappend drops [lindex $values 0]
    }
    if {![llength $drops]} {
        error "no operating point was given"
    }
    set drop [tcl::mathfunc::max {*}$drops]
    if {$drop <= 0} {
        error "the restored node is not below VDD (drop $drop V), which a DC point cannot give"
    }
    return [expr {1000.0 * $drop}]
}

# a bench deck with the models, corner and netlists in place of signoff's header, for runs outside signoff
proc restore::deck {bench corner netlists models} {
    variable benches
    set path [file join $benches $bench.sp]
    if {![file readable $path]} {
        error "no bench deck $path"
    }
    set in [open $path]
    set body [lrange [split [read $in] \n] 1 end]
    close $in
    set lines [list "* $bench, [dict get $corner name]" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    return [join [concat $lines $body] \n]
}

# supply voltage from the environment that signoff sets
proc restore::vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]
            || $::env(SIGNOFF_VDD) <= 0} {
        error "SIGNOFF_VDD is not a positive number"
    }
    return $::env(SIGNOFF_VDD)
}

# tri-state buffer with its driver off
namespace eval ebufn {
    variable states {z0_a0 z0_a1 z1_a0 z1_a1}
}

# current through the Z source in one state, one operating point
proc ebufn::state_current {path} {
    set values [dict get [restore::read_wrdata $path {iz}] iz]
    if {[llength $values] != 1} {
        error "$path holds [llength $values] operating points, not one"
    }
    return [lindex $values 0]
}

# largest current into or out of Z over the four states, in nA, with the state and its signed current
# A positive current leaves the cell at Z, into the source that holds it.
proc ebufn::off_leakage {folder} {
    variable states
    set worst ""
    foreach state $states {
        set current [ebufn::state_current [file join $folder ebufn_off_$state.dat]]
        if {$worst eq "" || abs($current) > abs([lindex $worst 1])} {
            set worst [list $state $current]
        }
    }
    lassign $worst state current
    return [list [expr {1e9 * abs($current)}] $state [expr {1e9 * $current}]]
}

# one line on the largest current and the state behind it
proc ebufn::summary {leakage state current} {
    return [format "largest current %.4g nA %s Z, with %s" $leakage \
        [expr {$current < 0 ? "into" : "out of"}] [ebufn::describe $state]]
}

# words for a state name such as z1_a0
proc ebufn::describe {state} {
    if {![regexp {^z([01])_a([01])$} $state -> z a]} {
        error "no state $state"
    }
    set levels {low "at VDD"}
    return "Z [lindex $levels $z] and A [lindex $levels $a]"
}
