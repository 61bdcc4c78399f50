# Template conformance deck driver

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval template_deck {
    # rule groups in report order, one per row of the template table
    variable rules {
        boundary rails nwell_band psd_band nfet_band pfet_band diffusion
        active_keepout poly_keepout metal1_keepout gate_contacts pins
    }
}

# read one cell report into a dict of rule -> {count boxes}
proc template_deck::read_report {path} {
    variable rules
    set lines [split [string trimright [deck::read_text $path report] \n] \n]
    set counts [dict create]
    set boxes [dict create]
    set rule ""
    set total -1
    if {![string match "# template deck on *" [lindex $lines 0]]} {
        error "report $path has no title line"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^(\w+) (\d+)$} $line -> name count] && $name in $rules} {
            set rule $name
            dict set counts $rule $count
            dict set boxes $rule {}
        } elseif {[regexp {^  at (-?[\d.]+ -?[\d.]+ -?[\d.]+ -?[\d.]+)$} $line -> box] && $rule ne ""} {
            dict lappend boxes $rule $box
        } elseif {[regexp {^total (\d+)$} $line -> total]} {
            set rule ""
        } else {
            error "report $path has an unread line: $line"
        }
    }

    # every rule once, and counts that add up
    set report [dict create]
    set sum 0
    foreach name $rules {
        if {![dict exists $counts $name]} {
            error "report $path has no line for rule $name"
        }
        set count [dict get $counts $name]
        if {[llength [dict get $boxes $name]] != $count} {
            error "report $path gives $count markers for $name but lists [llength [dict get $boxes $name]]"
        }
        dict set report $name [list $count [dict get $boxes $name]]
        incr sum $count
    }
    if {$sum != $total} {
        error "report $path totals $total, not $sum"
    }
    return $report
}

# run the deck; returns a dict of cell -> report
proc template_deck::run {template_path kit gds_files cells out rdb} {
    set arguments [deck::template_arguments $template_path $kit Cnt_e]
    if {$rdb eq "" && [llength $gds_files] > 0} {
        set rdb [file join $out [file rootname [file tail [lindex $gds_files 0]]].lyrdb]
    }
    lappend arguments -rd rdb=$rdb
    return [deck::cell_reports "template deck" template.drc $arguments $gds_files $cells $out template_deck::read_report]
}

# print a table of cells and a table of rules; returns the number of markers
proc template_deck::print_tables {reports} {
    variable rules
    set total 0
    puts [format "%-32s %7s  %s" cell markers "rules with markers"]
    dict for {cell report} $reports {
        set count 0
        set fired {}
        foreach rule $rules {
            set markers [lindex [dict get $report $rule] 0]
            if {$markers > 0} {
                incr count $markers
                lappend fired "$rule ($markers)"
            }
        }
        puts [format "%-32s %7d  %s" $cell $count [join $fired {, }]]
        incr total $count
    }
    puts ""
    puts [format "%-16s %6s %8s" rule cells markers]
    foreach rule $rules {
        set cells 0
        set markers 0
        dict for {cell report} $reports {
            set count [lindex [dict get $report $rule] 0]
            incr markers $count
            incr cells [expr {$count > 0}]
        }
        puts [format "%-16s %6d %8d" $rule $cells $markers]
    }
    puts "template deck: [dict size $reports] cells, $total markers"
    return $total
}

proc template_deck::main {arguments} {
    set usage "usage: template.tcl ?-template FILE? ?-kit NAME? -gds FILE ?-gds FILE ...? ?-cells LIST? -out DIR ?-rdb FILE?"
    set defaults [dict create template [file join $::template_check::here template.tcl] \
        kit ihp-sg13g2 gds {} cells "" out "" rdb ""]
    if {[catch {deck::driver_options "template deck" $arguments $defaults $usage} options]} {
        puts stderr $options
        return 1
    }
    dict with options {}
    if {[catch {run $template $kit $gds $cells $out $rdb} reports]} {
        puts stderr "template deck: $reports"
        return 1
    }
    return [expr {[print_tables $reports] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [template_deck::main $argv]
}
