# Ebufn_off bench figure

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {
    lassign [ebufn::off_leakage $::env(SIGNOFF_DIR)] leakage state current
} message]} {
    puts stderr "ebufn_off: $message"
    exit 1
}
puts [format "z_leak_na = %.6g" $leakage]

# the state behind it, as a note
puts stderr "ebufn_off: [ebufn::summary $leakage $state $current]"
