# muxrow netlist generator

namespace eval muxrow {
    variable bits 8

    # logic cells and the proc that instantiates each
    variable builders {
        evt_inv_1   muxrow::input_buffers
        evt_tgsel_1 {muxrow::selectors select}
        evt_nsel_1  {muxrow::selectors restore}
        evt_ebufn_1 muxrow::bus_drivers
    }

    # ports that a logic cell's stage adds: its select, and its output word or bit
    variable stage_ports {
        evt_tgsel_1 {s y word}
        evt_nsel_1  {t z word}
        evt_ebufn_1 {e bus bit}
    }

    # LEF classes that the flow places, not the netlist
    variable physical_classes {WELLTAP SPACER}
}

proc muxrow::read_text {path} {
    if {![file readable $path]} {
        error "muxrow: cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# read the cell list and tap of the [library] table of a signoff configuration
proc muxrow::library {path} {
    set text [muxrow::read_text $path]

    set section ""
    set pending ""
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$pending ne ""} {
            append pending " " $line
            if {[string first "\]" $line] < 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> section]} {
            continue
        }
        if {$section ne "library"} {
            continue
        }
        if {[regexp {^cells\s*=\s*\[} $line] && [string first "\]" $line] < 0} {
            set pending $line
            continue
        }
        if {[regexp {^cells\s*=\s*\[(.*)\]$} $line -> items]} {
            set cells {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} {
                    error "muxrow: $path:$number: cannot read cell '$item'"
                }
                lappend cells $name
            }
            dict set result cells $cells
        } elseif {[regexp {^tap\s*=\s*"([A-Za-z0-9_]+)"$} $line -> name]} {
            dict set result tap $name
        }
    }
    if {$pending ne ""} {
        error "muxrow: $path: the cell list is not closed"
    }
    foreach key {cells tap} {
        if {![dict exists $result $key] || [dict get $result $key] eq ""} {
            error "muxrow: $path: \[library\] has no $key"
        }
    }
    return $result
}

# the CLASS of a cell's LEF macro, for example CORE or CORE WELLTAP
proc muxrow::lef_class {path cell} {
    set text [muxrow::read_text $path]
    set pattern "MACRO\\s+$cell\\s.*?CLASS\\s+(\[A-Z \]+?)\\s*;"
    if {![regexp $pattern $text -> class]} {
        error "muxrow: $path: no CLASS for $cell"
    }
    return [string trim $class]
}

# sort the library into logic cells, the tap and the fillers
proc muxrow::roles {config lef_dir} {
    variable builders
    variable physical_classes
    set library [muxrow::library $config]
    set tap [dict get $library tap]
    set logic {}
    set fills {}
    set taps {}
    foreach cell [dict get $library cells] {
        set class [muxrow::lef_class [file join $lef_dir $cell.lef] $cell]
        set kind [lindex $class 1]
        if {$kind eq "WELLTAP"} {
            lappend taps $cell
        } elseif {$kind eq "SPACER"} {
            lappend fills $cell
        } elseif {$class eq "CORE"} {
            if {![dict exists $builders $cell]} {
                error "muxrow: $cell of $config is not used in muxrow"
            }
            lappend logic $cell
        } else {
            error "muxrow: $cell has LEF class '$class', which no row holds"
        }
    }
    if {$taps ne [list $tap]} {
        error "muxrow: the library's tap is $tap, but its well-tap cells are {$taps}"
    }
    if {$fills eq ""} {
        error "muxrow: $config has no filler"
    }
    return [dict create logic $logic tap $tap fills $fills]
}

# both data words are inverted on the way in, as a pass cell's inputs must be driven
proc muxrow::input_buffers {cell} {
    variable bits
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "  $cell a_in_$bit (.A(a\[$bit\]), .Y(an\[$bit\]));"
        lappend lines "  $cell b_in_$bit (.A(b\[$bit\]), .Y(bn\[$bit\]));"
    }
    return $lines
}

# one inverting selector per bit on the inverted words, so the stage's output word is b when its select is high
proc muxrow::selectors {prefix cell} {
    variable bits
    variable stage_ports
    lassign [dict get $stage_ports $cell] select output
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "  $cell ${prefix}_$bit (.A0(an\[$bit\]), .A1(bn\[$bit\]), .S($select), .Y($output\[$bit\]));"
    }
    return $lines
}

# two tri-state drivers on one shared bus with opposite enables, so the bus carries bit 0 of
# the inverted a word while e is low and of the inverted b word while e is high
proc muxrow::bus_drivers {cell} {
    variable stage_ports
    lassign [dict get $stage_ports $cell] enable bus
    return [list \
        "  wire ${enable}_b;" \
        "  evt_inv_1 bus_enable (.A($enable), .Y(${enable}_b));" \
        "  $cell bus_a (.A(an\[0\]), .TE_B($enable), .Z($bus));" \
        "  $cell bus_b (.A(bn\[0\]), .TE_B(${enable}_b), .Z($bus));"]
}

# the structural Verilog of muxrow
proc muxrow::verilog {roles} {
    variable builders
    variable stage_ports
    variable bits
    set top [expr {$bits - 1}]

    # ports of the selector stages that the library has
    set ports {a b}
    set declarations [list "  input \[$top:0\] a;" "  input \[$top:0\] b;"]
    foreach cell [dict get $roles logic] {
        if {[dict exists $stage_ports $cell]} {
            lassign [dict get $stage_ports $cell] select output width
            lappend ports $select $output
            set range [expr {$width eq "bit" ? "" : "\[$top:0\] "}]
            lappend declarations "  input $select;" "  output $range$output;"
        }
    }
    set lines [list \
        "// Generated by block/muxrow.tcl" \
        "module muxrow ([join $ports {, }]);" \
        {*}$declarations \
        "  wire \[$top:0\] an;" \
        "  wire \[$top:0\] bn;" \
        ""]
    foreach cell [dict get $roles logic] {
        lappend lines {*}[{*}[dict get $builders $cell] $cell] ""
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# the masters that a structural netlist instantiates
proc muxrow::instantiated {path} {
    set text [muxrow::read_text $path]
    set masters {}
    foreach {- master} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+[A-Za-z_][A-Za-z0-9_]*\s*\(} $text] {
        if {$master ni {module input output wire} && $master ni $masters} {
            lappend masters $master
        }
    }
    return $masters
}

# fail unless the netlist holds every logic cell of the library
proc muxrow::check_netlist {path roles} {
    set masters [muxrow::instantiated $path]
    set missing {}
    foreach cell [dict get $roles logic] {
        if {$cell ni $masters} {
            lappend missing $cell
        }
    }
    if {$missing ne ""} {
        error "muxrow: $path does not instantiate [join $missing {, }]"
    }
    foreach master $masters {
        if {$master ni [dict get $roles logic]} {
            error "muxrow: $path instantiates $master, which is not a logic cell of the library"
        }
    }
    return [llength [dict get $roles logic]]
}

# the Tcl that tells the flow its tap and fillers
proc muxrow::flow_cells {roles} {
    set lines [list "# Generated by block/muxrow.tcl"]
    lappend lines "set muxrow_tap [dict get $roles tap]"
    lappend lines "set muxrow_fills [list [dict get $roles fills]]"
    lappend lines "set muxrow_logic [list [dict get $roles logic]]"
    return [join $lines \n]\n
}

proc muxrow::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# tclsh block/muxrow.tcl CONFIG LEF_DIR OUT_DIR
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/muxrow.tcl CONFIG LEF_DIR OUT_DIR"
        exit 2
    }
    lassign $argv config lef_dir out_dir
    if {[catch {
        set roles [muxrow::roles $config $lef_dir]
        set netlist [file join $out_dir muxrow.v]
        muxrow::write $netlist [muxrow::verilog $roles]
        muxrow::check_netlist $netlist $roles
        muxrow::write [file join $out_dir cells.tcl] [muxrow::flow_cells $roles]
        puts "muxrow: [llength [dict get $roles logic]] logic cells, tap [dict get $roles tap], fillers [dict get $roles fills]"
    } message]} {
        puts stderr $message
        exit 1
    }
}
