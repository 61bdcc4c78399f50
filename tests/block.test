# muxrow generator and row check tests

package require tcltest
namespace import -force tcltest::*

source [file join $root block muxrow.tcl]
source [file join $root block rows.tcl]

set cases [file join $root tests cases]
set lef_dir [file join $root lef]
set block_work [file join $work block]
file mkdir $block_work
set fills {evt_fill_1 evt_fill_2 evt_fill_4}

# the problems that the row check finds in a DEF case
proc row_problems {case} {
    set def [rows::read_def [file join $::cases $case.def]]
    rows::problems $def $::lef_dir evt_tap
}

# a LEF folder with the committed cells and one more logic cell
proc lef_with_nand2 {} {
    set folder [file join $::block_work lef_nand2]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $::lef_dir *.lef]] {
        file copy $path $folder
    }
    file copy [file join $::cases block_nand2.lef] [file join $folder evt_nand2_1.lef]
    return $folder
}

# the generator's netlist with some of its lines left out
proc netlist_without {pattern} {
    set roles [muxrow::roles [file join $::root signoff evtrak.toml] $::lef_dir]
    set lines {}
    foreach line [split [muxrow::verilog $roles] \n] {
        if {![regexp $pattern $line]} {
            lappend lines $line
        }
    }
    set path [file join $::block_work netlist.v]
    muxrow::write $path [join $lines \n]
    return $path
}

test block-1.0 {the library's configuration gives every row cell a role in muxrow} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    list [dict get $roles logic] [dict get $roles tap] [dict get $roles fills]
} -result {{evt_inv_1 evt_tgsel_1 evt_nsel_1 evt_ebufn_1} evt_tap {evt_fill_1 evt_fill_2 evt_fill_4}}

test block-1.1 {the generated netlist instantiates every logic cell of the library} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    set path [file join $block_work muxrow.v]
    muxrow::write $path [muxrow::verilog $roles]
    list [muxrow::check_netlist $path $roles] [muxrow::instantiated $path]
} -result {4 {evt_inv_1 evt_tgsel_1 evt_nsel_1 evt_ebufn_1}}

test block-1.2 {a netlist without the inverters fails} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    muxrow::check_netlist [netlist_without {evt_inv_1}] $roles
} -returnCodes error -match glob -result {*does not instantiate evt_inv_1}

test block-1.2.1 {a netlist without the selectors fails} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    muxrow::check_netlist [netlist_without {evt_tgsel_1}] $roles
} -returnCodes error -match glob -result {*does not instantiate evt_tgsel_1}

test block-1.2.2 {a netlist without the restored selectors fails} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    muxrow::check_netlist [netlist_without {evt_nsel_1}] $roles
} -returnCodes error -match glob -result {*does not instantiate evt_nsel_1}

test block-1.2.3 {each selector stage brings its own select input and output word} -body {
    set header [lindex [split [muxrow::verilog [dict create logic {evt_inv_1 evt_nsel_1}]] \n] 1]
    list $header [lindex [split [muxrow::verilog [dict create logic {evt_inv_1 evt_tgsel_1 evt_nsel_1}]] \n] 1]
} -result {{module muxrow (a, b, t, z);} {module muxrow (a, b, s, y, t, z);}}

test block-1.2.4 {a netlist without the tri-state drivers fails} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    muxrow::check_netlist [netlist_without {evt_ebufn_1}] $roles
} -returnCodes error -match glob -result {*does not instantiate evt_ebufn_1}

test block-1.2.5 {the bus has two tri-state drivers with opposite enables and a one-bit output} -body {
    set text [muxrow::verilog [dict create logic {evt_inv_1 evt_ebufn_1}]]
    set drivers [regexp -all -inline -line {^\s*evt_ebufn_1 \S+ \(.*\.TE_B\((\S+)\), \.Z\((\S+)\)\);} $text]
    list [regexp -line {^  output bus;$} $text] [regexp -line {^  evt_inv_1 \S+ \(\.A\(e\), \.Y\(e_b\)\);$} $text] \
        [lmap {- enable bus} $drivers {list $enable $bus}]
} -result {1 1 {{e bus} {e_b bus}}}

test block-1.3 {a netlist with a cell that the library lacks fails} -body {
    set roles [muxrow::roles [file join $root signoff evtrak.toml] $lef_dir]
    set path [netlist_without {^endmodule}]
    set out [open $path a]
    puts $out "  evt_nand2_1 extra (.A(d\[0\]), .B(d\[1\]), .Y(y\[0\]));\nendmodule"
    close $out
    muxrow::check_netlist $path $roles
} -returnCodes error -match glob -result {*instantiates evt_nand2_1, which is not a logic cell*}

test block-1.4 {a library cell that muxrow does not use fails the generator} -body {
    muxrow::roles [file join $cases block_config_extra.toml] [lef_with_nand2]
} -returnCodes error -match glob -result {*evt_nand2_1 of * is not used in muxrow}

test block-1.5 {the generator run fails on a library cell that muxrow does not use} -body {
    set out [file join $block_work extra]
    list [catch {exec tclsh [file join $root block muxrow.tcl] \
        [file join $cases block_config_extra.toml] [lef_with_nand2] $out 2>@1} message] \
        [file exists [file join $out muxrow.v]] [string match "*evt_nand2_1*" $message]
} -result {1 0 1}

test block-1.6 {a cell list over several lines with comments and a trailing comma is read} -body {
    dict get [muxrow::library [file join $cases block_config_multiline.toml]] cells
} -result {evt_inv_1 evt_tap evt_fill_1 evt_fill_2 evt_fill_4}

test block-1.7 {a cell list that is not closed fails} -body {
    muxrow::library [file join $cases block_config_unclosed.toml]
} -returnCodes error -match glob -result {*not closed}

test block-1.8 {cell names without quotes fail} -body {
    muxrow::library [file join $cases block_config_garbled.toml]
} -returnCodes error -match glob -result {*cannot read cell 'evt_inv_1'}

test block-1.9 {a library without a tap fails} -body {
    muxrow::library [file join $cases block_config_no_tap.toml]
} -returnCodes error -match glob -result {*has no tap}

test block-1.10 {a library without a filler fails} -body {
    muxrow::roles [file join $cases block_config_no_fill.toml] $lef_dir
} -returnCodes error -match glob -result {*has no filler}

test block-1.11 {a tap that is not the well-tap cell fails} -body {
    muxrow::roles [file join $cases block_config_wrong_tap.toml] $lef_dir
} -returnCodes error -match glob -result {*the library's tap is evt_inv_1*}

test block-1.12 {a missing configuration fails} -body {
    muxrow::library [file join $cases no_such_config.toml]
} -returnCodes error -match glob -result {*cannot read*}

test block-2.0 {a filled row with a tap at each end passes} -body {
    row_problems block_rows_ok
} -result {}

test block-2.1 {core size and utilisation of a small case against a hand count} -body {
    set figures [rows::figures [rows::read_def [file join $cases block_rows_ok.def]] $lef_dir evt_tap $fills]
    # 2 rows of 10 sites: 4.80 x 6.72 um; one inverter of 1.44 x 3.36 and four taps of 0.96 x 3.36
    list [format %.3f [dict get $figures core_area]] [dict get $figures logic_cells] \
        [dict get $figures taps] [dict get $figures fills] \
        [format %.4f [dict get $figures utilisation]] [format %.4f [dict get $figures utilisation_with_taps]]
} -result {32.256 1 4 4 0.1500 0.5500}

test block-2.2 {a one-site gap fails} -body {
    row_problems block_rows_gap
} -result {{row ROW_0 is empty from x = 6.720 to 7.200}}

test block-2.3 {overlapping cells fail} -body {
    row_problems block_rows_overlap
} -result {{FILL_0_6 overlaps its neighbour in row ROW_0 at x = 6.240}}

test block-2.4 {a row that ends in a filler fails} -body {
    row_problems block_rows_no_end_tap
} -result {{row ROW_1 ends in FILL_1_8 (evt_fill_2), not evt_tap}}

test block-2.5 {taps 24.96 um apart pass} -body {
    row_problems block_rows_taps_54
} -result {}

test block-2.6 {taps 25.44 um apart fail} -body {
    row_problems block_rows_taps_55
} -result {{row ROW_0 has taps 25.44 um apart at x = 3.84}}

test block-2.7 {a cell off the site grid fails} -body {
    lindex [row_problems block_rows_off_grid] 0
} -result {u0 at x = 4.200 is off the site grid of row ROW_0}

test block-2.8 {a cell between rows fails} -body {
    lsearch -inline [row_problems block_rows_off_row] *no*row*
} -result {u0 at y = 5.040 is on no row}

test block-2.9 {Metal2 tracks on the cell edges and missing Metal5 tracks fail} -body {
    row_problems block_rows_tracks
} -result {{Metal2 X tracks start at 0.000 with step 0.480} {Metal5 has no X tracks} {Metal5 has no Y tracks}}

test block-2.10 {a garbled component fails} -body {
    row_problems block_rows_garbled
} -returnCodes error -match glob -result {*:19: cannot read component*}

test block-2.11 {a component count that does not match fails} -body {
    row_problems block_rows_count
} -returnCodes error -match glob -result {*announces 10 components and holds 9}

test block-2.12 {a master without a LEF fails} -body {
    row_problems block_rows_unknown_master
} -returnCodes error -match glob -result {*evt_nand2_1*}

test block-2.13 {a missing DEF fails} -body {
    row_problems no_such_block
} -returnCodes error -match glob -result {*cannot read*}

test block-2.14 {the row check run fails on a gap and passes a filled block} -body {
    set cells [file join $block_work cells.tcl]
    muxrow::write $cells "set muxrow_tap evt_tap\nset muxrow_fills {$fills}\n"
    set script [file join $root block rows.tcl]
    list [catch {exec tclsh $script [file join $cases block_rows_gap.def] $lef_dir $cells}] \
        [catch {exec tclsh $script [file join $cases block_rows_ok.def] $lef_dir $cells}]
} -result {1 0}

cleanupTests
