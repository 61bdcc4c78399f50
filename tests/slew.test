# Output slew of evt_nsel_1 in STA

package require tcltest
namespace import -force tcltest::*

source [file join $root char libread.tcl]

set slew_work [file join $work slew]
file mkdir $slew_work

# time a chain of evt_inv_1, evt_nsel_1 and evt_inv_1 with OpenSTA at one corner,
# 40 ps into the chain and 10 fF at its end; returns the arrival in ns and the
# pins over their slew limit as {pin limit slew}, once per corner for this test run
proc sta_chain {corner} {
    global slew_work root sta_chains
    if {[info exists sta_chains($corner)]} {
        return $sta_chains($corner)
    }
    set netlist [file join $slew_work chain.v]
    set out [open $netlist w]
    puts $out [join {
        "module chain (in, s, a1, out);"
        "  input in, s, a1;"
        "  output out;"
        "  wire a0, y;"
        "  evt_inv_1 driver (.A(in), .Y(a0));"
        "  evt_nsel_1 selector (.A0(a0), .A1(a1), .S(s), .Y(y));"
        "  evt_inv_1 receiver (.A(y), .Y(out));"
        "endmodule"
    } \n]
    close $out

    set script [file join $slew_work chain_$corner.tcl]
    set out [open $script w]
    puts $out [join [list \
        "read_liberty [file join $root build lib evtrak_$corner.lib]" \
        "read_verilog $netlist" \
        "link_design chain" \
        "set_input_transition 0.04 \[all_inputs\]" \
        "set_load 0.010 \[get_ports out\]" \
        "set_case_analysis 0 \[get_ports s\]" \
        "set_case_analysis 0 \[get_ports a1\]" \
        "report_checks -unconstrained -from \[get_ports in\] -to \[get_ports out\] -fall_through \[get_pins receiver/A\] -digits 4" \
        "report_check_types -max_slew -violators"] \n]
    close $out
    set output [exec sta -no_init -no_splash -exit $script 2>@1]

    if {![regexp -line {^\s*(-?[0-9.]+)\s+data arrival time} $output -> arrival]} {
        error "sta: no arrival time in the report of $corner: $output"
    }
    if {![regexp {selector/Y \(evt_nsel_1\)} $output]} {
        error "sta: the path of $corner does not pass the selector"
    }
    set over {}
    foreach {- pin limit slew} [regexp -all -inline -line {^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+-[0-9.]+ \(VIOLATED\)} $output] {
        lappend over [list $pin $limit $slew]
    }
    set sta_chains($corner) [dict create arrival $arrival over $over]
    return $sta_chains($corner)
}

test slew-1.0 {the chain through evt_nsel_1 is timed at both slow corners, slower when cold} -body {
    set cold [dict get [sta_chain slow_1p08V_m40C] arrival]
    set hot [dict get [sta_chain slow_1p08V_125C] arrival]
    puts [format "  slew: chain arrival %.3f ns at slow_1p08V_m40C, %.3f ns at slow_1p08V_125C" $cold $hot]
    expr {$cold > $hot && $hot > 0}
} -result 1

test slew-2.0 {a chain through evt_nsel_1 keeps every pin within max_transition at both slow corners} -body {
    set report {}
    foreach corner {slow_1p08V_m40C slow_1p08V_125C} {
        set over [dict get [sta_chain $corner] over]
        puts "  slew: $corner, over the limit: $over"
        lappend report $corner [llength $over]
    }
    set report
} -result {slow_1p08V_m40C 0 slow_1p08V_125C 0}

# every transition table under a Liberty group, at any depth
proc transition_tables {group} {
    set result {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] ne "group"} {
            continue
        }
        if {[lindex $child 1] in {rise_transition fall_transition}} {
            lappend result $child
        } else {
            lappend result {*}[transition_tables $child]
        }
    }
    return $result
}

# The libraries as built, read apart from the characteriser: the top of each index, the
# library's max_transition and the largest transition in its tables
proc library_slews {corner} {
    global root
    set in [open [file join $root build lib evtrak_$corner.lib]]
    set library [libread::parse [read $in]]
    close $in
    set template [lindex [libread::groups $library lu_table_template] 0]
    set index ""
    foreach child [lindex $template 3] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq "index_1"} {
            set index [lmap value [split [lindex $child 2 0] ,] {string trim $value}]
        }
    }
    set largest 0.0
    set tables [transition_tables $library]
    foreach table $tables {
        foreach row [libread::table $table] {
            set largest [expr {max($largest, [tcl::mathfunc::max {*}$row])}]
        }
    }
    return [dict create top [lindex $index end] max_transition [libread::attribute $library default_max_transition] \
        largest $largest tables [llength $tables]]
}

test slew-2.1 {each library's index reaches its largest output transition, and its max_transition is the index's top} -body {
    set report {}
    foreach corner [exec tclsh [file join $root char corners.tcl] [file join $root signoff evtrak.toml]] {
        set figures [library_slews $corner]
        dict with figures {
            puts [format "  slew: %s, index top %g ns, max_transition %g ns, largest transition %g ns in %d tables" \
                $corner $top $max_transition $largest $tables]
            lappend report $corner [expr {$tables > 0 && $largest <= $top && $max_transition == $top}]
        }
    }
    set report
} -result {typ_1p20V_25C 1 slow_1p08V_125C 1 fast_1p32V_m40C 1 slow_1p08V_m40C 1}

cleanupTests
