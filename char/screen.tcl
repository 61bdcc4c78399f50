# Side-state screen

namespace eval screen {}

# the slowest of several side states, by their mean delay at the screened points
# delays is a dict of state to a list of delays; ties go to the first state
proc screen::slowest {delays} {
    if {![dict size $delays]} {
        error "screen: no side state to choose from"
    }
    set best ""
    set best_mean ""
    dict for {state values} $delays {
        if {![llength $values]} {
            error "screen: state {$state} has no delay"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "screen: state {$state} has delay '$value'"
            }
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        if {$best_mean eq "" || $mean > $best_mean} {
            set best $state
            set best_mean $mean
        }
    }
    return $best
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
