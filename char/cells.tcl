# Cells of the Evtrak Liberty

namespace eval cells {
    variable table [dict create]
}

# a cell with logic: each output pin and its function in Liberty syntax. By default each half
# period leaves 0.5 ns and 50 ns/pF of load after the input ramp: at ss, 1.08 V, -40 C the
# slowest CMOS output of the library, Z of evt_ebufn_1, comes within 2% of its rail 0.14 ns
# after a fast edge with 1 fF and 1.38 ns with 40 fF.
proc cells::logic {name outputs args} {
    variable table
    dict set table $name [dict create class logic outputs $outputs settle_ns {0.5 50.0} {*}$args]
}

# a cell with no logic: tap or filler
proc cells::physical {name class} {
    variable table
    dict set table $name [dict create class $class outputs {}]
}

# settling time after the input ramp in each half period of a cell's runs at a corner, as
# {ns ns/pF}: a fixed time and a time per pF of load. settle_ns holds one such value for every
# corner, or a dict of corner names and default; a lone number has no time per load.
proc cells::settle {description corner} {
    set spec [dict get $description settle_ns]
    if {[string is double -strict [lindex $spec 0]]} {
        set value $spec
    } elseif {[llength $spec] % 2 != 0} {
        error "cells: settling time '$spec' is neither a value nor a dict of corners"
    } elseif {[dict exists $spec $corner]} {
        set value [dict get $spec $corner]
    } elseif {[dict exists $spec default]} {
        set value [dict get $spec default]
    } else {
        error "cells: settling time '$spec' has neither $corner nor default"
    }
    if {[llength $value] == 1} {
        lappend value 0.0
    }
    if {[llength $value] != 2} {
        error "cells: settling time '$value' at $corner is not {ns ns/pF}"
    }
    lassign $value base per_pf
    foreach number [list $base $per_pf] {
        if {![string is double -strict $number] || [regexp -nocase {inf|nan} $number] || $number < 0} {
            error "cells: settling time '$value' at $corner has '$number', not a number of 0 or more"
        }
    }
    if {$base < 0.2} {
        error "cells: settling time '$value' at $corner has a fixed part under 0.2 ns, too short for the charge window of a floating output"
    }
    return [list $base $per_pf]
}

proc cells::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "cells: $name is not a cell of the library"
    }
    return [dict get $table $name]
}

# combinational cells
cells::logic evt_inv_1 {Y "!A"}
cells::logic evt_tgsel_1 {Y "!((S&A1)|(!S&A0))"}

# The restored node creeps up to VDD less a threshold before the pull-up takes over, and it
# must rest before the next edge, after Y has settled. At ss, 1.08 V, -40 C, Y falls within 2%
# of its rail 3.3 ns after a fast input edge with 1 fF and 10.2 ns with 40 fF, and each half
# period leaves 6 ns and 200 ns/pF; the end currents of each window show that the node rests.
cells::logic evt_nsel_1 {Y "!((S&A1)|(!S&A0))"} \
    settle_ns {slow_1p08V_m40C {6.0 200.0} slow_1p08V_125C {4.0 80.0} default {2.0 50.0}}

# tri-state buffer, floating while TE_B is high
cells::logic evt_ebufn_1 {Z "A"} three_state {Z "TE_B"}

# cells with no logic
cells::physical evt_tap    tap
cells::physical evt_fill_1 filler
cells::physical evt_fill_2 filler
cells::physical evt_fill_4 filler

# nearest kit cells, characterised the same way for comparison. A toggle of an unselected data
# input of sg13g2_mux2_1 at ss, 1.08 V, -40 C leaves a supply current above 10 nA for more than
# 3 ns, so the kit's multi-stage cells take 5 ns.
cells::logic sg13g2_inv_1 {Y "!A"}
cells::logic sg13g2_mux2_1 {X "(S&A1)|(!S&A0)"} settle_ns {5.0 50.0}
cells::logic sg13g2_ebufn_2 {Z "A"} three_state {Z "TE_B"} settle_ns {5.0 50.0}
