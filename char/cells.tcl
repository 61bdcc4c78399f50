# Cells of the Evtrak Liberty

namespace eval cells {
    variable table [dict create]
}

# a cell with logic: each output pin and its function in Liberty syntax
proc cells::logic {name outputs args} {
    variable table
    dict set table $name [dict create class logic outputs $outputs half_ns 2.0 {*}$args]
}

# a cell with no logic: tap or filler
proc cells::physical {name class} {
    variable table
    dict set table $name [dict create class $class outputs {}]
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

# The restored node creeps up to VDD less a threshold before the pull-up takes over, about 5 ns at
# ss, 1.08 V, -40 C with 10 fF, so each half period is long enough for Y to settle within 2% of its rail.
cells::logic evt_nsel_1 {Y "!((S&A1)|(!S&A0))"} half_ns 12.0

# tri-state buffer, floating while TE_B is high
cells::logic evt_ebufn_1 {Z "A"} three_state {Z "TE_B"}

# cells with no logic
cells::physical evt_tap    tap
cells::physical evt_fill_1 filler
cells::physical evt_fill_2 filler
cells::physical evt_fill_4 filler

# nearest kit cells, characterised the same way for comparison
cells::logic sg13g2_inv_1 {Y "!A"}
cells::logic sg13g2_mux2_1 {X "(S&A1)|(!S&A0)"}
cells::logic sg13g2_ebufn_2 {Z "A"} three_state {Z "TE_B"}
