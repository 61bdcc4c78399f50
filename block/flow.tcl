# muxrow place and route

source template/template.tcl

# folder of the netlist and cells.tcl, and of everything written here
set out [expr {[info exists env(BLOCK_DIR)] ? $env(BLOCK_DIR) : "build/block"}]
source $out/cells.tcl

set tech_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set typical_lib build/lib/evtrak_typ_1p20V_25C.lib

# cell area (logic and end taps) over core area, in percent
set utilisation [expr {[info exists env(BLOCK_UTILISATION)] ? $env(BLOCK_UTILISATION) : 70}]
set margin $template::height
set strap_width 1.0
set strap_pitch 10.08
set seed 1
set_thread_count 1

set site $template::site
set height $template::height
set track $template::track

# read the technology, the site and the cells
read_lef $tech_lef
read_lef build/template/evt_site.lef
foreach cell [concat $muxrow_logic [list $muxrow_tap] $muxrow_fills] {
    read_lef build/lef/$cell.lef
}
read_liberty $typical_lib
read_verilog $out/muxrow.v
link_design muxrow
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set site_dbu [expr {round($site * $dbu)}]

# size a square core in whole rows and sites
set logic_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set rows [expr {max(2, round(sqrt($logic_area * 100.0 / $utilisation) / $height))}]
set row_logic_sites [expr {$logic_area / $rows / $height / $site}]
set sites [expr {int(ceil(($row_logic_sites + 2 * $template::tap_sites) * 100.0 / $utilisation))}]
set core_width [expr {$sites * $site}]
set core_height [expr {$rows * $height}]
puts "muxrow: logic area [format %.3f $logic_area] um2, $rows rows of $sites sites"

# floorplan on flipped rows that share their rails
initialize_floorplan -site $template::site_name \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin}] [expr {$core_height + 2 * $margin}]] \
    -core_area [list $margin $margin [expr {$core_width + $margin}] [expr {$core_height + $margin}]]

# Metal2 and Metal4 tracks half a site in, horizontal tracks on the row's track grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $template::m2_offset -x_pitch $site -y_offset 0 -y_pitch $track
}

# place a tap at each row end, then evenly between them at most the tap pitch apart
place_endcaps -left_edge $muxrow_tap -right_edge $muxrow_tap -prefix END
set tap_sites [expr {[[[ord::get_db] findMaster $muxrow_tap] getWidth] / $site_dbu}]
set max_sites [expr {int(floor($template::tap_pitch_max / $site + 1e-6))}]
set tap_count 0
foreach row [[ord::get_db_block] getRows] {
    set box [$row getBBox]
    set span [expr {([$box xMax] - [$box xMin]) / $site_dbu - $tap_sites}]
    set gaps [expr {($span + $max_sites - 1) / $max_sites}]
    for {set gap 1} {$gap < $gaps} {incr gap} {
        set x [expr {[$box xMin] + ($gap * $span / $gaps) * $site_dbu}]
        place_inst -name TAP_[incr tap_count] -cell $muxrow_tap \
            -location [list [expr {double($x) / $dbu}] [expr {double([$box yMin]) / $dbu}]] \
            -orientation [$row getOrient] -status FIRM
    }
}
puts "muxrow: $tap_count taps between the row ends"

# build the power grid of Metal1 rails and vertical Metal4 straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $template::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4.0}]
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# place, with the pins on the die edge beside their cells
set density [expr {min(0.95, $utilisation / 100.0 + 0.05)}]
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement

# fill every empty site, because a 2-site gap breaks NW.b
filler_placement $muxrow_fills
check_placement -verbose

# route the signals on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed $seed -droute_end_iter 64 -output_drc $out/route_drc.rpt

write_db $out/muxrow.odb
write_def $out/muxrow.def
