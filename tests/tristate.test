# Three-state characterisation tests

package require tcltest
namespace import -force tcltest::*

set char_dir [file join $root char]
source [file join $char_dir char.tcl]
source [file join $char_dir libread.tcl]
source [file join $char_dir verilog.tcl]
source [file join $char_dir liberty.tcl]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]
set tristate_limits [file join $root signoff evtrak.limits.toml]
set tristate_work [file join $work tristate]
set typical_lib [file join $root build lib evtrak_typ_1p20V_25C.lib]
set ebufn_netlist [file join $root build extracted evt_ebufn_1.spice]
file mkdir $tristate_work

# read a test input
proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

# parse a Liberty file
proc parse_liberty {path} {
    if {![file readable $path]} {
        error "cannot read Liberty $path"
    }
    set in [open $path]
    set library [libread::parse [read $in]]
    close $in
    return $library
}

# find one pin of one cell
proc library_pin {library cell_name pin_name} {
    foreach cell [libread::groups $library cell] {
        if {[lindex $cell 2 0] ne $cell_name} {
            continue
        }
        foreach pin [libread::groups $cell pin] {
            if {[lindex $pin 2 0] eq $pin_name} {
                return $pin
            }
        }
    }
    error "no pin $pin_name of $cell_name in the library"
}

# ---- enable point

# build raw values of a clean enable of Z to 1, TE_B falling first
proc enable_raw {args} {
    return [dict merge [dict create \
        d1 3e-11 s1 2.5e-11 q1 -2e-14 c1 4.8e-15 b1 0.0 e1 1.2 g1 0.0 \
        q2 1e-15 c2 -3.6e-15 b2 1.2 g2 0.0] $args]
}

# measure an enable point at 1.2 V and 10 fF
proc enable_figures {raw {value 1} {disabled 1} {leaks {0 0}} {times {0.05 2.05 4.05}}} {
    foreach window {1 2} leak $leaks {
        if {![dict exists $raw f$window]} {
            dict set raw f$window [expr {[string is double -strict $leak] ? $leak : 0.0}]
        }
    }
    return [measure::enable_point $raw 1.2 $value $disabled 0.01 $times $leaks]
}

# give the settling band at 1.2 V
proc settle_band {} {
    return [expr {1.2 * $settings::settle_pct / 100.0}]
}

# TE_B falls and Z rises, 30 ps after it with a 25 ps transition. The supply
# gives 20 fC at 1.2 V, 24 fJ, of which the 10 fF load takes CV2 = 14.4 fJ, so
# 9.6 fJ is left. At the disable edge 1 fC flows back, -1.2 fJ. TE_B gives
# 4.8 fC as it falls, 4 fF, and takes 3.6 fC as it rises, 3 fF.
test tristate-enable-1.0 {a clean enable to 1 gives the figures worked out by hand} -body {
    set figures [enable_figures [enable_raw]]
    list [lsort [dict keys $figures]] [format "%.4f %.4f %.4f %.4f %.4f %.4f" \
        [dict get $figures delay_rise] [dict get $figures slew_rise] [dict get $figures energy_rise] \
        [dict get $figures disable_energy] [dict get $figures cap_rise] [dict get $figures cap_fall]]
} -result {{cap_fall cap_rise delay_rise disable_energy energy_rise slew_rise} {0.0300 0.0250 0.0096 -0.0012 0.0030 0.0040}}

# Z falls, so the supply charges no load and the whole 24 fJ stays
test tristate-enable-1.1 {a clean enable to 0 takes no CV2 off its energy} -body {
    set figures [enable_figures [enable_raw b1 1.2 e1 0.0 b2 0.0] 0]
    list [lsort [dict keys $figures]] [format "%.4f %.4f %.4f %.4f %.4f %.4f" \
        [dict get $figures delay_fall] [dict get $figures slew_fall] [dict get $figures energy_fall] \
        [dict get $figures disable_energy] [dict get $figures cap_rise] [dict get $figures cap_fall]]
} -result {{cap_fall cap_rise delay_fall disable_energy energy_fall slew_fall} {0.0300 0.0250 0.0240 -0.0012 0.0030 0.0040}}

# An enable pin that disables at 0 rises at the first edge, so its charges come in the other order
test tristate-enable-1.2 {the capacitances swap with the pin's disabling level} -body {
    set low [enable_figures [enable_raw c1 -4.8e-15 c2 3.6e-15] 1 0]
    set high [enable_figures [enable_raw] 1 1]
    format "%.4f %.4f %.4f %.4f" [dict get $low cap_rise] [dict get $low cap_fall] \
        [dict get $high cap_rise] [dict get $high cap_fall]
} -result {0.0040 0.0030 0.0030 0.0040}

test tristate-enable-1.3 {charges of a pin that disables at 1, read as one that disables at 0, fail} -body {
    enable_figures [enable_raw] 1 0
} -returnCodes error -match glob -result {*capacitance*not positive*}

# settling
test tristate-enable-2.0 {Z just inside the settling band of 0 before the enable edge passes} -body {
    dict exists [enable_figures [enable_raw b1 [expr {0.995 * [settle_band]}]]] delay_rise
} -result 1

test tristate-enable-2.1 {Z just past the settling band of 0 before the enable edge fails} -body {
    enable_figures [enable_raw b1 [expr {1.005 * [settle_band]}]]
} -returnCodes error -match glob -result {*output before it is enabled is 0.0241 V*}

test tristate-enable-2.2 {Z enabled to 0 passes just inside the band of VDD and fails just past it} -body {
    lmap share {0.995 1.005} {
        catch {enable_figures [enable_raw b1 [expr {1.2 - $share * [settle_band]}] e1 0.0 b2 0.0] 0}
    }
} -result {0 1}

test tristate-enable-2.3 {Z that does not reach its rail after the enable edge fails} -body {
    enable_figures [enable_raw e1 1.1]
} -returnCodes error -match glob -result {*output after it is enabled is 1.1000 V*}

test tristate-enable-2.4 {Z off its rail before the disable edge fails} -body {
    enable_figures [enable_raw b2 1.1]
} -returnCodes error -match glob -result {*output before it is disabled is 1.1000 V*}

test tristate-enable-2.5 {a transition of zero or below fails} -body {
    lmap slew {0.0 -1e-12} {
        catch {enable_figures [enable_raw s1 $slew]} message
        set message
    }
} -result {{measure: rise transition 0.0 is not positive} {measure: rise transition -1e-12 is not positive}}

# missing and garbled values
test tristate-enable-3.0 {a missing value fails} -body {
    enable_figures [dict remove [enable_raw] b2]
} -returnCodes error -match glob -result {*no value for b2*}

test tristate-enable-3.1 {a garbled value fails} -body {
    enable_figures [enable_raw q1 -2e-14x]
} -returnCodes error -match glob -result {*q1 is '-2e-14x', not a number*}

test tristate-enable-3.2 {a value that is not a number fails} -body {
    enable_figures [enable_raw c2 NaN]
} -returnCodes error -match glob -result {*c2 is 'NaN', not a number*}

test tristate-enable-3.3 {a single static current for two windows fails} -body {
    enable_figures [enable_raw] 1 1 {-1e-7}
} -returnCodes error -match glob -result {*1 static currents*}

test tristate-enable-3.4 {a garbled static current fails} -body {
    enable_figures [enable_raw] 1 1 {-1e-7 -2e-O7}
} -returnCodes error -match glob -result {*}

test tristate-enable-3.5 {an infinite static current fails} -body {
    enable_figures [enable_raw] 1 1 {-1e-7 -Inf}
} -returnCodes error -match glob -result {*static current*}

# window 2 draws 1 fC in 2 ns, a mean of 0.5 uA, so 25 nA may remain at its end
test tristate-enable-3.6 {an enable pin whose supply current at the end of the disable window stands 26 nA off fails} -body {
    list [dict exists [enable_figures [enable_raw f2 24e-9]] delay_rise] [catch {enable_figures [enable_raw f2 26e-9]} message] \
        [string match {*supply current at the end of the disable edge*} $message]
} -result {1 1 1}

# Windows of 2 and 3 ns: 0.1 uA takes 0.2 fC or 0.3 fC off, 0.2 uA 0.4 fC or
# 0.6 fC. Enable: (20 - 0.2) fC at 1.2 V is 23.76 fJ, less 14.4 fJ is 9.36 fJ,
# or 9.12 fJ with 0.4 fC. Disable: -(1 + 0.6) fC is -1.92 fJ, or -1.56 fJ with 0.3 fC.
test tristate-enable-4.0 {each static current is taken off its own window, in either order} -body {
    set one [enable_figures [enable_raw] 1 1 {-1e-7 -2e-7} {0.05 2.05 5.05}]
    set two [enable_figures [enable_raw] 1 1 {-2e-7 -1e-7} {0.05 2.05 5.05}]
    format "%.5f %.5f %.5f %.5f" [dict get $one energy_rise] [dict get $one disable_energy] \
        [dict get $two energy_rise] [dict get $two disable_energy]
} -result {0.00936 -0.00192 0.00912 -0.00156}

# ---- disable point

# build raw values of a clean disable, the driver sinking 140 uA
proc disable_raw {args} {
    return [dict merge [dict create on -1.4e-4 off 1e-9 d1 4e-11 s1 1.4e-11] $args]
}

test tristate-disable-1.0 {a clean disable gives its delay and current fall time in ns} -body {
    set figures [measure::disable_point [disable_raw]]
    list [lsort [dict keys $figures]] [format "%.4f %.4f" [dict get $figures delay] [dict get $figures slew]]
} -result {{delay slew} {0.0400 0.0140}}

test tristate-disable-1.1 {a driver that sinks and one that sources both give figures} -body {
    lmap raw [list [disable_raw] [disable_raw on 8.2e-5 off -1e-9 d1 5e-12 s1 2.2e-11]] {
        set figures [measure::disable_point $raw]
        format "%.4f %.4f" [dict get $figures delay] [dict get $figures slew]
    }
} -result {{0.0400 0.0140} {0.0050 0.0220}}

# limits
test tristate-disable-2.0 {a current at the end of exactly 10% passes, of either sign} -body {
    lmap {on off} {-1e-4 1e-5 1e-4 -1e-5 -1e-4 -1e-5} {
        dict exists [measure::disable_point [disable_raw on $on off $off]] delay
    }
} -result {1 1 1}

test tristate-disable-2.1 {a current at the end just over 10% fails} -body {
    measure::disable_point [disable_raw on -1e-4 off 1.001e-5]
} -returnCodes error -match glob -result {*still carries 1e-05 A of -0.0001 A*}

test tristate-disable-2.2 {a current before the edge of 1 nA passes, and one just under fails} -body {
    list [dict exists [measure::disable_point [disable_raw on 1e-9 off 0]] delay] \
        [catch {measure::disable_point [disable_raw on -0.999e-9 off 0]} message] $message
} -result {1 1 {measure: the driver carries -9.99e-10 A before it is disabled, no current to cut}}

test tristate-disable-2.3 {a current fall time of zero or below fails} -body {
    lmap slew {0.0 -1e-12} {
        catch {measure::disable_point [disable_raw s1 $slew]} message
        set message
    }
} -result {{measure: the current falls in 0.0 s, not a positive time} {measure: the current falls in -1e-12 s, not a positive time}}

# missing and garbled values
test tristate-disable-3.0 {a missing value fails} -body {
    measure::disable_point [dict remove [disable_raw] off]
} -returnCodes error -match glob -result {*no value for off*}

test tristate-disable-3.1 {a garbled value fails} -body {
    measure::disable_point [disable_raw d1 4e-11s]
} -returnCodes error -match glob -result {*d1 is '4e-11s', not a number*}

test tristate-disable-3.2 {a current that is not finite fails} -body {
    measure::disable_point [disable_raw on -Inf]
} -returnCodes error -match glob -result {*on is '-Inf', not a number*}

# ---- hidden states and enable states

test tristate-hidden-1.0 {A of the buffer is hidden while TE_B is high, and only with the condition given} -body {
    list [logic::hidden_states {Z "A"} A {A TE_B} {Z "TE_B"}] [logic::hidden_states {Z "A"} A {A TE_B}]
} -result {{{TE_B 1}} {}}

test tristate-hidden-1.1 {TE_B is never hidden, as it turns Z on or off in every state} -body {
    logic::hidden_states {Z "A"} TE_B {A TE_B} {Z "TE_B"}
} -result {}

test tristate-hidden-1.2 {a condition that reads a pin which is not an input fails} -body {
    logic::hidden_states {Z "A"} A {A TE_B} {Z "TE_B&EN"}
} -returnCodes error -match glob -result {*reads EN, which is not an input*}

test tristate-hidden-1.3 {a condition of an output that the cell does not have fails} -body {
    logic::hidden_states {Z "A"} A {A TE_B} {Y "TE_B"}
} -returnCodes error -match glob -result {*three-state condition of Y, which is not an output*}

test tristate-states-1.0 {TE_B of the buffer enables Z to A in two side states, and disables it at 1} -body {
    char::enable_states "A" "TE_B" TE_B {A TE_B}
} -result {{state {A 0} disabled 1 value 0} {state {A 1} disabled 1 value 1}}

test tristate-states-1.1 {an active-high enable disables at 0} -body {
    char::enable_states "A" "!EN" EN {A EN}
} -result {{state {A 0} disabled 0 value 0} {state {A 1} disabled 0 value 1}}

test tristate-states-1.2 {a pin that never changes the condition fails} -body {
    char::enable_states "A" "TE_B" A {A TE_B}
} -returnCodes error -match glob -result {*A never switches the output between driving and floating*}

test tristate-states-1.3 {a pin that disables the output at either level fails} -body {
    char::enable_states "A" "EN^B" EN {A B EN}
} -returnCodes error -match glob -result {*disables the output at either level*}

# ---- enable and disable tables

# build the runs of one side state
# The disable energy is marked with -0.009 pJ at every load but the lightest.
proc tristate_run {state value disabled enable_delay disable_delays} {
    set edge [expr {$value ? "rise" : "fall"}]
    set energies {-0.001 -0.002 -0.003 -0.004 -0.005}
    set enable {}
    for {set row 0} {$row < [llength $settings::slews]} {incr row} {
        for {set column 0} {$column < [llength $settings::loads]} {incr column} {
            set energy [expr {$column == 0 ? [lindex $energies $row] : -0.009}]
            lappend enable [dict create delay_$edge $enable_delay slew_$edge 0.03 energy_$edge 0.005 \
                disable_energy $energy cap_rise 0.003 cap_fall 0.0032]
        }
    }
    set disable [lmap delay $disable_delays {dict create delay $delay slew [expr {$delay / 2.0}]}]
    return [dict create state $state disabled $disabled value $value enable $enable disable $disable]
}

# Two side states for each level. The slowest of each group differs between
# the enable and the disable edge, so that every choice shows.
proc tristate_runs {} {
    list \
        [tristate_run {A 1 B 0} 1 1 0.12 {0.005 0.006 0.007 0.008 0.009}] \
        [tristate_run {A 1 B 1} 1 1 0.10 {0.006 0.007 0.008 0.009 0.010}] \
        [tristate_run {A 0 B 0} 0 1 0.07 {0.045 0.055 0.065 0.075 0.085}] \
        [tristate_run {A 0 B 1} 0 1 0.09 {0.040 0.050 0.060 0.070 0.080}]
}

test tristate-tables-1.0 {the slowest side state of each edge is taken, listed first or last} -body {
    set runs [tristate_runs]
    lmap order [list $runs [lreverse $runs]] {
        set tables [char::three_state_tables $order]
        list [dict get $tables enable state_rise] [dict get $tables enable state_fall] \
            [dict get $tables disable state_rise] [dict get $tables disable state_fall]
    }
} -result {{{A 1 B 0} {A 0 B 1} {A 0 B 0} {A 1 B 1}} {{A 1 B 0} {A 0 B 1} {A 0 B 0} {A 1 B 1}}}

test tristate-tables-1.1 {disable rise comes from the state that drives 0, disable fall from the one that drives 1} -body {
    set tables [char::three_state_tables [tristate_runs]]
    list [lindex [dict get $tables disable delay_rise] 0] [lindex [dict get $tables disable delay_fall] 0] \
        [lindex [dict get $tables enable delay_rise] 0] [lindex [dict get $tables enable delay_fall] 0]
} -result {0.045 0.006 0.12 0.09}

test tristate-tables-1.2 {disable tables hold each input transition's value at every load} -body {
    set tables [char::three_state_tables [tristate_runs]]
    set expected {}
    foreach delay {0.045 0.055 0.065 0.075 0.085} {
        lappend expected {*}[lrepeat [llength $settings::loads] $delay]
    }
    list [llength [dict get $tables disable delay_rise]] [expr {[dict get $tables disable delay_rise] eq $expected}] \
        [lrange [dict get $tables disable slew_fall] 4 5]
} -result {25 1 {0.003 0.0035}}

test tristate-tables-1.3 {the senses follow the pin's disabling level} -body {
    set low [lmap run [tristate_runs] {dict replace $run disabled 0}]
    lmap runs [list [tristate_runs] $low] {
        set tables [char::three_state_tables $runs]
        list [dict get $tables enable sense] [dict get $tables disable sense]
    }
} -result {{negative_unate positive_unate} {positive_unate negative_unate}}

test tristate-tables-1.4 {the disable energy of each side state is read at the lightest load} -body {
    set tables [char::three_state_tables [tristate_runs]]
    lmap entry [dict get $tables disable_energy] {
        list [dict get $entry when] [dict get $entry energy]
    }
} -result {{A&!B {-0.001 -0.002 -0.003 -0.004 -0.005}} {A&B {-0.001 -0.002 -0.003 -0.004 -0.005}} {!A&!B {-0.001 -0.002 -0.003 -0.004 -0.005}} {!A&B {-0.001 -0.002 -0.003 -0.004 -0.005}}}

test tristate-tables-1.5 {runs with no side state that enables Z to 1 fail} -body {
    char::three_state_tables [lrange [tristate_runs] 2 3]
} -returnCodes error -match glob -result {*no side state enables the output to 1*}

# ---- Liberty and Verilog

# build figures of a hand-made three-state buffer
proc tristate_figures {} {
    set table [lrepeat 25 0.05]
    set arc [dict create output Z pin A sense positive_unate when "" conditions {!TE_B}]
    foreach key {delay_rise slew_rise energy_rise delay_fall slew_fall energy_fall} {
        dict set arc $key $table
    }
    set pin [dict create rise 0.002 fall 0.002 rise_range {0.002 0.002} fall_range {0.002 0.002}]
    set hidden [list [dict create pin A state {TE_B 1} when TE_B \
        energy_rise [lrepeat 5 0.001] energy_fall [lrepeat 5 0.004] \
        cap_rise [lrepeat 5 0.002] cap_fall [lrepeat 5 0.002]]]
    set runs [list \
        [tristate_run {A 1} 1 1 0.03 {0.01 0.01 0.01 0.01 0.01}] \
        [tristate_run {A 0} 0 1 0.04 {0.02 0.02 0.02 0.02 0.02}]]
    set capacitance [dict create rise 0.0017 fall 0.0017 rise_range {0.0017 0.0017} fall_range {0.0017 0.0017}]
    set three_state [dict create Z [dict create condition TE_B capacitance $capacitance \
        pins [dict create TE_B [char::three_state_tables $runs]]]]
    return [dict create cell ebufn_case class logic area 12.9 \
        corner [corners::find $::tristate_limits typ_1p20V_25C] \
        index [dict create slews $settings::default_slews loads $settings::loads] \
        inputs [dict create A $pin TE_B $pin] outputs {Z "A"} \
        leakage {{!A&!TE_B 120.0} {!A&TE_B 90.0} {A&!TE_B 100.0} {A&TE_B 100.0}} \
        arcs [list $arc] hidden $hidden three_state $three_state]
}

# run the Liberty writer on figures; returns its exit code and output
proc write_tristate_liberty {name figures} {
    set path [file join $::tristate_work $name.dict]
    set out [open $path w]
    puts $out $figures
    close $out
    set status [catch {
        exec tclsh [file join $::char_dir liberty.tcl] [file join $::tristate_work $name.lib] $path 2>@1
    } output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "liberty.tcl did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# list the kinds of child groups
proc group_kinds {group} {
    set kinds {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq "group"} {
            lappend kinds [lindex $child 1]
        }
    }
    return $kinds
}

# write the hand-made buffer's library; returns its path
proc tristate_lib {} {
    set result [write_tristate_liberty ebufn_case [tristate_figures]]
    if {[lindex $result 0] != 0} {
        error [lindex $result 1]
    }
    return [file join $::tristate_work ebufn_case.lib]
}

test tristate-liberty-1.0 {Z gets its three_state, a capacitance, an enable and a disable arc and the enable energy} -body {
    set library [parse_liberty [tristate_lib]]
    set z [library_pin $library ebufn_case Z]
    set timings [lmap group [libread::groups $z timing] {
        list [libread::attribute $group related_pin] [libread::attribute $group timing_type] \
            [libread::attribute $group timing_sense]
    }]
    set powers [lmap group [libread::groups $z internal_power] {libread::attribute $group related_pin}]
    set disable_powers [lmap group [libread::groups [library_pin $library ebufn_case TE_B] internal_power] {
        list [libread::attribute $group when] [group_kinds $group]
    }]
    list [libread::attribute $z three_state] [libread::attribute $z capacitance] $timings $powers $disable_powers
} -result {TE_B 0.0017 {{A combinational positive_unate} {TE_B three_state_enable negative_unate} {TE_B three_state_disable positive_unate}} {A TE_B} {{A rise_power} {!A rise_power}}}

test tristate-liberty-1.1 {OpenSTA reads the three-state cell with no warning and times a path through its enable arc} -body {
    set script [file join $tristate_work sta_ebufn.tcl]
    set out [open $script w]
    puts $out "read_liberty [tristate_lib]"
    puts $out "read_verilog [file join $cases tristate_ebufn_top.v]"
    puts $out "link_design ebufn_top"
    puts $out "create_clock -name virtual -period 2"
    puts $out "set_input_delay 0 -clock virtual \[all_inputs\]"
    puts $out "set_output_delay 0 -clock virtual \[all_outputs\]"
    puts $out "set_load 0.004 \[all_outputs\]"
    puts $out "report_edges -from u1/TE_B -to u1/Z"
    puts $out "report_checks -from \[get_ports te_b\] -to \[get_ports z\] -digits 3"
    close $out
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    puts $output

    # OpenSTA reads the disable rise as 0 to Z, and the worst path takes the 40 ps enable of Z to 0
    set edges [regexp -all -inline -line {^\s*(?:TE_B -> Z .*|\S+ -> \S+ \S+)$} $output]
    list [regexp -nocase {warning|error} $output] [lmap edge $edges {string trim $edge}] \
        [regexp {0\.040\s+0\.040 v u1/Z \(ebufn_case\)} $output] [regexp {slack \(MET\)} $output]
} -result {0 {{TE_B -> Z tristate disable} {^ -> 0Z 0.02:0.02} {^ -> 1Z 0.01:0.01} {TE_B -> Z tristate enable} {v -> Z1 0.03:0.03} {v -> Z0 0.04:0.04}} 1 1}

test tristate-liberty-1.2 {a three-state output without a capacitance fails} -body {
    set figures [tristate_figures]
    dict unset figures three_state Z capacitance
    write_tristate_liberty no_capacitance $figures
} -match glob -result {1 *three-state output Z of ebufn_case has no capacitance*}

test tristate-liberty-1.3 {enable and disable arcs of the same sense fail} -body {
    set figures [tristate_figures]
    dict set figures three_state Z pins TE_B disable sense negative_unate
    write_tristate_liberty same_sense $figures
} -match glob -result {1 *TE_B enables and disables Z on the same edge*}

test tristate-liberty-1.4 {a garbled enable sense fails} -body {
    set figures [tristate_figures]
    dict set figures three_state Z pins TE_B enable sense negative
    write_tristate_liberty garbled_sense $figures
} -match glob -result {1 *sense*}

test tristate-liberty-1.5 {a disable arc without its rise delay fails} -body {
    set figures [tristate_figures]
    dict unset figures three_state Z pins TE_B disable delay_rise
    write_tristate_liberty no_disable_rise $figures
} -match glob -result {1 *disable arc of TE_B to Z has no delay_rise*}

test tristate-liberty-1.6 {an enable pin without its disable energies fails} -body {
    set figures [tristate_figures]
    dict unset figures three_state Z pins TE_B disable_energy
    write_tristate_liberty no_disable_energy $figures
} -match glob -result {1 *disable_energy*}

test tristate-verilog-1.0 {a three-state output is modelled by a conditional assign} -body {
    set cell [lindex [libread::groups [parse_liberty [tristate_lib]] cell] 0]
    regexp -line {^\s*assign Z = .*$} [verilog::cell_model $cell case] line
    string trim $line
} -result {assign Z = (TE_B) ? 1'bz : A;}

test tristate-verilog-1.1 {in Icarus Verilog Z floats while TE_B is high and follows A while it is low} -body {
    set cell [lindex [libread::groups [parse_liberty [tristate_lib]] cell] 0]
    set model [file join $tristate_work ebufn_case.v]
    set out [open $model w]
    puts -nonewline $out [verilog::cell_model $cell case]
    close $out
    set simulation [file join $tristate_work ebufn_case.vvp]
    exec iverilog -o $simulation $model [file join $cases tristate_ebufn_tb.v] 2>@1
    set output [exec vvp -n $simulation 2>@1]
    puts $output
    list [regexp -all -line {^ok:} $output] [regexp -line {^FAIL} $output] [regexp -line {^PASS$} $output]
} -result {6 0 1}

# ---- second simulations of the built typical library

# read the typical Liberty once
proc typical_library {} {
    if {![info exists ::typical_library]} {
        set ::typical_library [parse_liberty $::typical_lib]
    }
    return $::typical_library
}

# run a second deck on the extracted netlist
proc second_sim {name columns} {
    if {![file readable $::ebufn_netlist]} {
        error "cannot read the extracted netlist $::ebufn_netlist"
    }
    set deck [string map [list @MODELS@ [file join [spice::models_dir] models] @NETLIST@ $::ebufn_netlist] \
        [case_text tristate_${name}_second_sim.sp]]
    set folder [file join $::tristate_work second_sim_$name]
    spice::run $folder $deck
    return [restore::read_wrdata [file join $folder $name.dat] [concat time $columns]]
}

# interpolate a waveform at a time
proc value_at {times values at} {
    set last_time ""
    foreach time $times value $values {
        if {$time >= $at && $last_time ne ""} {
            return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    error "the waveform does not span $at s"
}

# find the first crossing after start, either way
proc crossing {times values level start} {
    foreach found [restore::crossings $times $values $level] {
        if {[lindex $found 0] >= $start} {
            return [lindex $found 0]
        }
    }
    error "the waveform never crosses $level after $start s"
}

# integrate a waveform between two times
proc integral {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the waveform does not span $from to $to s"
    }
    set sum 0.0
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $time > $from && $last_time < $to} {
            set slope [expr {($value - $last_value) / ($time - $last_time)}]
            set start [expr {max($last_time, $from)}]
            set stop [expr {min($time, $to)}]
            set sum [expr {$sum + ($last_value + $slope * (($start + $stop) / 2.0 - $last_time)) * ($stop - $start)}]
        }
        set last_time $time
        set last_value $value
    }
    return $sum
}

# compare a table value with a second figure
proc agrees {table second share floor} {
    expr {abs($table - $second) <= max($share * abs($second), $floor)}
}

# find the one group with given attributes
proc one_group {pin kind attributes} {
    set found {}
    foreach group [libread::groups $pin $kind] {
        set match 1
        dict for {name value} $attributes {
            if {[libread::attribute $group $name ""] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] $kind groups of [lindex $pin 2 0] with {$attributes}"
    }
    return [lindex $found 0]
}

# read a table at a 0-based row and column
proc table_value {group kind row column} {
    set tables [libread::groups $group $kind]
    if {[llength $tables] != 1} {
        error "[llength $tables] $kind tables"
    }
    set value [lindex [libread::table [lindex $tables 0]] $row $column]
    if {$value eq ""} {
        error "$kind has no value at $row, $column"
    }
    return $value
}

# The disable edge of the typical evt_ebufn_1 at slew 40 ps (row 2) against a
# second deck. The 50% point of TE_B and the 10%, 80% and 20% points of the
# current into Z held at VDD/2 are found here from the waveforms.
test tristate-run-1.0 {the typical disable delays and transitions agree with a second simulation} -body {
    # read the tables at row 2
    set disable [one_group [library_pin [typical_library] evt_ebufn_1 Z] timing \
        {related_pin TE_B timing_type three_state_disable}]
    set tables [dict create]
    foreach {key kind} {delay_rise cell_rise delay_fall cell_fall slew_rise rise_transition slew_fall fall_transition} {
        dict set tables $key [table_value $disable $kind 1 0]
    }

    # find the crossings of the second run
    set columns [second_sim disable {v(te) i(vhold_low) i(vhold_high)}]
    set times [dict get $columns time]
    set start 100e-12
    set input_mid [crossing $times [dict get $columns v(te)] 0.6 0.0]
    set report {}
    set seconds [dict create]
    foreach {edge current} {rise i(vhold_low) fall i(vhold_high)} {
        set values [dict get $columns $current]
        set on [value_at $times $values $start]
        set cut [crossing $times $values [expr {0.1 * $on}] $start]
        set upper [crossing $times $values [expr {0.8 * $on}] $start]
        set lower [crossing $times $values [expr {0.2 * $on}] $start]
        dict set seconds delay_$edge [expr {($cut - $input_mid) * 1e9}]
        dict set seconds slew_$edge [expr {($lower - $upper) * 1e9}]
        foreach key [list delay_$edge slew_$edge] {
            set table [dict get $tables $key]
            set second [dict get $seconds $key]
            puts [format "  disable %s: table %.2f ps, second simulation %.2f ps" $key \
                [expr {$table * 1e3}] [expr {$second * 1e3}]]
            lappend report $key [agrees $table $second 0.05 0.002]
        }
    }

    # the pull-down is cut through the enable inverter, so the rise is the slower edge
    lappend report order [expr {[dict get $tables delay_rise] > 2 * [dict get $tables delay_fall]
        && [dict get $seconds delay_rise] > 2 * [dict get $seconds delay_fall]}]
} -result {delay_rise 1 slew_rise 1 delay_fall 1 slew_fall 1 order 1}

# The enable energy of the typical evt_ebufn_1 at slew 40 ps and 10 fF, and the
# disable energy at slew 40 ps and 1 fF, against a second deck with one supply
# per edge. Each supply current is integrated here over 2 ns from the start of
# the ramp, less the static current of an instance held in the state after the
# edge, and less CV2 of the load where the supply charges it.
test tristate-run-1.1 {the typical enable and disable energies agree with a second simulation} -body {
    # read the tables at slew 40 ps
    set z [library_pin [typical_library] evt_ebufn_1 Z]
    set enable [one_group $z internal_power {related_pin TE_B}]
    set tables [dict create \
        enable_rise [table_value $enable rise_power 1 2] \
        enable_fall [table_value $enable fall_power 1 2]]
    set te_b [library_pin [typical_library] evt_ebufn_1 TE_B]
    foreach {key when} {disable_low !A disable_high A} {
        dict set tables $key [table_value [one_group $te_b internal_power [list when $when]] rise_power 0 1]
    }

    # integrate the supplies of the second run
    set columns [second_sim energy {i(vdd_enable_rise) i(vdd_enable_fall) i(vdd_disable_low)
        i(vdd_disable_high) i(vdd_static_rise) i(vdd_static_fall) i(vdd_static_low) i(vdd_static_high)}]
    set times [dict get $columns time]
    set report {}
    foreach {key static load} {
        enable_rise static_rise 10e-15 enable_fall static_fall 0 disable_low static_low 0 disable_high static_high 0
    } {
        set charge [integral $times [dict get $columns i(vdd_$key)] 100e-12 2.1e-9]
        set leak [integral $times [dict get $columns i(vdd_$static)] 100e-12 2.1e-9]
        set second [expr {(-1.2 * ($charge - $leak) - $load * 1.2 * 1.2) * 1e12}]
        set table [dict get $tables $key]
        puts [format "  %s: table %.4f fJ, second simulation %.4f fJ" $key [expr {$table * 1e3}] [expr {$second * 1e3}]]
        lappend report $key [agrees $table $second 0.05 1e-4]
    }
    set report
} -result {enable_rise 1 enable_fall 1 disable_low 1 disable_high 1}

# read a SPICE number with its suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        error "cannot read SPICE number '$text'"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# average (1 + V/vbi)^-p from 0 to vdd
proc bias_factor {vbi power vdd} {
    return [expr {$vbi / ($vdd * (1.0 - $power)) * (pow(1.0 + $vdd / $vbi, 1.0 - $power) - 1.0)}]
}

# Junction and overlap parameters of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib, whose
# multipliers are 1 at mos_tt. Both models have swjuncap 3: the STI sidewall is
# the perimeter less the gate width. The file shortens lov by lov_layout where
# pre_layout is 0, as the extracted netlist sets it.
set junction_parameters {
    sg13_lv_nmos {cjorbot 9.7636e-4 cjorsti 2.5279e-11 cjorgat 3e-11 vbirbot 0.70829 vbirsti 0.79368
        vbirgat 2.0 pbot 0.31309 psti 0.27362 pgat 0.5424 toxovo 2.2404e-9 lov 2.9423e-8 lov_layout 9e-9}
    sg13_lv_pmos {cjorbot 8.6306e-4 cjorsti 3.1915e-11 cjorgat 2.7474e-11 vbirbot 0.7686 vbirsti 1.7036
        vbirgat 1.399 pbot 0.3618 psti 0.2548 pgat 0.6475 toxovo 1.9704e-9 lov 2.5254e-8 lov_layout 8.85e-9}
}

# estimate the capacitance at Z of a netlist, by part
# The overlap term takes the oxide capacitance over the whole of lov, an upper
# bound, because the model lets the overlap region deplete under bias.
proc estimate_z_capacitance {netlist vdd} {
    if {![file readable $netlist]} {
        error "cannot read the extracted netlist $netlist"
    }
    set in [open $netlist]
    set text [string map [list "\n+" " "] [read $in]]
    close $in

    set epsilon0 8.8541878e-12
    set parts [dict create wiring 0.0 junction 0.0 overlap 0.0]
    set devices 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^[Cc]} {
                # add wiring to Z
                lassign $words - first second value
                if {($first eq "Z") != ($second eq "Z")} {
                    dict set parts wiring [expr {[dict get $parts wiring] + [spice_number $value]}]
                }
            }
            {^[XxMm]} {
                # read a device on Z
                lassign $words name drain - source - model
                if {$drain ne "Z" && $source ne "Z"} {
                    continue
                }
                if {![dict exists $::junction_parameters $model]} {
                    error "$name on Z is a $model, which the estimate does not cover"
                }
                set values [dict create pre_layout 1 m 1 ng 1]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                        error "cannot read '$word' of $name"
                    }
                    dict set values $key $value
                }
                if {[dict get $values m] != 1 || [dict get $values ng] != 1} {
                    error "$name has several fingers or devices, which the estimate does not cover"
                }
                set side [expr {$drain eq "Z" ? "d" : "s"}]
                set area [spice_number [dict get $values a$side]]
                set perimeter [spice_number [dict get $values p$side]]
                set width [spice_number [dict get $values w]]

                # add its junction and overlap
                dict with ::junction_parameters $model {}
                set junction [expr {$cjorbot * $area * [bias_factor $vbirbot $pbot $vdd]
                    + $cjorsti * ($perimeter - $width) * [bias_factor $vbirsti $psti $vdd]
                    + $cjorgat * $width * [bias_factor $vbirgat $pgat $vdd]}]
                set length [expr {$lov - (1 - [dict get $values pre_layout]) * $lov_layout}]
                set overlap [expr {$epsilon0 * 3.9 / $toxovo * $length * $width}]
                dict set parts junction [expr {[dict get $parts junction] + $junction}]
                dict set parts overlap [expr {[dict get $parts overlap] + $overlap}]
                puts [format "  %s %s on Z: junction %.3f fF, overlap %.3f fF" $name $model \
                    [expr {$junction * 1e15}] [expr {$overlap * 1e15}]]
                incr devices
            }
        }
    }
    return [dict merge $parts [dict create devices $devices]]
}

test tristate-run-1.2 {the typical capacitance of Z agrees with a hand estimate from the extracted netlist} -body {
    set table [expr {[libread::attribute [library_pin [typical_library] evt_ebufn_1 Z] capacitance] * 1e-12}]
    set parts [estimate_z_capacitance $ebufn_netlist 1.2]
    set estimate [expr {[dict get $parts wiring] + [dict get $parts junction] + [dict get $parts overlap]}]
    puts [format "  Z: wiring %.3f fF, junctions %.3f fF, overlap %.3f fF, estimate %.3f fF, table %.3f fF" \
        [expr {[dict get $parts wiring] * 1e15}] [expr {[dict get $parts junction] * 1e15}] \
        [expr {[dict get $parts overlap] * 1e15}] [expr {$estimate * 1e15}] [expr {$table * 1e15}]]
    list [dict get $parts devices] [expr {[dict get $parts wiring] > 0}] [agrees $table $estimate 0.3 0.0]
} -result {2 1 1}

cleanupTests
