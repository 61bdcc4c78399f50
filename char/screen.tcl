# Side-state screen

namespace eval screen {}

# check the screened delays of one state
proc screen::check {state values} {
    if {![llength $values]} {
        error "screen: state {$state} has no delay"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "screen: state {$state} has delay '$value'"
        }
    }
}

# mean delay of each side state at the screened points
# delays is a dict of state to a list of delays
proc screen::means {delays} {
    if {![dict size $delays]} {
        error "screen: no side state to choose from"
    }
    set result [dict create]
    dict for {state values} $delays {
        screen::check $state $values
        dict set result $state [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return $result
}

# the slowest of several side states, by mean delay; ties go to the first state
proc screen::slowest {delays} {
    set best ""
    set best_mean ""
    dict for {state mean} [screen::means $delays] {
        if {$best_mean eq "" || $mean > $best_mean} {
            set best $state
            set best_mean $mean
        }
    }
    return $best
}

# the fastest of several side states, by mean delay; ties go to the first state
proc screen::fastest {delays} {
    set best ""
    set best_mean ""
    dict for {state mean} [screen::means $delays] {
        if {$best_mean eq "" || $mean < $best_mean} {
            set best $state
            set best_mean $mean
        }
    }
    return $best
}

# gap between the slowest and the fastest state, point by point
# returns the largest gap in ps and in percent of the slowest delay, and
# split 1 where one point is past both thresholds of settings.tcl
proc screen::gap {slow fast} {
    screen::check slowest $slow
    screen::check fastest $fast
    if {[llength $slow] != [llength $fast]} {
        error "screen: [llength $slow] slowest and [llength $fast] fastest delays"
    }
    set largest_ps ""
    set largest_pct ""
    set split 0
    foreach slow_delay $slow fast_delay $fast {
        set gap [expr {$slow_delay - $fast_delay}]

        # take the share of the magnitude, because a slow input edge can give a negative delay
        set reference [expr {abs($slow_delay)}]
        set pct [expr {$reference > 0 ? 100.0 * $gap / $reference : ($gap > 0 ? Inf : 0.0)}]
        if {$gap > $settings::split_ns && 100.0 * $gap > $settings::split_pct * $reference} {
            set split 1
        }
        if {$largest_ps eq "" || $gap * 1000.0 > $largest_ps} {
            set largest_ps [expr {$gap * 1000.0}]
        }
        if {$largest_pct eq "" || $pct > $largest_pct} {
            set largest_pct $pct
        }
    }
    return [dict create ps $largest_ps pct $largest_pct split $split]
}

# choice of one output edge: the slowest and fastest state, their gap, and
# whether the fastest gets a when table
proc screen::decide {delays} {
    set slowest [screen::slowest $delays]
    set fastest [screen::fastest $delays]
    set gap [screen::gap [dict get $delays $slowest] [dict get $delays $fastest]]
    return [dict create means [screen::means $delays] slowest $slowest fastest $fastest \
        gap_ps [dict get $gap ps] gap_pct [dict get $gap pct] \
        split [expr {$fastest ne $slowest && [dict get $gap split]}]]
}

# the four corner points of the table
proc screen::corner_points {slews loads} {
    set result {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            lappend result [list $slew $load]
        }
    }
    return $result
}

# hidden states whose screened toggle energies agree, as lists of states in the given order.
# energies is a dict of state to a list of energies at the screened points. Each state joins
# the first group whose first state it agrees with at every point, or starts a new group.
proc screen::hidden_groups {energies} {
    if {![dict size $energies]} {
        error "screen: no hidden state to group"
    }
    set length ""
    dict for {state values} $energies {
        screen::check $state $values
        if {$length eq ""} {
            set length [llength $values]
        } elseif {[llength $values] != $length} {
            error "screen: hidden state {$state} has [llength $values] energies, not $length"
        }
    }
    set groups {}
    dict for {state values} $energies {
        set placed 0
        for {set index 0} {$index < [llength $groups]} {incr index} {
            set first [lindex $groups $index 0]
            if {[screen::energies_agree [dict get $energies $first] $values]} {
                lset groups $index end+1 $state
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend groups [list $state]
        }
    }
    return $groups
}

# two lists of energies agree at every point within settings.tcl's share or absolute bound
proc screen::energies_agree {first second} {
    foreach a $first b $second {
        set gap [expr {abs($a - $b)}]
        set larger [expr {max(abs($a), abs($b))}]
        if {$gap > $settings::hidden_pj && 100.0 * $gap > $settings::hidden_pct * $larger} {
            return 0
        }
    }
    return 1
}

# one state for both output edges where the slowest state of one edge is within tie_ns of the
# slowest mean delay of the other edge. delays holds each edge's delays by state, decisions
# each edge's decision from screen::decide. The fall edge takes the rising edge's state first.
proc screen::share_slowest {delays decisions} {
    if {[dict get $decisions rise slowest] eq [dict get $decisions fall slowest]} {
        return $decisions
    }
    foreach {edge other} {fall rise rise fall} {
        set decision [dict get $decisions $edge]
        set means [dict get $decision means]
        set candidate [dict get $decisions $other slowest]
        set shortfall [expr {[dict get $means [dict get $decision slowest]] - [dict get $means $candidate]}]
        if {$shortfall > $settings::tie_ns} {
            continue
        }
        set fastest [dict get $decision fastest]
        set gap [screen::gap [dict get $delays $edge $candidate] [dict get $delays $edge $fastest]]
        dict set decision slowest $candidate
        dict set decision gap_ps [dict get $gap ps]
        dict set decision gap_pct [dict get $gap pct]
        dict set decision split [expr {$fastest ne $candidate && [dict get $gap split]}]
        dict set decision shared_ps [expr {$shortfall * 1000.0}]
        dict set decisions $edge $decision
        return $decisions
    }
    return $decisions
}
