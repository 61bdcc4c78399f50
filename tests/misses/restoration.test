# Listed misses of the restoration rule

package require tcltest
namespace import -force tcltest::*

source [file join $root decks restoration.tcl]

# A pull-up is a chain of pMOS in series whose inner nets touch nothing but the chain, so a
# keeper with two devices in parallel at VDD is no pull-up of the node. The net between its
# parts is then judged alone, and its pull-ups gated by Y are findings because that net
# reaches no inverter, although the keeper restores the node correctly.
test miss-restoration-1.0 {a correct keeper with two devices in parallel gives no finding} -body {
    set results [restoration::run ihp-sg13g2 [list [file join $root tests cases restore_miss.spice]] {} "" \
        [file join $work restoration_miss]]
    dict get $results KEEPER_PARALLEL findings
} -result {}

cleanupTests
