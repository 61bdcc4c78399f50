# Characterisation settings

namespace eval settings {
    # table indices: input transition (ns) and output load (pF)
    variable slews {0.01 0.04 0.1 0.2 0.4}
    variable loads {0.001 0.004 0.01 0.02 0.04}

    # thresholds in percent of the supply
    variable input_threshold  50
    variable output_threshold 50
    variable slew_lower       20
    variable slew_upper       80
    variable slew_derate      1.0

    # time before the first input edge and the simulator's print step, in ns
    variable lead_ns 0.05
    variable step_ns 0.005

    # an output must end each half period within this share of its rail
    variable settle_pct 2.0

    # gap to the slowest state, in percent and ns, past which the fastest gets a when table
    variable split_pct 5.0
    variable split_ns  0.002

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
