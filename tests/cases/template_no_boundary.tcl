# Filler-like cell whose boundary property is removed, so its GDS has no prBoundary

source [file join $::env(EVT_ROOT) cells common.tcl]

cell::generate template_no_boundary 2 {
    property FIXED_BBOX ""
}
exit 0
