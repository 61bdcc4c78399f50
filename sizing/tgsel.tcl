# evt_tgsel_1 sizing sweep

set sizing_dir [file dirname [file normalize [info script]]]
set root [file dirname $sizing_dir]
source [file join $root char char.tcl]
source [file join $root char compare.tcl]

namespace eval sizing {
    variable root $::root
    variable limits [file join $root signoff evtrak.toml]
    variable run_root [file join $root build sizing]
    variable corner_names {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}

    # group the widths (um) and centre the sweep
    variable groups {pass_n pass_p select_n select_p output_n output_p}
    variable centre {pass_n 0.42 pass_p 0.60 select_n 0.42 select_p 0.55 output_n 0.74 output_p 0.95}

    # limit each group to one finger of the layout
    variable one_finger {pass_n 0.46 pass_p 0.95 select_n 1.04 select_p 0.95 output_n 1.04 output_p 0.95}

    # print rows at this load (pF)
    variable row_load 0.01

    # list the figures of a row
    variable keys {
        a0_rise a0_fall a1_rise a1_fall s_a0_high_rise s_a0_high_fall s_a0_low_rise s_a0_low_fall
        slew_rise slew_fall energy energy_driven cap_A0 cap_S leakage
    }
}

# restrict the table to one input transition and three loads
set settings::slews {0.04}
set settings::loads {0.001 0.01 0.04}
set settings::capacitance_point {1 2}

# vary one group at a time, then combine two of them
proc sizing::candidates {} {
    variable centre
    set result [list centre $centre]
    foreach {name changes} {
        pass_n_0.30             {pass_n 0.30}
        pass_n_0.46             {pass_n 0.46}
        pass_p_0.42             {pass_p 0.42}
        pass_p_0.80             {pass_p 0.80}
        pass_p_0.95             {pass_p 0.95}
        select_0.55_0.74        {select_n 0.55 select_p 0.74}
        select_0.74_0.95        {select_n 0.74 select_p 0.95}
        output_0.74_1.12        {output_p 1.12}
        pass_n_0.46_output_1.12 {pass_n 0.46 output_p 1.12}
    } {
        lappend result $name [dict merge $centre $changes]
    }
    return $result
}

# count the fingers of one device
proc sizing::fingers {group width} {
    variable one_finger
    set limit [dict get $one_finger $group]
    if {$width <= $limit + 1e-9} {
        return 1
    }
    if {[string match pass_* $group] || $width / 2.0 > $limit + 1e-9} {
        error "sizing: $group of $width um does not fit the layout"
    }
    return 2
}

# write one schematic netlist of evt_tgsel_1 with the given widths
# The devices are written as X instances, because the kit's ngspice models are subcircuits and an M line finds no model.
proc sizing::write_netlist {path name widths} {
    set devices {
        XMN0 {sel_b S VSS VSS}   nmos select_n
        XMP0 {sel_b S VDD VDD}   pmos select_p
        XMN1 {node sel_b A0 VSS} nmos pass_n
        XMP1 {node S A0 VDD}     pmos pass_p
        XMN2 {node S A1 VSS}     nmos pass_n
        XMP2 {node sel_b A1 VDD} pmos pass_p
        XMN3 {Y node VSS VSS}    nmos output_n
        XMP3 {Y node VDD VDD}    pmos output_p
    }
    set lines [list "* evt_tgsel_1 sizing candidate $name" "" ".subckt evt_tgsel_1 A0 A1 S Y VDD VSS"]
    foreach {device nets type group} $devices {
        set width [dict get $widths $group]
        set count [sizing::fingers $group $width]
        lappend lines [format "%s %s sg13_lv_%s w=%.2fu l=0.13u ng=%d m=1" \
            $device [join $nets] $type $width $count]
    }
    lappend lines ".ends"
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

# find a load in the table
proc sizing::load_index {load} {
    set index [lsearch -exact -real $settings::loads $load]
    if {$index < 0} {
        error "sizing: load $load pF is not in the table"
    }
    return $index
}

# pick the slowest-state arc of a pin with the given side levels
proc sizing::arc {result pin levels} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc pin] ne $pin || ([dict exists $arc when] && [dict get $arc when] ne "")} {
            continue
        }
        set state [dict get $arc state_rise]
        set match 1
        dict for {name level} $levels {
            if {[dict get $state $name] != $level} {
                set match 0
            }
        }
        if {$match} {
            return $arc
        }
    }
    error "sizing: no arc from $pin with side state {$levels}"
}

# collect the figures at one load, in ps, fF, fJ and pW
# The select arcs are taken by side state rather than sense, because the sense of the kit's non-inverting mux2_1 is the opposite.
proc sizing::figures {result output load} {
    set index [sizing::load_index $load]
    set point [compare::point $result A0 $output 1 [expr {$index + 1}]]
    set figures [dict create]
    foreach edge {rise fall} {
        dict set figures a0_$edge [dict get $point delay_$edge]
        dict set figures slew_$edge [dict get $point slew_$edge]
    }
    foreach key {energy energy_driven} {
        dict set figures $key [dict get $point $key]
    }
    dict set figures cap_A0 [dict get $point capacitance]
    dict set figures leakage [expr {[dict get $point leakage] * 1000.0}]

    set other [sizing::arc $result A1 {}]
    foreach edge {rise fall} {
        dict set figures a1_$edge [expr {[lindex [dict get $other delay_$edge] $index] * 1e3}]
    }
    foreach {label level} {s_a0_high 1 s_a0_low 0} {
        set arc [sizing::arc $result S [list A0 $level]]
        foreach edge {rise fall} {
            dict set figures ${label}_$edge [expr {[lindex [dict get $arc delay_$edge] $index] * 1e3}]
        }
    }
    set cap [dict get [dict get $result inputs] S]
    dict set figures cap_S [expr {([dict get $cap rise] + [dict get $cap fall]) / 2.0 * 1e3}]
    return $figures
}

# format one row
proc sizing::row {corner name widths figures} {
    variable keys
    if {[dict size $widths]} {
        set sizes [format "%4.2f/%4.2f  %4.2f/%4.2f  %4.2f/%4.2f" \
            {*}[lmap group $sizing::groups {dict get $widths $group}]]
    } else {
        set sizes [format "%-32s" "(extracted)"]
    }
    return [format "%-16s %-23s %s  %5.1f %5.1f  %5.1f %5.1f  %5.1f %5.1f  %5.1f %5.1f  %5.1f %5.1f  %5.2f %5.2f  %4.2f %4.2f  %7.1f" \
        $corner $name $sizes {*}[lmap key $keys {dict get $figures $key}]]
}

# format the two header lines
proc sizing::header {} {
    set layout "%-16s %-23s %-32s  %-11s  %-11s  %-11s  %-11s  %-11s  %-11s  %-9s  %7s"
    return [join [list \
        [format $layout corner candidate "pass n/p    select n/p  output n/p" "A0>Y r/f" "A1>Y r/f" "S>Y A0=1" \
            "S>Y A0=0" "Y tr r/f" "E A0 +CV2" "C A0/S" leakage] \
        [format $layout "" "" um ps ps "r/f ps" "r/f ps" "r/f ps" fJ fF pW]] \n]
}

# characterise one netlist at one corner and keep every load's figures
proc sizing::measure {cell netlist corner_name folder name} {
    variable limits
    set corner [corners::find $limits $corner_name]
    puts "sizing: $name at $corner_name"
    set description [cells::get $cell]
    set run [file join $folder $corner_name]
    set screen [char::screen_cell $cell $description $corner $netlist $run]
    set result [char::logic_cell $cell $description $corner $netlist $run $screen]
    set result [dict merge $result [dict create cell $cell corner $corner area 0]]
    set output [lindex [dict keys [dict get $description outputs]] 0]
    set rows {}
    foreach load $settings::loads {
        set figures [sizing::figures $result $output $load]
        lappend rows [list $corner_name $load $figures]
    }
    return $rows
}

# write every load's figures as a tab-separated file
proc sizing::write_figures {path name widths rows} {
    variable keys
    set out [open $path w]
    puts $out [join [concat candidate corner load_pF $sizing::groups $keys] \t]
    foreach row $rows {
        lassign $row corner_name load figures
        set sizes [lmap group $sizing::groups {
            expr {[dict exists $widths $group] ? [dict get $widths $group] : "-"}
        }]
        set values [lmap key $keys {format %.4g [dict get $figures $key]}]
        puts $out [join [concat $name $corner_name $load $sizes $values] \t]
    }
    close $out
}

# run the sweep
proc sizing::main {argv} {
    variable run_root
    variable corner_names
    variable row_load
    variable root

    # check the candidate names
    set candidates [sizing::candidates]
    set names [concat [dict keys $candidates] sg13g2_mux2_1]
    if {[llength $argv]} {
        foreach name $argv {
            if {$name ni $names} {
                error "unknown candidate $name (known: [join $names])"
            }
        }
        set names $argv
    }

    # open the table
    set start [clock milliseconds]
    file mkdir $run_root
    set table [open [file join $run_root table.txt] w]
    puts [sizing::header]
    puts $table [sizing::header]

    foreach name $names {
        set folder [file join $run_root $name]

        # measure the kit cell extracted and the candidates as schematics
        if {$name eq "sg13g2_mux2_1"} {
            set cell sg13g2_mux2_1
            set netlist [file join $root build extracted sg13g2_mux2_1.spice]
            set widths {}
            if {![file readable $netlist]} {
                error "no $netlist, run 'signoff extract signoff/evtrak.toml sg13g2_mux2_1' first"
            }
        } else {
            set cell evt_tgsel_1
            set widths [dict get $candidates $name]
            set netlist [file join $folder evt_tgsel_1.spice]
            sizing::write_netlist $netlist $name $widths
        }

        # print each corner's row at the row load
        set rows {}
        foreach corner_name $corner_names {
            set measured [sizing::measure $cell $netlist $corner_name $folder $name]
            lappend rows {*}$measured
            foreach entry $measured {
                lassign $entry - load figures
                if {$load == $row_load} {
                    set line [sizing::row $corner_name $name $widths $figures]
                    puts $line
                    puts $table $line
                    flush $table
                }
            }
        }
        sizing::write_figures [file join $folder figures.tsv] $name $widths $rows
    }
    close $table
    puts [format "sizing: %d candidates at %d corners in %.1f s" [llength $names] \
        [llength $corner_names] [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[catch {sizing::main $argv} message]} {
    puts stderr "sizing: $message"
    exit 1
}
