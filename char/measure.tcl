# Arc figures from ngspice values

namespace eval measure {}

# check that an output sits at a rail, within the settling share of the supply
proc measure::at_rail {value rail vdd what} {
    set allowed [expr {$vdd * $settings::settle_pct / 100.0}]
    if {abs($value - $rail) > $allowed} {
        error [format "measure: %s is %.4f V, not within %.4f V of %.3f V" $what $value $allowed $rail]
    }
}

# check that raw holds every key as a finite number
proc measure::check_values {raw keys} {
    foreach key $keys {
        if {![dict exists $raw $key]} {
            error "measure: no value for $key"
        }
        set value [dict get $raw $key]
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "measure: $key is '$value', not a number"
        }
    }
}

# check the static currents after the two edges
proc measure::check_leaks {leaks} {
    if {[llength $leaks] != 2} {
        error "measure: [llength $leaks] static currents, not one after each edge"
    }
    foreach leak $leaks {
        if {![string is double -strict $leak] || [regexp -nocase {inf|nan} $leak]} {
            error "measure: static current '$leak' is not a number"
        }
    }
}

# check that the cell has come to rest at the end of a window: the supply current back at the
# static current of the state, and the input current at none, each within settle_current_pct
# of the window's mean current or within settle_a. An output within its rail can still hide a
# node that charges on, as the restored node of an nMOS selector does.
proc measure::settled {raw window span leak what} {
    measure::check_values $raw [list q$window c$window f$window g$window]
    set seconds [expr {$span * 1e-9}]
    foreach {current static charge name} [list \
            [dict get $raw f$window] $leak [dict get $raw q$window] "supply current" \
            [dict get $raw g$window] 0.0 [dict get $raw c$window] "input current"] {
        set allowed [expr {max($settings::settle_a, $settings::settle_current_pct / 100.0 * abs($charge) / $seconds)}]
        if {abs($current - $static) > $allowed} {
            error [format "measure: %s at the end of the %s is %.3g A against %.3g A at rest, more than %.3g A apart; the cell has not settled" \
                $name $what $current $static $allowed]
        }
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
        measure::settled $raw $window $span $leak "$edge edge"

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
# output in each window; levels holds the logic level that every output must keep, or float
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
    measure::check_values $raw $keys
    measure::check_leaks $leaks

    set result [dict create]
    foreach window {1 2} edge {rise fall} span [list [expr {$t2 - $t1}] [expr {$t3 - $t2}]] leak $leaks {
        dict for {output level} $levels {
            if {$level eq "float"} {
                continue
            }
            set rail [expr {$level ? $vdd : 0.0}]
            measure::at_rail [dict get $raw b${window}_$output] $rail $vdd "$output before the input $edge"
            measure::at_rail [dict get $raw e${window}_$output] $rail $vdd "$output after the input $edge"
        }
        measure::settled $raw $window $span $leak "input $edge"

        # supply energy less leakage, with no load to charge
        set charge [expr {-([dict get $raw q$window] - $leak * $span * 1e-9)}]
        dict set result energy_$edge [expr {$vdd * $charge * 1e12}]
    }

    return [dict merge $result [measure::input_capacitance $raw $vdd]]
}

# figures of one table point of an enable pin, in ns, pF and pJ
# Window 1 enables the output to value from the other rail and window 2 disables it again.
# The output floats after the second edge, so only its level before that edge is checked.
proc measure::enable_point {raw vdd value disabled load times leaks} {
    lassign $times t1 t2 t3
    set edge [expr {$value ? "rise" : "fall"}]
    set rail [expr {$value ? $vdd : 0.0}]
    set other [expr {$value ? 0.0 : $vdd}]
    measure::check_values $raw {d1 s1 q1 q2 c1 c2 b1 e1 b2}
    measure::check_leaks $leaks
    measure::at_rail [dict get $raw b1] $other $vdd "output before it is enabled"
    measure::at_rail [dict get $raw e1] $rail $vdd "output after it is enabled"
    measure::at_rail [dict get $raw b2] $rail $vdd "output before it is disabled"
    foreach window {1 2} span [list [expr {$t2 - $t1}] [expr {$t3 - $t2}]] leak $leaks what {enable disable} {
        measure::settled $raw $window $span $leak "$what edge"
    }

    set slew [dict get $raw s1]
    if {$slew <= 0} {
        error "measure: $edge transition $slew is not positive"
    }
    set result [dict create delay_$edge [expr {[dict get $raw d1] * 1e9}] slew_$edge [expr {$slew * 1e9}]]

    # supply energy less leakage, and less the load's CV2 when the supply charges it
    foreach window {1 2} span [list [expr {$t2 - $t1}] [expr {$t3 - $t2}]] leak $leaks key [list energy_$edge disable_energy] {
        set energy [expr {-$vdd * ([dict get $raw q$window] - $leak * $span * 1e-9)}]
        if {$window == 1 && $value} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set result $key [expr {$energy * 1e12}]
    }

    # the enable pin falls first where it disables the output high
    if {$disabled} {
        set charges [dict create c1 [dict get $raw c2] c2 [dict get $raw c1]]
    } else {
        set charges $raw
    }
    return [dict merge $result [measure::input_capacitance $charges $vdd]]
}

# disable delay and current fall time of one input transition, in ns
# on and off are the driver's current into the held output before the edge and at the end
proc measure::disable_point {raw} {
    measure::check_values $raw {on off d1 s1}
    set on [dict get $raw on]
    set off [dict get $raw off]
    if {abs($on) < 1e-9} {
        error [format "measure: the driver carries %.3g A before it is disabled, no current to cut" $on]
    }
    if {abs($off) > 0.1 * abs($on)} {
        error [format "measure: the driver still carries %.3g A of %.3g A after it is disabled" $off $on]
    }
    set slew [dict get $raw s1]
    if {$slew <= 0} {
        error "measure: the current falls in $slew s, not a positive time"
    }
    return [dict create delay [expr {[dict get $raw d1] * 1e9}] slew [expr {$slew * 1e9}]]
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
