# Listed misses of the output slew of evt_nsel_1

package require tcltest
namespace import -force tcltest::*

# The falling Y of evt_nsel_1 follows the slow rise of its node, and at the slow
# corners it is slower than the 0.4 ns max_transition of the library, which is
# also the end of its slew axis. OpenSTA then flags Y and the receiving
# inverter, and times the receiver past the end of its tables.
test miss-slew-1.0 {a chain through evt_nsel_1 keeps every pin within max_transition at both slow corners} -body {
    if {[info commands sta_chain] eq ""} {
        error "sta_chain comes from tests/slew.test, which did not run"
    }
    set report {}
    foreach corner {slow_1p08V_m40C slow_1p08V_125C} {
        set over [dict get [sta_chain $corner] over]
        puts "  slew: $corner, over the limit: $over"
        lappend report $corner [llength $over]
    }
    set report
} -result {slow_1p08V_m40C 0 slow_1p08V_125C 0}

cleanupTests
