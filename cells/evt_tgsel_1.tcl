# evt_tgsel_1 generator

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import cell::rect cell::contact_rows cell::gate_contact

# device widths, um
set width_select_n 0.42
set width_select_p 0.55
set width_pass_n   0.46
set width_pass_p   0.60
set width_out_n    0.74
set width_out_p    0.95

cell::generate evt_tgsel_1 10 {
    # drawing values, nMOS from the bottom of its band and pMOS from the top
    cell::drawing_values {select_n pass_n out_n} {select_p pass_p out_p}

    # columns: select inverter, pads, pass gates, output inverter
    set x_select_source 0.175
    set x_select_gate   [expr {$x_select_source + $cont + $to_gate}]
    set x_select_drain  [expr {$x_select_gate + $gate + $to_gate}]
    set x_pad           1.055
    set x_a0            1.975
    set x_gate0         [expr {$x_a0 + $cont + $to_gate}]
    set x_node          [expr {$x_gate0 + $gate + $to_gate}]
    set x_gate1         [expr {$x_node + $cont + $to_gate}]
    set x_a1            [expr {$x_gate1 + $gate + $to_gate}]
    set x_node_pad      [expr {$x_gate1 + $gate + 0.18 + 0.07}]
    set x_a1_jog        [expr {$x_node_pad + $cont + 0.18}]
    set x_out_source    3.955
    set x_out_gate      [expr {$x_out_source + $cont + $to_gate}]
    set x_y             [expr {$x_out_gate + $gate + $to_gate}]

    # poly lines between the bands, bottom to top: sel_b to the first nMOS gate,
    # S to the second nMOS gate, sel_b to the second pMOS gate, S to the first pMOS gate
    set line1 [expr {$top(pass_n) + 0.07}]
    set line2 [expr {$line1 + $gate + 0.18}]
    set line3 [expr {$line2 + $gate + 0.18}]
    set line4 [expr {$line3 + 0.30 + 0.18}]
    foreach name {select_p pass_p} {
        if {$bottom($name) < $line4 + $gate + 0.07} {
            error "$name is too wide for the poly lines below it"
        }
    }
    if {$top(select_n) > $line2 - 0.07} {
        error "select_n is too wide for the poly line above it"
    }

    # diffusion
    set select_left  [expr {$x_select_source - 0.07}]
    set select_right [expr {$x_select_drain + $cont + 0.07}]
    set pass_left    [expr {$x_a0 - 0.07}]
    set pass_right   [expr {$x_a1 + $cont + 0.07}]
    set out_left     [expr {$x_out_source - 0.07}]
    set out_right    [expr {$x_y + $cont + 0.07}]
    rect ndiff $select_left $n_bottom $select_right $top(select_n)
    rect pdiff $select_left $bottom(select_p) $select_right $p_top
    rect ndiff $pass_left $n_bottom $pass_right $top(pass_n)
    rect pdiff $pass_left $bottom(pass_p) $pass_right $p_top
    rect ndiff $out_left $n_bottom $out_right $top(out_n)
    rect pdiff $out_left $bottom(out_p) $out_right $p_top

    # full gates of the two inverters
    set gate_bottom [expr {$n_bottom - 0.18}]
    set gate_top    [expr {$p_top + 0.18}]
    rect poly $x_select_gate $gate_bottom [expr {$x_select_gate + $gate}] $gate_top
    rect poly $x_out_gate $gate_bottom [expr {$x_out_gate + $gate}] $gate_top

    # split gates of the pass devices, each joined to its line
    set gate0_right [expr {$x_gate0 + $gate}]
    set gate1_right [expr {$x_gate1 + $gate}]
    rect poly $x_gate0 $gate_bottom $gate0_right [expr {$line1 + $gate}]
    rect poly $x_gate0 $line4 $gate0_right $gate_top
    rect poly $x_gate1 $gate_bottom $gate1_right [expr {$line2 + $gate}]
    rect poly $x_gate1 $line3 $gate1_right $gate_top

    # S: select gate, its input contact, and lines 2 and 4
    set select_right_poly [expr {$x_select_gate + $gate}]
    set input_y [expr {[cell::m1y 4] - $cont / 2.0}]
    gate_contact [expr {$x_select_gate - 0.015}] $input_y
    rect poly [expr {$x_select_gate - 0.085}] $input_y [expr {$x_select_gate + 0.215}] [expr {$line4 + $gate}]
    rect poly $select_right_poly $line2 $gate1_right [expr {$line2 + $gate}]
    rect poly $select_right_poly $line4 $gate0_right [expr {$line4 + $gate}]

    # sel_b: line 1 from its pad to the first nMOS gate, line 3 from its pad to the second pMOS gate
    set pad1_y [expr {$line1 + $gate - 0.23}]
    set pad3_y [expr {$line3 + 0.07}]
    gate_contact $x_pad $pad1_y
    gate_contact $x_pad $pad3_y
    set pad_left [expr {$x_pad - 0.07}]
    rect poly $pad_left $line1 $gate0_right [expr {$line1 + $gate}]
    rect poly $pad_left $line3 $gate1_right [expr {$line3 + $gate}]

    # node: pad beside the second pass gate and an arm to the output gate
    set node_y [expr {$line3 - 0.01}]
    gate_contact $x_node_pad $node_y
    rect poly [expr {$x_node_pad - 0.07}] $line3 [expr {$x_out_gate + $gate}] [expr {$line3 + $gate}]

    # diffusion contacts
    foreach {name x} [list select_source $x_select_source select_drain $x_select_drain] {
        set n($name) [contact_rows ndc $x $n_bottom $top(select_n)]
        set p($name) [contact_rows pdc $x $bottom(select_p) $p_top]
    }
    foreach {name x} [list a0 $x_a0 node $x_node a1 $x_a1] {
        set n($name) [contact_rows ndc $x $n_bottom $top(pass_n)]
        set p($name) [contact_rows pdc $x $bottom(pass_p) $p_top]
    }
    foreach {name x} [list out_source $x_out_source y $x_y] {
        set n($name) [contact_rows ndc $x $n_bottom $top(out_n)]
        set p($name) [contact_rows pdc $x $bottom(out_p) $p_top]
    }

    # sources to the rails
    foreach {name x} [list select_source $x_select_source out_source $x_out_source] {
        rect m1 $x $half [expr {$x + $cont}] [expr {[lindex $n($name) 1] + 0.05}]
        rect m1 $x [expr {[lindex $p($name) 0] - 0.05}] [expr {$x + $cont}] $vdd_rail
    }

    # sel_b: both drains and both pads on one strap
    set pad_right [expr {$x_pad + $cont}]
    set n_link_bottom [expr {[lindex $n(select_drain) 0] - 0.05}]
    set p_link_top    [expr {[lindex $p(select_drain) 1] + 0.05}]
    rect m1 $x_select_drain $n_link_bottom $pad_right [expr {[lindex $n(select_drain) 1] + 0.05}]
    rect m1 $x_select_drain [expr {[lindex $p(select_drain) 0] - 0.05}] $pad_right $p_link_top
    rect m1 $x_pad $n_link_bottom $pad_right $p_link_top

    # straps of A0, node and Y across the gap between the bands
    foreach {name x} [list a0 $x_a0 node $x_node y $x_y] {
        rect m1 $x [expr {[lindex $n($name) 0] - 0.05}] [expr {$x + $cont}] [expr {[lindex $p($name) 1] + 0.05}]
    }

    # node branch over the second pass gate to its pad
    rect m1 $x_node [expr {$node_y - 0.05}] [expr {$x_node_pad + $cont}] [expr {$node_y + $cont + 0.05}]

    # A1 strap, stepping round the node pad
    set a1_right [expr {$x_a1 + $cont}]
    set jog_right [expr {$x_a1_jog + $cont}]
    set jog_low  [expr {$node_y - 0.05 - 0.18}]
    set jog_high [expr {$node_y + $cont + 0.05 + 0.18}]
    rect m1 $x_a1 [expr {[lindex $n(a1) 0] - 0.05}] $a1_right $jog_low
    rect m1 $x_a1 [expr {$jog_low - 0.18}] $jog_right $jog_low
    rect m1 $x_a1_jog $jog_low $jog_right $jog_high
    rect m1 $x_a1 $jog_high $jog_right [expr {$jog_high + 0.18}]
    rect m1 $x_a1 $jog_high $a1_right [expr {[lindex $p(a1) 1] + 0.05}]

    # pins
    cell::pin A0 6 {*}[cell::pin_span 3 4] input
    cell::pin A1 2 {*}[cell::pin_span 6 7] input
    cell::pin S 4 {*}[cell::pin_span 0 1] input
    cell::pin Y 4 {*}[cell::pin_span 8 9] output

    # fill between the A1 pin and its lower step
    rect m1 $x_a1 [expr {[cell::m1y 2] + $template::pin_width / 2.0}] $jog_right $jog_low
}
exit 0
