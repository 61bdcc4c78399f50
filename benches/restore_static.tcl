# Restore_static bench figure

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {
    set paths [lmap selected {a0 a1} {file join $::env(SIGNOFF_DIR) restore_static_$selected.dat}]
    set drop [restore::static $paths]
} message]} {
    puts stderr "restore_static: $message"
    exit 1
}
puts [format "node_drop_mv = %.6g" $drop]
