# Pin-access deck tests

package require tcltest
namespace import -force tcltest::*

source [file join $root decks pin_access.tcl]
set access_work [file join $work pin_access_deck]
set access_cases [file join $root tests cases pin_access_cells.lef]
set access_values [dict create site 0.48 m2_offset 0.24 via1_size 0.19 via1_side 0.01 via1_end 0.05]
file mkdir $access_work

# run the driver as a command; returns its exit code and output
proc access_command {args} {
    set status [catch {exec tclsh [file join $::root decks pin_access.tcl] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

# judge the limit cells in one run
puts "pin access deck: judging the limit cells"
if {[catch {
    set access_run [pin_access::run [file join $root template template.tcl] ihp-sg13g2 [list $access_cases] \
        "pa_exact pa_short pa_metal2" [file join $access_work cells] 2]
    set access_results [lindex $access_run 0]
} message]} {
    set access_results "limit cells did not run: $message"
}

proc access_tracks {cell pin} {
    if {[catch {dict get $::access_results $cell $pin} entries]} {
        return "no result for $cell/$pin: $::access_results"
    }
    return [pin_access::reached $entries]
}

test pin_access-1.0 {a pin with exactly the Via1 end enclosure at its second track reaches two tracks} -body {
    access_tracks pa_exact A
} -result {240 720}

test pin_access-1.1 {the same pin 0.005 short reaches one, and the enclosure is what missed} -body {
    list [access_tracks pa_short A] [dict get $access_results pa_short A]
} -result {720 {{240 0 1} {720 1 1}}}

test pin_access-1.2 {Metal2 of the cell beside the via's pad: OpenROAD misses, the enclosure holds} -body {
    list [access_tracks pa_metal2 A] [dict get $access_results pa_metal2 A]
} -result {720 {{240 1 0} {720 1 1}}}

test pin_access-1.3 {the command fails on a pin with one track and names the method} -body {
    set result [access_command -lef $access_cases -cells pa_short -out [file join $access_work short]]
    list [lindex $result 0] [regexp {fail pa_short/A +1 tracks: 0.720} [lindex $result 1]] \
        [regexp {miss pa_short/A track 0.240: enclosure} [lindex $result 1]]
} -result {1 1 1}

test pin_access-2.0 {Via1 end enclosure: exactly 0.05 fits, 0.045 does not} -body {
    list [pin_access::via_fits {{95 1575 865 1785}} 240 $access_values] \
        [pin_access::via_fits {{100 1575 865 1785}} 240 $access_values]
} -result {1 0}

test pin_access-2.1 {Via1 side enclosure: a 0.21 bar fits, a 0.205 bar does not} -body {
    list [pin_access::via_fits {{95 1575 865 1785}} 480 $access_values] \
        [pin_access::via_fits {{95 1575 865 1780}} 480 $access_values]
} -result {1 0}

test pin_access-2.2 {a vertical bar takes the via with its ends along y} -body {
    list [pin_access::via_fits {{135 600 345 2800}} 240 $access_values] \
        [pin_access::via_fits {{140 600 345 2800}} 240 $access_values]
} -result {1 0}

test pin_access-2.3 {a via across two abutting boxes of one pin fits} -body {
    pin_access::via_fits {{95 1575 200 1785} {200 1575 865 1785}} 240 $access_values
} -result 1

test pin_access-2.4 {a via across an L of two boxes that leaves a notch does not fit} -body {
    pin_access::via_fits {{95 1575 200 1700} {200 1575 865 1785}} 240 $access_values
} -result 0

test pin_access-2.5 {a via that slides along a tall pin finds its place} -body {
    pin_access::via_fits {{95 1000 385 1180} {150 1180 330 2000} {95 2000 385 2210}} 240 $access_values
} -result 1

test pin_access-3.0 {tracks of a cell on the site centres and on the kit's grid} -body {
    list [pin_access::tracks 1.44 $access_values] [pin_access::tracks 1.44 [dict replace $access_values m2_offset 0.0]]
} -result {{240 720 1200} {0 480 960}}

test pin_access-3.1 {tracks over a pin: its Metal1 edges count} -body {
    pin_access::tracks_over {{240 1575 600 1785} {1100 0 1200 500}} {240 720 1200}
} -result {240 1200}

test pin_access-3.2 {obstructions over the other tracks, the half track at the right edge included} -body {
    list [llength [pin_access::obstructions 1.44 3.36 240 $access_values 0.20]] \
        [lindex [pin_access::obstructions 3.84 3.78 3360 [dict replace $access_values m2_offset 0.0] 0.20] end]
} -result {2 {3.74 0.0 3.94 3.78}}

test pin_access-3.3 {an access point 0.07 from its track is on it, 0.075 on either side is not} -body {
    list [pin_access::on_track 310 240] [pin_access::on_track 170 240] [pin_access::on_track 315 240] \
        [pin_access::on_track 165 240]
} -result {1 1 0 0}

test pin_access-3.4 {tracks per pin, in either order of the cells} -body {
    set first [dict create a [dict create A {{240 1 1}} B {{240 1 1} {720 1 1} {1200 1 1} {1680 1 1}}] \
        b [dict create Y {{240 0 1} {720 1 1}}]]
    set second [dict create b [dict get $first b] a [dict get $first a]]
    list [pin_access::histogram $first] [pin_access::histogram $second] [lsort [pin_access::failures $first]]
} -result {{0 0 1 2 2 0 3 1} {0 0 1 2 2 0 3 1} {a/A b/Y}}

test pin_access-4.0 {a missing LEF fails} -body {
    set result [access_command -lef [file join [temporaryDirectory] absent.lef] -out [file join $access_work errors]]
    list [lindex $result 0] [regexp {LEF .*absent.lef is missing} [lindex $result 1]]
} -result {1 1}

test pin_access-4.1 {a cell without signal pins fails} -body {
    set result [access_command -lef $access_cases -cells pa_no_signal -out [file join $access_work errors]]
    list [lindex $result 0] [regexp {pa_no_signal has no signal pin} [lindex $result 1]]
} -result {1 1}

test pin_access-4.2 {a log with an unread line fails} -body {
    pin_access::read_log [tcltest::viewFile [file join $root tests cases pin_access_unread_log.txt]]
} -returnCodes error -match glob -result {*unread line*Segmentation fault*}

test pin_access-4.3 {a log with an unknown error fails} -body {
    pin_access::read_log [tcltest::viewFile [file join $root tests cases pin_access_unknown_error_log.txt]]
} -returnCodes error -match glob -result {*unread line*DRT-0000*}

test pin_access-4.4 {a log that names pins without access reads} -body {
    set result [pin_access::read_log [tcltest::viewFile [file join $root tests cases pin_access_misses_log.txt]]]
    list [dict get $result misses] [dict get $result stopped] [dict get $result finished]
} -result {{{c0 A pa_short__A__240} {c2 Y pa_short__Y__1200}} 1 0}

test pin_access-4.5 {a kit named nokit fails} -body {
    set result [access_command -kit nokit -lef $access_cases -out [file join $access_work errors]]
    list [lindex $result 0] [regexp {no rule values for kit nokit} [lindex $result 1]]
} -result {1 1}

test pin_access-4.6 {a garbled template fails} -body {
    set path [makeFile "namespace eval template \{\n    variable site 0.48\n" access_garbled.tcl]
    set result [access_command -template $path -lef $access_cases -out [file join $access_work errors]]
    list [lindex $result 0] [regexp {does not load} [lindex $result 1]]
} -result {1 1}

test pin_access-4.7 {a LEF that ends inside a macro fails} -body {
    pin_access::read_lef [list [makeFile "MACRO cut\n  SIZE 1 BY 3.36 ;\n" access_cut.lef]]
} -returnCodes error -match glob -result {*ends inside macro or site cut*}

cleanupTests
