# Template conformance deck tests

package require tcltest
namespace import -force tcltest::*

source [file join $root decks kit_report.tcl]
source [file join $root tests cases template_pairs.tcl]
set deck_work [file join $work template_deck]
set deck_template [file join $root template template.tcl]
set deck_magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir $deck_work

# draw a Magic script of tests/cases into the deck work folder
proc deck_draw {script} {
    exec env EVT_ROOT=$::root EVT_BUILD=$::deck_work magic -dnull -noconsole -rcfile $::deck_magicrc \
        [file join $::root tests cases $script.tcl] </dev/null >[file join $::deck_work $script.log] 2>@1
}

# run the deck driver as a command; returns its exit code and output
proc deck_command {args} {
    set status [catch {exec tclsh [file join $::root decks template.tcl] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

# copy the template with one line changed
proc deck_template_with {name pattern replacement} {
    set in [open $::deck_template]
    set text [read $in]
    close $in
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "template line $pattern not found"
    }
    return [makeFile $text $name]
}

# draw both cases of every pair and check them in one KLayout run
puts "template deck: drawing [expr {[llength $template_pairs] / 7 * 2}] limit cases"
if {[catch {
    deck_draw template_draw
    set files [lsort [glob -directory [file join $deck_work gds] *_inside.gds *_past.gds]]
    puts "template deck: checking [llength $files] cells"
    set pair_reports [template_deck::run $deck_template ihp-sg13g2 $files "" \
        [file join $deck_work pairs] ""]
} message]} {
    set pair_reports "pairs did not run: $message"
}

proc pair_count {cell rule} {
    if {[catch {dict get $::pair_reports $cell} report]} {
        return "no report for $cell: $::pair_reports"
    }
    if {$rule eq "total"} {
        set total 0
        foreach name $template_deck::rules {
            incr total [lindex [dict get $report $name] 0]
        }
        return $total
    }
    return [lindex [dict get $report $rule] 0]
}

test template_deck-1.0 {every rule group has a limit pair} -body {
    set missing {}
    foreach rule $template_deck::rules {
        if {[lsearch -exact [lmap {r c s i p n b} $template_pairs {set r}] $rule] < 0} {
            lappend missing $rule
        }
    }
    set missing
} -result {}

test template_deck-1.1 {every pair names a rule of the deck} -body {
    lmap {rule case sites inside past numbers body} $template_pairs {
        expr {$rule in $template_deck::rules ? [continue] : $rule}
    }
} -result {}

foreach {rule case sites inside past numbers body} $template_pairs {
    test template_deck-2.$rule.$case.inside "$rule $case at $inside gives no marker" -body {
        pair_count ${rule}_${case}_inside total
    } -result 0
    test template_deck-2.$rule.$case.past "$rule $case at $past fires $rule" -body {
        expr {[pair_count ${rule}_${case}_past $rule] > 0}
    } -result 1
}

test template_deck-3.0 {NWell markers 0.005 short of each side edge, by hand} -body {
    lindex [dict get $pair_reports nwell_band_sides_past nwell_band] 1
} -result {{-0.210 1.620 -0.205 3.750} {1.165 1.620 1.170 3.750}}

test template_deck-3.1 {the gate contact 0.135 from Activ is the marker} -body {
    lindex [dict get $pair_reports gate_contacts_left_nearer_past gate_contacts] 1
} -result {{0.640 0.600 0.800 0.760}}

test template_deck-3.2 {a marker database lists each marker under its rule and cell} -body {
    set in [open [file join $deck_work pairs [file rootname [file tail [lindex $files 0]]].lyrdb]]
    set text [read $in]
    close $in
    list [regexp {<category>nwell_band</category>\s*<cell>nwell_band_sides_past</cell>} $text] \
        [regexp {nwell_band in nwell_band_sides_past: NWell exactly} $text]
} -result {1 1}

test template_deck-4.0 {a missing GDS fails} -body {
    set result [deck_command -gds [file join [temporaryDirectory] absent.gds] -out [file join $deck_work errors]]
    list [lindex $result 0] [regexp {GDS file .*absent.gds is missing} [lindex $result 1]]
} -result {1 1}

test template_deck-4.1 {a GDS without the boundary layer fails} -body {
    deck_draw template_no_boundary
    set result [deck_command -gds [file join $deck_work gds template_no_boundary.gds] -out [file join $deck_work errors]]
    list [lindex $result 0] [regexp {has no prBoundary} [lindex $result 1]]
} -result {1 1}

test template_deck-4.2 {a garbled template file fails} -body {
    set path [makeFile "namespace eval template \{\n    variable track 0.42\n" deck_garbled.tcl]
    set result [deck_command -template $path -gds [lindex $files 0] -out [file join $deck_work errors]]
    list [lindex $result 0] [regexp {does not load} [lindex $result 1]]
} -result {1 1}

test template_deck-4.3 {a template without a number that the deck reads fails} -body {
    set path [deck_template_with deck_no_top.tcl {^\s*variable\s+nwell_top\s+\S+$} {}]
    set result [deck_command -template $path -gds [lindex $files 0] -out [file join $deck_work errors]]
    list [lindex $result 0] [regexp {number nwell_top is missing} [lindex $result 1]]
} -result {1 1}

test template_deck-4.4 {a template number that is not a number fails} -body {
    set path [deck_template_with deck_word.tcl {^(\s*variable\s+psd_top\s+)\S+$} {\1high}]
    set result [deck_command -template $path -gds [lindex $files 0] -out [file join $deck_work errors]]
    list [lindex $result 0] [regexp {number psd_top is missing or not a number} [lindex $result 1]]
} -result {1 1}

test template_deck-4.5 {a kit named nokit fails} -body {
    set result [deck_command -kit nokit -gds [lindex $files 0] -out [file join $deck_work errors]]
    list [lindex $result 0] [regexp {no rule values for kit nokit} [lindex $result 1]]
} -result {1 1}

test template_deck-4.6 {the deck alone without its numbers fails} -body {
    set status [catch {exec klayout -b -r [file join $root decks template.drc] \
        -rd gds=[lindex $files 0] -rd out=$deck_work -rd rdb=[file join $deck_work alone.lyrdb] 2>@1} output]
    list $status [regexp {number track is missing} $output]
} -result {1 1}

# reports written for the reader tests
proc deck_report {name lines} {
    return [makeFile [join $lines \n] $name]
}
set clean_lines [list "# template deck on cell (cell.gds)"]
foreach rule $template_deck::rules {
    lappend clean_lines "$rule 0"
}
lappend clean_lines "total 0"

test template_deck-5.0 {a clean report reads} -body {
    lindex [dict get [template_deck::read_report [deck_report clean.txt $clean_lines]] pins] 0
} -result 0

test template_deck-5.1 {a report with an unread line fails} -body {
    template_deck::read_report [deck_report unread.txt [linsert $clean_lines 3 "nwell_band: none"]]
} -returnCodes error -match glob -result {*unread line*}

test template_deck-5.2 {a report without a rule line fails} -body {
    template_deck::read_report [deck_report no_rule.txt [lsearch -all -inline -not $clean_lines "pins 0"]]
} -returnCodes error -match glob -result {*no line for rule pins*}

test template_deck-5.3 {a report whose count and boxes disagree fails} -body {
    template_deck::read_report [deck_report count.txt [lreplace $clean_lines 1 1 "boundary 2" "  at 0 0 1 1"]]
} -returnCodes error -match glob -result {*gives 2 markers for boundary but lists 1*}

test template_deck-5.4 {a report whose total disagrees fails} -body {
    template_deck::read_report [deck_report total.txt [lreplace $clean_lines end end "total 3"]]
} -returnCodes error -match glob -result {*totals 3, not 0*}

test template_deck-5.5 {a missing report fails} -body {
    template_deck::read_report [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*is missing*}

test template_deck-5.6 {an empty report fails} -body {
    template_deck::read_report [deck_report empty.txt {}]
} -returnCodes error -match glob -result {*no title line*}

# kit report sections from made-up reports
proc kit_reports {args} {
    set reports [dict create]
    foreach {cell rule count} $args {
        set report [dict create]
        foreach name $template_deck::rules {
            dict set report $name [list 0 {}]
        }
        if {$rule ne ""} {
            dict set report $rule [list $count [lrepeat $count {0 0 1 1}]]
        }
        dict set reports $cell $report
    }
    return $reports
}

test template_deck-6.0 {a kit rule with markers and no note fails} -body {
    kit_report::template_section [kit_reports a boundary 1 b rails 1 c nwell_band 1 d psd_band 1 \
        e diffusion 1 f metal1_keepout 1 g pins 1]
} -returnCodes error -result {rule boundary has markers on the kit's cells but no note}

test template_deck-6.1 {a kit note on a rule without markers fails} -body {
    kit_report::template_section [kit_reports a rails 1 b nwell_band 1 c psd_band 1 d diffusion 1 \
        e metal1_keepout 1]
} -returnCodes error -result {rule pins has a note but no markers on the kit's cells}

test template_deck-6.2 {cells and markers per rule, in either order of the cells} -body {
    set first [kit_report::template_section [kit_reports a rails 1 b nwell_band 2 c psd_band 1 \
        d diffusion 3 e metal1_keepout 1 f pins 4 g "" 0]]
    set second [kit_report::template_section [kit_reports g "" 0 f pins 4 e metal1_keepout 1 \
        d diffusion 3 c psd_band 1 b nwell_band 2 a rails 1]]
    set rows {}
    foreach text [list $first $second] {
        lappend rows [lmap line [split $text \n] {
            expr {[regexp {^\| (diffusion|pins) \| ([^|]*) \| (\d+) \|} $line -> rule cells markers]
                ? "$rule {$cells} $markers" : [continue]}
        }]
    }
    set rows
} -result {{{diffusion {1 of 7} 3} {pins {1 of 7} 4}} {{diffusion {1 of 7} 3} {pins {1 of 7} 4}}}

test template_deck-6.3 {a changed kit table is found against the committed report} -body {
    set section [kit_report::template_section [kit_reports a rails 1 b nwell_band 2 c psd_band 1 \
        d diffusion 3 e metal1_keepout 1 f pins 4]]
    set path [makeFile [kit_report::document [list template $section]] kit_same.md]
    set same [kit_report::compare $path [list template $section]]
    set changed [kit_report::compare $path [list template [string map {"| 3 |" "| 4 |"} $section]]]
    list [llength $same] [llength $changed]
} -result {0 1}

test template_deck-6.4 {a committed report without the section fails} -body {
    kit_report::compare [makeFile "# QA decks\n" kit_empty.md] [list template "## Template conformance\n"]
} -returnCodes error -match glob -result {*has no section*}

cleanupTests
