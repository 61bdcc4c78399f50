# Cell that paints a layer the kit does not have

source [file join $::env(EVT_ROOT) cells common.tcl]
namespace import cell::rect

cell::generate unknown_layer 2 {
    rect nolayer 0.2 0.2 0.5 0.5
}
exit 0
