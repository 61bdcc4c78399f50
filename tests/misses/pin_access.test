# Listed misses of the pin-access deck

package require tcltest
namespace import -force tcltest::*

source [file join $root decks pin_access.tcl]

# pa_crowded has Metal1 of another net 0.17 above and below pin A at its first track,
# below the 0.18 of M1.b. The Via1 fits inside A with its enclosure, so its Metal1 pad
# adds no metal, and OpenROAD checks only the metal that a via adds. Neither method
# sees the crowding; the kit's DRC does, on the cell itself.
test miss-access-1.0 {another net's Metal1 too close to a pin that holds the via fails on the OpenROAD side} -body {
    set run [pin_access::run [file join $root template template.tcl] ihp-sg13g2 \
        [list [file join $root tests cases pin_access_cells.lef]] pa_crowded [file join $work pin_access_miss] 1]
    dict get [lindex $run 0] pa_crowded A
} -result {{240 1 0} {720 1 1}}

cleanupTests
