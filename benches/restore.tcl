# Restore bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {
    set vdd [restore::vdd]
    set figures [restore::dynamic $::env(SIGNOFF_DIR) $vdd]
} message]} {
    puts stderr "restore: $message"
    exit 1
}

# figures that the specification judges
foreach name {nm_low_v nm_high_v settle_ns} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}

# the two edges behind them, as a note
puts stderr [format "restore: trip points %.4f V up and %.4f V down, settling %.3f ns up and %.3f ns down" \
    [dict get $figures trip_up_v] [dict get $figures trip_down_v] \
    [dict get $figures settle_rise_ns] [dict get $figures settle_fall_ns]]
