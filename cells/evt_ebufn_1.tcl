# evt_ebufn_1 generator

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import cell::rect cell::contact_rows cell::gate_contact

# device widths, um
set width_inv_n 0.42
set width_inv_p 0.55
set width_out_n 0.74
set width_out_p 0.95

cell::generate evt_ebufn_1 8 {
    # drawing values, nMOS from the bottom of its band and pMOS from the top
    cell::drawing_values {inv_n out_n} {inv_p out_p}

    # pin spans, one pair of Metal2 tracks each, all on track 4
    set span_a  [cell::pin_span 1 2]
    set span_z  [cell::pin_span 3 4]
    set span_te [cell::pin_span 6 7]
    set input_y [expr {[cell::m1y 4] - $cont / 2.0}]

    # columns: data inverter sharing its rail contact with the output stack, then the enable inverter
    set x_ab        [expr {$template::active_keepout + 0.07}]
    set x_gate_a    [expr {$x_ab + $cont + $to_gate}]
    set x_rail      [expr {$x_gate_a + $gate + $to_gate}]
    set x_a_cont    [lindex $span_a 0]
    set x_ab_cont   [expr {$x_a_cont + $cont + 0.07 + 0.18 + 0.07}]
    set x_gate_data [expr {$x_ab_cont + $cont + 0.07 - $gate}]
    set x_gate_en   [expr {$x_gate_data + $gate + 0.18}]
    set x_z         [expr {$x_gate_en + $gate + $to_gate}]
    set x_en        [expr {[lindex $span_z 1] + 0.18}]
    set x_en_cont   [expr {$x_en - $cont}]
    set x_gate_te   [expr {$x_en + $cont + $to_gate}]
    set x_rail_te   [expr {$x_gate_te + $gate + $to_gate}]
    set x_te_cont   [lindex $span_te 0]

    # poly rows between the bands: EN above the nMOS stack, TE_B below the pMOS stack
    set en_line  [expr {$top(out_n) + 0.07}]
    set te_line  [expr {$bottom(out_p) - 0.07 - $gate}]
    set ab_y     [expr {$top(out_n) + 0.14}]
    if {$ab_y + $cont + 0.18 > [cell::m1y 4] - $pin_half} {
        error "out_n pushes the a_b wire into the pins on track 4"
    }

    # diffusion: the stack is wider than the inverters, so it starts clear of the data gate
    set inv_left    [expr {$x_ab - 0.07}]
    set inv_right   [expr {$x_rail + $cont + 0.07}]
    set stack_left  [expr {$x_gate_a + $gate + 0.07}]
    set stack_right [expr {$x_z + $cont + 0.07}]
    set te_left     [expr {$x_en - 0.07}]
    set te_right    [expr {$x_rail_te + $cont + 0.07}]
    if {$te_left < $stack_right + 0.21} {
        error "the enable inverter is too close to the output stack"
    }
    cell::diffusion $inv_left $inv_right $top(inv_n) $bottom(inv_p)
    cell::diffusion $stack_left $stack_right $top(out_n) $bottom(out_p)
    cell::diffusion $te_left $te_right $top(inv_n) $bottom(inv_p)

    # full gates: A, a_b on the data devices, TE_B on the enable inverter
    set gate_bottom [expr {$n_bottom - 0.18}]
    set gate_top    [expr {$p_top + 0.18}]
    foreach x [list $x_gate_a $x_gate_data $x_gate_te] {
        rect poly $x $gate_bottom [expr {$x + $gate}] $gate_top
    }

    # split enable gate: EN on the nMOS, TE_B on the pMOS, each led out to the right under Z
    set en_right [expr {$x_gate_en + $gate}]
    rect poly $x_gate_en $gate_bottom $en_right [expr {$en_line + $gate}]
    rect poly $x_gate_en $te_line $en_right $gate_top
    rect poly $x_gate_en $en_line [expr {$x_en_cont + $cont + 0.07}] [expr {$en_line + $gate}]
    rect poly $x_gate_en $te_line [expr {$x_gate_te + $gate}] [expr {$te_line + $gate}]

    # gate contacts: A and TE_B under their pins, a_b and EN beside their drains
    gate_contact $x_a_cont $input_y
    gate_contact $x_ab_cont $ab_y
    gate_contact $x_en_cont $en_line
    gate_contact $x_te_cont $input_y
    rect poly $x_gate_te [expr {$input_y - 0.07}] $x_te_cont [expr {$input_y + $cont + 0.07}]

    # diffusion contacts. Rail sources take one row at the rail end, so that the
    # inner wiring can pass between them.
    set n(ab)      [contact_rows ndc $x_ab $n_bottom $top(inv_n)]
    set p(ab)      [contact_rows pdc $x_ab $bottom(inv_p) $p_top]
    set n(rail)    [contact_rows ndc $x_rail $n_bottom $top(inv_n) bottom]
    set p(rail)    [contact_rows pdc $x_rail $bottom(inv_p) $p_top top]
    set n(z)       [contact_rows ndc $x_z $n_bottom $top(out_n)]
    set p(z)       [contact_rows pdc $x_z $bottom(out_p) $p_top]
    set n(en)      [contact_rows ndc $x_en $n_bottom $top(inv_n)]
    set p(en)      [contact_rows pdc $x_en $bottom(inv_p) $p_top]
    set n(rail_te) [contact_rows ndc $x_rail_te $n_bottom $top(inv_n) bottom]
    set p(rail_te) [contact_rows pdc $x_rail_te $bottom(inv_p) $p_top top]

    # sources to the rails
    foreach name {rail rail_te} {
        set x [set x_$name]
        rect m1 $x $half [expr {$x + $cont}] [expr {[lindex $n($name) 1] + 0.05}]
        rect m1 $x [expr {[lindex $p($name) 0] - 0.05}] [expr {$x + $cont}] $vdd_rail
    }

    # drain straps across the gap: a_b, Z and EN
    foreach name {ab z en} {
        set x [set x_$name]
        rect m1 $x [expr {[lindex $n($name) 0] - 0.05}] [expr {$x + $cont}] [expr {[lindex $p($name) 1] + 0.05}]
    }

    # a_b over the A gate to its contact on the data gate
    rect m1 $x_ab $ab_y [expr {$x_ab_cont + $cont + 0.05}] [expr {$ab_y + $cont}]

    # EN contact joined to its strap
    rect m1 $x_en_cont [expr {$en_line - 0.05}] [expr {$x_en + $cont}] [expr {$en_line + $cont + 0.05}]

    # pins, reaching 0.05 past the gate contacts at their left ends
    cell::pin A 4 [expr {$x_a_cont - 0.05}] [lindex $span_a 1] input
    cell::pin TE_B 4 [expr {$x_te_cont - 0.05}] [lindex $span_te 1] input
    cell::pin Z 4 {*}$span_z output
}
exit 0
