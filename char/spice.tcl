# ngspice decks and runs

namespace eval spice {
    variable models ""
    if {[info exists ::env(PDK_ROOT)]} {
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    }
    variable supplies {VDD VSS}
}

# the kit's ngspice folder, which must be there
proc spice::models_dir {} {
    variable models
    if {$models eq "" || ![file isdirectory [file join $models models]]} {
        error "spice: no ngspice models of ihp-sg13g2 under PDK_ROOT ([expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "unset"}])"
    }
    return $models
}

# port order of a subcircuit, read from its .subckt line
proc spice::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "spice: cannot read netlist $netlist"
    }
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)$" $text -> ports]} {
        error "spice: $netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# deck lines that set up the models, the corner and the cell's netlist
proc spice::header {title corner netlist} {
    set models [spice::models_dir]
    set lines [list "* $title"]
    lappend lines ".lib [file join $models models cornerMOSlv.lib] mos_[dict get $corner process]"
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines "vvdd VDD 0 {vdd}"
    lappend lines "vvss VSS 0 0"
    return $lines
}

# instance line of the cell, its ports on nets of the same name
proc spice::instance {cell ports} {
    return "xdut [join $ports] $cell"
}

# window times of a two-edge run at one input transition and load, in ns: both edges, the end
# of the second window, the end of the run one print step later, so that a measurement at the
# window's end stays inside the run, and the print step. Each half period is the input ramp and
# then the cell's settling time, settle, given as {ns ns/pF} for a time that grows with the load.
proc spice::windows {settle slew load} {
    set step [settings::step $slew]
    set t1 $settings::lead_ns
    set t2 [expr {$t1 + [spice::half_period $settle $slew $load]}]
    set t3 [expr {2 * $t2 - $t1}]
    return [list $t1 $t2 $t3 [expr {$t3 + $step}] $step]
}

# a half period at an input transition and load, in ns: the input ramp, then the settling
# time {ns ns/pF}
proc spice::half_period {settle slew load} {
    lassign $settle base per_pf
    return [expr {[settings::ramp $slew] + $base + $per_pf * $load}]
}

# source of an input that leaves one level at the first edge and returns at the second,
# with the ramp and the second edge as parameters of the run
proc spice::edge_source {name pin from to} {
    return "$name $pin 0 pwl(0 $from ${settings::lead_ns}n $from '${settings::lead_ns}n+ramp' $to second $to 'second+ramp' $from)"
}

# control lines that set up one point: input ramp, second edge, parameters, and the run
proc spice::point_run {slew t2 run_end step {params {}}} {
    set lines [list "alterparam ramp=[settings::ramp $slew]n" "alterparam second=${t2}n"]
    foreach {name value} $params {
        lappend lines "alterparam $name=$value"
    }
    lappend lines "reset" "tran ${step}n ${run_end}n"
    return $lines
}

# measurement levels in V: input and output thresholds, and the lower and upper slew levels
proc spice::levels {vdd} {
    return [list \
        [expr {$vdd * $settings::input_threshold / 100.0}] \
        [expr {$vdd * $settings::output_threshold / 100.0}] \
        [expr {$vdd * $settings::slew_lower / 100.0}] \
        [expr {$vdd * $settings::slew_upper / 100.0}]]
}

# disabling and enabling levels of an enable pin, as source values
proc spice::pin_levels {disabled} {
    return [expr {$disabled ? [list "{vdd}" 0] : [list 0 "{vdd}"]}]
}

# sources of the inputs, all low, and the lines that set them to a vector
proc spice::input_sources {inputs} {
    return [lmap name $inputs {string cat "vin_$name $name 0 0"}]
}
proc spice::input_vector {vector vdd} {
    set lines {}
    dict for {name level} $vector {
        lappend lines "alter vin_$name dc=[expr {$level ? $vdd : 0}]"
    }
    return $lines
}

# sources that hold the side inputs of a state
proc spice::side_sources {state} {
    set lines {}
    dict for {name level} $state {
        lappend lines "vside_$name $name 0 [expr {$level ? "{vdd}" : 0}]"
    }
    return $lines
}

# supply and input currents one print step before the end of a window, to show that the
# cell has come to rest before the next edge
proc spice::end_currents {window pin stop step} {
    set at [expr {$stop - $step}]
    return [list "meas tran f$window find i(vvdd) at=${at}n" "meas tran g$window find i(vin_$pin) at=${at}n"]
}

# measurement of an output's transition after a start time
proc spice::slew_measure {key output edge start lower upper} {
    if {$edge eq "rise"} {
        return "meas tran $key trig v($output) val=$lower td=${start}n rise=1 targ v($output) val=$upper td=${start}n rise=1"
    }
    return "meas tran $key trig v($output) val=$upper td=${start}n fall=1 targ v($output) val=$lower td=${start}n fall=1"
}

# deck of one arc: the input rises and then falls at every table point
# returns the deck text and the window times {t1 t2 t3} of each point
proc spice::arc_deck {cell ports corner netlist pin output sense state points settle} {
    lassign [spice::levels [dict get $corner vdd]] mid out_mid lower upper

    set lines [spice::header "$cell $pin to $output, [dict get $corner name]" $corner $netlist]
    lappend lines ".param ramp=0.1n second=2n cload=1f"
    lappend lines [spice::instance $cell $ports]
    lappend lines "cload $output 0 {cload}"

    # related input and side inputs
    lappend lines [spice::edge_source vin_$pin $pin 0 "{vdd}"]
    lappend lines {*}[spice::side_sources $state]

    # output edges of the two windows
    if {$sense eq "positive_unate"} {
        set edges {rise fall}
    } else {
        set edges {fall rise}
    }

    lappend lines ".control" "set noaskquit"
    set index 0
    set times {}
    foreach point $points {
        lassign $point slew load
        incr index
        lassign [spice::windows $settle $slew $load] t1 t2 t3 run_end step
        lappend times [list $t1 $t2 $t3]
        lappend lines {*}[spice::point_run $slew $t2 $run_end $step [list cload ${load}p]]
        set echo "echo evtchar $index"
        foreach window {1 2} start [list $t1 $t2] stop [list $t2 $t3] edge $edges input {rise fall} {
            lappend lines "meas tran d$window trig v($pin) val=$mid td=${start}n $input=1 targ v($output) val=$out_mid td=${start}n $edge=1"
            lappend lines [spice::slew_measure s$window $output $edge $start $lower $upper]
            lappend lines "meas tran q$window integ i(vvdd) from=${start}n to=${stop}n"
            lappend lines "meas tran c$window integ i(vin_$pin) from=${start}n to=${stop}n"
            lappend lines "meas tran b$window find v($output) at=${start}n"
            lappend lines "meas tran e$window find v($output) at=${stop}n"
            lappend lines {*}[spice::end_currents $window $pin $stop $step]
            foreach key {d s q c b e f g} {
                append echo " $key$window=\$&$key$window"
            }
        }
        lappend lines $echo
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n] $times]
}

# deck of one input toggled in a state where no output moves, one point per input transition
# returns the deck text and the window times {t1 t2 t3} of each point
proc spice::toggle_deck {cell ports corner netlist pin outputs state slews load settle} {
    set lines [spice::header "$cell $pin toggle, [dict get $corner name]" $corner $netlist]
    lappend lines ".param ramp=0.1n second=2n"
    lappend lines [spice::instance $cell $ports]
    foreach output $outputs {
        lappend lines "cload_$output $output 0 ${load}p"
    }

    # toggled input and side inputs
    lappend lines [spice::edge_source vin_$pin $pin 0 "{vdd}"]
    lappend lines {*}[spice::side_sources $state]

    lappend lines ".control" "set noaskquit"
    set index 0
    set times {}
    foreach slew $slews {
        incr index
        lassign [spice::windows $settle $slew $load] t1 t2 t3 run_end step
        lappend times [list $t1 $t2 $t3]
        lappend lines {*}[spice::point_run $slew $t2 $run_end $step]
        set echo "echo evtchar $index"
        foreach window {1 2} start [list $t1 $t2] stop [list $t2 $t3] {
            lappend lines "meas tran q$window integ i(vvdd) from=${start}n to=${stop}n"
            lappend lines "meas tran c$window integ i(vin_$pin) from=${start}n to=${stop}n"
            lappend lines {*}[spice::end_currents $window $pin $stop $step]
            set keys [list q$window c$window f$window g$window]
            foreach output $outputs {
                lappend lines "meas tran b${window}_$output find v($output) at=${start}n"
                lappend lines "meas tran e${window}_$output find v($output) at=${stop}n"
                lappend keys b${window}_$output e${window}_$output
            }
            foreach key $keys {
                append echo " $key=\$&$key"
            }
        }
        lappend lines $echo
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n] $times]
}

# deck of the enable pin of a three-state output: the pin enables the output at the first
# edge and disables it at the second, in one side state, at every table point. The output
# starts at the other rail from the level that it is enabled to.
# returns the deck text and the window times {t1 t2 t3} of each point
proc spice::enable_deck {cell ports corner netlist pin output state points settle disabled value} {
    set vdd [dict get $corner vdd]
    lassign [spice::levels $vdd] mid out_mid lower upper

    set lines [spice::header "$cell $pin enabling $output, [dict get $corner name]" $corner $netlist]
    lappend lines ".param ramp=0.1n second=2n cload=1f"
    lappend lines [spice::instance $cell $ports]
    lappend lines "cload $output 0 {cload}"
    lappend lines ".ic v($output)=[expr {$value ? 0 : $vdd}]"

    # enable pin from its disabled level and back, side inputs held
    lassign [spice::pin_levels $disabled] off on
    lappend lines [spice::edge_source vin_$pin $pin $off $on]
    lappend lines {*}[spice::side_sources $state]
    set input_edge  [expr {$disabled ? "fall" : "rise"}]
    set output_edge [expr {$value ? "rise" : "fall"}]

    lappend lines ".control" "set noaskquit"
    set index 0
    set times {}
    foreach point $points {
        lassign $point slew load
        incr index
        lassign [spice::windows $settle $slew $load] t1 t2 t3 run_end step
        lappend times [list $t1 $t2 $t3]
        lappend lines {*}[spice::point_run $slew $t2 $run_end $step [list cload ${load}p]]
        lappend lines "meas tran d1 trig v($pin) val=$mid td=${t1}n $input_edge=1 targ v($output) val=$out_mid td=${t1}n $output_edge=1"
        lappend lines [spice::slew_measure s1 $output $output_edge $t1 $lower $upper]
        set echo "echo evtchar $index d1=\$&d1 s1=\$&s1"
        foreach window {1 2} start [list $t1 $t2] stop [list $t2 $t3] {
            lappend lines "meas tran q$window integ i(vvdd) from=${start}n to=${stop}n"
            lappend lines "meas tran c$window integ i(vin_$pin) from=${start}n to=${stop}n"
            lappend lines "meas tran b$window find v($output) at=${start}n"
            lappend lines {*}[spice::end_currents $window $pin $stop $step]
            append echo " q$window=\$&q$window c$window=\$&c$window b$window=\$&b$window"
            append echo " f$window=\$&f$window g$window=\$&g$window"
        }

        # the output floats after the second edge, so only its enabled level is read
        lappend lines "meas tran e1 find v($output) at=${t2}n"
        append echo " e1=\$&e1"
        lappend lines $echo
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n] $times]
}

# deck of the disable edge of a three-state output, one point per input transition.
# The output is held at VDD/2 by a source, so the driver that the pin turns off carries
# a steady current before the edge; the load takes no part.
proc spice::disable_deck {cell ports corner netlist pin output state slews settle disabled} {
    set mid [lindex [spice::levels [dict get $corner vdd]] 0]

    set lines [spice::header "$cell $pin disabling $output, [dict get $corner name]" $corner $netlist]
    lappend lines ".param ramp=0.1n"
    lappend lines [spice::instance $cell $ports]
    lappend lines "vhold $output 0 {vdd/2}"
    lassign [spice::pin_levels $disabled] off on
    lappend lines "vin_$pin $pin 0 pwl(0 $on ${settings::lead_ns}n $on '${settings::lead_ns}n+ramp' $off)"
    lappend lines {*}[spice::side_sources $state]
    set input_edge [expr {$disabled ? "rise" : "fall"}]

    lappend lines ".control" "set noaskquit"
    set index 0
    foreach slew $slews {
        incr index
        lassign [spice::windows $settle $slew 0.0] t1 t2 - - step
        lappend lines "alterparam ramp=[settings::ramp $slew]n" "reset"
        lappend lines "tran ${step}n [expr {$t2 + $step}]n"
        lappend lines "meas tran on find i(vhold) at=${t1}n"
        lappend lines "meas tran off find i(vhold) at=${t2}n"
        foreach {key share} [list cut 0.1 upper [expr {$settings::slew_upper / 100.0}] lower [expr {$settings::slew_lower / 100.0}]] {
            lappend lines "let level_$key = on * $share"
        }
        lappend lines "meas tran d1 trig v($pin) val=$mid td=${t1}n $input_edge=1 targ i(vhold) val=\$&level_cut td=${t1}n cross=1"
        lappend lines "meas tran t_upper when i(vhold)=\$&level_upper td=${t1}n cross=1"
        lappend lines "meas tran t_lower when i(vhold)=\$&level_lower td=${t1}n cross=1"
        lappend lines "let s1 = t_lower - t_upper"
        lappend lines "echo evtchar $index on=\$&on off=\$&off d1=\$&d1 s1=\$&s1"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# deck of the charge that a three-state output takes while it floats, one run per side state,
# swung by a source from 0 to VDD and back
proc spice::float_deck {cell ports corner netlist output inputs states settle} {
    set slew [lindex $settings::slews 1]
    lassign [spice::windows $settle $slew 0.0] t1 t2 - run_end step
    set ramp [settings::ramp $slew]

    # charge only over each ramp and a short settling time, so leakage adds little
    set end1 [expr {$t1 + $ramp + 0.1}]
    set end2 [expr {$t2 + $ramp + 0.1}]

    set lines [spice::header "$cell $output floating, [dict get $corner name]" $corner $netlist]
    lappend lines [spice::instance $cell $ports]
    lappend lines "vswing $output 0 pwl(0 0 ${t1}n 0 '${t1}n+${ramp}n' {vdd} ${t2}n {vdd} '${t2}n+${ramp}n' 0)"
    lappend lines {*}[spice::input_sources $inputs]
    lappend lines ".control" "set noaskquit"
    set vdd [dict get $corner vdd]
    set index 0
    foreach state $states {
        incr index
        lappend lines {*}[spice::input_vector $state $vdd]
        lappend lines "tran ${step}n ${run_end}n"
        lappend lines "meas tran c1 integ i(vswing) from=${t1}n to=${end1}n"
        lappend lines "meas tran c2 integ i(vswing) from=${t2}n to=${end2}n"
        lappend lines "echo evtchar $index c1=\$&c1 c2=\$&c2"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# deck of the static supply current at every input vector
proc spice::leakage_deck {cell ports corner netlist inputs vectors} {
    set lines [spice::header "$cell leakage, [dict get $corner name]" $corner $netlist]
    lappend lines [spice::instance $cell $ports]
    lappend lines {*}[spice::input_sources $inputs]
    lappend lines ".control" "set noaskquit"
    set vdd [dict get $corner vdd]
    set index 0
    foreach vector $vectors {
        incr index
        lappend lines {*}[spice::input_vector $vector $vdd]
        set echo "echo evtchar $index vdd=\$&i_vdd"
        lappend lines "op" "let i_vdd = i(vvdd)"
        foreach name $inputs {
            lappend lines "let i_$name = i(vin_$name)"
            append echo " $name=\$&i_$name"
        }
        lappend lines $echo
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# ngspice runs and transient points of this process, for the cost of characterisation
namespace eval spice {
    variable count [dict create runs 0 points 0]
}

# run a deck in its own folder with one thread; returns the log
proc spice::run {folder deck} {
    variable count
    set models [spice::models_dir]
    dict incr count runs
    dict incr count points [regexp -all -line {^tran } $deck]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder deck.sp] w]
    puts $out $deck
    close $out

    # load the kit's compact models, one thread
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "setcs sourcepath = ( \$sourcepath [file join $models models] )"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi '[file join $models osdi $model.osdi]'"
    }
    close $out

    set log [file join $folder ngspice.log]
    set status [catch {
        exec env --chdir=$folder OMP_NUM_THREADS=1 ngspice -b deck.sp </dev/null >$log 2>@1
    } message]
    if {![file exists $log]} {
        error "spice: ngspice did not run in $folder: $message"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        error "spice: ngspice failed in $folder: [string range $text end-600 end]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "spice: ngspice reported '$line' in $folder"
        }
    }
    return $text
}

# values that a deck echoed, one dict per point, in point order
# every point from 1 to count must be there once, with every key as a number
proc spice::parse {text keys count} {
    set points [dict create]
    foreach line [split $text \n] {
        if {![regexp {^evtchar\s+(\d+)\s+(.*)$} $line -> index rest]} {
            continue
        }
        if {[dict exists $points $index]} {
            error "spice: point $index is printed twice"
        }
        set values [dict create]
        foreach field [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([A-Za-z0-9_]+)=(.*)$} $field -> key value]} {
                error "spice: cannot read '$field' of point $index"
            }
            if {![string is double -strict $value]} {
                error "spice: $key of point $index is '$value', not a number (a failed measurement)"
            }
            dict set values $key $value
        }
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "spice: point $index has no $key"
            }
        }
        dict set points $index $values
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $points $index]} {
            error "spice: no values for point $index of $count"
        }
        lappend result [dict get $points $index]
    }
    if {[dict size $points] != $count} {
        error "spice: [dict size $points] points printed, $count expected"
    }
    return $result
}
