# ebufn_off bench on the kit's sg13g2_ebufn_2

set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
source [file join $benches measure.tcl]
source [file join $root char corners.tcl]
source [file join $root char settings.tcl]
source [file join $root char spice.tcl]

# tclsh benches/ebufn_kit.tcl CORNER [NETLIST]
if {[catch {
    lassign $argv corner_name netlist
    if {$corner_name eq ""} {
        error "usage: tclsh benches/ebufn_kit.tcl CORNER ?NETLIST?"
    }
    if {$netlist eq ""} {
        set netlist [file join $root build extracted sg13g2_ebufn_2.spice]
    }
    if {![file readable $netlist]} {
        error "cannot read $netlist; make build/extracted/sg13g2_ebufn_2.spice writes it"
    }
    set corner [corners::find [file join $root signoff stress.toml] $corner_name]
    set folder [file join $root build ebufn_kit $corner_name]
    file mkdir [file dirname $folder]

    # map the kit's port order onto the bench's instance of evt_ebufn_1, beside the run folder that spice::run empties
    set wrapper [file join $root build ebufn_kit $corner_name.wrapper.spice]
    set out [open $wrapper w]
    puts $out "* sg13g2_ebufn_2 with the ports of evt_ebufn_1"
    puts $out ".subckt evt_ebufn_1 A TE_B Z VDD VSS"
    puts $out "xkit Z A TE_B VDD VSS sg13g2_ebufn_2"
    puts $out ".ends"
    close $out

    set deck [restore::deck ebufn_off $corner [list $netlist $wrapper] [file join [spice::models_dir] models]]
    spice::run $folder $deck
    lassign [ebufn::off_leakage $folder] leakage state current
} message]} {
    puts stderr "ebufn_kit: $message"
    exit 1
}
puts "sg13g2_ebufn_2 at $corner_name: [ebufn::summary $leakage $state $current]"
