# P+ Activ at the side keep-out, drawn with the NWell overhang given in EVT_NWELL_OVERHANG

source [file join $::env(EVT_ROOT) cells common.tcl]
namespace import cell::rect

set template::nwell_overhang $::env(EVT_NWELL_OVERHANG)
set name pplus_at_edge_[string map {. p} $template::nwell_overhang]

cell::generate $name 2 {
    set right [expr {2 * $template::site - $template::active_keepout}]
    rect pdiff $template::active_keepout $template::pplus_bottom $right $template::pplus_top
}
exit 0
