# Driven select bench tests

package require tcltest
namespace import -force tcltest::*

source [file join $root char driven.tcl]
source [file join $root char cells.tcl]
set driven_work [file join $work driven]
file mkdir $driven_work

proc read_library {path} {
    set in [open $path]
    set library [libread::parse [read $in]]
    close $in
    return $library
}

test driven-1.0 {a gap of 4.9% above 2 ps agrees with the table, and one of 5.1% does not} -body {
    list [driven::agrees 0.1000 0.1052] [driven::agrees 0.1000 0.1054]
} -result {1 0}

test driven-1.1 {a gap of 1.9 ps above 5% agrees with the table, and one of 2.1 ps does not} -body {
    list [driven::agrees 0.0200 0.0219] [driven::agrees 0.0200 0.0221]
} -result {1 0}

test driven-1.2 {a table above the simulation is judged as one below it} -body {
    list [driven::agrees 0.1054 0.1000] [driven::agrees 0.1048 0.1000]
} -result {0 1}

test driven-1.3 {the table delay follows the sense and the S edge, and skips when tables} -body {
    set library [read_library [file join $root tests cases driven_select.lib]]
    list [driven::table_delay $library sel negative rise 1 2] [driven::table_delay $library sel negative fall 2 1] \
        [driven::table_delay $library sel positive rise 2 2] [driven::table_delay $library sel positive fall 1 1]
} -result {0.22 0.13 0.34 0.41}

test driven-1.4 {a point outside the table fails} -body {
    set library [read_library [file join $root tests cases driven_select.lib]]
    driven::table_delay $library sel positive rise 3 1
} -returnCodes error -match glob -result {*no point 3, 1*}

test driven-1.5 {a cell without select arcs fails} -body {
    set library [read_library [file join $root tests cases driven_select.lib]]
    driven::table_delay $library other positive rise 1 1
} -returnCodes error -match glob -result {*no positive select arc*}

test driven-1.6 {a delay that ngspice could not measure fails} -body {
    set line "evtchar 1"
    foreach name {positive negative} {
        foreach kind {ideal driven} {
            foreach edge {rise fall} {
                append line " ${name}_${kind}_$edge=1.2e-10"
            }
        }
    }
    driven::delays [string map {negative_driven_fall=1.2e-10 negative_driven_fall=negative_driven_fall} $line]
} -returnCodes error -match glob -result {*negative_driven_fall*not a number*}

test driven-1.7 {a missing delay fails} -body {
    driven::delays "evtchar 1 positive_ideal_rise=1e-10"
} -returnCodes error -match glob -result {*has no positive_ideal_fall*}

test driven-1.8 {a negative delay fails} -body {
    set line "evtchar 1"
    foreach name {positive negative} {
        foreach kind {ideal driven} {
            foreach edge {rise fall} {
                append line " ${name}_${kind}_$edge=1e-10"
            }
        }
    }
    driven::delays [string map {positive_ideal_rise=1e-10 positive_ideal_rise=-1e-10} $line]
} -returnCodes error -match glob -result {*positive_ideal_rise is -1e-10*}

# The bench at slow_1p08V_125C, 40 ps and 10 fF, on the built library. With
# sources on A0 and A1 it must give the Liberty select tables back, which checks
# the bench itself; its driven figures are kept for the listed miss.
test driven-2.0 {with ideal data sources the bench gives the slow select tables back} -body {
    set corner [corners::find [file join $root signoff evtrak.limits.toml] slow_1p08V_125C]
    set deck [driven::select_deck evt_tgsel_1 [file join $root build extracted evt_tgsel_1.spice] \
        evt_inv_1 [file join $root build extracted evt_inv_1.spice] $corner 0.04 0.01]
    set delays [driven::delays [spice::run [file join $driven_work slow] $deck]]
    set out [open [file join $driven_work slow.dict] w]
    puts $out $delays
    close $out

    set library [read_library [file join $root build lib evtrak_slow_1p08V_125C.lib]]
    set report {}
    foreach sense {positive negative} {
        foreach edge {rise fall} {
            set table [driven::table_delay $library evt_tgsel_1 $sense $edge 2 3]
            lappend report ${sense}_$edge [driven::agrees $table [dict get $delays ${sense}_ideal_$edge]]
            puts [format "  driven: %s S %s, table %.1f ps, ideal sources %.1f ps, inverters %.1f ps" $sense $edge \
                [expr {$table * 1000}] [expr {[dict get $delays ${sense}_ideal_$edge] * 1000}] \
                [expr {[dict get $delays ${sense}_driven_$edge] * 1000}]]
        }
    }
    set report
} -result {positive_rise 1 positive_fall 1 negative_rise 1 negative_fall 1}

# The same bench on evt_nsel_1 at slow_1p08V_m40C, where its slow select edge takes
# about 4 ns, so each S edge gets the cell's own half period at 40 ps and 10 fF from char/cells.tcl.
test driven-2.1 {with ideal data sources the bench gives the cold select tables of evt_nsel_1 back} -body {
    set corner [corners::find [file join $root signoff evtrak.toml] slow_1p08V_m40C]
    set deck [driven::select_deck evt_nsel_1 [file join $root build extracted evt_nsel_1.spice] \
        evt_inv_1 [file join $root build extracted evt_inv_1.spice] $corner 0.04 0.01 \
        [spice::half_period [cells::settle [cells::get evt_nsel_1] slow_1p08V_m40C] 0.04 0.01]]
    set delays [driven::delays [spice::run [file join $driven_work nsel_cold] $deck]]
    set out [open [file join $driven_work nsel_cold.dict] w]
    puts $out $delays
    close $out

    set library [read_library [file join $root build lib evtrak_slow_1p08V_m40C.lib]]
    set report {}
    foreach sense {positive negative} {
        foreach edge {rise fall} {
            set table [driven::table_delay $library evt_nsel_1 $sense $edge 2 3]
            lappend report ${sense}_$edge [driven::agrees $table [dict get $delays ${sense}_ideal_$edge]]
            puts [format "  driven: evt_nsel_1 %s S %s, table %.1f ps, ideal sources %.1f ps, inverters %.1f ps" \
                $sense $edge [expr {$table * 1000}] [expr {[dict get $delays ${sense}_ideal_$edge] * 1000}] \
                [expr {[dict get $delays ${sense}_driven_$edge] * 1000}]]
        }
    }
    set report
} -result {positive_rise 1 positive_fall 1 negative_rise 1 negative_fall 1}

cleanupTests
