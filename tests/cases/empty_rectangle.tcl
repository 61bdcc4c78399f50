# Cell that paints a rectangle with its corners swapped

source [file join $::env(EVT_ROOT) cells common.tcl]
namespace import cell::rect

cell::generate empty_rectangle 2 {
    rect m1 0.5 0.5 0.2 0.2
}
exit 0
