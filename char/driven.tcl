# Select arcs with driven data inputs

set char_dir [file dirname [file normalize [info script]]]
foreach part {settings corners spice libread} {
    source [file join $char_dir $part.tcl]
}

namespace eval driven {
    # data levels of the two select arcs of an inverting selector
    variable states {positive {A0 1 A1 0} negative {A0 0 A1 1}}
}

# deck of S rising and falling, once with A0 and A1 held by sources and once by inverters,
# each edge given a half period in ns; returns the deck text, which echoes one line with
# the delays of every state and driver
proc driven::select_deck {cell netlist driver driver_netlist corner slew load {half 2.0}} {
    variable states
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set ramp [settings::ramp $slew]
    set t1 0.1
    set t2 [expr {$t1 + $half}]
    set stop [expr {$t2 + $half}]

    set lines [spice::header "$cell select arcs, data from $driver, [dict get $corner name]" $corner $netlist]
    lappend lines ".include [file normalize $driver_netlist]"
    lappend lines "vs S 0 pwl(0 0 ${t1}n 0 [expr {$t1 + $ramp}]n {vdd} ${t2}n {vdd} [expr {$t2 + $ramp}]n 0)"

    # each state with ideal data sources and with inverters on the data inputs
    set echo "echo evtchar 1"
    set measures {}
    dict for {name levels} $states {
        foreach kind {ideal driven} {
            set tag ${name}_$kind
            foreach pin {A0 A1} {
                set level [dict get $levels $pin]
                if {$kind eq "ideal"} {
                    lappend lines "v${pin}_$tag ${pin}_$tag 0 [expr {$level ? "{vdd}" : 0}]"
                } else {
                    lappend lines "v${pin}_in_$tag ${pin}_in_$tag 0 [expr {$level ? 0 : "{vdd}"}]"
                    lappend lines "x${pin}_$tag ${pin}_in_$tag ${pin}_$tag VDD VSS $driver"
                }
            }
            lappend lines "x$tag A0_$tag A1_$tag S Y_$tag VDD VSS $cell"
            lappend lines "c$tag Y_$tag 0 ${load}p"
            foreach {edge start} [list rise $t1 fall $t2] {
                lappend measures "meas tran ${tag}_$edge trig v(S) val=$mid td=${start}n $edge=1 targ v(Y_$tag) val=$mid td=${start}n cross=1"
                append echo " ${tag}_$edge=\$&${tag}_$edge"
            }
        }
    }

    lappend lines ".control" "set noaskquit" "tran ${settings::step_ns}n ${stop}n" {*}$measures $echo "quit" ".endc" ".end"
    return [join $lines \n]
}

# delays of the deck, in ns, by state, driver kind and S edge
proc driven::delays {log} {
    variable states
    set keys {}
    dict for {name -} $states {
        foreach kind {ideal driven} {
            foreach edge {rise fall} {
                lappend keys ${name}_${kind}_$edge
            }
        }
    }
    set result [dict create]
    dict for {key value} [lindex [spice::parse $log $keys 1] 0] {
        if {$value <= 0} {
            error "driven: $key is $value, not a positive delay"
        }
        dict set result $key [expr {$value * 1e9}]
    }
    return $result
}

# the Liberty delay of one select arc at a table point (1-based), for one S edge
proc driven::table_delay {library cell sense s_edge row column} {
    foreach group [libread::groups $library cell] {
        if {[lindex $group 2 0] ne $cell} {
            continue
        }
        foreach pin [libread::groups $group pin] {
            foreach timing [libread::groups $pin timing] {
                if {[libread::attribute $timing related_pin] ne "S" || [libread::attribute $timing when ""] ne ""
                        || [libread::attribute $timing timing_sense] ne "${sense}_unate"} {
                    continue
                }

                # a negative arc turns a rising S into a falling output
                set output_edge [expr {($sense eq "positive") == ($s_edge eq "rise") ? "rise" : "fall"}]
                set table [libread::table [lindex [libread::groups $timing cell_$output_edge] 0]]
                set value [lindex $table [expr {$row - 1}] [expr {$column - 1}]]
                if {$value eq ""} {
                    error "driven: $cell has no point $row, $column"
                }
                return $value
            }
        }
    }
    error "driven: $cell has no $sense select arc without when"
}

# within 5% or 2 ps of the table, as the arcs of signoff are judged
proc driven::agrees {table simulated} {
    set gap [expr {abs($table - $simulated)}]
    return [expr {$gap <= 0.002 || $gap <= 0.05 * abs($simulated)}]
}
