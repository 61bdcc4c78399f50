# Characteriser tests

package require tcltest
namespace import -force tcltest::*

set char_dir [file join $root char]
source [file join $char_dir char.tcl]
source [file join $char_dir libread.tcl]
source [file join $char_dir verilog.tcl]
source [file join $char_dir liberty.tcl]
set cases [file join $root tests cases]
set limits [file join $root signoff evtrak.limits.toml]

# run a characteriser script; returns its exit code and output
proc run_tcl {script args} {
    set status [catch {exec tclsh [file join $::char_dir $script] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$script did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# raw ngspice values of a clean inverting point at 1.2 V, as a test starts from
proc clean_point {args} {
    return [dict merge [dict create \
        d1 2e-11 s1 1.5e-11 q1 1e-15 c1 -3.6e-15 b1 1.2 e1 0.0 \
        d2 3e-11 s2 2.5e-11 q2 -2e-14 c2 3.6e-15 b2 0.0 e2 1.2] $args]
}

# ---- corners

test char-corners-1.0 {corners are read from every corner table and nothing else} -body {
    set names {}
    foreach corner [corners::read_file [file join $cases corners_two.toml]] {
        lappend names [dict get $corner name] [dict get $corner vdd]
    }
    set names
} -result {typ_1p20V_25C 1.2 slow_1p08V_m40C 1.08}

test char-corners-1.1 {a corner that the limits file lacks fails} -body {
    corners::find $limits nokit_1p20V_25C
} -returnCodes error -match glob -result {*no corner nokit_1p20V_25C*}

test char-corners-1.2 {a corner without its supply fails} -body {
    corners::read_file [file join $cases corners_missing_vdd.toml]
} -returnCodes error -match glob -result {*has no vdd*}

test char-corners-1.3 {a garbled corner line fails} -body {
    corners::read_file [file join $cases corners_garbled.toml]
} -returnCodes error -match glob -result {*cannot read 'vdd 1.2'*}

test char-corners-1.4 {corners of the kit nokit fail} -body {
    corners::read_file [file join $cases corners_nokit.toml]
} -returnCodes error -match glob -result {*kit 'nokit'*}

test char-corners-1.5 {a missing limits file fails} -body {
    corners::read_file [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {*cannot read*}

test char-corners-1.6 {the characteriser exits non-zero on a corner that is not locked} -body {
    lindex [run_tcl char.tcl evt_inv_1 nokit_1p20V_25C -run [file join $work char_nokit]] 0
} -result 1

# ---- functions and side states

test char-logic-1.0 {the inverter has one side state, negative unate} -body {
    logic::side_states "!A" A {A}
} -result {{{} negative_unate}}

test char-logic-1.1 {a select input of an inverting mux has two states of opposite sense} -body {
    logic::side_states "!((S&A1)|(!S&A0))" S {A0 A1 S}
} -result {{{A0 0 A1 1} negative_unate} {{A0 1 A1 0} positive_unate}}

test char-logic-1.2 {a data input of a mux switches the output only while it is selected} -body {
    logic::side_states "(S&A1)|(!S&A0)" A0 {A0 A1 S}
} -result {{{A1 0 S 0} positive_unate} {{A1 1 S 0} positive_unate}}

test char-logic-1.3 {^ beside & without parentheses fails, because Liberty and Tcl rank them differently} -body {
    logic::expression "A&B^C"
} -returnCodes error -match glob -result {*mixes ^*}

test char-logic-1.4 {^ in its own parentheses is read} -body {
    list [logic::value "(A&B)^C" {A 1 B 1 C 1}] [logic::value "(A&B)^C" {A 1 B 0 C 1}]
} -result {0 1}

test char-logic-1.5 {an operator that Liberty does not have fails} -body {
    logic::names "A+B"
} -returnCodes error -match glob -result {*cannot read function*}

test char-logic-1.6 {a doubled operator fails} -body {
    logic::names "A&&B"
} -returnCodes error -match glob -result {*cannot read function*}

test char-logic-1.7 {unbalanced parentheses fail} -body {
    logic::expression "!(A&B"
} -returnCodes error -match glob -result {*unbalanced*}

test char-logic-1.8 {a function that reads a pin which is not an input fails} -body {
    logic::side_states "!(A&B)" A {A}
} -returnCodes error -match glob -result {*reads B*}

test char-logic-1.9 {the when of a state names every pin in order} -body {
    logic::when {S 1 A1 0 A0 1}
} -result {A0&!A1&S}

# ---- side-state screen

test char-screen-1.0 {the slower state is picked when it comes second} -body {
    screen::slowest {{S 0} {0.10 0.20 0.30 0.40} {S 1} {0.11 0.21 0.31 0.41}}
} -result {S 1}

test char-screen-1.1 {the slower state is picked when it comes first} -body {
    screen::slowest {{S 1} {0.11 0.21 0.31 0.41} {S 0} {0.10 0.20 0.30 0.40}}
} -result {S 1}

test char-screen-1.2 {the mean over the four points decides, not one point} -body {
    list [screen::slowest {a {0.1 0.1 0.1 0.9} b {0.3 0.3 0.3 0.3}}] \
        [screen::slowest {b {0.3 0.3 0.3 0.3} a {0.1 0.1 0.1 0.9}}]
} -result {a a}

test char-screen-1.3 {a screen with no state fails} -body {
    screen::slowest {}
} -returnCodes error -match glob -result {*no side state*}

test char-screen-1.4 {a screened delay that is not a number fails} -body {
    screen::slowest {a {0.1 failed 0.1 0.1}}
} -returnCodes error -match glob -result {*has delay 'failed'*}

test char-screen-1.5 {the screen runs at the four corners of the table} -body {
    screen::corner_points $settings::slews $settings::loads
} -result {{0.01 0.001} {0.01 0.04} {0.4 0.001} {0.4 0.04}}

test char-screen-2.0 {the faster state is picked when it comes second} -body {
    screen::fastest {{S 1} {0.11 0.21 0.31 0.41} {S 0} {0.10 0.20 0.30 0.40}}
} -result {S 0}

test char-screen-2.1 {the faster state is picked when it comes first} -body {
    screen::fastest {{S 0} {0.10 0.20 0.30 0.40} {S 1} {0.11 0.21 0.31 0.41}}
} -result {S 0}

test char-screen-2.2 {of states with equal means, the first is the fastest and the slowest} -body {
    set delays {a {0.1 0.3 0.1 0.3} b {0.2 0.2 0.2 0.2}}
    list [screen::fastest $delays] [screen::slowest $delays] [dict get [screen::decide $delays] split]
} -result {a a 0}

test char-screen-2.3 {a fastest pick with no state fails} -body {
    screen::fastest {}
} -returnCodes error -match glob -result {*no side state*}

test char-screen-2.4 {a fastest pick with a delay that is not a number fails} -body {
    screen::fastest {a {0.1 0.1 0.1 0.1} b {0.1 0.1 nan? 0.1}}
} -returnCodes error -match glob -result {*has delay 'nan?'*}

test char-screen-2.5 {a delay that is not a finite number fails} -body {
    list [catch {screen::decide {a {0.1 NaN 0.1 0.1} b {0.1 0.1 0.1 0.1}}} one] $one \
        [catch {screen::decide {a {0.1 0.1 0.1 0.1} b {0.1 0.1 0.1 -Inf}}} two] $two
} -result {1 {screen: state {a} has delay 'NaN'} 1 {screen: state {b} has delay '-Inf'}}

test char-screen-2.6 {a state without delays fails} -body {
    screen::decide {a {0.1 0.1 0.1 0.1} b {}}
} -returnCodes error -match glob -result {*state {b} has no delay*}

# the gap has to pass 5% of the slowest delay and 2 ps at one point
test char-screen-3.0 {a gap of 4.9% and 4.9 ps gives no when table} -body {
    dict get [screen::decide {slow {0.1 0.1 0.1 0.1} fast {0.0951 0.0951 0.0951 0.0951}}] split
} -result 0

test char-screen-3.1 {a gap of 5.1% and 5.1 ps at one point gives a when table} -body {
    dict get [screen::decide {slow {0.1 0.1 0.1 0.1} fast {0.0951 0.0951 0.0949 0.0951}}] split
} -result 1

test char-screen-3.2 {a gap of 1.9 ps and 6.3% gives no when table} -body {
    dict get [screen::decide {slow {0.03 0.03 0.03 0.03} fast {0.0281 0.0281 0.0281 0.0281}}] split
} -result 0

test char-screen-3.3 {a gap of 2.1 ps and 7% at one point gives a when table} -body {
    dict get [screen::decide {slow {0.03 0.03 0.03 0.03} fast {0.0279 0.0281 0.0281 0.0281}}] split
} -result 1

test char-screen-3.4 {5% at one point and 2 ps at another give no when table} -body {
    dict get [screen::decide {slow {0.03 0.2 0.03 0.2} fast {0.0284 0.196 0.0284 0.196}}] split
} -result 0

test char-screen-3.5 {the decision names the slowest and fastest state, in either order} -body {
    set one [screen::decide {slow {0.1 0.1 0.1 0.1} fast {0.09 0.09 0.09 0.09}}]
    set two [screen::decide {fast {0.09 0.09 0.09 0.09} slow {0.1 0.1 0.1 0.1}}]
    list [dict get $one slowest] [dict get $one fastest] [dict get $two slowest] [dict get $two fastest]
} -result {slow fast slow fast}

test char-screen-3.6 {the largest gaps in ps and percent are each found, first or last} -body {
    set one [screen::gap {0.1 0.4} {0.09 0.38}]
    set two [screen::gap {0.4 0.1} {0.38 0.09}]
    format "%.1f %.1f %.1f %.1f" [dict get $one ps] [dict get $one pct] [dict get $two ps] [dict get $two pct]
} -result {20.0 10.0 20.0 10.0}

test char-screen-3.7 {a gap between negative delays is a share of their size} -body {
    set gap [screen::gap {-0.01 0.1} {-0.013 0.1}]
    format "%.1f %.1f %d" [dict get $gap ps] [dict get $gap pct] [dict get $gap split]
} -result {3.0 30.0 1}

test char-screen-3.8 {a garbled delay in the gap fails} -body {
    screen::gap {0.1 0.1} {0.09 0,09}
} -returnCodes error -match glob -result {*fastest*has delay '0,09'*}

test char-screen-3.9 {gaps over lists of unequal length fail} -body {
    screen::gap {0.1 0.1 0.1 0.1} {0.09 0.09 0.09}
} -returnCodes error -match glob -result {*4 slowest and 3 fastest*}

test char-screen-3.10 {an empty screened list fails} -body {
    screen::gap {} {}
} -returnCodes error -match glob -result {*has no delay*}

# Stands in for ngspice: each state has one delay per output edge at every point,
# and every full run is counted.
proc fake_run_arc {delays run cell ports corner netlist pin output sense state points half supply} {
    if {[llength $points] > 4} {
        lappend ::fake_full_runs $state
    }
    lassign [dict get $delays $state] rise fall
    set result {}
    foreach point $points {
        lappend result [dict create delay_rise $rise delay_fall $fall slew_rise 0.02 slew_fall 0.03 \
            energy_rise 0.001 energy_fall -0.0001 cap_rise 0.002 cap_fall 0.0021]
    }
    return $result
}

proc fake_tabulate {delays} {
    set ::fake_full_runs {}
    rename char::run_arc real_run_arc
    interp alias {} char::run_arc {} fake_run_arc $delays
    try {
        set arc [dict create run - cell - ports - corner - netlist - pin B output Y half 2.0 supply - \
            sense positive_unate]
        return [char::tabulate $arc [dict keys $delays]]
    } finally {
        interp alias {} char::run_arc {}
        rename real_run_arc char::run_arc
    }
}

test char-tabulate-1.0 {the fastest state of both edges gets one when table, and the default stays the slowest} -body {
    set result [fake_tabulate {{A 0 C 0} {0.10 0.12} {A 1 C 0} {0.05 0.06} {A 0 C 1} {0.08 0.10}}]
    set default [dict get $result default]
    list [dict get $default when] [lindex [dict get $default delay_rise] 0] \
        [lindex [dict get $default delay_fall] 0] \
        [lmap table [dict get $result own] {dict get $table when}] \
        [lindex [dict get [lindex [dict get $result own] 0] delay_fall] 24] \
        [llength [dict get [lindex [dict get $result own] 0] energy_rise]] $::fake_full_runs
} -result {{} 0.10 0.12 A&!C 0.06 25 {{A 0 C 0} {A 1 C 0}}}

test char-tabulate-1.1 {different fastest states of the two edges get a when table each} -body {
    set result [fake_tabulate {{A 0 C 0} {0.10 0.12} {A 1 C 0} {0.05 0.11} {A 0 C 1} {0.08 0.06}}]
    list [lmap table [dict get $result own] {dict get $table when}] \
        [dict get $result screen when] [llength $::fake_full_runs]
} -result {{A&!C !A&C} {A&!C !A&C} 3}

test char-tabulate-1.2 {a fastest state inside the limits gets no when table} -body {
    set result [fake_tabulate {{A 0 C 0} {0.100 0.100} {A 1 C 0} {0.0999 0.0999}}]
    list [dict get $result own] [dict get $result screen rise split] [dict get $result screen fall split] \
        [dict get $result screen states]
} -result {{} 0 0 {{A 0 C 0} {A 1 C 0}}}

test char-tabulate-1.3 {the default tables take the slowest state of each edge} -body {
    set result [fake_tabulate {{A 0 C 0} {0.10 0.06} {A 1 C 0} {0.05 0.12}}]
    set default [dict get $result default]
    list [dict get $default state_rise] [dict get $default state_fall] \
        [lmap table [dict get $result own] {dict get $table when}] [llength $::fake_full_runs]
} -result {{A 0 C 0} {A 1 C 0} {A&!C !A&!C} 2}

test char-tabulate-1.4 {one side state is not screened} -body {
    set result [fake_tabulate {{A 0 C 0} {0.10 0.06}}]
    list [dict get $result screen] [dict get $result own] [dict get $result default conditions]
} -result {{} {} !A&!C}

test char-tabulate-1.5 {an arc without side states fails} -body {
    fake_tabulate {}
} -returnCodes error -match glob -result {*has no side state*}

# ---- ngspice output

test char-parse-1.0 {echoed points are read in order} -body {
    spice::parse "x\nevtchar 2 d1=2e-12\nevtchar 1 d1=1e-12\n" d1 2
} -result {{d1 1e-12} {d1 2e-12}}

test char-parse-1.1 {a failed measurement, echoed unresolved, fails} -body {
    spice::parse "evtchar 1 d1=\$&d1\n" d1 1
} -returnCodes error -match glob -result {*not a number*}

test char-parse-1.2 {a missing point fails} -body {
    spice::parse "evtchar 1 d1=1e-12\n" d1 2
} -returnCodes error -match glob -result {*no values for point 2*}

test char-parse-1.3 {a point printed twice fails} -body {
    spice::parse "evtchar 1 d1=1e-12\nevtchar 1 d1=1e-12\n" d1 1
} -returnCodes error -match glob -result {*twice*}

test char-parse-1.4 {a point without one of its values fails} -body {
    spice::parse "evtchar 1 d1=1e-12\n" {d1 s1} 1
} -returnCodes error -match glob -result {*has no s1*}

test char-parse-1.5 {a garbled field fails} -body {
    spice::parse "evtchar 1 d1:1e-12\n" d1 1
} -returnCodes error -match glob -result {*cannot read*}

test char-parse-1.6 {more points than the deck ran fail} -body {
    spice::parse "evtchar 1 d1=1\nevtchar 2 d1=1\n" d1 1
} -returnCodes error -match glob -result {*2 points printed, 1 expected*}

test char-parse-1.7 {an empty log fails} -body {
    spice::parse "" d1 1
} -returnCodes error -match glob -result {*no values for point 1*}

# ---- figures of a point

test char-measure-1.0 {a clean point gives delays, slews and capacitance in ns and pF} -body {
    set figures [measure::arc_point [clean_point] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}]
    format "%.4f %.4f %.4f %.4f %.5f %.5f" \
        [dict get $figures delay_fall] [dict get $figures delay_rise] \
        [dict get $figures slew_fall] [dict get $figures slew_rise] \
        [dict get $figures cap_rise] [dict get $figures cap_fall]
} -result {0.0200 0.0300 0.0150 0.0250 0.00300 0.00300}

# the rising output draws 20 fC from VDD at 1.2 V, 24 fJ, of which the
# 10 fF load takes C V2 = 14.4 fJ, which leaves 9.6 fJ; the falling output
# returns 1 fC, -1.2 fJ
test char-measure-1.1 {energies match a hand calculation, with the load's CV2 only on the rising edge} -body {
    set figures [measure::arc_point [clean_point] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}]
    format "%.4f %.4f" [dict get $figures energy_rise] [dict get $figures energy_fall]
} -result {0.0096 -0.0012}

# 1 uA of static current over 2 ns is 2 fC, so 2.4 fJ comes off the rising edge
test char-measure-1.2 {leakage is taken off the supply energy over the window} -body {
    set figures [measure::arc_point [clean_point] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 -1e-6}]
    format "%.4f" [dict get $figures energy_rise]
} -result {0.0072}

test char-measure-1.3 {a positive-unate point takes the rising output in the first window} -body {
    set raw [clean_point b1 0.0 e1 1.2 b2 1.2 e2 0.0]
    set figures [measure::arc_point $raw 1.2 positive_unate 0.01 {0.05 2.05 4.05} {0 0}]
    format "%.4f %.4f" [dict get $figures delay_rise] [dict get $figures delay_fall]
} -result {0.0200 0.0300}

test char-measure-2.0 {an output 2.0% of VDD short of its rail has settled} -body {
    set figures [measure::arc_point [clean_point e1 0.0239] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}]
    dict exists $figures delay_fall
} -result 1

test char-measure-2.1 {an output 2.1% of VDD short of its rail has not settled, and fails} -body {
    measure::arc_point [clean_point e1 0.0252] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}
} -returnCodes error -match glob -result {*output after the fall edge*}

test char-measure-2.2 {an output that starts 2.1% of VDD off its rail fails} -body {
    measure::arc_point [clean_point b2 0.0252] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}
} -returnCodes error -match glob -result {*output before the rise edge*}

test char-measure-2.3 {a transition of zero fails} -body {
    measure::arc_point [clean_point s2 0.0] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}
} -returnCodes error -match glob -result {*not positive*}

test char-measure-2.4 {an input that takes no charge fails} -body {
    measure::arc_point [clean_point c1 0.0] 1.2 negative_unate 0.01 {0.05 2.05 4.05} {0 0}
} -returnCodes error -match glob -result {*capacitance*not positive*}

test char-measure-2.5 {an unknown sense fails} -body {
    measure::arc_point [clean_point] 1.2 non_unate 0.01 {0.05 2.05 4.05} {0 0}
} -returnCodes error -match glob -result {*unknown sense*}

test char-measure-3.0 {leakage sums the supply and the input held high} -body {
    format "%.2f" [measure::leakage {vdd -20e-12 A -10e-12} 1.2 {A 1}]
} -result {36.00}

test char-measure-3.1 {an input held low adds no leakage power} -body {
    format "%.2f" [measure::leakage {vdd -20e-12 A 10e-12} 1.2 {A 0}]
} -result {24.00}

test char-measure-3.2 {a supply that takes current in fails} -body {
    measure::leakage {vdd 5e-12 A 0} 1.2 {A 0}
} -returnCodes error -match glob -result {*not a positive leakage*}

# ---- LEF sizes

test char-lef-1.0 {the size of each macro is its own} -body {
    list [char::lef_size [file join $cases lef_sizes.lef] cell_b] \
        [char::lef_size [file join $cases lef_sizes.lef] cell_a]
} -result {{1.920 3.360} {0.960 3.360}}

test char-lef-1.1 {a SIZE without BY fails} -body {
    char::lef_size [file join $cases lef_sizes.lef] cell_garbled
} -returnCodes error -match glob -result {*cannot read*}

test char-lef-1.2 {a macro without SIZE fails, and takes no size from the next macro} -body {
    char::lef_size [file join $cases lef_sizes.lef] cell_unsized
} -returnCodes error -match glob -result {*no SIZE*}

test char-lef-1.3 {a macro that is not there fails} -body {
    char::lef_size [file join $cases lef_sizes.lef] cell_c
} -returnCodes error -match glob -result {*no SIZE*}

# ---- Liberty reading and writing

proc read_case {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

test char-libread-1.0 {a group that is never closed fails} -body {
    libread::parse [read_case liberty_unclosed.lib]
} -returnCodes error -match glob -result {*ends inside*}

test char-libread-1.1 {an attribute without its semicolon fails} -body {
    libread::parse [read_case liberty_no_semicolon.lib]
} -returnCodes error -match glob -result {*';' expected*}

test char-libread-1.2 {a table entry that is not a number fails} -body {
    set library [libread::parse [read_case liberty_bad_value.lib]]
    set pin [lindex [libread::groups [lindex [libread::groups $library cell] 0] pin] 1]
    libread::table [lindex [libread::groups [lindex [libread::groups $pin timing] 0] cell_rise] 0]
} -returnCodes error -match glob -result {*not a number*}

test char-liberty-1.0 {a table of the wrong size fails} -body {
    liberty::table stdout 0 cell_rise delay_5x5 {1 2 3}
} -returnCodes error -match glob -result {*3 values, not 25*}

test char-liberty-1.1 {a figure that is not a number fails} -body {
    liberty::number failed
} -returnCodes error -match glob -result {*not a number*}

test char-liberty-1.2 {figures from two corners do not go into one library} -body {
    set typ [file join $work typ.dict]
    set slow [file join $work slow.dict]
    foreach {path name} [list $typ typ_1p20V_25C $slow slow_1p08V_125C] {
        set out [open $path w]
        puts $out [dict create cell evt_fill_1 class filler area 1.6128 \
            corner [corners::find $limits $name]]
        close $out
    }
    run_tcl liberty.tcl [file join $work mixed.lib] $typ $slow
} -match glob -result {1 *from corner slow_1p08V_125C*}

test char-liberty-1.3 {a missing figures file fails} -body {
    run_tcl liberty.tcl [file join $work missing.lib] [file join $work no_such.dict]
} -match glob -result {1 *cannot read*}

# figures of a mux with constant tables: the default arcs of A0, A1 and both
# senses of S, with extra arcs given as {pin sense when conditions}
proc mux_figures {args} {
    set table [lrepeat 25 0.05]
    set arcs {}
    foreach {pin sense when conditions} [list \
            A0 positive_unate "" {!A1&!S A1&!S} \
            A1 positive_unate "" {!A0&S A0&S} \
            S positive_unate "" {!A0&A1} \
            S negative_unate "" {A0&!A1} {*}$args] {
        set arc [dict create output X pin $pin sense $sense when $when conditions $conditions]
        foreach key {delay_rise slew_rise energy_rise delay_fall slew_fall energy_fall} {
            dict set arc $key $table
        }
        lappend arcs $arc
    }
    set pin [dict create rise 0.002 fall 0.002 rise_range {0.002 0.002} fall_range {0.002 0.002}]
    return [dict create cell mux_when class logic area 7.0 corner [corners::find $::limits typ_1p20V_25C] \
        inputs [dict create A0 $pin A1 $pin S $pin] outputs {X "(S&A1)|(!S&A0)"} \
        leakage {{!A0&!A1&!S 10.0} {A0&A1&S 12.0}} arcs $arcs]
}

# write figures as a dict file and run the Liberty writer on it
proc write_liberty {name figures} {
    set path [file join $::work $name.dict]
    set out [open $path w]
    puts $out $figures
    close $out
    return [run_tcl liberty.tcl [file join $::work $name.lib] $path]
}

# related pin, when and sense of each timing group of X, and related pin and when of each internal_power
proc liberty_groups {path} {
    set in [open $path]
    set library [libread::parse [read $in]]
    close $in
    set pin [lindex [libread::groups [lindex [libread::groups $library cell] 0] pin] end]
    set timings {}
    foreach group [libread::groups $pin timing] {
        lappend timings [list [libread::attribute $group related_pin] [libread::attribute $group when ""] \
            [libread::attribute $group timing_sense]]
    }
    set powers {}
    foreach group [libread::groups $pin internal_power] {
        lappend powers [list [libread::attribute $group related_pin] [libread::attribute $group when ""]]
    }
    return [list $timings $powers]
}

# the library of the mux with a when table for A0; returns its path
proc mux_when_lib {} {
    set result [write_liberty mux_when [mux_figures A0 positive_unate !A1&!S {!A1&!S}]]
    if {[lindex $result 0] != 0} {
        error [lindex $result 1]
    }
    return [file join $::work mux_when.lib]
}

test char-liberty-2.0 {a when table gets its own timing and internal_power groups beside the default ones} -body {
    liberty_groups [mux_when_lib]
} -result {{{A0 {} positive_unate} {A1 {} positive_unate} {S {} positive_unate} {S {} negative_unate} {A0 !A1&!S positive_unate}} {{A0 {}} {A1 {}} {S !A0&A1} {S A0&!A1} {A0 !A1&!S}}}

test char-liberty-2.1 {no two internal_power groups share a related pin and a when} -body {
    set powers [lindex [liberty_groups [mux_when_lib]] 1]
    expr {[llength $powers] == [llength [lsort -unique $powers]]}
} -result 1

test char-liberty-2.2 {OpenSTA reads the library with a when table, times and powers a mux, and gives no warning} -body {
    set script [file join $work sta_mux_when.tcl]
    set out [open $script w]
    puts $out "read_liberty [mux_when_lib]"
    puts $out "read_verilog [file join $cases liberty_mux_when.v]"
    puts $out "link_design mux_top"
    puts $out "create_clock -name virtual -period 2"
    puts $out "set_input_delay 0 -clock virtual \[all_inputs\]"
    puts $out "set_output_delay 0 -clock virtual \[all_outputs\]"
    puts $out "set_load 0.004 \[all_outputs\]"
    puts $out "set_power_activity -input -activity 0.2"
    puts $out "report_checks -from \[get_ports a0\]"
    puts $out "report_power"
    close $out
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error|critical} $output] [regexp {slack \(MET\)} $output] \
        [regexp {\nTotal\s+\S+\s+\S+} $output]
} -result {0 1 1}

test char-liberty-2.3 {the internal power of a pin split by sense names every state of each sense} -body {
    liberty::any_of {A0&!A1&C !A0&A1&C}
} -result {(A0&!A1&C)|(!A0&A1&C)}

test char-liberty-2.4 {one state needs no parentheses, nor do single pins} -body {
    list [liberty::any_of {A0&!A1}] [liberty::any_of {A !B}]
} -result {A0&!A1 A|!B}

test char-liberty-2.5 {a sense without states fails} -body {
    liberty::any_of {}
} -returnCodes error -match glob -result {*no state*}

test char-liberty-2.6 {two senses of a pin with the same states fail, as their internal power would clash} -body {
    set figures [mux_figures]
    set arcs [dict get $figures arcs]
    lset arcs 3 [dict replace [lindex $arcs 3] conditions {!A0&A1}]
    write_liberty clash [dict replace $figures arcs $arcs]
} -match glob -result {1 *two internal_power groups for S when "!A0&A1"*}

test char-liberty-2.7 {two default arcs of one pin and sense fail} -body {
    write_liberty twice [mux_figures A0 positive_unate "" {!A1&!S}]
} -match glob -result {1 *two positive_unate arcs from A0*}

test char-liberty-2.8 {an arc without its when fails} -body {
    set figures [mux_figures]
    set arcs [dict get $figures arcs]
    lset arcs 0 [dict remove [lindex $arcs 0] when]
    write_liberty no_when [dict replace $figures arcs $arcs]
} -match glob -result {1 *arc A0 has no when*}

test char-liberty-2.9 {an arc that is not a dict fails} -body {
    set figures [mux_figures]
    write_liberty garbled_arc [dict replace $figures arcs [list {output X pin}]]
} -match glob -result {1 *cannot read arc*}

# ---- Verilog from Liberty

test char-verilog-1.0 {a Liberty function becomes a Verilog expression} -body {
    verilog::expression "!((S&A1)|(!S&A0))"
} -result {~((S&A1)|(~S&A0))}

test char-verilog-1.1 {the slower arc of a pin gives the specify delay, when it comes first or second} -body {
    set library [libread::parse [read_case liberty_two_arcs.lib]]
    set paths {}
    foreach cell [libread::groups $library cell] {
        regexp {\(A => Y\) = \([^)]*\)} [verilog::cell_model $cell case] path
        lappend paths $path
    }
    set paths
} -result {{(A => Y) = (0.400, 0.600)} {(A => Y) = (0.400, 0.600)}}

test char-verilog-1.2 {an arc without a fall table fails} -body {
    set library [libread::parse [read_case liberty_no_fall.lib]]
    verilog::cell_model [lindex [libread::groups $library cell] 0] case
} -returnCodes error -match glob -result {*0 cell_fall tables*}

test char-verilog-2.0 {the specify delay comes from the table without when, whether the when table comes first or second, or is larger} -body {
    set library [libread::parse [read_case liberty_when_tables.lib]]
    set paths {}
    foreach cell [libread::groups $library cell] {
        regexp {\(A0 => X\) = \([^)]*\)} [verilog::cell_model $cell case] path
        lappend paths $path
    }
    set paths
} -result {{(A0 => X) = (0.400, 0.600)} {(A0 => X) = (0.400, 0.600)} {(A0 => X) = (0.400, 0.600)}}

test char-verilog-2.1 {a related pin with only a when table fails} -body {
    set library [libread::parse [read_case liberty_when_only.lib]]
    verilog::cell_model [lindex [libread::groups $library cell] 0] case
} -returnCodes error -match glob -result {*A0 to X has no timing without when*}

test char-verilog-1.3 {a missing Liberty file fails} -body {
    run_tcl verilog.tcl [file join $work no_such.lib] [file join $work verilog]
} -match glob -result {1 *cannot read*}

# ---- ngspice runs

test char-run-1.0 {an inverter whose output never rises fails, and gives no table} -body {
    set out [file join $work pullup_off.dict]
    set result [run_tcl char.tcl evt_inv_1 typ_1p20V_25C \
        -netlist [file join $cases inv_pullup_off.spice] \
        -out $out -run [file join $work char_pullup_off]]
    list [lindex $result 0] [file exists $out] [regexp {Error: measure +d2} [lindex $result 1]]
} -result {1 0 1}

test char-run-1.2 {a PDK_ROOT without the kit's models fails} -body {
    set status [catch {
        exec env PDK_ROOT=[file join $work nokit] tclsh [file join $char_dir char.tcl] evt_inv_1 typ_1p20V_25C \
            -out [file join $work nokit.dict] -run [file join $work char_nokit_models] 2>@1
    } output]
    list $status [regexp {no ngspice models} $output]
} -result {1 1}

# The kit's mux2_1 gives a data input two side states of one sense. The grid is
# cut to its four corners to keep the tests short. The choice of each edge is
# worked out here from the screen's own ngspice logs, with no second run.
proc mux_screen {pin states} {
    set netlist [file join $::root build extracted sg13g2_mux2_1.spice]
    if {![file exists $netlist]} {
        exec signoff extract [file join $::root signoff evtrak.toml] sg13g2_mux2_1 >/dev/null 2>@1
    }
    set corner [corners::find $::limits typ_1p20V_25C]
    set ports [spice::ports $netlist sg13g2_mux2_1]
    set run [file join $::work char_mux2_$pin]
    set supply [dict create]
    foreach vector [logic::vectors {A0 A1 S}] {
        dict set supply [char::vector_key $vector] -1e-12
    }
    set arc [dict create cell sg13g2_mux2_1 ports $ports corner $corner netlist $netlist \
        pin $pin output X half 2.0 supply $supply run $run sense positive_unate]
    set tabulated [char::tabulate $arc $states]

    # delays of each screened state, rising output in window 1 and falling in window 2
    set expected [dict create slowest {} own {}]
    foreach {edge key} {rise d1 fall d2} {
        set delays [dict create]
        foreach state $states {
            set log [file join $run arc_${pin}_X_[string map {" " ""} $state]_4 ngspice.log]
            set in [open $log]
            foreach point [spice::parse [read $in] $key 4] {
                dict lappend delays $state [expr {[dict get $point $key] * 1e9}]
            }
            close $in
        }
        set slowest ""
        set fastest ""
        dict for {state values} $delays {
            set mean [expr {[tcl::mathop::+ {*}$values] / 4.0}]
            if {$slowest eq "" || $mean > $slowest_mean} {
                set slowest $state
                set slowest_mean $mean
            }
            if {$fastest eq "" || $mean < $fastest_mean} {
                set fastest $state
                set fastest_mean $mean
            }
        }
        dict lappend expected slowest $slowest
        foreach slow [dict get $delays $slowest] fast [dict get $delays $fastest] {
            if {$slow - $fast > 0.002 && $slow - $fast > 0.05 * abs($slow)} {
                if {$fastest ni [dict get $expected own]} {
                    dict lappend expected own $fastest
                }
            }
        }
    }
    set tables [dict get $tabulated default]
    set own {}
    foreach table [dict get $tabulated own] {
        lappend own [dict get $table state_rise]
    }
    return [list [dict get $expected slowest] \
        [list [dict get $tables state_rise] [dict get $tables state_fall]] \
        [dict get $expected own] $own]
}

test char-run-1.3 {the screen tabulates the slower side state of each output edge of a real mux} -setup {
    set saved [list $settings::slews $settings::loads]
    set settings::slews {0.01 0.4}
    set settings::loads {0.001 0.04}
    exec signoff extract [file join $root signoff evtrak.toml] sg13g2_mux2_1 >/dev/null 2>@1
} -body {
    mux_screen A0 [list {A1 0 S 0} {A1 1 S 0}]
} -cleanup {
    lassign $saved settings::slews settings::loads
} -result {{{A1 0 S 0} {A1 1 S 0}} {{A1 0 S 0} {A1 1 S 0}} {} {}}

test char-run-1.4 {the fastest side state of a real mux gets a when table where the screen finds a gap} -setup {
    set saved [list $settings::slews $settings::loads]
    set settings::slews {0.01 0.4}
    set settings::loads {0.001 0.04}
} -body {
    mux_screen A1 [list {A0 0 S 1} {A0 1 S 1}]
} -cleanup {
    lassign $saved settings::slews settings::loads
} -result {{{A0 0 S 1} {A0 1 S 1}} {{A0 0 S 1} {A0 1 S 1}} {{A0 0 S 1}} {{A0 0 S 1}}}

# The built typical library against a second, separately written simulation
# at slew 40 ps and 10 fF, close enough to catch a factor of 2 or a swapped edge
test char-run-1.1 {the typical evt_inv_1 tables agree with a second simulation} -body {
    set path [file join $root build lib evtrak_typ_1p20V_25C.lib]
    set in [open $path]
    set library [libread::parse [read $in]]
    close $in
    foreach cell [libread::groups $library cell] {
        if {[lindex $cell 2 0] eq "evt_inv_1"} {
            set pin [lindex [libread::groups $cell pin] 1]
        }
    }
    set timing [lindex [libread::groups $pin timing] 0]
    set power [lindex [libread::groups $pin internal_power] 0]
    foreach {key group kind} {
        delay_rise cell_rise timing delay_fall cell_fall timing
        energy_rise rise_power power energy_fall fall_power power
    } {
        set table [lindex [libread::groups [set $kind] $group] 0]
        dict set tables $key [lindex [libread::table $table] 1 2]
    }

    # the second deck, with the models and netlist filled in
    set deck [read_case inv_second_sim.sp]
    set deck [string map [list @MODELS@ [file join [spice::models_dir] models] \
        @NETLIST@ [file join $root build extracted evt_inv_1.spice]] $deck]
    set log [spice::run [file join $work second_sim] $deck]
    set values [lindex [spice::parse $log {delay_rise delay_fall energy_rise energy_fall} 1] 0]

    set report {}
    foreach {key scale tolerance} {delay_rise 1e9 0.02 delay_fall 1e9 0.02 energy_rise 1e12 0.05} {
        set second [expr {[dict get $values $key] * $scale}]
        set table [dict get $tables $key]
        lappend report $key [expr {abs($table - $second) <= $tolerance * abs($second)}]
    }

    # the falling-output energy is small, so it is held to 0.1 fJ
    set second [expr {[dict get $values energy_fall] * 1e12}]
    lappend report energy_fall [expr {abs([dict get $tables energy_fall] - $second) <= 1e-4}]
} -result {delay_rise 1 delay_fall 1 energy_rise 1 energy_fall 1}

# A0 to Y of the built typical evt_tgsel_1 against a second deck with S low and
# A1 at either level, at slew 40 ps and 10 fF; the table holds the slower state
test char-run-1.5 {the typical evt_tgsel_1 A0 tables agree with a second simulation} -body {
    set path [file join $root build lib evtrak_typ_1p20V_25C.lib]
    set in [open $path]
    set library [libread::parse [read $in]]
    close $in
    set tables {}
    foreach cell [libread::groups $library cell] {
        if {[lindex $cell 2 0] ne "evt_tgsel_1"} {
            continue
        }
        foreach pin [libread::groups $cell pin] {
            foreach timing [libread::groups $pin timing] {
                if {[libread::attribute $timing related_pin] ne "A0" || [libread::attribute $timing when ""] ne ""} {
                    continue
                }
                foreach {key group} {rise cell_rise fall cell_fall} {
                    set table [lindex [libread::groups $timing $group] 0]
                    dict lappend tables $key [lindex [libread::table $table] 1 2]
                }
            }
        }
    }

    set deck [read_case tgsel_second_sim.sp]
    set deck [string map [list @MODELS@ [file join [spice::models_dir] models] \
        @NETLIST@ [file join $root build extracted evt_tgsel_1.spice]] $deck]
    set log [spice::run [file join $work second_sim_tgsel] $deck]
    set values [lindex [spice::parse $log {rise_low rise_high fall_low fall_high} 1] 0]

    set report {}
    foreach edge {rise fall} {
        set second [expr {max([dict get $values ${edge}_low], [dict get $values ${edge}_high]) * 1e9}]
        set table [dict get $tables $edge]
        lappend report $edge [llength $table] [expr {abs([lindex $table 0] - $second) <= 0.02 * $second}]
    }
    set report
} -result {rise 1 1 fall 1 1}

cleanupTests
