# Template conformance deck driver

source [file join [file dirname [file normalize [info script]]] .. template check.tcl]

namespace eval template_deck {
    variable here [file dirname [file normalize [info script]]]

    # rule groups in report order, one per row of the template table
    variable rules {
        boundary rails nwell_band psd_band nfet_band pfet_band diffusion
        active_keepout poly_keepout metal1_keepout gate_contacts pins
    }
}

# the -rd arguments of the deck from a template file and a kit; the deck checks that
# every number it reads is there and is a number
proc template_deck::deck_values {template_path kit} {
    set values [template_check::template_values $template_path]
    set arguments {}
    foreach name [lsort [dict keys $values]] {
        set value [dict get $values $name]
        if {$name eq "pin_tracks" || [llength $value] == 1} {
            lappend arguments -rd $name=$value
        }
    }
    set cnt_e [dict get [template_check::kit_rules $kit] Cnt_e]
    lappend arguments -rd cnt_e=$cnt_e
    return $arguments
}

# read one cell report into a dict of rule -> {count boxes}
proc template_deck::read_report {path} {
    variable rules
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set in [open $path]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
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
    variable here
    set arguments [deck_values $template_path $kit]
    if {[llength $gds_files] == 0} {
        error "no GDS file given"
    }
    foreach path $gds_files {
        if {![file readable $path]} {
            error "GDS file $path is missing"
        }
    }
    file mkdir $out
    if {$rdb eq ""} {
        set rdb [file join $out [file rootname [file tail [lindex $gds_files 0]]].lyrdb]
    }
    set index [file join $out [file rootname [file tail $rdb]].cells]
    file delete -force $index

    # run KLayout in batch mode
    set command [list klayout -b -r [file join $here template.drc] {*}$arguments \
        -rd gds=[join $gds_files |] -rd cells=$cells -rd out=$out -rd rdb=$rdb]
    if {[catch {exec {*}$command 2>@1} output]} {
        if {![regexp {template deck: ([^\n]*?)(?: ERROR:|\n|$)} $output -> reason]} {
            set reason [lindex [lsearch -all -inline -regexp [split $output \n] ERROR] 0]
        }
        error "KLayout stopped: $reason"
    }

    # read the reports of the cells that the deck names
    if {![file readable $index]} {
        error "the deck wrote no cell index $index"
    }
    set in [open $index]
    set names [split [string trim [read $in]] \n]
    close $in
    if {[llength $names] == 0 || [lindex $names 0] eq ""} {
        error "the deck checked no cell"
    }
    set reports [dict create]
    foreach name $names {
        dict set reports $name [read_report [file join $out $name.txt]]
    }
    return $reports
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
    set template_path [file join $::template_check::here template.tcl]
    set kit ihp-sg13g2
    set gds_files {}
    set cells ""
    set out ""
    set rdb ""
    foreach {option value} $arguments {
        switch -- $option {
            -template { set template_path $value }
            -kit      { set kit $value }
            -gds      { lappend gds_files $value }
            -cells    { set cells $value }
            -out      { set out $value }
            -rdb      { set rdb $value }
            default {
                puts stderr "usage: template.tcl ?-template FILE? ?-kit NAME? -gds FILE ?-gds FILE ...? ?-cells LIST? -out DIR ?-rdb FILE?"
                return 1
            }
        }
    }
    if {$out eq "" || [llength $arguments] % 2} {
        puts stderr "template deck: -out is not given"
        return 1
    }
    if {[catch {run $template_path $kit $gds_files $cells $out $rdb} reports]} {
        puts stderr "template deck: $reports"
        return 1
    }
    return [expr {[print_tables $reports] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [template_deck::main $argv]
}
