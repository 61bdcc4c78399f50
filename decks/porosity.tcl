# Porosity deck driver

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval porosity {
    # free-track fraction that every cell must reach
    variable pass_mark 0.75

    # Metal2 routable fraction of the area over cells in Cell Libraries for Pass-Transistor
    # Logic and Application Examples, section 4.2, Table 5
    variable paper_cmos 0.32
    variable paper_pass 0.13
}

# read one cell report into a dict of width, height, metal2_area and tracks {x state ...}
proc porosity::read_report {path} {
    set lines [split [string trimright [deck::read_text $path report] \n] \n]
    if {![string match "# porosity deck on *" [lindex $lines 0]]} {
        error "report $path has no title line"
    }
    set report [dict create tracks {}]
    set number {-?\d+\.\d+}
    foreach line [lrange $lines 1 end] {
        if {[regexp "^(width|height|metal2_area) ($number)$" $line -> name value]} {
            dict set report $name $value
        } elseif {[regexp "^track ($number) (free|blocked)$" $line -> x state]} {
            dict lappend report tracks $x $state
        } else {
            error "report $path has an unread line: $line"
        }
    }
    foreach name {width height metal2_area} {
        if {![dict exists $report $name]} {
            error "report $path has no $name"
        }
    }
    if {[llength [dict get $report tracks]] == 0} {
        error "report $path lists no track"
    }
    return $report
}

# figures of one cell: area, Metal2-free area fraction, tracks, free tracks, free-track fraction
proc porosity::figures {report} {
    dict with report {}
    set area [expr {$width * $height}]
    if {$area <= 0} {
        error "cell area $area is not positive"
    }
    set count [expr {[llength $tracks] / 2}]
    set free [llength [lsearch -all -exact $tracks free]]
    return [dict create area $area metal2_area $metal2_area \
        free_area [expr {1.0 - $metal2_area / $area}] \
        tracks $count free $free free_tracks [expr {double($free) / $count}]]
}

# whether a free-track fraction meets the pass mark, counted in whole tracks
proc porosity::passes {figures} {
    variable pass_mark
    return [expr {[dict get $figures free] >= $pass_mark * [dict get $figures tracks] - 1e-9}]
}

# the least porous cell: least free-track fraction, then least free area, then name
proc porosity::least {reports} {
    set rows {}
    dict for {cell report} $reports {
        set figures [figures $report]
        lappend rows [list [dict get $figures free_tracks] [dict get $figures free_area] $cell]
    }
    set rows [lsort -index 2 $rows]
    set rows [lsort -real -index 1 $rows]
    set rows [lsort -real -index 0 $rows]
    return [lindex $rows 0 2]
}

# the share of the library's cell area that is free of Metal2
proc porosity::library_free_area {reports} {
    set area 0.0
    set metal2 0.0
    dict for {cell report} $reports {
        set figures [figures $report]
        set area [expr {$area + [dict get $figures area]}]
        set metal2 [expr {$metal2 + [dict get $figures metal2_area]}]
    }
    return [expr {1.0 - $metal2 / $area}]
}

# run the deck; returns a dict of cell -> report
proc porosity::run {template_path kit gds_files cells out picture} {
    set arguments [deck::template_arguments $template_path $kit {Mn_a Mn_b}]
    lappend arguments -rd picture=$picture
    return [deck::cell_reports "porosity deck" porosity.drc $arguments $gds_files $cells $out porosity::read_report]
}

# markdown section of a run; with only_metal2, cells without Metal2 are counted, not listed
proc porosity::section {reports command {only_metal2 0}} {
    variable pass_mark
    variable paper_cmos
    variable paper_pass
    set lines [list "## Porosity" "" "Made by \`$command\`." ""]
    lappend lines "| Cell | Area (um2) | Metal2-free area | Tracks | Free tracks | Free-track fraction | At least $pass_mark |" \
        "|---|---|---|---|---|---|---|"
    set hidden 0
    dict for {cell report} $reports {
        set figures [figures $report]
        if {$only_metal2 && [dict get $figures metal2_area] == 0} {
            incr hidden
            continue
        }
        dict with figures {}
        lappend lines [format "| %s | %.3f | %.3f | %d | %d | %.3f | %s |" $cell $area $free_area \
            $tracks $free $free_tracks [expr {[passes $figures] ? "yes" : "no"}]]
    }
    lappend lines ""
    if {$hidden > 0} {
        lappend lines "The other $hidden cells have no Metal2, so their Metal2-free area and free-track" \
            "fraction are both 1.000." ""
    }
    set least [least $reports]
    set figures [figures [dict get $reports $least]]
    lappend lines [format "Over the %d cells, %.3f of the cell area is free of Metal2, and the least porous cell is %s with a free-track fraction of %.3f. Cell Libraries for Pass-Transistor Logic and Application Examples (section 4.2, Table 5) reports %.2f of the area over its CMOS cells and %.2f over its transmission-gate cells as routable in Metal2." \
        [dict size $reports] [library_free_area $reports] $least [dict get $figures free_tracks] \
        $paper_cmos $paper_pass]
    return [join $lines \n]
}

# cells below the pass mark
proc porosity::failures {reports} {
    set failed {}
    dict for {cell report} $reports {
        set figures [figures $report]
        if {![passes $figures]} {
            lappend failed [format "%s free-track fraction %.2f" $cell [dict get $figures free_tracks]]
        }
    }
    return $failed
}

proc porosity::main {arguments} {
    set usage "usage: porosity.tcl ?-template FILE? ?-kit NAME? -gds FILE ?-gds FILE ...? ?-cells LIST? -out DIR ?-picture PNG? ?-report FILE | -check FILE?"
    set defaults [dict create template [file join $::template_check::here template.tcl] \
        kit ihp-sg13g2 gds {} cells "" out "" picture "" report "" check ""]
    if {[catch {deck::driver_options "porosity deck" $arguments $defaults $usage} options]} {
        puts stderr $options
        return 1
    }
    dict with options {}
    if {[catch {
        set reports [run $template $kit $gds $cells $out $picture]
        set command [list tclsh decks/porosity.tcl]
        foreach {option value} $arguments {
            if {$option ni {-picture -report -check}} {
                lappend command $option $value
            }
        }
        set text [section $reports [join $command]]
    } message]} {
        puts stderr "porosity deck: $message"
        return 1
    }
    puts $text
    if {$picture ne ""} {
        puts "\nporosity deck: picture in $picture"
    }

    # write or compare the committed report
    if {$report ne ""} {
        set handle [open $report w]
        puts $handle "Generated by \`make porosity-report\` (decks/porosity.tcl).\n\n# QA decks on the Evtrak cells\n\n$text"
        close $handle
    }
    set status 0
    if {$check ne ""} {
        if {[catch {deck::compare_section $check $text} differences]} {
            puts stderr "porosity deck: $differences"
            return 1
        }
        set status [deck::print_differences "porosity deck" $differences $check porosity-report]
    }
    foreach line [failures $reports] {
        puts "porosity deck: below $porosity::pass_mark: $line"
        set status 1
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [porosity::main $argv]
}
