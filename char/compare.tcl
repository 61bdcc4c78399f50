# Cell against its nearest kit cell

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir settings.tcl]

namespace eval compare {}

proc compare::read_figures {path} {
    if {![file readable $path]} {
        error "compare: cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size $text}]} {
        error "compare: $path holds no cell figures"
    }
    foreach key {cell corner area inputs leakage arcs} {
        if {![dict exists $text $key]} {
            error "compare: $path has no $key"
        }
    }
    return $text
}

# the table without when of one input to one output
proc compare::arc {figures pin output} {
    set found {}
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc output] eq $output
                && (![dict exists $arc when] || [dict get $arc when] eq "")} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "compare: [dict get $figures cell] has [llength $found] arcs from $pin to $output without when, not one"
    }
    return [lindex $found 0]
}

# figures at one table point, 1-based: delays and transitions in ps, energy in fJ, leakage in nW
proc compare::point {figures pin output row column} {
    set rows [llength $settings::slews]
    set columns [llength $settings::loads]
    if {$row < 1 || $row > $rows || $column < 1 || $column > $columns} {
        error "compare: point $row, $column is outside the $rows by $columns table"
    }
    set index [expr {($row - 1) * $columns + $column - 1}]
    set arc [compare::arc $figures $pin $output]
    set result [dict create area [dict get $figures area]]
    foreach key {delay_rise delay_fall slew_rise slew_fall energy_rise energy_fall} {
        set value [lindex [dict get $arc $key] $index]
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "compare: $key of [dict get $figures cell] at point $row, $column is '$value'"
        }
        dict set result $key $value
    }
    foreach key {delay_rise delay_fall slew_rise slew_fall} {
        dict set result $key [expr {[dict get $result $key] * 1000.0}]
    }
    dict set result energy [expr {([dict get $result energy_rise] + [dict get $result energy_fall]) * 1000.0}]

    # input pin capacitance, and the energy with the C V2 that the input's driver spends on it
    if {![dict exists $figures inputs $pin rise] || ![dict exists $figures inputs $pin fall]} {
        error "compare: [dict get $figures cell] has no capacitance of $pin"
    }
    set capacitance [expr {([dict get $figures inputs $pin rise] + [dict get $figures inputs $pin fall]) / 2.0}]
    set vdd [dict get $figures corner vdd]
    dict set result capacitance [expr {$capacitance * 1000.0}]
    dict set result energy_driven [expr {[dict get $result energy] + $capacitance * $vdd * $vdd * 1e3}]

    # mean over the input vectors, as cell_leakage_power
    set total 0.0
    foreach state [dict get $figures leakage] {
        set total [expr {$total + [lindex $state 1]}]
    }
    dict set result leakage [expr {$total / [llength [dict get $figures leakage]] / 1000.0}]
    return $result
}

# rows of the comparison: figure, own, kit and their ratio
proc compare::rows {own kit} {
    set result {}
    foreach {key label} {
        area "area (um2)" delay_rise "delay, output rising (ps)" delay_fall "delay, output falling (ps)"
        slew_rise "transition, output rising (ps)" slew_fall "transition, output falling (ps)"
        energy "switching energy, both edges (fJ)" capacitance "input capacitance (fF)"
        energy_driven "energy with the input's C V2 (fJ)" leakage "leakage, mean of the input vectors (nW)"
    } {
        set mine [dict get $own $key]
        set theirs [dict get $kit $key]
        if {$theirs == 0} {
            error "compare: the kit's $key is zero"
        }
        lappend result [list $label $mine $theirs [expr {$mine / $theirs}]]
    }
    return $result
}

# tclsh char/compare.tcl OWN.dict PIN OUTPUT KIT.dict PIN OUTPUT ROW COLUMN
proc compare::main {argv} {
    if {[llength $argv] != 8} {
        error "usage: compare.tcl OWN.dict PIN OUTPUT KIT.dict PIN OUTPUT ROW COLUMN"
    }
    lassign $argv own_path own_pin own_output kit_path kit_pin kit_output row column
    set own [compare::read_figures $own_path]
    set kit [compare::read_figures $kit_path]
    if {[dict get $own corner name] ne [dict get $kit corner name]} {
        error "compare: $own_path is at [dict get $own corner name], $kit_path at [dict get $kit corner name]"
    }
    foreach figures [list $own $kit] path [list $own_path $kit_path] {
        if {![dict exists $figures index slews] || ![dict exists $figures index loads]} {
            error "compare: $path names no table index"
        }
    }
    if {[dict get $own index] ne [dict get $kit index]} {
        error "compare: $own_path and $kit_path were characterised on different indices"
    }
    set settings::slews [dict get $own index slews]
    set settings::loads [dict get $own index loads]
    set own_point [compare::point $own $own_pin $own_output $row $column]
    set kit_point [compare::point $kit $kit_pin $kit_output $row $column]

    set slew [lindex $settings::slews [expr {$row - 1}]]
    set load [lindex $settings::loads [expr {$column - 1}]]
    puts [format "%s %s to %s against %s %s to %s at %s, input transition %g ps, load %g fF" \
        [dict get $own cell] $own_pin $own_output [dict get $kit cell] $kit_pin $kit_output \
        [dict get $own corner name] [expr {$slew * 1000}] [expr {$load * 1000}]]
    puts [format "%-40s %10s %10s %8s" figure [dict get $own cell] [dict get $kit cell] ratio]
    foreach line [compare::rows $own_point $kit_point] {
        lassign $line label mine theirs ratio
        puts [format "%-40s %10.3f %10.3f %8.3f" $label $mine $theirs $ratio]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
