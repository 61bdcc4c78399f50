# Porosity deck tests

package require tcltest
namespace import -force tcltest::*

source [file join $root decks porosity.tcl]
set porosity_work [file join $work porosity_deck]
set porosity_template [file join $root template template.tcl]
set porosity_magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir $porosity_work

# run the driver as a command; returns its exit code and output
proc porosity_command {args} {
    set status [catch {exec tclsh [file join $::root decks porosity.tcl] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

# a made-up cell report with the given track states
proc porosity_report {width metal2_area states} {
    set tracks {}
    set x 0.24
    foreach state $states {
        lappend tracks [format %.3f $x] $state
        set x [expr {$x + 0.48}]
    }
    return [dict create width $width height 3.36 metal2_area $metal2_area tracks $tracks]
}

# draw the strapped fillers and measure them in one KLayout run
puts "porosity deck: drawing and measuring the strapped fillers"
if {[catch {
    foreach script {porosity_draw template_no_boundary} {
        exec env EVT_ROOT=$root EVT_BUILD=$porosity_work magic -dnull -noconsole -rcfile $porosity_magicrc \
            [file join $root tests cases $script.tcl] </dev/null >[file join $porosity_work $script.log] 2>@1
    }
    set porosity_files [lsort [glob -directory [file join $porosity_work gds] porosity_*.gds]]
    set strap_reports [porosity::run $porosity_template ihp-sg13g2 $porosity_files "" \
        [file join $porosity_work run] [file join $porosity_work run straps.png]]
} message]} {
    set strap_reports "straps did not run: $message"
    set porosity_files {}
}

proc strap_figure {cell name} {
    if {[catch {porosity::figures [dict get $::strap_reports $cell]} figures]} {
        return "no figures for $cell: $::strap_reports"
    }
    return [dict get $figures $name]
}

test porosity-1.0 {a strap that leaves exactly 0.75 of the tracks free passes} -body {
    list [strap_figure porosity_quarter_inside free_tracks] \
        [porosity::passes [porosity::figures [dict get $strap_reports porosity_quarter_inside]]]
} -result {0.75 1}

test porosity-1.1 {the same strap 0.005 wider blocks a second track and fails} -body {
    list [strap_figure porosity_quarter_past free_tracks] \
        [porosity::passes [porosity::figures [dict get $strap_reports porosity_quarter_past]]]
} -result {0.5 0}

test porosity-1.2 {the mirror pair on the last tracks} -body {
    list [strap_figure porosity_quarter_right_inside free_tracks] [strap_figure porosity_quarter_right_past free_tracks]
} -result {0.75 0.5}

test porosity-1.3 {the blocked tracks are the ones under and beside the strap} -body {
    dict get [dict get $strap_reports porosity_quarter_past] tracks
} -result {0.240 blocked 0.720 blocked 1.200 free 1.680 free}

test porosity-2.0 {one strap of 1.72 by 0.30 across a 4-site filler, by hand} -body {
    set hand [expr {1.0 - 1.72 * 0.30 / (1.92 * 3.36)}]
    list [expr {abs([strap_figure porosity_strap free_area] - $hand) < 1e-5}] \
        [format %.4f $hand] [strap_figure porosity_strap free_tracks]
} -result {1 0.9200 0.0}

test porosity-2.1 {the library picture is written} -body {
    file size [file join $porosity_work run straps.png]
} -match regexp -result {^[1-9][0-9]+$}

test porosity-3.0 {the least porous cell, in either order of the cells} -body {
    set first [dict create a [porosity_report 1.92 0.0 {free free free blocked}] \
        b [porosity_report 1.92 0.0 {free free blocked blocked}]]
    set second [dict create b [dict get $first b] a [dict get $first a]]
    list [porosity::least $first] [porosity::least $second]
} -result {b b}

test porosity-3.1 {equal track fractions: the one with less free area, in either order} -body {
    set first [dict create a [porosity_report 1.92 0.5 {free blocked}] \
        b [porosity_report 1.92 0.2 {free blocked}]]
    set second [dict create b [dict get $first b] a [dict get $first a]]
    list [porosity::least $first] [porosity::least $second]
} -result {a a}

test porosity-3.2 {six of eight tracks pass and five of eight fail} -body {
    list [porosity::passes [porosity::figures [porosity_report 3.84 0.0 {free free free free free free blocked blocked}]]] \
        [porosity::passes [porosity::figures [porosity_report 3.84 0.0 {free free free free free blocked blocked blocked}]]]
} -result {1 0}

test porosity-3.3 {the library free area is weighted by cell area} -body {
    format %.4f [porosity::library_free_area [dict create a [porosity_report 0.96 0.3226 {free free}] \
        b [porosity_report 2.88 0.0 {free free free free free free}]]]
} -result 0.9750

test porosity-3.4 {a section lists only cells with Metal2 when asked} -body {
    set reports [dict create a [porosity_report 0.96 0.1 {free blocked}] b [porosity_report 0.96 0.0 {free free}]]
    set text [porosity::section $reports command 1]
    list [regexp {\| a \| 3.226 \| 0.969 \| 2 \| 1 \| 0.500 \| no \|} $text] [regexp {\| b \|} $text] \
        [regexp {The other 1 cells have no Metal2} $text]
} -result {1 0 1}

test porosity-4.0 {a missing GDS fails} -body {
    set result [porosity_command -gds [file join [temporaryDirectory] absent.gds] -out [file join $porosity_work errors]]
    list [lindex $result 0] [regexp {GDS file .*absent.gds is missing} [lindex $result 1]]
} -result {1 1}

test porosity-4.1 {a cell without a boundary fails} -body {
    set result [porosity_command -gds [file join $porosity_work gds template_no_boundary.gds] -out [file join $porosity_work errors]]
    list [lindex $result 0] [regexp {has no prBoundary} [lindex $result 1]]
} -result {1 1}

test porosity-4.2 {a garbled template fails} -body {
    set path [makeFile "namespace eval template \{\n    variable site 0.48\n" porosity_garbled.tcl]
    set result [porosity_command -template $path -gds [lindex $porosity_files 0] -out [file join $porosity_work errors]]
    list [lindex $result 0] [regexp {does not load} [lindex $result 1]]
} -result {1 1}

test porosity-4.3 {a template without the Metal2 offset fails} -body {
    set in [open $porosity_template]
    set text [read $in]
    close $in
    regsub -line {^\s*variable\s+m2_offset\s+\S+$} $text {} text
    set path [makeFile $text porosity_no_offset.tcl]
    set result [porosity_command -template $path -gds [lindex $porosity_files 0] -out [file join $porosity_work errors]]
    list [lindex $result 0] [regexp {number m2_offset is missing} [lindex $result 1]]
} -result {1 1}

test porosity-4.4 {a kit named nokit fails} -body {
    set result [porosity_command -kit nokit -gds [lindex $porosity_files 0] -out [file join $porosity_work errors]]
    list [lindex $result 0] [regexp {no rule values for kit nokit} [lindex $result 1]]
} -result {1 1}

test porosity-4.5 {a cell below the pass mark fails the command and names its figure} -body {
    set result [porosity_command -gds [file join $porosity_work gds porosity_strap.gds] -out [file join $porosity_work errors]]
    list [lindex $result 0] [regexp {below 0.75: porosity_strap free-track fraction 0.00} [lindex $result 1]]
} -result {1 1}

# reports written for the reader tests
proc porosity_file {name lines} {
    return [makeFile [join $lines \n] $name]
}
set porosity_lines {{# porosity deck on cell (cell.gds)} {width 0.960} {height 3.360} {metal2_area 0.000000}
    {track 0.240 free} {track 0.720 blocked}}

test porosity-5.0 {a report reads} -body {
    dict get [porosity::read_report [porosity_file good.txt $porosity_lines]] tracks
} -result {0.240 free 0.720 blocked}

test porosity-5.1 {a report with an unread line fails} -body {
    porosity::read_report [porosity_file unread.txt [linsert $porosity_lines 4 "track 0.240 half"]]
} -returnCodes error -match glob -result {*unread line: track 0.240 half*}

test porosity-5.2 {a report without tracks fails} -body {
    porosity::read_report [porosity_file no_tracks.txt [lrange $porosity_lines 0 3]]
} -returnCodes error -match glob -result {*lists no track*}

test porosity-5.3 {a report without its Metal2 area fails} -body {
    porosity::read_report [porosity_file no_area.txt [lreplace $porosity_lines 3 3]]
} -returnCodes error -match glob -result {*has no metal2_area*}

test porosity-5.4 {a missing report fails} -body {
    porosity::read_report [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*is missing*}

test porosity-5.5 {an empty report fails} -body {
    porosity::read_report [porosity_file empty.txt {}]
} -returnCodes error -match glob -result {*no title line*}

test porosity-5.6 {a cell of no width fails} -body {
    porosity::figures [porosity_report 0.0 0.0 {free}]
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
