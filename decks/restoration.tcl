# Restoration rule driver

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval restoration {
    # the kit's device models, as nMOS, pMOS or diode
    variable models {sg13_lv_nmos n sg13_lv_pmos p dantenna d dpantenna d}

    # supply nets
    variable vdd VDD
    variable vss VSS
}

# data inputs per cell from LEF pin directions: cell -> pins
proc restoration::lef_inputs {paths} {
    set inputs [dict create]
    foreach path $paths {
        set macro ""
        set pin ""
        foreach line [split [deck::read_text $path LEF] \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                MACRO {
                    if {[llength $words] == 2} {
                        set macro [lindex $words 1]
                        dict set inputs $macro {}
                    }
                }
                PIN {
                    set pin [lindex $words 1]
                }
                DIRECTION {
                    if {$macro ne "" && [lindex $words 1] eq "INPUT"} {
                        dict lappend inputs $macro $pin
                    }
                }
            }
        }
    }
    return $inputs
}

# data inputs per cell from *.PININFO lines of a netlist, and the port order of each subcircuit
proc restoration::netlist_ports {path} {
    set inputs [dict create]
    set ports [dict create]
    set circuit ""
    foreach line [split [deck::read_text $path netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set circuit [lindex $words 1]
            dict set ports $circuit [lrange $words 2 end]
        } elseif {$first eq "*.pininfo" && $circuit ne ""} {
            dict set inputs $circuit {}
            foreach entry [lrange $words 1 end] {
                lassign [split $entry :] pin direction
                if {$direction eq ""} {
                    error "netlist $path has a garbled *.PININFO entry $entry"
                }
                if {[string toupper $direction] eq "I"} {
                    dict lappend inputs $circuit $pin
                }
            }
        }
    }
    return [list $inputs $ports]
}

# a structural Verilog block as a SPICE subcircuit of cell calls; returns the text and inputs
proc restoration::block_spice {path ports} {
    variable vdd
    variable vss
    set text [deck::read_text $path "block netlist"]
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;} $text -> module port_list]} {
        error "block netlist $path has no module header"
    }

    # ports and their bits
    set bits [dict create]
    set inputs {}
    foreach {match direction range name} [regexp -all -inline {(input|output|wire)\s*(\[\d+:\d+\])?\s*(\w+)\s*;} $text] {
        set names $name
        if {$range ne ""} {
            regexp {\[(\d+):(\d+)\]} $range -> high low
            set names {}
            for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                lappend names ${name}\[$bit\]
            }
        }
        dict set bits $name $names
        if {$direction eq "input"} {
            lappend inputs {*}$names
        }
    }
    set top_ports {}
    foreach name [split [string map {" " ""} $port_list] ,] {
        if {![dict exists $bits $name]} {
            error "block port $name has no direction"
        }
        lappend top_ports {*}[dict get $bits $name]
    }

    # one X call per instance, in the cell's port order
    set lines [list "* $module, from $path" ".subckt $module [join $top_ports] $vdd $vss"]
    set count 0
    foreach {match cell instance connections} [regexp -all -inline {(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\([^)]*\)\s*,?)*)\)\s*;} $text] {
        if {$cell eq "module"} {
            continue
        }
        if {![dict exists $ports $cell]} {
            error "block instance $instance calls $cell, which no netlist defines"
        }
        set pins [dict create]
        foreach {all pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $connections] {
            dict set pins $pin [string trim $net]
        }
        set nets {}
        foreach port [dict get $ports $cell] {
            if {$port in [list $vdd $vss]} {
                lappend nets $port
            } elseif {[dict exists $pins $port]} {
                lappend nets [dict get $pins $port]
            } else {
                error "block instance $instance leaves $cell port $port open"
            }
        }
        lappend lines "X$instance [join $nets] $cell"
        incr count
    }
    if {$count == 0} {
        error "block netlist $path has no instance"
    }
    lappend lines ".ends"
    return [list $module [join $lines \n]\n $inputs]
}

# read a report of the deck: circuit -> dict judged restored findings
proc restoration::read_report {path} {
    set results [dict create]
    set circuit ""
    foreach line [split [string trimright [deck::read_text $path report] \n] \n] {
        if {[regexp {^circuit (\S+) judged (\d+) restored (\d+) findings (\d+)$} $line -> circuit judged restored count]} {
            dict set results $circuit [dict create judged $judged restored $restored count $count findings {} needs {}]
        } elseif {[regexp {^needs (\S+)$} $line -> net] && $circuit ne ""} {
            dict with results $circuit {
                lappend needs $net
            }
        } elseif {[regexp {^finding (.+)$} $line -> finding] && $circuit ne ""} {
            dict with results $circuit {
                lappend findings $finding
            }
        } else {
            error "report $path has an unread line: $line"
        }
    }
    if {[dict size $results] == 0} {
        error "report $path names no circuit"
    }
    dict for {circuit result} $results {
        if {[llength [dict get $result findings]] != [dict get $result count]} {
            error "report $path counts [dict get $result count] findings for $circuit but lists [llength [dict get $result findings]]"
        }
        if {[llength [dict get $result needs]] != [dict get $result restored]} {
            error "report $path counts [dict get $result restored] nets that need restoring in $circuit but lists [llength [dict get $result needs]]"
        }
    }
    return $results
}

# run the rule on netlists (and a block); returns circuit -> result
proc restoration::run {kit netlists lefs block out} {
    variable models
    variable vdd
    variable vss
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "no kit $kit under PDK_ROOT"
    }
    if {[llength $netlists] == 0} {
        error "no netlist given"
    }

    # port directions from the LEF files and the netlists
    set inputs [lef_inputs $lefs]
    set ports [dict create]
    foreach path $netlists {
        if {[string trim [deck::read_text $path netlist]] eq ""} {
            error "netlist $path is empty"
        }
        lassign [netlist_ports $path] found order
        set inputs [dict merge $inputs $found]
        set ports [dict merge $ports $order]
    }
    file mkdir $out
    set wrapper [file join $out netlist.spice]
    set lines [list "* netlists of the restoration rule"]
    foreach path $netlists {
        lappend lines ".include \"[file normalize $path]\""
    }
    set flatten no
    set module ""
    if {$block ne ""} {
        lassign [block_spice $block $ports] module text block_inputs
        set handle [open [file join $out block.spice] w]
        puts -nonewline $handle $text
        close $handle
        lappend lines ".include \"[file normalize [file join $out block.spice]]\""
        dict set inputs $module $block_inputs
        set flatten yes
    }
    set handle [open $wrapper w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $out inputs.txt] w]
    dict for {circuit pins} $inputs {
        puts $handle "$circuit [join $pins]"
    }
    close $handle

    # run KLayout in batch mode
    set report [file join $out report.txt]
    file delete -force $report
    set model_list [join [lmap {name kind} $models {set _ $name:$kind}]]
    set command [list klayout -b -r [file join $deck::here restoration.lvs] -rd netlist=$wrapper \
        -rd models=$model_list -rd vdd=$vdd -rd vss=$vss -rd inputs=[file join $out inputs.txt] \
        -rd flatten=$flatten -rd top=$module -rd report=$report -rd given=[join $netlists]]
    if {[catch {exec {*}$command 2>@1} output]} {
        if {![regexp {restoration deck: ([^\n]*?)(?: ERROR:|\n|$)} $output -> reason]} {
            set reason [lindex [lsearch -all -inline -regexp [split $output \n] ERROR] 0]
        }
        error "KLayout stopped: $reason"
    }
    return [read_report $report]
}

# print the results; returns the number of findings
proc restoration::print {results} {
    set total 0
    puts [format "%-24s %7s %9s %9s" circuit judged restored findings]
    dict for {circuit result} $results {
        dict with result {
            puts [format "%-24s %7d %9d %9d" $circuit $judged $restored $count]
            incr total $count
        }
    }
    dict for {circuit result} $results {
        foreach finding [dict get $result findings] {
            puts "finding: $finding"
        }
    }
    puts "restoration rule: [dict size $results] circuits, $total findings"
    return $total
}

# markdown section of a run, with a row for each named circuit and every circuit with findings
proc restoration::section {results command shown {notes ""}} {
    set judged 0
    set restored 0
    set findings {}
    dict for {circuit result} $results {
        incr judged [dict get $result judged]
        incr restored [dict get $result restored]
        lappend findings {*}[dict get $result findings]
    }
    set lines [list "## Restoration" "" "Made by \`$command\`." ""]
    lappend lines "| Circuits | Nets judged | Nets that need restoring | Findings |" "|---|---|---|---|" \
        "| [dict size $results] | $judged | $restored | [llength $findings] |" ""
    lappend lines "| Circuit | Nets judged | Nets that need restoring | Findings |" "|---|---|---|---|"
    dict for {circuit result} $results {
        if {$circuit in $shown || [llength [dict get $result findings]] > 0} {
            lappend lines "| $circuit | [dict get $result judged] | [join [dict get $result needs] {, }] | [llength [dict get $result findings]] |"
        }
    }
    lappend lines "" "Findings:" "" {*}[deck::bullets $findings]
    if {$notes ne ""} {
        lappend lines "" $notes
    }
    return [join $lines \n]
}

proc restoration::main {arguments} {
    set usage "usage: restoration.tcl ?-kit NAME? -netlist FILE ?-netlist FILE ...? ?-lef FILE ...? ?-block VERILOG? -out DIR"
    set defaults [dict create kit ihp-sg13g2 netlist {} lef {} block "" out ""]
    if {[catch {deck::driver_options "restoration rule" $arguments $defaults $usage} options]} {
        puts stderr $options
        return 2
    }
    dict with options {}

    # exit with 1 on a finding and 2 when the rule cannot run
    if {[catch {run $kit $netlist $lef $block $out} results]} {
        puts stderr "restoration rule: $results"
        return 2
    }
    return [expr {[print $results] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [restoration::main $argv]
}
