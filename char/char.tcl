# Evtrak cell characteriser

set char_dir [file dirname [file normalize [info script]]]
foreach part {settings corners logic cells spice measure screen} {
    source [file join $char_dir $part.tcl]
}

namespace eval char {
    variable root [file dirname $::char_dir]
}

# width and height of a LEF macro, in um
proc char::lef_size {path cell} {
    if {![file readable $path]} {
        error "char: cannot read LEF $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "END" && [lindex $words 1] eq $cell} {
            break
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height semicolon
            if {$by ne "BY" || $semicolon ne ";" || ![string is double -strict $width]
                    || ![string is double -strict $height]} {
                error "char: cannot read '[string trim $line]' of $cell in $path"
            }
            return [list $width $height]
        }
    }
    error "char: $path gives no SIZE for $cell"
}

# a vector of input levels as a key, in the order of the pin names
proc char::vector_key {vector} {
    set result {}
    foreach name [lsort [dict keys $vector]] {
        lappend result $name [dict get $vector $name]
    }
    return $result
}

# every point of the table, slew major
proc char::grid {} {
    set result {}
    foreach slew $settings::slews {
        foreach load $settings::loads {
            lappend result [list $slew $load]
        }
    }
    return $result
}

# static supply currents of a state with the pin at each of the given levels, from the leakage runs
proc char::static_currents {supply state pin levels} {
    set result {}
    foreach level $levels {
        set key [char::vector_key [dict replace $state $pin $level]]
        if {![dict exists $supply $key]} {
            error "char: no leakage run for $key"
        }
        lappend result [dict get $supply $key]
    }
    return $result
}

# figures of one arc over a list of points
proc char::run_arc {run cell ports corner netlist pin output sense state points settle supply} {
    set vdd [dict get $corner vdd]
    lassign [spice::arc_deck $cell $ports $corner $netlist $pin $output $sense $state $points $settle] deck times
    set tag [join [list $pin $output {*}[string map {" " ""} $state]] _]
    set folder [file join $run arc_${tag}_[llength $points]]
    puts "  ngspice: $cell $pin to $output, side state {$state}, [llength $points] points"
    set log [spice::run $folder $deck]
    set keys {}
    foreach key {d s q c b e f g} {
        lappend keys ${key}1 ${key}2
    }

    # static supply current after the input rises and after it falls
    set leaks [char::static_currents $supply $state $pin {1 0}]

    set result {}
    foreach raw [spice::parse $log $keys [llength $points]] point $points point_times $times {
        if {[catch {measure::arc_point $raw $vdd $sense [lindex $point 1] $point_times $leaks} figures]} {
            error "$cell $pin to $output at slew [lindex $point 0] ns, load [lindex $point 1] pF: $figures (run in $folder)"
        }
        lappend result $figures
    }
    return $result
}

# energy and input charge of a toggle in one hidden state, at every input transition of the
# table or at those given
proc char::run_toggle {run cell ports corner netlist pin outputs state settle supply {three_state {}} {slews ""}} {
    if {$slews eq ""} {
        set slews $settings::slews
    }
    set vdd [dict get $corner vdd]
    set load [lindex $settings::loads 0]

    # static supply current after the input rises and after it falls
    set leaks [char::static_currents $supply $state $pin {1 0}]

    lassign [spice::toggle_deck $cell $ports $corner $netlist $pin [dict keys $outputs] $state \
        $slews $load $settle] deck times
    set tag [join [list $pin {*}[string map {" " ""} $state]] _]
    set folder [file join $run toggle_${tag}_[llength $slews]]
    puts "  ngspice: $cell $pin toggle, hidden state {$state}, [llength $slews] transitions"
    set log [spice::run $folder $deck]

    # output levels, which the toggle must leave alone
    set levels [dict create]
    set keys {q1 q2 c1 c2 f1 f2 g1 g2}
    dict for {output function} $outputs {
        set vector [dict replace $state $pin 0]
        if {[dict exists $three_state $output] && [logic::value [dict get $three_state $output] $vector]} {
            dict set levels $output float
        } else {
            dict set levels $output [logic::value $function $vector]
        }
        foreach window {1 2} {
            lappend keys b${window}_$output e${window}_$output
        }
    }

    set result {}
    foreach raw [spice::parse $log $keys [llength $slews]] slew $slews point_times $times {
        if {[catch {measure::toggle_point $raw $vdd $point_times $leaks $levels} figures]} {
            error "$cell $pin toggle in {$state} at slew $slew ns: $figures (run in $folder)"
        }
        lappend result $figures
    }
    return $result
}

# side states in which an enable pin switches a three-state output between driving and floating,
# each as a dict of the state, the pin's disabling level and the level that the output is enabled to
proc char::enable_states {function condition pin inputs} {
    set result {}
    foreach state [logic::vectors [lsearch -all -inline -not -exact $inputs $pin]] {
        set low  [logic::value $condition [dict replace $state $pin 0]]
        set high [logic::value $condition [dict replace $state $pin 1]]
        if {$low == $high} {
            continue
        }
        set disabled [expr {$high ? 1 : 0}]
        set value [logic::value $function [dict replace $state $pin [expr {!$disabled}]]]
        lappend result [dict create state $state disabled $disabled value $value]
    }
    if {![llength $result]} {
        error "char: $pin never switches the output between driving and floating"
    }
    if {[llength [lsort -unique [lmap entry $result {dict get $entry disabled}]]] > 1} {
        error "char: $pin disables the output at either level, which no timing sense describes"
    }
    return $result
}

# enable and disable figures of a three-state output for one enable pin, in every side state
proc char::run_three_state {run cell ports corner netlist pin output function condition inputs settle supply} {
    set vdd [dict get $corner vdd]
    set points [char::grid]
    set keys {d1 s1 q1 q2 c1 c2 b1 e1 b2 f1 f2 g1 g2}
    set result {}
    foreach entry [char::enable_states $function $condition $pin $inputs] {
        dict with entry {}
        set tag [join [list $pin $output {*}[string map {" " ""} $state]] _]
        set leaks [char::static_currents $supply $state $pin [list [expr {!$disabled}] $disabled]]

        # enable edge at every table point, then the disable edge with the output floating
        lassign [spice::enable_deck $cell $ports $corner $netlist $pin $output $state $points $settle \
            $disabled $value] deck times
        set folder [file join $run enable_$tag]
        puts "  ngspice: $cell $pin enabling $output, side state {$state}, [llength $points] points"
        set log [spice::run $folder $deck]
        set enable {}
        foreach raw [spice::parse $log $keys [llength $points]] point $points point_times $times {
            lassign $point slew point_load
            if {[catch {measure::enable_point $raw $vdd $value $disabled $point_load $point_times $leaks} figures]} {
                error "$cell $pin enabling $output at slew $slew ns, load $point_load pF: $figures (run in $folder)"
            }
            lappend enable $figures
        }

        # disable edge with the output held, one run per input transition
        set deck [spice::disable_deck $cell $ports $corner $netlist $pin $output $state \
            $settings::slews $settle $disabled]
        set folder [file join $run disable_$tag]
        puts "  ngspice: $cell $pin disabling $output, side state {$state}, [llength $settings::slews] transitions"
        set log [spice::run $folder $deck]
        set disable {}
        foreach raw [spice::parse $log {on off d1 s1} [llength $settings::slews]] slew $settings::slews {
            if {[catch {measure::disable_point $raw} figures]} {
                error "$cell $pin disabling $output at slew $slew ns: $figures (run in $folder)"
            }
            lappend disable $figures
        }
        lappend result [dict merge $entry [dict create enable $enable disable $disable]]
    }
    return $result
}

# the run of the slowest side state among those whose output is or is not enabled to a value,
# by the mean of one figure over its points
proc char::slowest_run {runs kind key value match} {
    set delays [dict create]
    set chosen [dict create]
    foreach entry $runs {
        if {([dict get $entry value] == $value) == $match} {
            dict set delays [dict get $entry state] [char::column [dict get $entry $kind] $key]
            dict set chosen [dict get $entry state] $entry
        }
    }
    if {![dict size $delays]} {
        if {$match} {
            error "char: no side state enables the output to $value"
        }
        error "char: no side state drives the output to [expr {!$value}] before it is disabled"
    }
    return [dict get $chosen [screen::slowest $delays]]
}

# tables of the enable and disable arcs from the runs of each side state: the slowest state of
# each output edge. A disable rises when the output leaves 0 and falls when it leaves 1.
proc char::three_state_tables {runs} {
    set disabled [dict get [lindex $runs 0] disabled]
    set enable [dict create sense [expr {$disabled ? "negative_unate" : "positive_unate"}]]
    set disable [dict create sense [expr {$disabled ? "positive_unate" : "negative_unate"}]]
    set energies {}
    foreach edge {rise fall} value {1 0} {
        set entry [char::slowest_run $runs enable delay_$edge $value 1]
        set enable [dict merge $enable [char::edge_tables [dict get $entry enable] $edge]]
        dict set enable state_$edge [dict get $entry state]

        # disable tables from the state that is slowest to cut its driver, alike at every load
        set entry [char::slowest_run $runs disable delay $value 0]
        foreach key {delay slew} {
            set values {}
            foreach figures [dict get $entry disable] {
                lappend values {*}[lrepeat [llength $settings::loads] [dict get $figures $key]]
            }
            dict set disable ${key}_$edge $values
        }
        dict set disable state_$edge [dict get $entry state]
    }

    # energy of each disable edge at the lightest load, by side state
    set columns [llength $settings::loads]
    foreach entry $runs {
        set values {}
        for {set row 0} {$row < [llength $settings::slews]} {incr row} {
            lappend values [dict get [lindex [dict get $entry enable] [expr {$row * $columns}]] disable_energy]
        }
        lappend energies [dict create when [logic::when [dict get $entry state]] energy $values]
    }
    return [dict create enable $enable disable $disable disable_energy $energies]
}

# capacitance of a three-state output while it floats: the largest over the floating states
proc char::float_capacitance {run cell ports corner netlist output condition inputs settle} {
    set states {}
    foreach vector [logic::vectors $inputs] {
        if {[logic::value $condition $vector]} {
            lappend states $vector
        }
    }
    if {![llength $states]} {
        error "char: $output of $cell never floats"
    }
    set deck [spice::float_deck $cell $ports $corner $netlist $output $inputs $states $settle]
    set folder [file join $run float_$output]
    puts "  ngspice: $cell $output floating, [llength $states] states"
    set log [spice::run $folder $deck]
    set rise {}
    set fall {}
    foreach raw [spice::parse $log {c1 c2} [llength $states]] state $states {
        if {[catch {measure::input_capacitance $raw [dict get $corner vdd]} figures]} {
            error "$cell $output floating in {$state}: $figures (run in $folder)"
        }
        lappend rise [dict get $figures cap_rise]
        lappend fall [dict get $figures cap_fall]
    }
    return [char::pin_capacitance $rise $fall $rise $fall]
}

# one column of figures over the points, as a list
proc char::column {figures key} {
    set result {}
    foreach point $figures {
        lappend result [dict get $point $key]
    }
    return $result
}

# the tables of one state's full run, for the given edges
proc char::edge_tables {figures edges} {
    set result [dict create]
    foreach edge $edges {
        foreach key [list delay_$edge slew_$edge energy_$edge] {
            dict set result $key [char::column $figures $key]
        }
    }
    return $result
}

# command prefix that runs one arc and sense, given a state, points, settling time and supply
proc char::arc_runner {arc} {
    return [list char::run_arc [dict get $arc run] [dict get $arc cell] [dict get $arc ports] \
        [dict get $arc corner] [dict get $arc netlist] [dict get $arc pin] [dict get $arc output] \
        [dict get $arc sense]]
}

# screen the side states of one arc and sense at the four corner points of the table;
# returns the states and each output edge's decision
proc char::screen_arc {arc states} {
    set run_arc [char::arc_runner $arc]
    if {[llength $states] < 2} {
        error "char: [dict get $arc pin] to [dict get $arc output] has [llength $states] side states, nothing to screen"
    }
    set corners [screen::corner_points $settings::slews $settings::loads]
    set screened [dict create]
    foreach state $states {
        dict set screened $state [{*}$run_arc $state $corners [dict get $arc settle] [dict get $arc supply]]
    }
    set delays [dict create]
    set decisions [dict create]
    foreach edge {rise fall} {
        dict for {state figures} $screened {
            dict set delays $edge $state [char::column $figures delay_$edge]
        }
        dict set decisions $edge [screen::decide [dict get $delays $edge]]
    }
    set decisions [screen::share_slowest $delays $decisions]

    set screen [dict create states $states]
    foreach edge {rise fall} {
        set decision [dict get $decisions $edge]
        dict set screen $edge $decision
        set shared ""
        if {[dict exists $decision shared_ps]} {
            set shared [format ", shared with the other edge %.4f ps short" [dict get $decision shared_ps]]
        }
        dict with decision {
            puts [format "  screen: %s to %s %s, %s output, slowest %s %.1f ps%s, fastest %s %.1f ps, gap %.1f ps %.1f%%, %s" \
                [dict get $arc pin] [dict get $arc output] [dict get $arc sense] $edge \
                [logic::when $slowest] [expr {[dict get $means $slowest] * 1000.0}] $shared \
                [logic::when $fastest] [expr {[dict get $means $fastest] * 1000.0}] \
                $gap_ps $gap_pct [expr {$split ? "when table" : "no when table"}]]
        }
    }
    return $screen
}

# the screen's decision for one arc and sense, which must have been made over the same states
proc char::screen_entry {screen arc states} {
    set key [list [dict get $arc output] [dict get $arc pin] [dict get $arc sense]]
    if {![dict exists $screen groups $key]} {
        error "char: the screen of [dict get $arc cell] has no decision for $key"
    }
    set entry [dict get $screen groups $key]
    foreach name {states rise fall} {
        if {![dict exists $entry $name]} {
            error "char: the screen decision for $key has no $name"
        }
    }
    if {[dict get $entry states] ne $states} {
        error "char: the screen decision for $key was made over the states {[dict get $entry states]}, not {$states}"
    }
    foreach edge {rise fall} {
        foreach name {slowest fastest split} {
            if {![dict exists $entry $edge $name]} {
                error "char: the screen decision for $key has no $edge $name"
            }
        }
        foreach name {slowest fastest} {
            if {[dict get $entry $edge $name] ni $states} {
                error "char: the screen decision for $key names the $edge $name state {[dict get $entry $edge $name]}, which is not one of its states"
            }
        }
        if {[dict get $entry $edge split] ni {0 1}} {
            error "char: the screen decision for $key has split '[dict get $entry $edge split]'"
        }
    }
    return $entry
}

# whether a screened gap comes within half of both split limits, so that the fastest state
# may pass them at the hold corner
proc char::near_split {decision} {
    foreach key {gap_ps gap_pct} {
        if {![dict exists $decision $key] || ![string is double -strict [dict get $decision $key]]} {
            error "char: the screen decision has no $key"
        }
    }
    return [expr {[dict get $decision gap_pct] >= $settings::split_pct / 2.0
        && [dict get $decision gap_ps] >= $settings::split_ns * 1000.0 / 2.0}]
}

# tables of one arc and sense: the slowest side state of each output edge without when, as
# the screen found it, and, where own_tables is 1, the screen's fastest state with its own
# when if the screen found it near the limits and its full tables at this corner pass them;
# returns default, own, screen and runs
proc char::tabulate {arc states screen own_tables} {
    set run_arc [char::arc_runner $arc]
    set settle [dict get $arc settle]
    set supply [dict get $arc supply]
    if {![llength $states]} {
        error "char: [dict get $arc pin] to [dict get $arc output] has no side state"
    }

    # the screened choice where there is one
    set chosen [dict create rise [lindex $states 0] fall [lindex $states 0]]
    set candidates [dict create]
    set entry {}
    if {[llength $states] > 1} {
        set entry [char::screen_entry $screen $arc $states]
        foreach edge {rise fall} {
            dict set chosen $edge [dict get $entry $edge slowest]
            set fastest [dict get $entry $edge fastest]
            if {$own_tables && $fastest ne [dict get $chosen $edge] && [char::near_split [dict get $entry $edge]]} {
                dict set candidates $edge $fastest
            }
        }
    }

    # full tables, one run per state
    set runs [dict create]
    foreach state [concat [dict values $chosen] [dict values $candidates]] {
        if {![dict exists $runs $state]} {
            dict set runs $state [{*}$run_arc $state [char::grid] $settle $supply]
        }
    }

    # a when table for the fastest state where it is far enough ahead at this corner
    set own {}
    dict for {edge fastest} $candidates {
        set gap [screen::gap [char::column [dict get $runs [dict get $chosen $edge]] delay_$edge] \
            [char::column [dict get $runs $fastest] delay_$edge]]
        puts [format "  hold: %s to %s %s, %s output, fastest %s ahead by up to %.1f ps %.1f%%, %s" \
            [dict get $arc pin] [dict get $arc output] [dict get $arc sense] $edge [logic::when $fastest] \
            [dict get $gap ps] [dict get $gap pct] [expr {[dict get $gap split] ? "when table" : "no when table"}]]
        if {[dict get $gap split] && $fastest ni $own} {
            lappend own $fastest
        }
    }
    if {[llength $states] > 1} {
        dict set entry when [lmap state $own {logic::when $state}]
    }
    set default [dict create when "" conditions [lmap state $states {logic::when $state}]]
    foreach edge {rise fall} {
        set state [dict get $chosen $edge]
        dict set default state_$edge $state
        set default [dict merge $default [char::edge_tables [dict get $runs $state] $edge]]
    }
    set tables {}
    foreach state $own {
        set when [logic::when $state]
        lappend tables [dict merge \
            [dict create when $when conditions [list $when] state_rise $state state_fall $state] \
            [char::edge_tables [dict get $runs $state] {rise fall}]]
    }
    return [dict create default $default own $tables screen $entry runs $runs]
}

# capacitance of a pin: the largest of its side states at the stated point, and the range over every point
proc char::pin_capacitance {stated_rise stated_fall rise_values fall_values} {
    set figures [dict create]
    foreach edge {rise fall} {
        foreach values [list [set stated_$edge] [set ${edge}_values]] {
            if {![llength $values]} {
                error "char: no $edge capacitance"
            }
            foreach value $values {
                if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                    error "char: $edge capacitance '$value' is not a number"
                }
            }
        }
        dict set figures $edge [tcl::mathfunc::max {*}[set stated_$edge]]
    }
    foreach edge {rise fall} {
        set values [set ${edge}_values]
        dict set figures ${edge}_range [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $figures
}

# ports, inputs and three-state conditions of a logic cell
proc char::cell_pins {cell description netlist} {
    set ports [spice::ports $netlist $cell]
    set outputs [dict keys [dict get $description outputs]]
    foreach port [concat $outputs $spice::supplies] {
        if {$port ni $ports} {
            error "char: $cell has no port $port in $netlist"
        }
    }
    set inputs {}
    foreach port $ports {
        if {$port ni $outputs && $port ni $spice::supplies} {
            lappend inputs $port
        }
    }
    set three_state [dict create]
    if {[dict exists $description three_state]} {
        set three_state [dict get $description three_state]
    }
    dict for {output condition} $three_state {
        if {$output ni $outputs} {
            error "char: three-state condition of $output, which is not an output of $cell"
        }
        logic::check_inputs $condition [lindex [logic::names $condition] 0] $inputs
    }
    return [list $ports $inputs $three_state]
}

# leakage at every input vector; returns the leakage of each vector's when and the
# supply current of each vector
proc char::leakage_run {cell ports corner netlist inputs run} {
    set vdd [dict get $corner vdd]
    set vectors [logic::vectors $inputs]
    puts "  ngspice: $cell leakage, [llength $vectors] vectors"
    set log [spice::run [file join $run leakage] \
        [spice::leakage_deck $cell $ports $corner $netlist $inputs $vectors]]
    set leakage {}
    set supply [dict create]
    foreach raw [spice::parse $log [concat vdd $inputs] [llength $vectors]] vector $vectors {
        lappend leakage [list [logic::when $vector] [measure::leakage $raw $vdd $vector]]
        dict set supply [char::vector_key $vector] [dict get $raw vdd]
    }
    return [list $leakage $supply]
}

# arcs of a cell: each output, input and sense with the side states in which the input
# switches the output, leaving out states where a three-state output floats
proc char::arc_groups {cell description inputs three_state} {
    set groups {}
    dict for {output function} [dict get $description outputs] {
        foreach pin $inputs {
            if {$pin ni [logic::names $function]} {
                continue
            }
            set by_sense [dict create]
            foreach entry [logic::side_states $function $pin $inputs] {
                lassign $entry state sense
                if {[dict exists $three_state $output]} {
                    set condition [dict get $three_state $output]
                    if {$pin in [logic::names $condition]} {
                        error "char: $pin of $cell is both data and enable of $output"
                    }
                    if {[logic::value $condition [dict replace $state $pin 0]]} {
                        continue
                    }
                }
                dict lappend by_sense $sense $state
            }
            dict for {sense states} $by_sense {
                lappend groups [list $output $pin $sense $states]
            }
        }
    }
    return $groups
}

# screen the side states of every arc of a logic cell that has more than one, at the
# corner given; returns the corner's name and the decision of each arc, keyed by its
# output, pin and sense
proc char::screen_cell {cell description corner netlist run} {
    lassign [char::cell_pins $cell $description $netlist] ports inputs three_state
    set settle [cells::settle $description [dict get $corner name]]

    # arcs and inputs with more than one state to choose from
    set arcs {}
    foreach group [char::arc_groups $cell $description $inputs $three_state] {
        if {[llength [lindex $group 3]] > 1} {
            lappend arcs $group
        }
    }
    set toggled [dict create]
    foreach pin $inputs {
        set states [logic::hidden_states [dict get $description outputs] $pin $inputs $three_state]
        if {[llength $states] > 1} {
            dict set toggled $pin $states
        }
    }
    set groups [dict create]
    set hidden [dict create]
    if {![llength $arcs] && ![dict size $toggled]} {
        return [dict create corner [dict get $corner name] groups $groups hidden $hidden]
    }
    lassign [char::leakage_run $cell $ports $corner $netlist $inputs $run] - supply

    foreach group $arcs {
        lassign $group output pin sense states
        set arc [dict create cell $cell ports $ports corner $corner netlist $netlist \
            pin $pin output $output sense $sense settle $settle supply $supply run $run]
        dict set groups [list $output $pin $sense] [char::screen_arc $arc $states]
    }

    # hidden states of each input, toggled at the fastest input transition, where the energy
    # that depends on the state stands out most against that of the input's own gates
    set fastest [list [lindex $settings::slews 0]]
    dict for {pin states} $toggled {
        set energies [dict create]
        foreach state $states {
            set figures [char::run_toggle $run $cell $ports $corner $netlist $pin \
                [dict get $description outputs] $state $settle $supply $three_state $fastest]
            dict set energies $state [concat [char::column $figures energy_rise] [char::column $figures energy_fall]]
        }
        set shared [screen::hidden_groups $energies]
        puts [format "  screen: %s toggle, %d hidden states in %d energy groups: %s" $pin [llength $states] \
            [llength $shared] [join [lmap group $shared {join [lmap state $group {logic::when $state}] |}] ", "]]
        dict set hidden $pin [dict create states $states groups $shared]
    }
    return [dict create corner [dict get $corner name] groups $groups hidden $hidden]
}

# the hidden states of an input that share one energy table, as the screen grouped them
proc char::hidden_entry {screen pin states} {
    if {[llength $states] < 2} {
        return [lmap state $states {list $state}]
    }
    if {![dict exists $screen hidden $pin]} {
        error "char: the screen has no hidden-state groups of $pin"
    }
    set entry [dict get $screen hidden $pin]
    if {![dict exists $entry states] || ![dict exists $entry groups]} {
        error "char: the hidden-state screen of $pin has no states or groups"
    }
    if {[dict get $entry states] ne $states} {
        error "char: the hidden-state screen of $pin was made over the states {[dict get $entry states]}, not {$states}"
    }
    set grouped [concat {*}[dict get $entry groups]]
    if {[lsort $grouped] ne [lsort $states] || [llength $grouped] != [llength $states]} {
        error "char: the hidden-state groups of $pin do not hold each of its states once"
    }
    return [dict get $entry groups]
}

# characterise one logic cell at one corner, with the side states that the screen chose
proc char::logic_cell {cell description corner netlist run screen} {
    lassign [char::cell_pins $cell $description $netlist] ports inputs three_state
    set settle [cells::settle $description [dict get $corner name]]
    lassign [char::leakage_run $cell $ports $corner $netlist $inputs $run] leakage supply

    # when tables of the fastest states only in the library where hold is checked
    set own_tables [expr {[dict get $corner name] eq $settings::hold_corner}]

    # table point at which pin capacitance is stated
    lassign $settings::capacitance_point row column
    set index [expr {($row - 1) * [llength $settings::loads] + $column - 1}]

    # arcs: tabulate the slowest side state of each input and sense
    set arcs {}
    set screens {}
    set capacitance [dict create]
    foreach group [char::arc_groups $cell $description $inputs $three_state] {
        lassign $group output pin sense states
        set arc [dict create cell $cell ports $ports corner $corner netlist $netlist \
            pin $pin output $output sense $sense settle $settle supply $supply run $run]
        set tabulated [char::tabulate $arc $states $screen $own_tables]
        foreach tables [concat [list [dict get $tabulated default]] [dict get $tabulated own]] {
            lappend arcs [dict create output $output pin $pin sense $sense {*}$tables]
        }
        if {[dict size [dict get $tabulated screen]]} {
            lappend screens [dict create output $output pin $pin sense $sense \
                screened_at [dict get $screen corner] {*}[dict get $tabulated screen]]
        }

        # input charge over every full run, and at the stated point of each
        dict for {state run_figures} [dict get $tabulated runs] {
            foreach edge {rise fall} {
                dict lappend capacitance ${edge}_$pin {*}[char::column $run_figures cap_$edge]
                dict lappend capacitance stated_${edge}_$pin [dict get [lindex $run_figures $index] cap_$edge]
            }
        }
    }

    # enable and disable arcs of each three-state output, and its capacitance while it floats
    set tristate [dict create]
    dict for {output condition} $three_state {
        set function [dict get $description outputs $output]
        foreach pin [logic::names $condition] {
            set runs [char::run_three_state $run $cell $ports $corner $netlist $pin $output \
                $function $condition $inputs $settle $supply]
            dict set tristate $output pins $pin [char::three_state_tables $runs]
            foreach entry $runs {
                set figures [dict get $entry enable]
                foreach edge {rise fall} {
                    dict lappend capacitance ${edge}_$pin {*}[char::column $figures cap_$edge]
                    dict lappend capacitance stated_${edge}_$pin [dict get [lindex $figures $index] cap_$edge]
                }
            }
        }
        dict set tristate $output condition $condition
        dict set tristate $output capacitance \
            [char::float_capacitance $run $cell $ports $corner $netlist $output $condition $inputs $settle]
    }

    # pin capacitance at the stated point, and its range over the table
    set pins {}
    foreach pin $inputs {
        if {![dict exists $capacitance stated_rise_$pin]} {
            error "char: input $pin of $cell reaches no output"
        }
        lappend pins $pin [char::pin_capacitance \
            [dict get $capacitance stated_rise_$pin] [dict get $capacitance stated_fall_$pin] \
            [dict get $capacitance rise_$pin] [dict get $capacitance fall_$pin]]
    }

    # energy of each input toggle that moves no output, one run for each group of hidden states
    # whose energies the screen found alike, in its first state
    set hidden {}
    foreach pin $inputs {
        set states [logic::hidden_states [dict get $description outputs] $pin $inputs $three_state]
        foreach group [char::hidden_entry $screen $pin $states] {
            set state [lindex $group 0]
            set figures [char::run_toggle $run $cell $ports $corner $netlist $pin \
                [dict get $description outputs] $state $settle $supply $three_state]
            set when [join [lmap member $group {logic::when $member}] |]
            set entry [dict create pin $pin state $state states $group when $when]
            foreach key {energy_rise energy_fall cap_rise cap_fall} {
                dict set entry $key [char::column $figures $key]
            }
            lappend hidden $entry
        }
    }

    return [dict create inputs $pins outputs [dict get $description outputs] \
        leakage $leakage arcs $arcs screens $screens hidden $hidden three_state $tristate]
}

# the largest output transition of a cell's figures, in ns, as {value where}: every
# transition table of every arc, enable and disable, since each goes into the library
proc char::largest_slew {figures} {
    set largest ""
    set where ""
    set tables {}
    foreach arc [dict get $figures arcs] {
        set name "[dict get $arc pin] to [dict get $arc output]"
        if {[dict get $arc when] ne ""} {
            append name " when [dict get $arc when]"
        }
        lappend tables $name $arc
    }
    dict for {output entry} [dict get $figures three_state] {
        dict for {pin tables_of_pin} [dict get $entry pins] {
            foreach kind {enable disable} {
                lappend tables "$pin $kind $output" [dict get $tables_of_pin $kind]
            }
        }
    }
    foreach {name table} $tables {
        foreach edge {rise fall} {
            if {![dict exists $table slew_$edge]} {
                error "char: $name has no $edge transition table"
            }
            set values [dict get $table slew_$edge]
            if {[llength $values] != [llength $settings::slews] * [llength $settings::loads]} {
                error "char: $name has [llength $values] $edge transitions, not a full table"
            }
            set position 0
            foreach value $values {
                if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                    error "char: $name has $edge transition '$value'"
                }
                if {$largest eq "" || $value > $largest} {
                    set largest $value
                    set row [expr {$position / [llength $settings::loads]}]
                    set column [expr {$position % [llength $settings::loads]}]
                    set where [format "%s, %s output, input transition %g ns, load %g pF" $name $edge \
                        [lindex $settings::slews $row] [lindex $settings::loads $column]]
                }
                incr position
            }
        }
    }
    return [list $largest $where]
}

# an output transition past the top of the corner's input-transition index fails, because a
# cell that it drives would be timed beyond its tables
proc char::check_slews {cell corner_name figures} {
    lassign [char::largest_slew $figures] largest where
    if {$largest eq ""} {
        return ""
    }
    set top [lindex $settings::slews end]
    if {$largest > $top} {
        error [format "%s at %s: output transition %g ns (%s) passes the top of the corner's input-transition index, %g ns; raise the index of %s in char/settings.tcl" \
            $cell $corner_name $largest $where $top $corner_name]
    }
    return $largest
}

# md5 sum of a file, to tie a screen to the netlist it was made from
proc char::file_md5 {path} {
    if {![file readable $path]} {
        error "char: cannot read $path"
    }
    return [lindex [exec md5sum $path] 0]
}

# read the screen file of a cell, which must be whole and made from the netlist given
proc char::read_screen {path cell netlist} {
    if {![file readable $path]} {
        error "char: cannot read the screen $path of $cell; make it with 'tclsh char/char.tcl $cell screen'"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size $text}] || ![dict exists $text cell] || ![dict exists $text corner]
            || ![dict exists $text groups] || [catch {dict size [dict get $text groups]}]} {
        error "char: the screen $path is not a screen file"
    }
    if {[dict get $text cell] ne $cell} {
        error "char: the screen $path is of [dict get $text cell], not $cell"
    }
    if {[dict get $text corner] ne $settings::screen_corner} {
        error "char: the screen $path was made at [dict get $text corner], not at the screen corner $settings::screen_corner"
    }
    if {![dict exists $text netlist_md5] || [dict get $text netlist_md5] ne [char::file_md5 $netlist]} {
        error "char: the screen $path was not made from the netlist $netlist; screen it again"
    }
    return $text
}

# write a dict as a file, whole or not at all
proc char::write_dict {path value} {
    file mkdir [file dirname $path]
    set out [open $path.tmp w]
    puts $out $value
    close $out
    file rename -force $path.tmp $path
}

# characterise a cell at a corner and write its figures as a Tcl dict, or with the corner
# 'screen', screen its side states at the screen corner and write the decisions
proc char::main {argv} {
    variable root
    if {[llength $argv] % 2 != 0 || [llength $argv] < 2} {
        error "usage: char.tcl CELL CORNER|screen ?-out FILE? ?-netlist FILE? ?-lef FILE? ?-limits FILE? ?-run FOLDER? ?-screen FILE?"
    }
    set argv [lassign $argv cell corner_name]
    set screening [expr {$corner_name eq "screen"}]
    set options [dict create \
        -limits  [file join $root signoff evtrak.toml] \
        -netlist [file join $root build extracted $cell.spice] \
        -lef     [file join $root build lef $cell.lef] \
        -out     [file join $root build char $corner_name $cell.dict] \
        -run     [file join $root build char $corner_name $cell] \
        -screen  [file join $root build char screen $cell.dict]]
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            error "char: unknown option $option"
        }
        dict set options $option $value
    }
    if {$screening} {
        set corner_name $settings::screen_corner
    }

    set description [cells::get $cell]
    set corner [corners::find [dict get $options -limits] $corner_name]
    settings::use_corner $corner_name
    set spice::count [dict create runs 0 points 0]
    set start [clock milliseconds]

    if {$screening} {
        puts "char: $cell screened at $corner_name"
        set result [dict create cell $cell corner $corner_name groups {} \
            netlist_md5 [char::file_md5 [dict get $options -netlist]]]
        if {[dict get $description class] eq "logic"} {
            set result [dict merge $result [char::screen_cell $cell $description $corner \
                [dict get $options -netlist] [dict get $options -run]]]
        }
        set what "screened"
    } else {
        lassign [char::lef_size [dict get $options -lef] $cell] width height
        set result [dict create cell $cell corner $corner class [dict get $description class] \
            area [expr {$width * $height}] index [dict create slews $settings::slews loads $settings::loads]]
        puts "char: $cell at $corner_name"
        if {[dict get $description class] eq "logic"} {
            set screen [char::read_screen [dict get $options -screen] $cell [dict get $options -netlist]]
            set result [dict merge $result [char::logic_cell $cell $description $corner \
                [dict get $options -netlist] [dict get $options -run] $screen]]
            set largest [char::check_slews $cell $corner_name $result]
            if {$largest eq ""} {
                puts "char: no output transition, index top [lindex $settings::slews end] ns"
            } else {
                puts [format "char: largest output transition %g ns, index top %g ns" $largest [lindex $settings::slews end]]
            }
        }
        set what "done"
    }

    char::write_dict [dict get $options -out] $result
    puts [format "char: %s at %s %s in %.1f s, %d ngspice runs, %d points" $cell $corner_name $what \
        [expr {([clock milliseconds] - $start) / 1000.0}] [dict get $spice::count runs] [dict get $spice::count points]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
