# Arc figures from ngspice values

namespace eval measure {}

# check that an output sits at a rail, within the settling share of the supply
proc measure::at_rail {value rail vdd what} {
    set allowed [expr {$vdd * $settings::settle_pct / 100.0}]
    if {abs($value - $rail) > $allowed} {
        error [format "measure: %s is %.4f V, not within %.4f V of %.3f V" $what $value $allowed $rail]
    }
}

# figures of one table point, in ns, pF and pJ
# raw holds d, s, q, c, b and e of windows 1 (input rising) and 2 (input falling);
# leaks holds the static supply current after each window, from the leakage runs
proc measure::arc_point {raw vdd sense load times leaks} {
    lassign $times t1 t2 t3
    if {$sense eq "positive_unate"} {
        set edges {rise fall}
    } elseif {$sense eq "negative_unate"} {
        set edges {fall rise}
    } else {
        error "measure: unknown sense '$sense'"
    }

    set result [dict create]
    foreach window {1 2} edge $edges span [list [expr {$t2 - $t1}] [expr {$t3 - $t2}]] leak $leaks {
        set start_rail [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set end_rail   [expr {$edge eq "rise" ? $vdd : 0.0}]
        measure::at_rail [dict get $raw b$window] $start_rail $vdd "output before the $edge edge"
        measure::at_rail [dict get $raw e$window] $end_rail $vdd "output after the $edge edge"

        set slew [dict get $raw s$window]
        if {$slew <= 0} {
            error "measure: $edge transition $slew is not positive"
        }
        dict set result delay_$edge [expr {[dict get $raw d$window] * 1e9}]
        dict set result slew_$edge  [expr {$slew * 1e9}]

        # supply energy less leakage, and less the load's CV2 where the supply charges it
        set charge [expr {-([dict get $raw q$window] - $leak * $span * 1e-9)}]
        set energy [expr {$vdd * $charge}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set result energy_$edge [expr {$energy * 1e12}]
    }

    return [dict merge $result [measure::input_capacitance $raw $vdd]]
}

# energy and input charge of one toggle in a state where no output moves, in pJ and pF
# raw holds q and c of windows 1 (input rising) and 2 (input falling), and b and e of each
# output in each window; levels holds the logic level that every output must keep
proc measure::toggle_point {raw vdd times leaks levels} {
    lassign $times t1 t2 t3
    if {![dict size $levels]} {
        error "measure: no output level to check"
    }

    # check every value before any is used
    set keys {q1 q2 c1 c2}
    foreach output [dict keys $levels] {
        foreach window {1 2} {
            lappend keys b${window}_$output e${window}_$output
        }
    }
    foreach key $keys {
        if {![dict exists $raw $key]} {
            error "measure: no value for $key"
        }
        set value [dict get $raw $key]
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "measure: $key is '$value', not a number"
        }
    }
    if {[llength $leaks] != 2} {
        error "measure: [llength $leaks] static currents, not one after each edge"
    }
    foreach leak $leaks {
        if {![string is double -strict $leak] || [regexp -nocase {inf|nan} $leak]} {
            error "measure: static current '$leak' is not a number"
        }
    }

    set result [dict create]
    foreach window {1 2} edge {rise fall} span [list [expr {$t2 - $t1}] [expr {$t3 - $t2}]] leak $leaks {
        dict for {output level} $levels {
            set rail [expr {$level ? $vdd : 0.0}]
            measure::at_rail [dict get $raw b${window}_$output] $rail $vdd "$output before the input $edge"
            measure::at_rail [dict get $raw e${window}_$output] $rail $vdd "$output after the input $edge"
        }

        # supply energy less leakage, with no load to charge
        set charge [expr {-([dict get $raw q$window] - $leak * $span * 1e-9)}]
        dict set result energy_$edge [expr {$vdd * $charge * 1e12}]
    }

    return [dict merge $result [measure::input_capacitance $raw $vdd]]
}

# input charge over swing, rising in window 1 and falling in window 2, in pF
proc measure::input_capacitance {raw vdd} {
    set rise [expr {-[dict get $raw c1] / $vdd * 1e12}]
    set fall [expr {[dict get $raw c2] / $vdd * 1e12}]
    if {$rise <= 0 || $fall <= 0} {
        error "measure: input capacitance $rise, $fall pF is not positive"
    }
    return [dict create cap_rise $rise cap_fall $fall]
}

# leakage power in pW, delivered by the supply and the input sources
# raw holds the current of the supply (vdd) and of each input, negative where a source delivers
proc measure::leakage {raw vdd vector} {
    set power [expr {-[dict get $raw vdd] * $vdd}]
    dict for {name level} $vector {
        set power [expr {$power - [dict get $raw $name] * ($level ? $vdd : 0.0)}]
    }
    set power [expr {$power * 1e12}]
    if {$power <= 0} {
        error "measure: the sources deliver $power pW, not a positive leakage"
    }
    return $power
}
