# evt_nsel_1 sizing sweep

set sizing_dir [file dirname [file normalize [info script]]]
set root [file dirname $sizing_dir]
foreach part {settings corners spice} {
    source [file join $root char $part.tcl]
}
source [file join $root benches measure.tcl]

namespace eval sizing {
    variable root $::root
    variable limits [file join $root signoff stress.limits.toml]
    variable run_root [file join $root build sizing nsel]

    # widths and lengths in um, nMOS and pMOS of each inverter
    variable centre {
        select_n 0.42 select_p 0.55 pass 0.74 pullup_w 0.15 pullup_l 1.0 output_n 1.04 output_p 0.55
    }

    # limits of one finger in the gate bands
    variable one_finger {select_n 1.04 select_p 0.95 pass 1.04 pullup_w 0.95 output_n 1.04 output_p 0.95}
}

# vary one group at a time around the centre
proc sizing::candidates {} {
    variable centre
    set result [list centre $centre]
    foreach {name changes} {
        pass_0.50       {pass 0.50}
        pass_1.04       {pass 1.04}
        pullup_l_0.13   {pullup_l 0.13}
        pullup_l_0.50   {pullup_l 0.50}
        pullup_l_2.00   {pullup_l 2.00}
        output_p_0.30   {output_p 0.30}
        output_p_0.95   {output_p 0.95}
        output_n_0.74   {output_n 0.74}
        plan_probe      {pass 0.50 output_n 1.00 output_p 0.15}
    } {
        lappend result $name [dict merge $centre $changes]
    }
    return $result
}

# write the candidate and the driving inverter as X instances, because the kit's models are subcircuits
proc sizing::write_netlist {path name sizes} {
    variable one_finger
    dict for {group value} $sizes {
        if {[dict exists $one_finger $group] && $value > [dict get $one_finger $group] + 1e-9} {
            error "$group of $value um is wider than one finger"
        }
    }
    dict with sizes {
        set lines [list "* evt_nsel_1 sizing candidate $name" "" \
            ".subckt evt_nsel_1 A0 A1 S Y VDD VSS" \
            "XMN0 sel_b S VSS VSS sg13_lv_nmos w=${select_n}u l=0.13u ng=1 m=1" \
            "XMP0 sel_b S VDD VDD sg13_lv_pmos w=${select_p}u l=0.13u ng=1 m=1" \
            "XMN1 node sel_b A0 VSS sg13_lv_nmos w=${pass}u l=0.13u ng=1 m=1" \
            "XMN2 node S A1 VSS sg13_lv_nmos w=${pass}u l=0.13u ng=1 m=1" \
            "XMP1 node Y VDD VDD sg13_lv_pmos w=${pullup_w}u l=${pullup_l}u ng=1 m=1" \
            "XMN3 Y node VSS VSS sg13_lv_nmos w=${output_n}u l=0.13u ng=1 m=1" \
            "XMP3 Y node VDD VDD sg13_lv_pmos w=${output_p}u l=0.13u ng=1 m=1" \
            ".ends" "" \
            ".subckt evt_inv_1 A Y VDD VSS" \
            "XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" \
            "XMP0 Y A VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1" \
            ".ends"]
    }
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

# run both benches on one candidate at one corner
proc sizing::measure {netlist corner folder} {
    set vdd [dict get $corner vdd]
    set run [file join $folder restore]
    set models [file join [spice::models_dir] models]
    spice::run $run [restore::deck restore $corner [list $netlist] $models]
    set figures [restore::dynamic $run $vdd]
    set run [file join $folder restore_static]
    spice::run $run [restore::deck restore_static $corner [list $netlist] $models]
    dict set figures node_drop_mv [restore::static \
        [lmap selected {a0 a1} {file join $run restore_static_$selected.dat}]]
    return $figures
}

proc sizing::row {corner name sizes figures} {
    dict with sizes {}
    dict with figures {}
    return [format "%-19s %-14s %4.2f %4.2f/%4.2f %4.2f/%4.2f  %6.3f %6.3f  %6.3f %6.3f  %6.2f %6.2f  %9.5f" \
        [dict get $corner name] $name $pass $pullup_w $pullup_l $output_n $output_p \
        $trip_up_v $trip_down_v $nm_low_v $nm_high_v $settle_rise_ns $settle_fall_ns $node_drop_mv]
}

proc sizing::header {} {
    set layout "%-19s %-14s %-4s %-9s %-9s  %-13s  %-13s  %-13s  %-9s"
    return [join [list \
        [format $layout corner candidate pass pull-up output "trip up/down" "nm low/high" "settle Y f/r" "drop"] \
        [format $layout "" "" um "w/l um" "n/p um" V V ns mV]] \n]
}

# run the sweep
proc sizing::main {argv} {
    variable limits
    variable run_root
    set candidates [sizing::candidates]
    set names [dict keys $candidates]
    if {[llength $argv]} {
        foreach name $argv {
            if {$name ni $names} {
                error "unknown candidate $name (known: [join $names])"
            }
        }
        set names $argv
    }
    set corners [corners::read_file $limits]

    set start [clock milliseconds]
    file mkdir $run_root
    set table [open [file join $run_root table.txt] w]
    puts [sizing::header]
    puts $table [sizing::header]
    foreach name $names {
        set sizes [dict get $candidates $name]
        set folder [file join $run_root $name]
        set netlist [file join $folder evt_nsel_1.spice]
        sizing::write_netlist $netlist $name $sizes
        foreach corner $corners {
            set figures [sizing::measure $netlist $corner [file join $folder [dict get $corner name]]]
            set line [sizing::row $corner $name $sizes $figures]
            puts $line
            puts $table $line
            flush $table
        }
    }
    close $table
    puts [format "sizing: %d candidates at %d corners in %.1f s" [llength $names] [llength $corners] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[catch {sizing::main $argv} message]} {
    puts stderr "sizing: $message"
    exit 1
}
