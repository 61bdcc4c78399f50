# Template rule check

package require json

namespace eval template_check {
    variable here [file dirname [file normalize [info script]]]

    # name, kit rule, left side, relation, right side
    variable rules {
        tracks_below_nine     -       {$tracks}                                  <  {9}
        site_grid             -       {abs($site / 0.48 - round($site / 0.48))}  <= {0}
        first_track_reach     V1.c1   {$m2_offset - $via1_size / 2 - $via1_end}  >= {$metal1_keepout}
        rail_width            M1.a    {$rail_width}                              >= {$M1_a}
        rail_not_wide         M1.e    {$rail_width}                              <= {$M1_e_w}
        rail_to_track         M1.b    {$track - $rail_width / 2 - $M1_a / 2}     >= {$M1_b}
        pin_holds_via         V1.c    {$pin_width}                               >= {$via1_size + 2 * $via1_side}
        pin_spacing           M1.b    {$track - $pin_width}                      >= {$M1_b}
        via_size              V1.a    {abs($via1_size - $V1_a)}                  <= {0}
        via_side              V1.c    {$via1_side}                               >= {$V1_c}
        via_end               V1.c1   {$via1_end}                                >= {$V1_c1}
        active_abutment       Act.b   {2 * $active_keepout}                      >= {$Act_b}
        poly_abutment         Gat.b   {2 * $poly_keepout}                        >= {$Gat_b}
        metal1_abutment       M1.b    {2 * $metal1_keepout}                      >= {$M1_b}
        nfet_endcap           Gat.c   {$nfet_bottom - $Gat_c}                    >= {$poly_keepout}
        pfet_endcap           Gat.c   {$height - $poly_keepout_vdd - $pfet_top}  >= {$Gat_c}
        poly_to_tie           Gat.d   {$ntie_bottom - $height + $poly_keepout_vdd} >= {$Gat_d}
        nfet_in_nplus         -       {$nplus_top - $nfet_top}                   >= {0}
        pfet_in_pplus         -       {$pfet_bottom - $pplus_bottom}             >= {0}
        nwell_to_nplus        NW.d    {$nwell_bottom - $nplus_top}               >= {$NW_d}
        nwell_over_pplus      NW.c    {$pplus_bottom - $nwell_bottom}            >= {$NW_c}
        nwell_over_tie        NW.e    {$nwell_top - $ntie_top}                   >= {$NW_e}
        nwell_side            NW.c    {$nwell_overhang + $active_keepout}        >= {$NW_c}
        nwell_width           NW.a    {$nwell_top - $nwell_bottom}               >= {$NW_a}
        psd_over_pfet_bottom  pSD.i   {$pfet_bottom - $psd_bottom}               >= {$pSD_i}
        psd_over_pfet_top     pSD.i   {$psd_top - $pfet_top}                     >= {$pSD_i}
        psd_to_nfet           pSD.j   {$psd_bottom - $nfet_top}                  >= {$pSD_j}
        psd_to_nplus          pSD.d   {$psd_bottom - $nplus_top}                 >= {$pSD_d}
        psd_over_pplus_top    pSD.c   {$psd_top - $pplus_top}                    >= {$pSD_c}
        psd_over_pplus_bottom pSD.c   {$pplus_bottom - $psd_bottom}              >= {$pSD_c}
        psd_side              pSD.c   {$psd_overhang + $active_keepout}          >= {$pSD_c}
        psd_gap_vdd           pSD.b   {2 * ($height - $psd_top)}                 >= {$pSD_b}
        psd_to_ntie           pSD.d1  {$ntie_bottom - $psd_top}                  >= {$pSD_d1}
        nplus_across_vss      Act.b   {2 * $nplus_bottom}                        >= {$Act_b}
        pplus_to_tie_above    Act.b   {2 * $height - $pplus_top - $ntie_top}     >= {$Act_b}
        gate_cont_to_nplus    Cnt.e   {$gate_cont_bottom - $nplus_top}           >= {$Cnt_e}
        gate_cont_to_pplus    Cnt.e   {$pplus_bottom - $gate_cont_top}           >= {$Cnt_e}
        gate_pad_to_nplus     Gat.d   {$gate_cont_bottom - $Cnt_d - $nplus_top}  >= {$Gat_d}
        gate_pad_to_pplus     Gat.d   {$pplus_bottom - $gate_cont_top - $Cnt_d}  >= {$Gat_d}
        input_cont_bottom     -       {4 * $track - $Cnt_a / 2}                  >= {$gate_cont_bottom}
        input_cont_top        -       {4 * $track + $Cnt_a / 2}                  <= {$gate_cont_top}
        ntie_width            Act.a   {$ntie_top - $ntie_bottom}                 >= {$Act_a}
        ntie_side             NW.e    {$ntie_inset + $nwell_overhang}            >= {$NW_e}
        ptie_to_band          pSD.b   {$psd_bottom - $ptie_psd_top}              >= {$pSD_b}
        ptie_across_vss       pSD.b   {2 * ($ptie_bottom - $pSD_c1)}             >= {$pSD_b}
        ptie_to_gate          pSD.j   {$ptie_inset - $pSD_c1 + $active_keepout}  >= {$pSD_j}
        tap_pitch_lu_a        LU.a    {$tap_pitch_max / 2}                       <= {$LU_a}
        tap_pitch_lu_b        LU.b    {$tap_pitch_max / 2}                       <= {$LU_b}
    }

    # kit rule values that the rules above read
    variable kit_names {
        Act_a Act_b Gat_b Gat_c Gat_d Cnt_a Cnt_d Cnt_e NW_a NW_c NW_d NW_e
        pSD_b pSD_c pSD_c1 pSD_d pSD_d1 pSD_i pSD_j M1_a M1_b M1_e_w
        V1_a V1_c V1_c1 LU_a LU_b
    }
}

# rule values of a kit from its KLayout deck
proc template_check::kit_rules {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    if {![file readable $path]} {
        error "no rule values for kit $kit ($path)"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set rules [dict get [json::json2dict $text] drc_rules]
    variable kit_names
    foreach name $kit_names {
        if {![dict exists $rules $name] || ![string is double -strict [dict get $rules $name]]} {
            error "kit $kit has no numeric rule $name"
        }
    }
    return $rules
}

# template numbers, read in a child interpreter so a broken file cannot touch this one
proc template_check::template_values {path} {
    if {![file readable $path]} {
        error "template file $path is missing"
    }
    set child [interp create -safe]
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "template file $path does not load: $message"
    }
    if {![$child eval {namespace exists ::template}]} {
        interp delete $child
        error "template file $path defines no template namespace"
    }
    set values {}
    foreach name [$child eval {info vars ::template::*}] {
        dict set values [namespace tail $name] [$child eval [list set $name]]
    }
    interp delete $child
    return $values
}

# evaluate every rule; returns a list of {name rule status left right}
proc template_check::evaluate {template_path kit} {
    variable rules
    variable kit_names
    set values [template_values $template_path]
    set kit_values [kit_rules $kit]
    foreach name $kit_names {
        dict set values $name [dict get $kit_values $name]
    }

    set results {}
    foreach {name rule left relation right} $rules {
        if {[catch {
            set left_value  [dict with values {expr $left}]
            set right_value [dict with values {expr $right}]
        } message]} {
            error "rule $name cannot be evaluated: $message"
        }
        foreach value [list $left_value $right_value] {
            if {![string is double -strict $value]} {
                error "rule $name gives a non-number: $value"
            }
        }

        # compare on the 5 nm grid, to half a grid step
        set difference [expr {$left_value - $right_value}]
        switch -- $relation {
            >= { set pass [expr {$difference > -0.0025}] }
            <= { set pass [expr {$difference <  0.0025}] }
            <  { set pass [expr {$difference < -0.0025}] }
            default { error "rule $name has an unknown relation $relation" }
        }
        lappend results [list $name $rule [expr {$pass ? "pass" : "fail"}] $left_value $relation $right_value]
    }
    return $results
}

proc template_check::main {arguments} {
    variable here
    set template_path [file join $here template.tcl]
    set kit ihp-sg13g2
    foreach {option value} $arguments {
        switch -- $option {
            -template { set template_path $value }
            -kit      { set kit $value }
            default   { puts stderr "usage: check.tcl ?-template FILE? ?-kit NAME?"; return 2 }
        }
    }

    if {[catch {evaluate $template_path $kit} results]} {
        puts stderr "template check: $results"
        return 1
    }
    set failed 0
    foreach result $results {
        lassign $result name rule status left relation right
        puts [format "%-4s %-22s %-6s %.4f %s %.4f" $status $name $rule $left $relation $right]
        if {$status ne "pass"} {
            incr failed
        }
    }
    puts "template check: [expr {[llength $results] - $failed}] of [llength $results] rules hold"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [template_check::main $argv]
}
