# evt_inv_1 generator

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import cell::rect

cell::generate evt_inv_1 4 {

# two fingers each way, source | gate | drain | gate | source
set source_left  0.535
set gate_left    0.805
set drain        1.045
set gate_right   1.315
set source_right 1.555
set cont         0.16
set gate_length  0.13

set nfet_bottom $template::nfet_bottom
set nfet_top    [expr {$nfet_bottom + 0.37}]
set pfet_top    $template::pfet_top
set pfet_bottom [expr {$pfet_top - 0.56}]

# diffusion
rect ndiff [expr {$source_left - 0.07}] $nfet_bottom [expr {$source_right + $cont + 0.07}] $nfet_top
rect pdiff [expr {$source_left - 0.07}] $pfet_bottom [expr {$source_right + $cont + 0.07}] $pfet_top

# gates, joined by a poly bar between the bands
set poly_bottom [expr {$nfet_bottom - 0.18}]
set poly_top    [expr {$pfet_top + 0.18}]
foreach x [list $gate_left $gate_right] {
    rect poly $x $poly_bottom [expr {$x + $gate_length}] $poly_top
}
set input_y [cell::m1y 4]
rect poly 0.48 [expr {$input_y - 0.15}] [expr {$gate_right + $gate_length}] [expr {$input_y + 0.15}]
rect pc 0.55 [expr {$input_y - 0.08}] 0.71 [expr {$input_y + 0.08}]

# source and drain contacts
set ncont 0.38
set pcont [expr {$pfet_top - 0.36}]
foreach x [list $source_left $drain $source_right] {
    rect ndc $x $ncont [expr {$x + $cont}] [expr {$ncont + $cont}]
    rect pdc $x $pcont [expr {$x + $cont}] [expr {$pcont + $cont}]
}

# sources to the rails
set half [expr {$template::rail_width / 2.0}]
foreach x [list $source_left $source_right] {
    rect m1 $x $half [expr {$x + $cont}] [expr {$ncont + $cont + 0.05}]
    rect m1 $x [expr {$pcont - 0.05}] [expr {$x + $cont}] [expr {$template::height - $half}]
}

# output strap and pins
rect m1 $drain [expr {$ncont - 0.05}] [expr {$drain + $cont}] [expr {$pcont + $cont + 0.05}]
cell::pin A 4 0.095 0.865 input
cell::pin Y 3 $drain 1.825 output

}
exit 0
