# evt_nsel_1 generator

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import cell::rect cell::contact_rows cell::gate_contact

# device widths and the pull-up length, um
set width_select_n 0.42
set width_select_p 0.55
set width_pass_n   0.74
set width_pullup_p 0.15
set length_pullup  1.0
set width_out_n    1.04
set width_out_p    0.55

cell::generate evt_nsel_1 8 {
    # drawing values, nMOS from the bottom of its band and pMOS from the top
    cell::drawing_values {select_n pass_n out_n} {select_p pullup_p out_p}

    # contact ends of the pull-up, wider than its channel
    set bottom(pullup_end) [expr {min($bottom(pullup_p), $p_top - $cont - 0.14)}]

    # pin spans, one pair of Metal2 tracks each
    set span_s  [cell::pin_span 0 1]
    set span_a0 [cell::pin_span 1 2]
    set span_a1 [cell::pin_span 4 5]
    set span_y  [cell::pin_span 6 7]

    # columns: select inverter, sel_b strap, pass strip, output inverter at the right edge
    set x_select_left  [expr {$template::active_keepout + 0.07}]
    set x_select_gate  [expr {$x_select_left + $cont + $to_gate}]
    set x_select_right [expr {$x_select_gate + $gate + $to_gate}]
    set x_strap        [expr {[lindex $span_s 1] + 0.19}]
    set x_a0           [expr {$x_select_right + $cont + 0.07 + 0.21 + 0.07}]
    set x_gate0        [expr {$x_a0 + $cont + $to_gate}]
    set x_node         [expr {$x_gate0 + $gate + $to_gate}]
    set x_gate1        [expr {$x_node + $cont + $to_gate}]
    set x_a1           [expr {$x_gate1 + $gate + $to_gate}]
    set x_node_riser   [expr {[lindex $span_a1 0] - 0.18 - $cont}]
    set x_y            [expr {$cell::width - $template::active_keepout - 0.07 - $cont}]
    set x_out_gate     [expr {$x_y - $to_gate - $gate}]
    set x_out_source   [expr {$x_out_gate - $to_gate - $cont}]
    set x_node_pad     [expr {$x_y - 0.18 - $cont}]

    # pull-up, its source shared with the output pMOS. A 0.07 neck of channel-wide
    # diffusion on each side keeps the contact ends 0.07 from the gate's end caps (Gat.d).
    set pullup_right [expr {$x_out_source - 0.07 - 0.07}]
    set pullup_left  [expr {$pullup_right - $length_pullup}]
    set x_pullup_drain   [expr {$pullup_left - 0.07 - 0.07 - $cont}]
    set x_pullup_contact [expr {($pullup_left + $pullup_right - $cont) / 2.0}]
    if {$x_pullup_drain - 0.07 < $x_select_right + $cont + 0.07 + 0.21} {
        error "the pull-up is too long for the space beside the select pMOS"
    }

    # rows between the bands
    set input_y [expr {[cell::m1y 4] - $cont / 2.0}]
    set line1   [expr {$top(pass_n) + 0.07}]
    set pad1_y  [expr {$top(pass_n) + 0.14}]
    set line2   [expr {$pad1_y + $cont + 0.07 + 0.18}]
    set y_pullup_contact [expr {[cell::m1y 5] - $cont / 2.0}]
    if {$line2 < $input_y - 0.07 || $line2 + $gate > $input_y + 0.23} {
        error "pass_n moves line 2 off the input contact pad"
    }
    if {$top(out_n) + 0.14 > $input_y} {
        error "out_n is too wide for the node contact above it"
    }

    # diffusion
    set select_left  [expr {$x_select_left - 0.07}]
    set select_right [expr {$x_select_right + $cont + 0.07}]
    set pass_left    [expr {$x_a0 - 0.07}]
    set pass_right   [expr {$x_a1 + $cont + 0.07}]
    set out_left     [expr {$x_out_source - 0.07}]
    set out_right    [expr {$x_y + $cont + 0.07}]
    set drain_left   [expr {$x_pullup_drain - 0.07}]
    set drain_right  [expr {$x_pullup_drain + $cont + 0.07}]
    rect ndiff $select_left $n_bottom $select_right $top(select_n)
    rect pdiff $select_left $bottom(select_p) $select_right $p_top
    rect ndiff $pass_left $n_bottom $pass_right $top(pass_n)
    rect ndiff $out_left $n_bottom $out_right $top(out_n)
    rect pdiff $out_left $bottom(out_p) $out_right $p_top
    rect pdiff $drain_left $bottom(pullup_end) $drain_right $p_top
    rect pdiff $drain_right $bottom(pullup_p) $out_left $p_top

    # full gates of the two inverters, and the pull-up gate
    set gate_bottom [expr {$n_bottom - 0.18}]
    set gate_top    [expr {$p_top + 0.18}]
    rect poly $x_select_gate $gate_bottom [expr {$x_select_gate + $gate}] $gate_top
    rect poly $x_out_gate $gate_bottom [expr {$x_out_gate + $gate}] $gate_top
    rect poly $pullup_left [expr {$bottom(pullup_p) - 0.18}] $pullup_right $gate_top

    # S: input contact on the select gate, line 2 to the second pass gate
    set gate1_right [expr {$x_gate1 + $gate}]
    gate_contact [expr {$x_select_gate - 0.015}] $input_y
    rect poly [expr {$x_select_gate + $gate}] $line2 $gate1_right [expr {$line2 + $gate}]
    rect poly $x_gate1 $gate_bottom $gate1_right [expr {$line2 + $gate}]

    # sel_b: contact beside the strap, line 1 to the first pass gate
    set gate0_right [expr {$x_gate0 + $gate}]
    gate_contact $x_strap $pad1_y
    rect poly [expr {$x_strap - 0.07}] $line1 $gate0_right [expr {$line1 + $gate}]
    rect poly $x_gate0 $gate_bottom $gate0_right [expr {$line1 + $gate}]

    # node: contact on the output gate
    gate_contact $x_node_pad $input_y

    # Y: contact on a stem below the pull-up gate
    gate_contact $x_pullup_contact $y_pullup_contact
    rect poly [expr {$x_pullup_contact - 0.07}] [expr {$y_pullup_contact + 0.23}] \
        [expr {$x_pullup_contact + 0.23}] [expr {$bottom(pullup_p) - 0.18}]

    # diffusion contacts. The select nMOS has sel_b on the left and VSS on the right,
    # the other way round from its pMOS, so that pin A0 can pass over it.
    set n(select_left)  [contact_rows ndc $x_select_left $n_bottom $top(select_n) top]
    set n(select_right) [contact_rows ndc $x_select_right $n_bottom $top(select_n) bottom]
    set p(select_left)  [contact_rows pdc $x_select_left $bottom(select_p) $p_top]
    set p(select_right) [contact_rows pdc $x_select_right $bottom(select_p) $p_top]
    foreach {name x} [list a0 $x_a0 node $x_node a1 $x_a1] {
        set n($name) [contact_rows ndc $x $n_bottom $top(pass_n)]
    }
    set n(out_source) [contact_rows ndc $x_out_source $n_bottom $top(out_n) bottom]
    set n(y)          [contact_rows ndc $x_y $n_bottom $top(out_n)]
    set p(out_source) [contact_rows pdc $x_out_source $bottom(out_p) $p_top]
    set p(y)          [contact_rows pdc $x_y $bottom(out_p) $p_top]
    set p(pullup)     [contact_rows pdc $x_pullup_drain $bottom(pullup_end) $p_top]

    # keep the low source straps clear of the pins on tracks 2 and 3
    if {[lindex $n(select_right) 1] + 0.05 + 0.18 > [cell::m1y 2] - $pin_half} {
        error "select_n puts its VSS strap under pin A0"
    }
    if {[lindex $n(out_source) 1] + 0.05 + 0.18 > [cell::m1y 3] - $pin_half} {
        error "out_n puts its VSS strap under pin A1"
    }

    # sources to the rails
    set x $x_select_right
    rect m1 $x $half [expr {$x + $cont}] [expr {[lindex $n(select_right) 1] + 0.05}]
    set x $x_select_left
    rect m1 $x [expr {[lindex $p(select_left) 0] - 0.05}] [expr {$x + $cont}] $vdd_rail
    set x $x_out_source
    rect m1 $x $half [expr {$x + $cont}] [expr {[lindex $n(out_source) 1] + 0.05}]
    rect m1 $x [expr {[lindex $p(out_source) 0] - 0.05}] [expr {$x + $cont}] $vdd_rail

    # sel_b from the nMOS drain round to the pMOS drain
    set strap_right [expr {$x_strap + $cont}]
    set pad1_top    [expr {$pad1_y + $cont}]
    set p_link_top  [expr {[lindex $p(select_right) 1] + 0.05}]
    rect m1 $x_select_left [expr {[lindex $n(select_left) 0] - 0.05}] [expr {$x_select_left + $cont}] $pad1_top
    rect m1 $x_select_left $pad1_y [expr {$strap_right + 0.05}] $pad1_top
    rect m1 $x_strap $pad1_y $strap_right $p_link_top
    rect m1 $x_select_right [expr {[lindex $p(select_right) 0] - 0.05}] $strap_right $p_link_top

    # A0 and A1 straps up to their pins
    rect m1 $x_a0 [expr {[lindex $n(a0) 0] - 0.05}] [expr {$x_a0 + $cont}] [expr {[cell::m1y 2] + $pin_half}]
    rect m1 $x_a1 [expr {[lindex $n(a1) 0] - 0.05}] [expr {$x_a1 + $cont}] [expr {[cell::m1y 3] + $pin_half}]

    # node: strap on the pass strip, riser to the pull-up drain, arm to the output gate
    set riser_right [expr {$x_node_riser + $cont}]
    set n_node_top  [expr {[lindex $n(node) 1] + 0.05}]
    set p_drain_top [expr {[lindex $p(pullup) 1] + 0.05}]
    rect m1 $x_node [expr {[lindex $n(node) 0] - 0.05}] [expr {$x_node + $cont}] $n_node_top
    rect m1 $x_node_riser [expr {$n_node_top - $cont}] $riser_right $p_drain_top
    rect m1 $x_pullup_drain [expr {[lindex $p(pullup) 0] - 0.05}] $riser_right $p_drain_top
    rect m1 $riser_right $input_y $x_node_pad [expr {$input_y + $cont}]
    rect m1 [expr {$x_node_pad - 0.05}] [expr {$input_y - 0.05}] [expr {$x_node_pad + $cont}] [expr {$input_y + $cont + 0.05}]

    # Y strap, and the wire to the pull-up gate. The wire is 0.18 high, too narrow
    # for Via1, so Metal2 reaches Y only on its pin.
    rect m1 $x_y [expr {[lindex $n(y) 0] - 0.05}] [expr {$x_y + $cont}] [expr {[lindex $p(y) 1] + 0.05}]
    set wire_half 0.09
    rect m1 [expr {$x_pullup_contact - 0.05}] [expr {[cell::m1y 5] - $wire_half}] \
        [lindex $span_y 0] [expr {[cell::m1y 5] + $wire_half}]

    # pins
    cell::pin A0 2 {*}$span_a0 input
    cell::pin A1 3 {*}$span_a1 input
    cell::pin S 4 {*}$span_s input
    cell::pin Y 5 {*}$span_y output

    # label the restored node for probes, without making it a port
    set y [expr {[cell::m1y 5] - 0.08}]
    box values ${x_node_riser}um ${y}um ${riser_right}um [expr {$y + $cont}]um
    label node c m1
}
exit 0
