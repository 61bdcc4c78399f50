# evt_inv_1 generator

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import cell::rect

cell::generate evt_inv_1 3 {
    # one finger each way, source | gate | drain
    set source      0.535
    set gate        0.805
    set drain       1.045
    set cont        0.16
    set gate_length 0.13

    set nfet_bottom $template::nfet_bottom
    set nfet_top    [expr {$nfet_bottom + 0.74}]
    set pfet_bottom $template::pfet_bottom
    set pfet_top    $template::pfet_top

    # diffusion
    set left  [expr {$source - 0.07}]
    set right [expr {$drain + $cont + 0.07}]
    rect ndiff $left $nfet_bottom $right $nfet_top
    rect pdiff $left $pfet_bottom $right $pfet_top

    # gate, with its contact pad under pin A on track 4
    rect poly $gate [expr {$nfet_bottom - 0.18}] [expr {$gate + $gate_length}] [expr {$pfet_top + 0.18}]
    set input_y [cell::m1y 4]
    rect poly 0.48 [expr {$input_y - 0.15}] [expr {$gate + $gate_length}] [expr {$input_y + 0.15}]
    rect pc 0.55 [expr {$input_y - 0.08}] 0.71 [expr {$input_y + 0.08}]

    # two contacts in each source and drain
    set ncont {0.38 0.72}
    set pcont {2.29 2.63}
    foreach {layer rows} [list ndc $ncont pdc $pcont] {
        foreach x [list $source $drain] {
            foreach y $rows {
                rect $layer $x $y [expr {$x + $cont}] [expr {$y + $cont}]
            }
        }
    }

    # sources to the rails
    set half [expr {$template::rail_width / 2.0}]
    set ntop [expr {[lindex $ncont end] + $cont + 0.05}]
    set pbottom [expr {[lindex $pcont 0] - 0.05}]
    rect m1 $source $half [expr {$source + $cont}] $ntop
    rect m1 $source $pbottom [expr {$source + $cont}] [expr {$template::height - $half}]

    # output strap and pins
    rect m1 $drain [expr {[lindex $ncont 0] - 0.05}] [expr {$drain + $cont}] [expr {[lindex $pcont end] + $cont + 0.05}]
    cell::pin A 4 {*}[cell::pin_span 0 1] input
    cell::pin Y 3 {*}[cell::pin_span 1 2] output
}
exit 0
