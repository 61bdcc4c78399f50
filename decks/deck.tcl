# QA deck driver pieces

source [file join [file dirname [file normalize [info script]]] .. template check.tcl]

namespace eval deck {
    variable here [file dirname [file normalize [info script]]]
}

# -rd arguments of a deck: every single-word value of a template file, its pin tracks, and
# the named rule values of the kit in lower case; the deck checks the numbers that it reads
proc deck::template_arguments {template_path kit kit_names} {
    set values [template_check::template_values $template_path]
    set arguments {}
    foreach name [lsort [dict keys $values]] {
        set value [dict get $values $name]
        if {$name eq "pin_tracks" || [llength $value] == 1} {
            lappend arguments -rd $name=$value
        }
    }
    set rules [template_check::kit_rules $kit]
    foreach name $kit_names {
        if {![dict exists $rules $name]} {
            error "kit $kit has no rule value $name"
        }
        lappend arguments -rd [string tolower $name]=[dict get $rules $name]
    }
    return $arguments
}

# run a deck script in KLayout on GDS files; returns the cells that it names in its index
proc deck::run_klayout {title script arguments gds_files cells out} {
    variable here
    if {[llength $gds_files] == 0} {
        error "no GDS file given"
    }
    foreach path $gds_files {
        if {![file readable $path]} {
            error "GDS file $path is missing"
        }
    }
    file mkdir $out
    set index [file join $out [file rootname [file tail [lindex $gds_files 0]]].cells]
    file delete -force $index

    # run KLayout in batch mode
    set command [list klayout -b -r [file join $here $script] {*}$arguments \
        -rd gds=[join $gds_files |] -rd cells=$cells -rd out=$out -rd index=$index]
    if {[catch {exec {*}$command 2>@1} output]} {
        if {![regexp "$title: (\[^\\n\]*?)(?: ERROR:|\\n|$)" $output -> reason]} {
            set reason [lindex [lsearch -all -inline -regexp [split $output \n] ERROR] 0]
        }
        error "KLayout stopped: $reason"
    }

    # the cells that the deck checked
    if {![file readable $index]} {
        error "the deck wrote no cell index $index"
    }
    set names [split [string trim [read_text $index "cell index"]] \n]
    if {[llength $names] == 0 || [lindex $names 0] eq ""} {
        error "the deck checked no cell"
    }
    return $names
}

# run a deck script and read the report of each cell that it names with the given reader
proc deck::cell_reports {title script arguments gds_files cells out reader} {
    set reports [dict create]
    foreach name [run_klayout $title $script $arguments $gds_files $cells $out] {
        dict set reports $name [{*}$reader [file join $out $name.txt]]
    }
    return $reports
}

# read a whole text file
proc deck::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# template numbers that a Tcl deck reads, each checked to be a number
proc deck::template_numbers {template_path names} {
    set values [template_check::template_values $template_path]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "template file $template_path has no number $name"
        }
        if {![string is double -strict [dict get $values $name]]} {
            error "template number $name is not a number: [dict get $values $name]"
        }
    }
    return $values
}

# parse -option value pairs into the given defaults; -gds, -lef and -netlist may repeat
proc deck::options {arguments defaults usage} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $options $name]} {
            error $usage
        }
        if {$name in {gds lef netlist}} {
            dict lappend options $name $value
        } else {
            dict set options $name $value
        }
    }
    return $options
}

# compare a section of markdown with the section of a committed file that has the same
# heading; returns the lines that differ
proc deck::compare_section {path section} {
    set text [read_text $path report]
    set made [split [string trimright $section] \n]
    set heading [lindex $made 0]
    set start [string first "\n$heading\n" $text]
    if {$start < 0} {
        error "the committed report $path has no section \"$heading\""
    }
    incr start
    set end [string first "\n## " $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set committed [split [string trimright [string range $text $start [expr {$end - 1}]]] \n]
    set differences {}
    set count [expr {max([llength $committed], [llength $made])}]
    for {set line 0} {$line < $count} {incr line} {
        if {[lindex $committed $line] ne [lindex $made $line]} {
            lappend differences "line [expr {$line + 1}]: committed \"[lindex $committed $line]\", made \"[lindex $made $line]\""
        }
    }
    return $differences
}

# markdown bullets of some items, or a single "none"
proc deck::bullets {items} {
    if {[llength $items] == 0} {
        return [list "- none"]
    }
    return [lmap item $items {set item "- $item"}]
}

# print the differences between a run and a committed report; returns 1 when there are any
proc deck::print_differences {title differences path target} {
    foreach line $differences {
        puts "$title: $line"
    }
    if {[llength $differences] > 0} {
        puts "$title: the run differs from $path; run make $target and commit it"
        return 1
    }
    return 0
}

# run shell commands, at most jobs at a time; each writes its output to its log and its
# exit code to its log with .rc appended
proc deck::run_jobs {commands jobs} {
    set waiting $commands
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            set waiting [lassign $waiting command log]
            file delete -force $log.rc
            exec sh -c "( $command ) >[list $log] 2>&1; echo \$? >[list $log.rc]" &
            lappend running $log
        }
        after 100
        set running [lmap log $running {expr {[file exists $log.rc] && [file size $log.rc] > 0 ? [continue] : $log}}]
    }
}

# the exit code of a job of run_jobs, from its log
proc deck::exit_code {log} {
    set status [string trim [read_text $log.rc "exit code of"]]
    if {![string is integer -strict $status]} {
        error "the exit code of $log is garbled: $status"
    }
    return $status
}

# parse the options of a deck driver, which must name its output folder and, where it
# takes one, a whole number of jobs
proc deck::driver_options {title arguments defaults usage} {
    set options [options $arguments $defaults $usage]
    if {[dict get $options out] eq ""} {
        error "$title: -out is not given"
    }
    if {[dict exists $options jobs]} {
        set jobs [dict get $options jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "$title: -jobs is not a whole number"
        }
    }
    return $options
}
