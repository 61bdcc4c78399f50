# Restoration rule tests

package require tcltest
namespace import -force tcltest::*

source [file join $root decks restoration.tcl]
set restore_work [file join $work restoration_deck]
set restore_cases [file join $root tests cases]
set restore_kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
file mkdir $restore_work

# run the driver as a command; returns its exit code and output
proc restore_command {args} {
    set status [catch {exec tclsh [file join $::root decks restoration.tcl] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

# run the rule once on each group of cases
puts "restoration rule: judging the cases, a block and the kit's library"
set restore_runs [dict create]
foreach {name arguments} [list \
        pass    [list [list [file join $restore_cases restore_pass.spice]] {} ""] \
        fail    [list [list [file join $restore_cases restore_fail.spice]] {} ""] \
        block   [list [list [file join $restore_cases restore_pass.spice]] {} [file join $restore_cases restore_block_tie.v]] \
        driven  [list [list [file join $restore_cases restore_pass.spice]] {} [file join $restore_cases restore_block_inverter.v]] \
        bare    [list [list [file join $restore_cases restore_pass.spice] [file join $restore_cases restore_fail.spice]] {} \
                    [file join $restore_cases restore_block_bare.v]] \
        open    [list [list [file join $restore_cases restore_pass.spice] [file join $restore_cases restore_fail.spice]] {} \
                    [file join $restore_cases restore_block_no_pullup.v]] \
        kit     [list [list [file join $restore_kit spice sg13g2_stdcell.spice]] [list [file join $restore_kit lef sg13g2_stdcell.lef]] ""]] {
    lassign $arguments netlists lefs block
    if {[catch {restoration::run ihp-sg13g2 $netlists $lefs $block [file join $restore_work $name]} result]} {
        set result "the $name run failed: $result"
    }
    dict set restore_runs $name $result
}

proc restore_result {run circuit key} {
    if {[catch {dict get $::restore_runs $run $circuit $key} value]} {
        return "no $key for $circuit: [dict get $::restore_runs $run]"
    }
    return $value
}

foreach circuit {NSEL_DRAWN NSEL_DRAWN_X TG_NODE NAND2 TRISTATE TIE_HIGH TIE_LOW NXOR2_RESTORED NMUX4_LEVELS INV
        KEEPER_SERIES KEEPER_SERIES_SWAPPED} {
    test restoration-1.$circuit "$circuit gives no finding" -body {
        restore_result pass $circuit findings
    } -result {}
}

test restoration-1.1 {the restored node of evt_nsel_1 is judged and needs restoring, the TG node does not} -body {
    list [restore_result pass NSEL_DRAWN needs] [restore_result pass NSEL_DRAWN_X needs] [restore_result pass TG_NODE needs]
} -result {NODE NODE {}}

test restoration-1.3 {two levels of nMOS pass devices: the first-level nets need restoring and reach no gate} -body {
    restore_result pass NMUX4_LEVELS needs
} -result {HIGH LOW NODE}

test restoration-1.4 {the !A stage of the XOR structure is a source, and its node needs restoring and is restored} -body {
    list [restore_result pass NXOR2_RESTORED needs] [restore_result pass NXOR2_RESTORED judged] \
        [restore_result pass NXOR2_RESTORED findings]
} -result {NODE 1 {}}

test restoration-1.5 {a keeper split in two series devices is one pull-up, and its inner net is not judged apart} -body {
    list [restore_result pass KEEPER_SERIES needs] [restore_result pass KEEPER_SERIES_SWAPPED needs] \
        [restore_result pass KEEPER_SERIES judged]
} -result {NODE NODE 1}

test restoration-1.2 {the tie cells judge no net} -body {
    list [restore_result pass TIE_HIGH judged] [restore_result pass TIE_LOW judged]
} -result {0 0}

foreach {circuit pattern} {
    NSEL_NO_PULLUP     {NODE \(path MN1 to A0\): drives the inverter to Y but has no pull-up}
    NSEL_NO_PULLUP_X   {NODE \(path X2 to A0\): drives the inverter to Y but has no pull-up}
    NSEL_PULLUP_ON_S   {NODE .*pull-up MP1 is gated by S, not by the inverter output Y}
    NSEL_PULLUP_TIED   {NODE .*pull-up MP1 is gated by VSS, not by the inverter output Y}
    NXOR2_NO_PULLUP    {NODE \(path MN2 to A\): drives the inverter to Y but has no pull-up}
    NSEL_NODE_ON_NAND  {NODE .*reaches the gate of MN4, which is not in an inverter}
    NSEL_BARE          {Y \(path MN1 to A0\): needs restoring and is a port of NSEL_BARE}
    KEEPER_HELD        {NODE .*pull-up MP1 MP2 is gated by VSS, not by the inverter output Y}
    KEEPER_ON_S        {NODE .*pull-up MP1 MP2 is gated by S, not by the inverter output Y}
    NMUX4_LOW_PULLUP   {LOW \(path MN2 to A0\): pull-up MP3 is gated by S0, and the net reaches no inverter}
    NXOR2_STAGE_ON_B   {A_B \(path MN3 MN2 to A\): pull-up MP0 is gated by B, and the net reaches no inverter}
} {
    test restoration-2.$circuit "$circuit gives its finding" -body {
        set findings [restore_result fail $circuit findings]
        list [llength $findings] [regexp -- $pattern [lindex $findings 0]]
    } -match regexp -result {^[1-9]\d* 1$}
}

test restoration-3.0 {a block with a tie cell on a select input, flattened through its cells} -body {
    list [dict keys [dict get $restore_runs block]] [restore_result block TIE_BLOCK needs] \
        [restore_result block TIE_BLOCK findings]
} -result {TIE_BLOCK SELECT.NODE {}}

test restoration-3.1 {a block whose selector lost its pull-up, found up to the driving inverter's output} -body {
    set findings [restore_result open OPEN_BLOCK findings]
    list [llength $findings] [regexp {SELECT.NODE \(path SELECT.MN1 to A0_B\): drives the inverter to Y but has no pull-up} [lindex $findings 0]]
} -result {1 1}

test restoration-3.2 {inverters on the nMOS data inputs of a restored selector are sources, not nets to restore} -body {
    list [restore_result driven INVERTER_BLOCK needs] [restore_result driven INVERTER_BLOCK findings]
} -result {SELECT.NODE {}}

test restoration-3.3 {a block output port on a pass node without restoration is a finding} -body {
    set findings [restore_result bare BARE_BLOCK findings]
    list [llength $findings] [regexp {^BARE_BLOCK Y \(path SELECT.MN1 to A0_B\): needs restoring and is a port of BARE_BLOCK$} [lindex $findings 0]]
} -result {1 1}

test restoration-4.0 {the kit's library: no finding, full-swing nets not flagged} -body {
    set findings 0
    dict for {circuit result} [dict get $restore_runs kit] {
        incr findings [llength [dict get $result findings]]
    }
    list $findings [restore_result kit SG13G2_MUX2_1 needs] [restore_result kit SG13G2_EBUFN_2 needs] \
        [restore_result kit SG13G2_TIELO judged] [restore_result kit SG13G2_TIEHI judged]
} -result {0 {NET1 NET3} NET4 0 0}

test restoration-4.1 {the kit's totals: CMOS-driven nets and pull-up chains leave 202 nets judged, and the 123 nets that need restoring stay} -body {
    set judged 0
    set restored 0
    dict for {circuit result} [dict get $restore_runs kit] {
        incr judged [dict get $result judged]
        incr restored [dict get $result restored]
    }
    list $judged $restored
} -result {202 123}

test restoration-5.0 {an unknown device model fails} -body {
    set result [restore_command -netlist [file join $restore_cases restore_unknown_model.spice] -out [file join $restore_work unknown]]
    list [lindex $result 0] [regexp {unknown device model NFET_WEIRD} [lindex $result 1]]
} -result {2 1}

test restoration-5.1 {an X call of an undefined subcircuit fails} -body {
    set result [restore_command -netlist [file join $restore_cases restore_undefined.spice] -out [file join $restore_work undefined]]
    list [lindex $result 0] [regexp {MYSTERY_INVERTER is called but not defined} [lindex $result 1]]
} -result {2 1}

test restoration-5.2 {a garbled netlist fails} -body {
    set result [restore_command -netlist [file join $restore_cases restore_garbled.spice] -out [file join $restore_work garbled]]
    list [lindex $result 0] [regexp {the netlist does not read} [lindex $result 1]]
} -result {2 1}

test restoration-5.3 {a missing netlist fails} -body {
    set result [restore_command -netlist [file join [temporaryDirectory] absent.spice] -out [file join $restore_work missing]]
    list [lindex $result 0] [regexp {absent.spice is missing} [lindex $result 1]]
} -result {2 1}

test restoration-5.4 {a kit named nokit fails} -body {
    set result [restore_command -kit nokit -netlist [file join $restore_cases restore_pass.spice] -out [file join $restore_work nokit]]
    list [lindex $result 0] [regexp {no kit nokit} [lindex $result 1]]
} -result {2 1}

test restoration-5.7 {an empty netlist fails, named as given} -body {
    set path [makeFile "" restore_empty.spice]
    set result [restore_command -netlist $path -out [file join $restore_work empty]]
    list [lindex $result 0] [regexp "netlist [file normalize $path] is empty" [lindex $result 1]] \
        [regexp {netlist\.spice} [lindex $result 1]]
} -result {2 1 0}

test restoration-5.8 {a netlist with no device fails, named as given} -body {
    set path [makeFile "* no subcircuit here\n" restore_comment.spice]
    set result [restore_command -netlist $path -out [file join $restore_work comment]]
    list [lindex $result 0] [regexp "no circuit with devices in [file normalize $path]" [lindex $result 1]]
} -result {2 1}

test restoration-5.9 {no finding passes the command} -body {
    lindex [restore_command -netlist [file join $restore_cases restore_pass.spice] -out [file join $restore_work clean]] 0
} -result 0

test restoration-5.5 {a finding fails the command with 1 and names cell, net and devices} -body {
    set result [restore_command -netlist [file join $restore_cases restore_fail.spice] -out [file join $restore_work command]]
    list [lindex $result 0] [regexp {finding: NSEL_NO_PULLUP NODE \(path MN1 to A0\)} [lindex $result 1]]
} -result {1 1}

test restoration-5.6 {a circuit without port directions fails} -body {
    set path [makeFile ".subckt bare A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n" bare.spice]
    set result [restore_command -netlist $path -out [file join $restore_work bare]]
    list [lindex $result 0] [regexp {no port directions for BARE} [lindex $result 1]]
} -result {2 1}

# reports written for the reader tests
set restore_lines {{circuit CELL judged 2 restored 1 findings 1} {needs NODE} {finding CELL NODE (path MN1 to A0): no pull-up}}

test restoration-6.0 {a report reads} -body {
    set result [restoration::read_report [makeFile [join $restore_lines \n] good.txt]]
    list [dict get $result CELL needs] [llength [dict get $result CELL findings]]
} -result {NODE 1}

test restoration-6.1 {a report with an unread line fails} -body {
    restoration::read_report [makeFile [join [linsert $restore_lines 1 "net NODE"] \n] unread.txt]
} -returnCodes error -match glob -result {*unread line: net NODE*}

test restoration-6.2 {a report whose finding count disagrees fails} -body {
    restoration::read_report [makeFile [join [lrange $restore_lines 0 1] \n] short.txt]
} -returnCodes error -match glob -result {*counts 1 findings for CELL but lists 0*}

test restoration-6.3 {an empty report fails} -body {
    restoration::read_report [makeFile "" empty.txt]
} -returnCodes error -match glob -result {*names no circuit*}

cleanupTests
