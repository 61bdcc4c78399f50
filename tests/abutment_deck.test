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
        [file join $abut_cases abutment_pairs_alone.txt] "" [file join $abut_work alone] 1 "" 1 1]
    set kinds [lsort -unique [lmap marker [lindex $apart 1] {list [dict get $marker rule] [dict get $marker kind]}]]
    lassign [abutment::summary [lindex $apart 0] [lindex $apart 1] 2 1] lines failing_apart
    lassign [abutment::summary [lindex $apart 0] [lindex $apart 1] 2 0] lines failing_together
    list [lsort -unique [lmap entry $kinds {lindex $entry 1}]] [expr {{Act.a cell} in $kinds || {Act.a alone} in $kinds}] \
        $failing_apart [expr {$failing_together > 0}]
} -match regexp -result {^(alone|cell|alone cell) 1 0 1$}

test abutment-2.4 {a marker that the kit's deck leaves at the top of a tile where a cell breaks the rule alone is set apart} -body {
    set kit_gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set apart [abutment::run [file join $root template sg13g2_stdcell.tcl] ihp-sg13g2 [list $kit_gds] "" \
        [makeFile "sg13g2_fill_1 sg13g2_fill_1\n" abut_kit_fill.txt] "" [file join $abut_work kit_fill] 1 "" 1 1]
    lsort -unique [lmap marker [lindex $apart 1] {list [dict get $marker rule] [dict get $marker kind]}]
} -result {{pSD.k alone}}

test abutment-2.3 {the report section counts markers per rule and kind, and names the cells that break a rule alone} -body {
    set markers [list [dict create rule Act.b kind pair a x flip_a R0 b y flip_b MY] \
        [dict create rule Act.b kind pair a y flip_a R0 b x flip_b R0] [dict create rule pSD.k kind alone a x flip_a R0 b z flip_b R0]]
    set text [abutment::section 8 $markers 2 command [makeFile {{"z": [["pSD.k", null], ["LU.b", null]]}} abut_alone.json]]
    list [regexp {\| Act.b \| 2 \| 0 \| 0 \| x beside y, y beside x \|} $text] [regexp {\| pSD.k \| 0 \| 0 \| 1 \|} $text] \
        [regexp {2 ordered pairs in four flips, 8 tiles and 24 junctions} $text] [regexp {marks z \(LU.b, pSD.k\)} $text]
} -result {1 1 1 1}

test abutment-2.5 {a marker on a rail past cell A's span goes to that rail's junction, VDD and VSS} -body {
    set found [lindex [abut_markers rails abutment_pairs_rails.txt 1] 1]
    lmap flips {{R0 R0} {R0 MY} {MY R0} {MY MY}} {
        lassign $flips flip_a flip_b
        dict get $found "ab_filler $flip_a ab_poly_rails $flip_b"
    }
} -result [lrepeat 4 {{Gat.b vdd} {Gat.b vss}}]

test abutment-2.6 {junctions and the match with a cell alone, by box, rule and flip} -body {
    lassign [abutment::tools ihp-sg13g2] deck python
    set script [makeFile {
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
from attribute import junction, shown_alone

# rails past A's span, the side edge, a tap edge, and a marker away from every junction
tile = {"side": [0.48, 0.0, 3.36], "vdd": 3.36, "vss": 0.0, "ends": [], "cells": [["c", "MY", 0.0, 0.0]]}
boxes = [db.DBox(1.0, 3.30, 1.4, 3.42), db.DBox(1.0, -0.06, 1.4, 0.06), db.DBox(0.9, 1.5, 1.0, 1.8),
         db.DBox(2.0, 1.5, 2.2, 1.8)]
names = [junction(tile, box) for box in boxes]
tile["ends"] = [[2.4, 0.0, 3.36]]
names.append(junction(tile, boxes[3]))

# Act.b of cell c alone in MY at 0.1 0.2 0.3 0.4 lands at 0.66 0.2 0.86 0.4 in the tile
own = {("c", "MY", "Act.b"): [[0.1, 0.2, 0.3, 0.4]]}
widths = {"c": 0.96}
matches = [shown_alone(own, tile, widths, rule, db.DBox(*box)) for rule, box in
           (("Act.b", (0.66, 0.2, 0.86, 0.4)), ("Act.b", (0.661, 0.2, 0.86, 0.4)),
            ("Act.b", (0.66, 0.2, 0.87, 0.4)), ("Act.a", (0.66, 0.2, 0.86, 0.4)))]
tile["cells"] = [["c", "R0", 0.0, 0.0]]
matches.append(shown_alone(own, tile, widths, "Act.b", db.DBox(0.66, 0.2, 0.86, 0.4)))
print(" ".join(names), " ".join(str(int(match)) for match in matches))
} abut_junction.py]
    exec $python $script [file join $root decks abutment]
} -result {vdd vss side none end 1 1 0 0 0}

# draw the kit-like cells and run them with -alone yes, in one chunk to keep the kit's deck on one core
puts "abutment deck: drawing the kit-like cells and running them alone and in pairs"
if {[catch {
    lassign [abutment::tools ihp-sg13g2] deck python
    set kit_like_gds [file join $abut_work kit_like.gds]
    exec $python [file join $abut_cases abutment_kit_draw.py] $kit_like_gds 2>@1
    set abut_kit_like [abutment::run [file join $root template sg13g2_stdcell.tcl] ihp-sg13g2 [list $kit_like_gds] "" \
        [file join $abut_cases abutment_pairs_kit_like.txt] "" [file join $abut_work kit_like] 1 "" 1 1]
} message]} {
    set abut_kit_like [list 0 "kit-like cells did not run: $message"]
}

# markers of the kit-like run on the pairs with A named
proc abut_kit_like_markers {a} {
    lmap marker [lindex $::abut_kit_like 1] {
        if {[dict get $marker a] ne $a} continue
        set marker
    }
}

test abutment-2.7 {with -alone yes, a cell's own markers in its NWell above the VDD edge are set apart, and none is named end without taps} -body {
    set markers [abut_kit_like_markers ab_kit_plain]
    set index [deck::read_text [file join $abut_work kit_like chunk1 index.json] "tile index"]
    set height [dict get [json::json2dict $index] height]
    set above 0
    foreach marker $markers {
        set vdd [expr {[lindex [abutment::tile_box $index [dict get $marker tile]] 1] + 1.0 + 2 * $height}]
        if {[lindex [dict get $marker box] 1] > $vdd + 0.01} {
            incr above
        }
    }
    list [lsort -unique [lmap marker $markers {list [dict get $marker rule] [dict get $marker kind] [dict get $marker where]}]] \
        [expr {$above > 0}]
} -result {{{NW.d alone none} {NW.d alone vdd} {NW.e alone none} {NW.e alone vdd}} 1}

test abutment-2.8 {with -alone yes, a pair marker of a rule that the cell also breaks alone stays a pair marker} -body {
    set found {}
    foreach marker [abut_kit_like_markers ab_kit_close] {
        if {[dict get $marker rule] eq "Act.b"} {
            lappend found [list [dict get $marker kind] [dict get $marker flip_a] [dict get $marker flip_b] [dict get $marker where]]
        }
    }
    lsort $found
} -result {{cell - - none} {pair R0 MY side}}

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
