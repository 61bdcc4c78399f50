# Restore bench tests

package require tcltest
namespace import -force tcltest::*

source [file join $root benches measure.tcl]
source [file join $root tests helpers.tcl]
set restore_work [file join $work restore]
file mkdir $restore_work

# value of a piecewise-linear waveform given as {time value ...}
proc pwl_at {points time} {
    set previous ""
    foreach {t v} $points {
        if {$time <= $t} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$t == $t0 ? $v : $v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $points end]
}

# the three files of a restore run at 1.08 V, with chosen trip points (V) and settling times (ns)
# The sweeps move A0 in 1 mV steps and hit each trip point exactly, and Y switches at the
# next point. After each step of A0, Y moves linearly to its rail and comes within 10% of
# VDD of it exactly at the settling time.
proc bench_files {folder trip_up trip_down settle_up settle_down {options {}}} {
    set vdd 1.08
    file mkdir $folder

    # sweeps up and down
    foreach direction {up down} trip [list $trip_up $trip_down] {
        set levels [list $trip]
        for {set mv 0} {$mv <= 1080} {incr mv} {
            if {abs($mv / 1000.0 - $trip) > 1e-9} {
                lappend levels [expr {$mv / 1000.0}]
            }
        }
        set rows {}
        foreach a0 [lsort -real -increasing $levels] {
            if {$direction eq "up"} {
                set y [expr {$a0 <= $trip ? $vdd : 0.0}]
            } else {
                set y [expr {$a0 >= $trip ? 0.0 : $vdd}]
            }
            lappend rows [list [expr {$vdd - $a0}] $a0 $y]
        }
        if {$direction eq "down"} {
            set rows [lreverse $rows]
        }
        if {[dict exists $options $direction]} {
            set rows [lmap row $rows {lreplace $row 2 2 [dict get $options $direction]}]
        }
        write_wrdata [file join $folder restore_$direction.dat] {v-sweep v(a0_sweep) v(y_sweep)} $rows
    }

    # steps
    set n 1e-9
    set a0 [list 0 0 [expr {20*$n}] 0 [expr {20.1*$n}] $vdd [expr {60*$n}] $vdd [expr {60.1*$n}] 0 [expr {100*$n}] 0]
    set rise [expr {20.05*$n}]
    set fall [expr {60.05*$n}]
    set y [list 0 $vdd $rise $vdd [expr {$rise + $settle_up / 0.9 * $n}] 0 $fall 0 \
        [expr {$fall + $settle_down / 0.9 * $n}] $vdd [expr {100*$n}] $vdd]
    if {[dict exists $options step]} {
        set y [dict get $options step]
    }
    set times {}
    foreach {t -} [concat $a0 $y] {
        lappend times $t
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        lappend rows [list $t [pwl_at $a0 $t] [pwl_at $y $t]]
    }
    write_wrdata [file join $folder restore_step.dat] {time v(a0) v(y)} $rows
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# reading ngspice's output
test restore-1.0 {a missing waveform fails} -body {
    restore::read_wrdata [file join $restore_work nothing.dat] {time v(y)}
} -returnCodes error -match glob -result {cannot read *}

test restore-1.1 {a value that is not a number fails} -body {
    set path [write_wrdata [file join $restore_work nan.dat] {time v(a0) v(y)} {{0 0 1} {1e-9 0.5 1} {2e-9 1 0}}]
    set in [open $path]
    set text [read $in]
    close $in
    set out [open $path w]
    puts -nonewline $out [string map {5.0000000000e-01 nan} $text]
    close $out
    restore::read_wrdata $path {time v(a0) v(y)}
} -returnCodes error -match glob -result {*'nan' is not a number}

test restore-1.2 {a missing vector fails} -body {
    set path [write_wrdata [file join $restore_work column.dat] {time v(a0)} {{0 0} {1e-9 1}}]
    restore::read_wrdata $path {time v(a0) v(y)}
} -returnCodes error -match glob -result {*has no column v(y)}

test restore-1.3 {a row cut short fails} -body {
    restore::read_wrdata [file join $root tests cases restore_cut.dat] {time v(a0) v(y)}
} -returnCodes error -match glob -result {*restore_cut.dat:4: 3 fields where the header names 5}

test restore-1.4 {time that runs backwards fails} -body {
    set path [write_wrdata [file join $restore_work backwards.dat] {time v(a0) v(y)} {{0 0 1} {2e-9 0 1} {1e-9 1 0}}]
    restore::read_wrdata $path {time v(a0) v(y)}
} -returnCodes error -match glob -result {*time runs backwards}

test restore-1.5 {a file with a header and no values fails} -body {
    set path [write_wrdata [file join $restore_work empty.dat] {time v(a0) v(y)} {}]
    restore::read_wrdata $path {time v(a0) v(y)}
} -returnCodes error -match glob -result {*holds no values}

test restore-1.6 {the columns are read by name, in any order} -body {
    set path [write_wrdata [file join $restore_work order.dat] {time v(y) v(a0)} {{0 1.2 0} {1e-9 0 1.2}}]
    set wave [restore::read_wrdata $path {time v(a0) v(y)}]
    list [dict get $wave v(a0)] [dict get $wave v(y)]
} -result {{0.0000000000e+00 1.2000000000e+00} {1.2000000000e+00 0.0000000000e+00}}

# trip points and margins
test restore-2.0 {the trip points are the last levels of A0 before Y switches in each sweep} -body {
    set figures [restore::dynamic [bench_files [file join $restore_work trips] 0.6004 0.3007 1.0 1.0] 1.08]
    list [format %.4f [dict get $figures trip_up_v]] [format %.4f [dict get $figures trip_down_v]]
} -result {0.6004 0.3007}

test restore-2.1 {each margin takes the worse trip point, with the lower trip point on either edge} -body {
    lmap pair [list [restore::margins 0.60 0.30 1.08] [restore::margins 0.30 0.60 1.08]] {
        lmap value $pair {format %.3f $value}
    }
} -result {{0.300 0.480} {0.300 0.480}}

test restore-2.2 {a run whose rising trip point is the lower one gives the same margins as its mirror} -body {
    set normal [restore::dynamic [bench_files [file join $restore_work normal] 0.60 0.30 1.0 1.0] 1.08]
    set reversed [restore::dynamic [bench_files [file join $restore_work reversed] 0.30 0.60 1.0 1.0] 1.08]
    lmap figures [list $normal $reversed] {
        list [format %.3f [dict get $figures nm_low_v]] [format %.3f [dict get $figures nm_high_v]]
    }
} -result {{0.300 0.480} {0.300 0.480}}

test restore-2.3 {a falling trip point of 0.099 V falls short of the low margin, and one of 0.101 V meets it} -body {
    set limit [stress_limit nm_low min]
    lmap trip {0.099 0.101} {
        set figures [restore::dynamic [bench_files [file join $restore_work low_$trip] 0.60 $trip 1.0 1.0] 1.08]
        expr {[dict get $figures nm_low_v] >= $limit}
    }
} -result {0 1}

test restore-2.4 {a rising trip point 0.099 V below VDD falls short of the high margin, and 0.101 V below meets it} -body {
    set limit [stress_limit nm_high min]
    lmap gap {0.099 0.101} {
        set folder [file join $restore_work high_$gap]
        set figures [restore::dynamic [bench_files $folder [expr {1.08 - $gap}] 0.30 1.0 1.0] 1.08]
        expr {[dict get $figures nm_high_v] >= $limit}
    }
} -result {0 1}

test restore-2.5 {a trip point that is never reached fails and gives no margin} -body {
    restore::dynamic [bench_files [file join $restore_work stuck] 0.60 0.30 1.0 1.0 {up 1.08}] 1.08
} -returnCodes error -result {Y must fall once through VDD/2 as A0 is swept up, but its crossings are {}}

test restore-2.6 {an output that switches the wrong way in a sweep fails} -body {
    set folder [bench_files [file join $restore_work wrong_way] 0.60 0.30 1.0 1.0]
    set wave [restore::read_wrdata [file join $folder restore_up.dat] {v(a0_sweep) v(y_sweep)}]
    dict set wave v(y_sweep) [lmap value [dict get $wave v(y_sweep)] {expr {1.08 - $value}}]
    restore::trip_point $wave up 1.08
} -returnCodes error -match glob -result {*crossings are {rise}}

test restore-2.7 {an output that lands on VDD/2 at a sweep point takes the trip point from the point before} -body {
    set wave [dict create v(a0_sweep) {0.40 0.45 0.50 0.55} v(y_sweep) {1.08 1.08 0.54 0.0}]
    restore::trip_point $wave up 1.08
} -result 0.45

# settling
test restore-3.0 {the settling time is the worse edge, whichever edge is slower} -body {
    lmap pair {{3.0 1.0} {1.0 3.0}} {
        lassign $pair up down
        set figures [restore::dynamic [bench_files [file join $restore_work settle_$up] 0.60 0.30 $up $down] 1.08]
        format %.3f [dict get $figures settle_ns]
    }
} -result {3.000 3.000}

test restore-3.1 {settling in 10.01 ns is past the limit, and in 9.99 ns is not} -body {
    set limit [stress_limit settle max]
    lmap settle {10.01 9.99} {
        set figures [restore::dynamic [bench_files [file join $restore_work limit_$settle] 0.60 0.30 1.0 $settle] 1.08]
        list [format %.3f [dict get $figures settle_ns]] [expr {[dict get $figures settle_ns] <= $limit}]
    }
} -result {{10.010 0} {9.990 1}}

test restore-3.2 {an output that is still outside the band at the next input edge fails} -body {
    set y {0 1.08 20.05e-9 1.08 20.1e-9 0.3 60.05e-9 0.3 60.1e-9 1.08 100e-9 1.08}
    restore::dynamic [bench_files [file join $restore_work slow] 0.60 0.30 1.0 1.0 [list step $y]] 1.08
} -returnCodes error -match glob -result {Y is still outside 0.108 V of its rail 0.000 V*}

test restore-3.3 {an output that leaves the band and comes back is timed to its last entry} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set values {1.0 0.05 0.05 0.3 0.05 0.05}

    # out of the band from 2.2 ns, back in at 3.8 ns
    format %.4f [expr {[restore::settle_time $times $values 0.5e-9 5e-9 0.0 0.1] * 1e9}]
} -result {3.3000}

test restore-3.4 {settling is read from the input's mid-level crossing} -body {
    set figures [restore::dynamic [bench_files [file join $restore_work edges] 0.60 0.30 2.5 1.5] 1.08]
    list [format %.3f [dict get $figures settle_rise_ns]] [format %.3f [dict get $figures settle_fall_ns]]
} -result {2.500 1.500}

test restore-3.5 {an input that does not step both ways fails} -body {
    set folder [bench_files [file join $restore_work one_step] 0.60 0.30 1.0 1.0]
    set wave [restore::read_wrdata [file join $folder restore_step.dat] {time v(a0) v(y)}]
    dict set wave v(a0) [lmap value [dict get $wave v(a0)] {expr {min($value, 0.2)}}]
    restore::settle $wave 1.08
} -returnCodes error -result {A0 must rise and then fall once through VDD/2, but its crossings are {}}

# node drop
proc drop_file {name drop} {
    write_wrdata [file join $::restore_work $name] {xdut.sel_b drop} [list [list 1.0 $drop]]
}

test restore-4.0 {the node drop is the larger of the two selections, in either order, in mV} -body {
    list [restore::static [list [drop_file a.dat 2e-7] [drop_file b.dat 4e-4]]] \
        [restore::static [list [drop_file c.dat 4e-4] [drop_file d.dat 2e-7]]]
} -result {0.4 0.4}

test restore-4.1 {a drop of 10.01 mV is past the limit, and one of 9.99 mV is not} -body {
    set limit [stress_limit node_drop max]
    lmap drop {10.01e-3 9.99e-3} {
        expr {[restore::static [list [drop_file limit.dat $drop]]] <= $limit}
    }
} -result {0 1}

test restore-4.2 {a node above VDD fails} -body {
    restore::static [list [drop_file above.dat -1e-9]]
} -returnCodes error -match glob -result {the restored node is not below VDD*}

test restore-4.3 {two operating points in one file fail} -body {
    set path [write_wrdata [file join $restore_work two.dat] {xdut.sel_b drop} {{1.0 1e-7} {1.0 2e-7}}]
    restore::static [list $path]
} -returnCodes error -match glob -result {*holds 2 operating points, not one}

test restore-4.4 {a missing selection fails} -body {
    restore::static [list [drop_file e.dat 1e-7] [file join $restore_work missing.dat]]
} -returnCodes error -match glob -result {cannot read *missing.dat}

# post scripts as signoff runs them
proc run_post {script folder vdd} {
    set env [list SIGNOFF_DIR=$folder]
    if {$vdd ne ""} {
        lappend env SIGNOFF_VDD=$vdd
    }
    set status [catch {exec env -u SIGNOFF_VDD {*}$env tclsh [file join $::root benches $script] 2>/dev/null} output]
    return [list $status $output]
}

test restore-5.0 {the restore post script prints the three figures} -body {
    set folder [bench_files [file join $restore_work post] 0.55 0.25 4.0 0.5]
    run_post restore.tcl $folder 1.08
} -result {0 {nm_low_v = 0.25
nm_high_v = 0.53
settle_ns = 4}}

test restore-5.1 {the restore post script fails without a waveform} -body {
    set folder [file join $restore_work post_empty]
    file mkdir $folder
    run_post restore.tcl $folder 1.08
} -result {1 {child process exited abnormally}}

test restore-5.2 {the restore post script fails without a supply voltage} -body {
    run_post restore.tcl [file join $restore_work post] ""
} -result {1 {child process exited abnormally}}

test restore-5.3 {the restore_static post script prints the node drop and fails without a selection} -body {
    set folder [file join $restore_work post_static]
    file delete -force $folder
    file mkdir $folder
    drop_file [file join post_static restore_static_a0.dat] 3e-7
    set missing [run_post restore_static.tcl $folder 1.08]
    drop_file [file join post_static restore_static_a1.dat] 2e-7
    list $missing [run_post restore_static.tcl $folder 1.08]
} -result {{1 {child process exited abnormally}} {0 {node_drop_mv = 0.0003}}}

# second simulations of the bench on the extracted cells at the cold slow corner
foreach part {settings corners spice} {
    source [file join $root char $part.tcl]
}
set second_corner [corners::find [file join $root signoff stress.limits.toml] slow_1p08V_m40C]
set second_netlists [lmap cell {evt_nsel_1 evt_inv_1} {file join $root build extracted $cell.spice}]
set second_models [file join [spice::models_dir] models]

# the bench itself, once
proc bench_figures {} {
    global second_corner second_netlists second_models restore_work
    set folder [file join $restore_work second restore]
    if {![file exists [file join $folder restore_step.dat]]} {
        spice::run $folder [restore::deck restore $second_corner $second_netlists $second_models]
    }
    return [restore::dynamic $folder [dict get $second_corner vdd]]
}

# a deck of the bench's circuit with its own sources and control section
proc second_deck {name sources control} {
    global second_corner second_netlists second_models restore_work
    set deck [restore::deck restore $second_corner $second_netlists $second_models]
    dict for {source line} $sources {
        set deck [regsub -line "^$source .*\$" $deck $line]
    }
    set deck [regsub {\.control.*\.endc} $deck [join $control \n]]
    set folder [file join $restore_work second $name]
    return [list $folder [spice::run $folder $deck]]
}

# value of the first line 'name = number' in a log
proc logged {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no value of $name in the log"
    }
    return $value
}

test restore-6.0 {the trip points of the DC sweeps agree within 10 mV with a transient ramp of 100 us each way} -body {
    set vdd [dict get $second_corner vdd]
    set ramp [list 0 $vdd 20n $vdd 100020n 0 100120n 0 200120n $vdd 200220n $vdd]
    lassign [second_deck ramp [list vin_sweep "vin_sweep in_sweep 0 pwl($ramp)"] [list .control \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 1n 200220n 0 10n" \
        "wrdata ramp.dat v(a0_sweep) v(y_sweep)" \
        .endc]] folder

    # split the ramp at its middle and read each half as a sweep
    set wave [restore::read_wrdata [file join $folder ramp.dat] {time v(a0_sweep) v(y_sweep)}]
    set middle [lsearch -bisect -real [dict get $wave time] 100070e-9]
    set halves [dict create]
    foreach direction {up down} range [list [list 0 $middle] [list [expr {$middle + 1}] end]] {
        dict set halves $direction [dict create \
            v(a0_sweep) [lrange [dict get $wave v(a0_sweep)] {*}$range] \
            v(y_sweep) [lrange [dict get $wave v(y_sweep)] {*}$range]]
    }
    set up [restore::trip_point [dict get $halves up] up $vdd]
    set down [restore::trip_point [dict get $halves down] down $vdd]
    set figures [bench_figures]
    puts [format "  restore-6.0: trip up %.4f V (ramp %.4f V), down %.4f V (ramp %.4f V)" \
        [dict get $figures trip_up_v] $up [dict get $figures trip_down_v] $down]
    list [expr {abs([dict get $figures trip_up_v] - $up) <= 0.010}] \
        [expr {abs([dict get $figures trip_down_v] - $down) <= 0.010}]
} -result {1 1}

test restore-6.1 {both settling times agree within 2% with ngspice's own measurement} -body {
    set vdd [dict get $second_corner vdd]
    lassign [second_deck step {} [list .control \
        "tran 0.01n 100n 0 0.01n" \
        "meas tran rise when v(a0)=[expr {$vdd / 2.0}] rise=1" \
        "meas tran low when v(y)=[expr {0.1 * $vdd}] fall=last" \
        "meas tran fall when v(a0)=[expr {$vdd / 2.0}] fall=1" \
        "meas tran high when v(y)=[expr {0.9 * $vdd}] rise=last" \
        .endc]] - log
    set up [expr {([logged $log low] - [logged $log rise]) * 1e9}]
    set down [expr {([logged $log high] - [logged $log fall]) * 1e9}]
    set figures [bench_figures]
    puts [format "  restore-6.1: settling %.3f ns up (ngspice %.3f ns), %.3f ns down (ngspice %.3f ns)" \
        [dict get $figures settle_rise_ns] $up [dict get $figures settle_fall_ns] $down]
    list [expr {abs([dict get $figures settle_rise_ns] - $up) <= 0.02 * $up}] \
        [expr {abs([dict get $figures settle_fall_ns] - $down) <= 0.02 * $down}]
} -result {1 1}

test restore-6.2 {the node drop agrees within 2% with the pull-up's own current over its output conductance} -body {
    set folder [file join $restore_work second static]
    set netlist [lindex $second_netlists 0]
    spice::run $folder [restore::deck restore_static $second_corner [list $netlist] $second_models]
    set drop [restore::static [lmap selected {a0 a1} {file join $folder restore_static_$selected.dat}]]

    # find the pull-up by its nets, either way round, and read its operating point with A0 selected
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -line -nocase {^(x\S+)\s+(?:node\s+Y\s+VDD|VDD\s+Y\s+node)\s+VDD\s+sg13_lv_pmos\s} $text -> device]} {
        error "no pull-up from VDD to node gated by Y in $netlist"
    }
    set device [string tolower $device]
    set point "@n.xdut.$device.nsg13_lv_pmos"
    set deck [restore::deck restore_static $second_corner [list $netlist] $second_models]
    set deck [regsub {\.control.*\.endc} $deck [join [list .control op \
        "let estimate = abs(${point}\[ids\] / ${point}\[gds\])" "print estimate" .endc] \n]]
    set estimate [expr {1000.0 * [logged [spice::run [file join $restore_work second ohm] $deck] estimate]}]
    puts [format "  restore-6.2: node drop %.6f mV, current over conductance %.6f mV" $drop $estimate]
    expr {abs($drop - $estimate) <= 0.02 * $estimate}
} -result 1

cleanupTests
