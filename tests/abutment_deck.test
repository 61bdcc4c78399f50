# Abutment deck tests

package require tcltest
namespace import -force tcltest::*

source [file join $root decks abutment.tcl]
set abut_work [file join $work abutment_deck]
set abut_cases [file join $root tests cases]
set abut_magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir $abut_work

# run the driver as a command; returns its exit code and output
proc abut_command {args} {
    set status [catch {exec tclsh [file join $::root decks abutment.tcl] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

# run the deck on a pair list; returns a dict of "A FLIP_A B FLIP_B" -> rules with their junctions
proc abut_markers {name pairs {kit_drc 0}} {
    set result [abutment::run [file join $::root template template.tcl] ihp-sg13g2 $::abut_gds "" \
        [file join $::abut_cases $pairs] "" [file join $::abut_work $name] 2 "" 0 $kit_drc]
    set found [dict create]
    foreach marker [lindex $result 1] {
        dict with marker {
            dict lappend found "$a $flip_a $b $flip_b" "$rule $where"
        }
    }
    dict for {pair rules} $found {
        dict set found $pair [lsort $rules]
    }
    return [list [lindex $result 0] $found]
}

# draw the limit cells in one Magic run
puts "abutment deck: drawing the limit cells"
if {[catch {
    exec env EVT_ROOT=$root EVT_BUILD=$abut_work magic -dnull -noconsole -rcfile $abut_magicrc \
        [file join $abut_cases abutment_draw.tcl] </dev/null >[file join $abut_work magic.log] 2>@1
    set abut_gds [lsort [glob -directory [file join $abut_work gds] ab_*.gds]]
    set abut_limits [abut_markers limits abutment_pairs.txt]
} message]} {
    set abut_limits [list 0 "limit cells did not run: $message"]
    set abut_gds {}
}

test abutment-1.0 {every ordered pair of the list in its four flips} -body {
    lindex $abut_limits 0
} -result 24

foreach {layer rule} {activ junction_activ poly junction_gatpoly metal junction_metal1} {
    test abutment-1.$layer.inside "$layer exactly at its keep-out gives no marker" -body {
        set found [lindex $abut_limits 1]
        lsearch -all -inline -glob [dict keys $found] "ab_${layer}_inside *"
    } -result {}
    test abutment-1.$layer.past "$layer 0.005 inside its keep-out fires $rule at the side junction" -body {
        set found [lindex $abut_limits 1]
        list [dict get $found "ab_${layer}_past R0 ab_filler R0"] [dict get $found "ab_${layer}_past R0 ab_filler MY"] \
            [lsearch -all -inline -glob [dict keys $found] "ab_${layer}_past MY *"]
    } -result [list [list "$rule side"] [list "$rule side"] {}]
}

test abutment-2.0 {markers of two pairs go to their own pair, in either order of the list} -body {
    set first [lindex [abut_markers order abutment_pairs_order.txt] 1]
    set second [lindex [abut_markers reversed abutment_pairs_reversed.txt] 1]
    list [lsort -stride 2 -index 0 $first] [expr {[lsort -stride 2 -index 0 $first] eq [lsort -stride 2 -index 0 $second]}]
} -result {{{ab_activ_past R0 ab_filler MY} {{junction_activ side}} {ab_activ_past R0 ab_filler R0} {{junction_activ side}} {ab_poly_past R0 ab_filler MY} {{junction_gatpoly side}} {ab_poly_past R0 ab_filler R0} {{junction_gatpoly side}}} 1}

test abutment-2.1 {a marker of the kit's deck goes to the pair and junction that cause it} -body {
    set found [lindex [abut_markers kit_drc abutment_pairs_kit_drc.txt 1] 1]
    list [dict get $found "ab_activ_close R0 ab_activ_close MY"] [dict exists $found "ab_activ_close MY ab_activ_close R0"]
} -result {{{Act.b side} {junction_activ side} {junction_activ side}} 0}

test abutment-2.2 {with -alone yes, markers that a cell shows alone are set apart, and without it they fail} -body {
    set apart [abutment::run [file join $root template template.tcl] ihp-sg13g2 $abut_gds "" \
        [file join $abut_cases abutment_pairs_alone.txt] "" [file join $abut_work alone] 2 "" 1 1]
    set kinds [lsort -unique [lmap marker [lindex $apart 1] {list [dict get $marker rule] [dict get $marker kind]}]]
    lassign [abutment::summary [lindex $apart 0] [lindex $apart 1] 2 1] lines failing_apart
    lassign [abutment::summary [lindex $apart 0] [lindex $apart 1] 2 0] lines failing_together
    list [lsort -unique [lmap entry $kinds {lindex $entry 1}]] [expr {{Act.a cell} in $kinds || {Act.a alone} in $kinds}] \
        $failing_apart [expr {$failing_together > 0}]
} -match regexp -result {^(alone|cell|alone cell) 1 0 1$}

test abutment-2.4 {a marker that the kit's deck leaves at the top of a tile where a cell breaks the rule alone is set apart} -body {
    set kit_gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set apart [abutment::run [file join $root template sg13g2_stdcell.tcl] ihp-sg13g2 [list $kit_gds] "" \
        [makeFile "sg13g2_fill_1 sg13g2_fill_1\n" abut_kit_fill.txt] "" [file join $abut_work kit_fill] 2 "" 1 1]
    lsort -unique [lmap marker [lindex $apart 1] {list [dict get $marker rule] [dict get $marker kind]}]
} -result {{pSD.k alone}}

test abutment-2.3 {the report section counts markers per rule and kind, and names the cells that break a rule alone} -body {
    set markers [list [dict create rule Act.b kind pair a x flip_a R0 b y flip_b MY] \
        [dict create rule Act.b kind pair a y flip_a R0 b x flip_b R0] [dict create rule pSD.k kind alone a x flip_a R0 b z flip_b R0]]
    set text [abutment::section 8 $markers 2 command [makeFile {{"z": [["pSD.k", null], ["LU.b", null]]}} abut_alone.json]]
    list [regexp {\| Act.b \| 2 \| 0 \| 0 \| x beside y, y beside x \|} $text] [regexp {\| pSD.k \| 0 \| 0 \| 1 \|} $text] \
        [regexp {2 ordered pairs in four flips, 8 tiles and 24 junctions} $text] [regexp {marks z \(LU.b, pSD.k\)} $text]
} -result {1 1 1 1}

test abutment-3.0 {a missing cell GDS fails} -body {
    set result [abut_command -gds [file join [temporaryDirectory] absent.gds] -cells ab_filler -out [file join $abut_work missing]]
    list [lindex $result 0] [regexp {GDS file .*absent.gds is missing} [lindex $result 1]]
} -result {1 1}

test abutment-3.1 {a garbled pair list fails} -body {
    set result [abut_command {*}[concat {*}[lmap path $abut_gds {list -gds $path}]] \
        -pairs [file join $abut_cases abutment_pairs_garbled.txt] -out [file join $abut_work garbled] -drc no]
    list [lindex $result 0] [regexp {pair list .* line 1 is garbled} [lindex $result 1]]
} -result {1 1}

test abutment-3.2 {a pair list that names a cell no GDS holds fails} -body {
    set path [makeFile "ab_filler nocell\n" abut_unknown.txt]
    set result [abut_command {*}[concat {*}[lmap gds $abut_gds {list -gds $gds}]] -pairs $path \
        -out [file join $abut_work unknown] -drc no]
    list [lindex $result 0] [regexp {names nocell, which no GDS holds} [lindex $result 1]]
} -result {1 1}

test abutment-3.3 {a kit named nokit fails} -body {
    set result [abut_command -kit nokit -gds [lindex $abut_gds 0] -cells ab_filler -out [file join $abut_work nokit]]
    list [lindex $result 0] [regexp {no KLayout DRC deck for kit nokit} [lindex $result 1]]
} -result {1 1}

test abutment-3.4 {a chunk report with an unread line fails} -body {
    abutment::read_report [makeFile "tiles 4\nmarker Act.b pair 0 a R0 b MY side\n" abut_report.txt]
} -returnCodes error -match glob -result {*unread line*}

test abutment-3.5 {a chunk report without its tile count fails} -body {
    abutment::read_report [makeFile "" abut_empty.txt]
} -returnCodes error -match glob -result {*no tile count*}

cleanupTests
