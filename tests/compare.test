# Kit comparison tests

package require tcltest
namespace import -force tcltest::*

source [file join $root char compare.tcl]
set compare_work [file join $work compare]
file mkdir $compare_work

# a 25-point table with one value at point (2, 3) and another everywhere else
proc table_with {value {others 0.5}} {
    set result [lrepeat 25 $others]
    return [lreplace $result 7 7 $value]
}

# cell figures with one arc from A to Y, and more arcs if given
proc figures {args} {
    set arc [dict create output Y pin A sense negative_unate when "" \
        delay_rise [table_with 0.040] delay_fall [table_with 0.030] \
        slew_rise [table_with 0.050] slew_fall [table_with 0.035] \
        energy_rise [table_with 0.002] energy_fall [table_with 0.001]]
    return [dict create cell own corner {name typ_1p20V_25C vdd 1.2} area 4.0 \
        index [dict create slews $settings::default_slews loads $settings::loads] \
        inputs {A {rise 0.005 fall 0.003}} leakage {{!A 100.0} {A 300.0}} \
        arcs [list {*}$args $arc]]
}

proc write_figures {name figures} {
    set path [file join $::compare_work $name.dict]
    set out [open $path w]
    puts $out $figures
    close $out
    return $path
}

test compare-1.0 {the figures at point (2, 3) match sums worked out from the table values} -body {
    set point [compare::point [figures] A Y 2 3]
    set result {}
    foreach key {area delay_rise delay_fall slew_rise energy capacitance energy_driven leakage} {
        lappend result $key [format %.4g [dict get $point $key]]
    }
    set result
} -result {area 4 delay_rise 40 delay_fall 30 slew_rise 50 energy 3 capacitance 4 energy_driven 8.76 leakage 0.2}

test compare-1.1 {the table without when is read when a when table comes first} -body {
    set faster [dict create output Y pin A sense negative_unate when "B" delay_rise [table_with 0.010] \
        delay_fall [table_with 0.010] slew_rise [table_with 0.010] slew_fall [table_with 0.010] \
        energy_rise [table_with 0.0] energy_fall [table_with 0.0]]
    dict get [compare::point [figures $faster] A Y 2 3] delay_rise
} -result 40.0

test compare-1.2 {a pin with two arcs without when fails} -body {
    set other [dict create output Y pin A sense positive_unate when ""]
    compare::point [figures $other] A Y 2 3
} -returnCodes error -match glob -result {*has 2 arcs from A to Y without when*}

test compare-1.3 {an input without an arc fails} -body {
    compare::point [figures] B Y 2 3
} -returnCodes error -match glob -result {*has 0 arcs from B to Y*}

test compare-1.4 {the last point of the table is read, and one past it fails} -body {
    list [dict get [compare::point [figures] A Y 5 5] delay_rise] \
        [catch {compare::point [figures] A Y 5 6} message] $message
} -result {500.0 1 {compare: point 5, 6 is outside the 5 by 5 table}}

test compare-1.5 {a table value that is not a number fails} -body {
    set broken [figures]
    set arc [lindex [dict get $broken arcs] 0]
    dict set arc delay_fall [table_with nan]
    dict set broken arcs [list $arc]
    compare::point $broken A Y 2 3
} -returnCodes error -match glob -result {*delay_fall of own at point 2, 3 is 'nan'*}

test compare-1.6 {the ratio is own over kit, whichever is larger} -body {
    set small [compare::point [figures] A Y 2 3]
    set large [dict replace $small delay_rise 80.0]
    set first [lindex [compare::rows $small $large] 1 3]
    set second [lindex [compare::rows $large $small] 1 3]
    list $first $second
} -result {0.5 2.0}

test compare-1.7 {a missing figures file fails} -body {
    compare::read_figures [file join $compare_work no_such.dict]
} -returnCodes error -match glob -result {*cannot read*}

test compare-1.8 {a garbled figures file fails} -body {
    compare::read_figures [write_figures garbled "cell own \{ area"]
} -returnCodes error -match glob -result {*holds no cell figures*}

test compare-1.9 {figures without input capacitance fail} -body {
    compare::read_figures [write_figures no_inputs [dict remove [figures] inputs]]
} -returnCodes error -match glob -result {*has no inputs*}

test compare-1.10 {two corners are not compared} -body {
    set kit [dict replace [figures] corner {name slow_1p08V_125C vdd 1.08}]
    compare::main [list [write_figures own [figures]] A Y [write_figures kit $kit] A Y 2 3]
} -returnCodes error -match glob -result {*is at typ_1p20V_25C*slow_1p08V_125C*}

test compare-1.11 {figures on two indices are not compared} -body {
    set kit [figures]
    dict set kit index slews {0.01 0.04 0.1 0.3 0.8}
    compare::main [list [write_figures own [figures]] A Y [write_figures kit $kit] A Y 2 3]
} -returnCodes error -match glob -result {*characterised on different indices*}

test compare-1.12 {figures without an index fail} -body {
    set kit [dict remove [figures] index]
    compare::main [list [write_figures own [figures]] A Y [write_figures kit $kit] A Y 2 3]
} -returnCodes error -match glob -result {*names no table index*}

test compare-1.13 {the input transition of the compared point is read from the figures' index} -body {
    set own [figures]
    dict set own index slews {0.01 0.05 0.1 0.3 0.8}
    set kit [figures]
    dict set kit index slews {0.01 0.05 0.1 0.3 0.8}
    set output [exec tclsh [file join $root char compare.tcl] [write_figures own $own] A Y \
        [write_figures kit $kit] A Y 2 3]
    regexp -inline {input transition \S+ ps} $output
} -result {{input transition 50 ps}}

cleanupTests
