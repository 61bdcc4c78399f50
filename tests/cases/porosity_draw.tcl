# Filler copies with Metal2 straps for the porosity deck

source [file join $::env(EVT_ROOT) cells common.tcl]
namespace import cell::rect

# a strap on the first track whose right edge touches the reach of the second track
cell::generate porosity_quarter_inside 4 {
    rect metal2 0.14 0.30 0.41 3.06
}

# the same strap 0.005 wider, into the reach of the second track
cell::generate porosity_quarter_past 4 {
    rect metal2 0.14 0.30 0.415 3.06
}

# the mirror image of the pair, on the last two tracks
cell::generate porosity_quarter_right_inside 4 {
    rect metal2 1.51 0.30 1.78 3.06
}
cell::generate porosity_quarter_right_past 4 {
    rect metal2 1.505 0.30 1.78 3.06
}

# one strap across the cell, 1.72 by 0.30
cell::generate porosity_strap 4 {
    rect metal2 0.10 1.60 1.82 1.90
}
exit 0
