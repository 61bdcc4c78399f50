# Listed misses of the select arcs

package require tcltest
namespace import -force tcltest::*

source [file join $root char driven.tcl]

# The select arcs of evt_tgsel_1 are characterised with ideal sources on A0 and
# A1, as signoff's arcs check simulates them. Driven by evt_inv_1, the node is
# charged through the data driver while the old input still fights it, and the
# delay grows by 8% to 25% at this point, which STA does not see.
test miss-driven-1.0 {with evt_inv_1 on A0 and A1 the slow select arcs agree with the Liberty tables} -body {
    set path [file join $work driven slow.dict]
    if {![file readable $path]} {
        error "no driven figures in $path; test driven-2.0 makes them"
    }
    set in [open $path]
    set delays [read $in]
    close $in
    set in [open [file join $root build lib evtrak_slow_1p08V_125C.lib]]
    set library [libread::parse [read $in]]
    close $in

    set report {}
    foreach sense {positive negative} {
        foreach edge {rise fall} {
            set table [driven::table_delay $library evt_tgsel_1 $sense $edge 2 3]
            lappend report ${sense}_$edge [driven::agrees $table [dict get $delays ${sense}_driven_$edge]]
        }
    }
    set report
} -result {positive_rise 1 positive_fall 1 negative_rise 1 negative_fall 1}

# evt_nsel_1 has the same fault on its short select edges. With evt_inv_1 on A0
# and A1 they take 11% to 14% longer than the slow_1p08V_m40C tables.
test miss-driven-1.1 {with evt_inv_1 on A0 and A1 the cold select arcs of evt_nsel_1 agree with the Liberty tables} -body {
    set path [file join $work driven nsel_cold.dict]
    if {![file readable $path]} {
        error "no driven figures in $path; test driven-2.1 makes them"
    }
    set in [open $path]
    set delays [read $in]
    close $in
    set in [open [file join $root build lib evtrak_slow_1p08V_m40C.lib]]
    set library [libread::parse [read $in]]
    close $in

    set report {}
    foreach sense {positive negative} {
        foreach edge {rise fall} {
            set table [driven::table_delay $library evt_nsel_1 $sense $edge 2 3]
            lappend report ${sense}_$edge [driven::agrees $table [dict get $delays ${sense}_driven_$edge]]
        }
    }
    set report
} -result {positive_rise 1 positive_fall 1 negative_rise 1 negative_fall 1}

cleanupTests
