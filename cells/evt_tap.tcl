# evt_tap generator

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import cell::rect

cell::generate evt_tap $template::tap_sites {
    property LEFclass "CORE WELLTAP"
    set width [expr {$template::tap_sites * $template::site}]
    set cont 0.16

    # N+ tie under the VDD rail, in the gap of the pSD band
    set left  $template::ntie_inset
    set right [expr {$width - $template::ntie_inset}]
    set middle [expr {$width / 2.0}]
    rect nsd $left $template::ntie_bottom $right $template::ntie_top
    set y [expr {$template::height - $cont / 2.0}]
    rect nsc [expr {$middle - $cont / 2.0}] $y [expr {$middle + $cont / 2.0}] [expr {$y + $cont}]

    # P+ tie in the nMOS area, strapped down to the VSS rail
    set left  $template::ptie_inset
    set right [expr {$width - $template::ptie_inset}]
    set bottom $template::ptie_bottom
    rect psd $left $bottom $right 0.92
    set x [expr {$middle - $cont / 2.0}]
    foreach y {0.35 0.69} {
        rect psc $x $y [expr {$x + $cont}] [expr {$y + $cont}]
    }
    rect m1 $x [expr {$template::rail_width / 2.0}] [expr {$x + $cont}] 0.90
}
exit 0
