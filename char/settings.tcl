# Characterisation settings

namespace eval settings {
    # table indices: input transition (ns) and output load (pF). slews is the index of the
    # corner being characterised, set by settings::use_corner from corner_slews.
    variable slews {0.01 0.04 0.1 0.2 0.4}
    variable loads {0.001 0.004 0.01 0.02 0.04}

    # input-transition index of each corner's library, in ns. Its top is that library's
    # max_transition and must reach the largest output transition of the library, which the
    # characteriser checks. A corner that is not named takes default_slews.
    variable default_slews {0.01 0.04 0.1 0.2 0.4}
    variable corner_slews {
        typ_1p20V_25C   {0.01 0.04 0.1 0.3 0.8}
        slow_1p08V_125C {0.01 0.04 0.15 0.5 1.6}
        slow_1p08V_m40C {0.01 0.04 0.2 1.2 7.0}
    }

    # corner at which the side states of an input are screened, once for every corner, and the
    # corner whose library alone carries the when tables of the fastest states, for hold
    variable screen_corner slow_1p08V_m40C
    variable hold_corner   fast_1p32V_m40C

    # thresholds in percent of the supply
    variable input_threshold  50
    variable output_threshold 50
    variable slew_lower       20
    variable slew_upper       80
    variable slew_derate      1.0

    # time before the first input edge and the simulator's print step, in ns. The print step is
    # also ngspice's largest time step. It grows with the input ramp, to step_share of the ramp,
    # where that is longer than step_ns, up to step_max_ns, which keeps a fast output edge behind
    # a slow input resolved.
    variable lead_ns 0.05
    variable step_ns 0.005
    variable step_share 0.01
    variable step_max_ns 0.01

    # an output must end each half period within this share of its rail, and the supply and
    # input currents just before the period's end must be back within this share of the
    # period's mean current, or within settle_a, of their static values
    variable settle_pct 2.0
    variable settle_current_pct 5.0
    variable settle_a 1e-8

    # gap to the slowest state, in percent and ns, past which the fastest gets a when table
    variable split_pct 5.0
    variable split_ns  0.002

    # the slowest state of one output edge also serves the other edge when it is within this
    # many ns of that edge's slowest mean delay, so both edges take one full run
    variable tie_ns 0.0001

    # hidden states of an input share one energy table when the screen finds their toggle
    # energies within this share of the larger one, or within this many pJ, at every
    # screened point
    variable hidden_pct 5.0
    variable hidden_pj  0.00005

    # table point (1-based) whose delays the Verilog specify block carries
    variable verilog_point {2 2}

    # table point (1-based) at which pin capacitance is stated
    variable capacitance_point {1 2}
}

# full duration of the straight input ramp for a table transition
proc settings::ramp {slew} {
    variable slew_lower
    variable slew_upper
    variable slew_derate
    return [expr {$slew * $slew_derate * 100.0 / ($slew_upper - $slew_lower)}]
}

# the index of a corner's library
proc settings::corner_index {corner} {
    variable corner_slews
    variable default_slews
    if {[dict exists $corner_slews $corner]} {
        set index [dict get $corner_slews $corner]
    } else {
        set index $default_slews
    }
    settings::check_index $index "input transition of $corner"
    return $index
}

# make a corner's index the one that the characteriser runs on
proc settings::use_corner {corner} {
    variable slews
    set slews [settings::corner_index $corner]
}

# an index must hold positive numbers that rise
proc settings::check_index {index what} {
    if {[llength $index] < 2} {
        error "settings: the $what index '$index' has fewer than two points"
    }
    set last ""
    foreach value $index {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value] || $value <= 0} {
            error "settings: the $what index has '$value', which is not a positive number"
        }
        if {$last ne "" && $value <= $last} {
            error "settings: the $what index '$index' does not rise"
        }
        set last $value
    }
}

# print step and largest time step of ngspice at an input transition, in ns
proc settings::step {slew} {
    variable step_ns
    variable step_share
    variable step_max_ns
    return [expr {min($step_max_ns, max($step_ns, $step_share * [settings::ramp $slew]))}]
}
