# Ebufn_off bench tests

package require tcltest
namespace import -force tcltest::*

source [file join $root benches measure.tcl]
source [file join $root tests helpers.tcl]
set ebufn_work [file join $work ebufn_off]
file mkdir $ebufn_work

# the four files of a run, from a dict of state to current in A
proc state_files {name currents} {
    set folder [file join $::ebufn_work $name]
    file delete -force $folder
    file mkdir $folder
    dict for {state current} $currents {
        write_wrdata [file join $folder ebufn_off_$state.dat] {xdut.a_b iz} [list [list 1.2 $current]]
    }
    return $folder
}

# small unequal currents of both signs, with one state replaced
proc one_state {name state current} {
    set currents [dict create z0_a0 1.1e-12 z0_a1 -2.2e-12 z1_a0 3.3e-12 z1_a1 -4.4e-12]
    dict set currents $state $current
    return [state_files $name $currents]
}

# text in place of one state's file
proc replace_state {folder state text} {
    set out [open [file join $folder ebufn_off_$state.dat] w]
    puts -nonewline $out $text
    close $out
    return $folder
}

# run the post script as signoff does, with its note kept apart
proc post {folder} {
    set errors [file join $folder post.err]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches ebufn_off.tcl] 2>$errors} output]
    set in [open $errors]
    set note [string trim [read $in]]
    close $in
    return [list $status $output $note]
}

# limits
test ebufn_off-1.0 {20.001 nA in one state is past the limit, and 19.999 nA is not} -body {
    set limit [stress_limit z_leak max]
    lmap current {20.001e-9 19.999e-9} {
        set leakage [lindex [ebufn::off_leakage [one_state limit z1_a0 $current]] 0]
        list [format %.3f $leakage] [expr {$leakage > $limit}]
    }
} -result {{20.001 1} {19.999 0}}

test ebufn_off-1.1 {0.1001 nA in one state is past the typical bar, and 0.0999 nA is not} -body {
    set limit [stress_limit z_leak_typ max]
    lmap current {-0.1001e-9 -0.0999e-9} {
        set leakage [lindex [ebufn::off_leakage [one_state typical z0_a1 $current]] 0]
        list [format %.4f $leakage] [expr {$leakage > $limit}]
    }
} -result {{0.1001 1} {0.0999 0}}

# worst state
test ebufn_off-2.0 {the largest magnitude is picked in every state and of either sign} -body {
    set found {}
    foreach state $ebufn::states {
        foreach current {5e-9 -5e-9} {
            lassign [ebufn::off_leakage [one_state worst $state $current]] leakage picked signed
            lappend found [format "%s %.3f %.3f" $picked $leakage $signed]
        }
    }
    set found
} -result {{z0_a0 5.000 5.000} {z0_a0 5.000 -5.000} {z0_a1 5.000 5.000} {z0_a1 5.000 -5.000} {z1_a0 5.000 5.000} {z1_a0 5.000 -5.000} {z1_a1 5.000 5.000} {z1_a1 5.000 -5.000}}

test ebufn_off-2.1 {a negative current is not passed over for a smaller positive one, in either order} -body {
    lmap currents {{z0_a0 2e-9 z0_a1 -3e-9 z1_a0 1e-9 z1_a1 0} {z0_a0 -3e-9 z0_a1 2e-9 z1_a0 1e-9 z1_a1 0}} {
        lassign [ebufn::off_leakage [state_files order $currents]] leakage picked
        list $picked [format %.3f $leakage]
    }
} -result {{z0_a1 3.000} {z0_a0 3.000}}

# inputs that must fail
test ebufn_off-3.0 {a run that wrote no files fails} -body {
    ebufn::off_leakage [state_files nothing {}]
} -returnCodes error -match glob -result {cannot read *ebufn_off_z0_a0.dat}

test ebufn_off-3.1 {a missing state fails} -body {
    ebufn::off_leakage [state_files missing {z0_a0 1e-12 z0_a1 2e-12 z1_a1 4e-12}]
} -returnCodes error -match glob -result {cannot read *ebufn_off_z1_a0.dat}

test ebufn_off-3.2 {an empty file fails} -body {
    ebufn::off_leakage [replace_state [one_state empty z0_a0 1e-12] z1_a1 ""]
} -returnCodes error -match glob -result {*ebufn_off_z1_a1.dat holds no values}

test ebufn_off-3.3 {a file with a header and no values fails} -body {
    ebufn::off_leakage [replace_state [one_state header z0_a0 1e-12] z0_a1 " xdut.a_b         iz\n"]
} -returnCodes error -match glob -result {*ebufn_off_z0_a1.dat holds no values}

test ebufn_off-3.4 {a row cut short fails} -body {
    ebufn::off_leakage [replace_state [one_state cut z0_a0 1e-12] z1_a0 " xdut.a_b         iz\n 1.2000000000e+00\n"]
} -returnCodes error -match glob -result {*ebufn_off_z1_a0.dat:2: 1 fields where the header names 2}

test ebufn_off-3.5 {a file without the current fails} -body {
    ebufn::off_leakage [replace_state [one_state garbled z0_a0 1e-12] z0_a0 "Error: no such vector\nsimulation interrupted\n"]
} -returnCodes error -match glob -result {*ebufn_off_z0_a0.dat has no column iz}

test ebufn_off-3.6 {a NaN fails} -body {
    ebufn::off_leakage [replace_state [one_state nan z0_a0 1e-12] z0_a1 " xdut.a_b         iz\n 1.2000000000e+00 nan\n"]
} -returnCodes error -match glob -result {*ebufn_off_z0_a1.dat:2: 'nan' is not a number}

test ebufn_off-3.7 {two operating points in one state fail} -body {
    set folder [one_state two z0_a0 1e-12]
    write_wrdata [file join $folder ebufn_off_z1_a1.dat] {xdut.a_b iz} {{1.2 1e-12} {1.2 2e-12}}
    ebufn::off_leakage $folder
} -returnCodes error -match glob -result {*ebufn_off_z1_a1.dat holds 2 operating points, not one}

# post script as signoff runs it
test ebufn_off-4.0 {the post script prints the figure and names the state in a note without '='} -body {
    lassign [post [one_state post z1_a1 -7.5e-9]] status output note
    list $status $output [string first = $note] $note
} -result {0 {z_leak_na = 7.5} -1 {ebufn_off: largest current 7.5 nA into Z, with Z at VDD and A at VDD}}

test ebufn_off-4.1 {the post script fails on a missing state and prints no figure} -body {
    lassign [post [state_files post_missing {z0_a0 1e-12 z0_a1 2e-12 z1_a0 3e-12}]] status output note
    list $status [string match *z_leak_na* $output] $note
} -match glob -result {1 0 {ebufn_off: cannot read *ebufn_off_z1_a1.dat}}

# second simulation on the schematic at the hot fast corner
foreach part {settings corners spice} {
    source [file join $root char $part.tcl]
}
set ebufn_corner [corners::find [file join $root signoff stress.limits.toml] fast_1p32V_125C]
set ebufn_models [file join [spice::models_dir] models]

# the kit's devices are subcircuits, so the schematic's M devices become X instances as signoff makes them
proc schematic_netlist {cell} {
    set in [open [file join $::root cells $cell.spice]]
    set text [read $in]
    close $in
    set path [file join $::ebufn_work $cell.schematic.spice]
    set out [open $path w]
    puts -nonewline $out [regsub -all -line -nocase {^(m\S*\s)} $text {X\1}]
    close $out
    return $path
}

# a deck with one part replaced, which must be there exactly once
proc replace_once {deck pattern text} {
    if {[regsub -all $pattern $deck [string map {\\ \\\\ & \\&} $text] deck] != 1} {
        error "the deck has no single match of $pattern"
    }
    return $deck
}

test ebufn_off-5.0 {the worst DC current agrees within 10% with the drift of Z on 1 pF} -body {
    set netlist [schematic_netlist evt_ebufn_1]
    set deck [restore::deck ebufn_off $ebufn_corner [list $netlist] $ebufn_models]
    set folder [file join $ebufn_work second bench]
    spice::run $folder $deck
    lassign [ebufn::off_leakage $folder] leakage state current

    # release Z from its held level onto 1 pF, with A as in the worst state
    regexp {^z([01])_a([01])$} $state -> z a
    set vdd [dict get $ebufn_corner vdd]
    set capacitance 1e-12
    set stop 400e-9
    set deck [replace_once $deck {(?n)^vz .*$} "cz z 0 $capacitance\n.ic v(z)=[expr {$z * $vdd}]"]
    set deck [replace_once $deck {(?n)^va .*$} "va a 0 [expr {$a * $vdd}]"]
    set deck [replace_once $deck {\.control.*\.endc} [join [list .control \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 1n $stop 0 1n" \
        "wrdata ebufn_off_drift.dat v(z)" \
        .endc] \n]]
    set folder [file join $ebufn_work second drift]
    spice::run $folder $deck
    set wave [restore::read_wrdata [file join $folder ebufn_off_drift.dat] {time v(z)}]

    # current from the drift over the whole run
    set times [dict get $wave time]
    set levels [dict get $wave v(z)]
    set change [expr {[lindex $levels end] - [lindex $levels 0]}]
    set estimate [expr {1e9 * $capacitance * $change / ([lindex $times end] - [lindex $times 0])}]
    set drift [expr {1e3 * abs($change)}]
    puts [format "  ebufn_off-5.0: %s, DC %.4f nA, drift %.3f mV in %.0f ns, C dV/dt %.4f nA" \
        $state $current $drift [expr {$stop * 1e9}] $estimate]
    list [expr {abs($estimate - $current) <= 0.1 * abs($current)}] [expr {$drift >= 1.0 && $drift <= 20.0}]
} -result {1 1}

cleanupTests
