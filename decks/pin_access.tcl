# Pin-access deck

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval pin_access {
    # obstructions on the other tracks leave room for a Via1 only this close to the free track
    variable track_tolerance 0.07

    # routing layers that get tracks in the test design
    variable layers {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # pins that a pass needs
    variable tracks_needed 2
}

# read the macros of LEF files: name -> dict width height lines pins {PIN {use boxes}}, and
# the text of their SITE definitions
proc pin_access::read_lef {paths} {
    set macros [dict create]
    set sites {}
    foreach path $paths {
        set text [deck::read_text $path LEF]
        set macro ""
        set site ""
        set pin ""
        set layer ""
        set number {-?[\d.]+}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]
            if {$site ne ""} {
                lappend sites $line
                if {$first eq "END" && [lindex $words 1] eq $site} {
                    set site ""
                }
                continue
            }
            if {$macro eq ""} {
                if {$first eq "SITE" && [llength $words] == 2} {
                    set site [lindex $words 1]
                    lappend sites $line
                } elseif {$first eq "MACRO" && [llength $words] == 2} {
                    set macro [lindex $words 1]
                    dict set macros $macro [dict create width 0 height 0 lines [list $line] pins {}]
                }
                continue
            }
            dict with macros $macro {lappend lines $line}
            if {$pin eq ""} {
                if {$first eq "SIZE" && [regexp "^\\s*SIZE ($number) BY ($number)" $line -> width height]} {
                    dict set macros $macro width $width
                    dict set macros $macro height $height
                } elseif {$first eq "PIN"} {
                    set pin [lindex $words 1]
                    dict set macros $macro pins $pin [dict create use SIGNAL boxes {}]
                } elseif {$first eq "END" && [lindex $words 1] eq $macro} {
                    set macro ""
                }
                continue
            }
            if {$first eq "USE"} {
                dict set macros $macro pins $pin use [string trimright [lindex $words 1] ";"]
            } elseif {$first eq "LAYER"} {
                set layer [lindex $words 1]
            } elseif {$first eq "RECT" && $layer eq "Metal1"} {
                if {![regexp "RECT ($number) ($number) ($number) ($number)" $line -> x1 y1 x2 y2]} {
                    error "LEF $path has an unread rectangle in $macro/$pin: $line"
                }
                set box [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}]
                set boxes [dict get $macros $macro pins $pin boxes]
                dict set macros $macro pins $pin boxes [linsert $boxes end $box]
            } elseif {$first eq "POLYGON" && $layer eq "Metal1"} {
                error "LEF $path has a Metal1 polygon in $macro/$pin, which the deck does not read"
            } elseif {$first eq "END" && [lindex $words 1] eq $pin} {
                set pin ""
                set layer ""
            }
        }
        if {$macro ne "" || $site ne ""} {
            error "LEF $path ends inside macro or site $macro$site"
        }
    }
    dict for {name macro} $macros {
        if {[dict get $macro width] <= 0} {
            error "macro $name has no SIZE"
        }
    }
    return [list $macros [join $sites \n]]
}

# signal pins of a macro that have Metal1
proc pin_access::signal_pins {macro} {
    set pins {}
    dict for {pin data} [dict get $macro pins] {
        if {[dict get $data use] in {SIGNAL CLOCK ANALOG} && [llength [dict get $data boxes]] > 0} {
            lappend pins $pin
        }
    }
    return $pins
}

# Metal2 track x in nm of a cell of the given width, x = m2_offset + j * site
proc pin_access::tracks {width values} {
    set site [expr {round([dict get $values site] * 1000)}]
    set x [expr {round([dict get $values m2_offset] * 1000)}]
    set width [expr {round($width * 1000)}]
    while {$x < 0} {
        incr x $site
    }
    set tracks {}
    for {} {$x < $width} {incr x $site} {
        lappend tracks $x
    }
    return $tracks
}

# whether a rectangle lies inside the union of boxes
proc pin_access::inside {rect boxes} {
    lassign $rect left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $left && $x < $right} { lappend xs $x }
        }
        foreach y [list $y1 $y2] {
            if {$y > $bottom && $y < $top} { lappend ys $y }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # each elementary cell of the rectangle must lie in some box
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set covered 0
            foreach box $boxes {
                lassign $box bx1 by1 bx2 by2
                if {$bx1 <= $x1 && $x2 <= $bx2 && $by1 <= $y1 && $y2 <= $by2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                return 0
            }
        }
    }
    return 1
}

# whether a Via1 at track x fits inside the pin's Metal1 with its side and end enclosure,
# the ends along x or along y; the via may slide along the track
proc pin_access::via_fits {boxes x values} {
    set half [expr {round([dict get $values via1_size] * 500)}]
    set side [expr {round([dict get $values via1_side] * 1000)}]
    set end  [expr {round([dict get $values via1_end] * 1000)}]
    foreach {across along} [list [expr {$half + $end}] [expr {$half + $side}] \
                                 [expr {$half + $side}] [expr {$half + $end}]] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            foreach bottom [list $y1 $y2 [expr {$y1 - 2 * $along}] [expr {$y2 - 2 * $along}]] {
                set rect [list [expr {$x - $across}] $bottom [expr {$x + $across}] [expr {$bottom + 2 * $along}]]
                if {[inside $rect $boxes]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# the tracks whose x lies over a pin's Metal1
proc pin_access::tracks_over {boxes tracks} {
    set over {}
    foreach x $tracks {
        foreach box $boxes {
            if {[lindex $box 0] <= $x && $x <= [lindex $box 2]} {
                lappend over $x
                break
            }
        }
    }
    return $over
}

# Metal2 obstructions, in um, over every track position but the free one that touches the
# cell, the edge margins included
proc pin_access::obstructions {width height free values width_m2} {
    set site [expr {round([dict get $values site] * 1000)}]
    set half [expr {round($width_m2 * 500)}]
    set width [expr {round($width * 1000)}]
    set rects {}
    set first [expr {$free - $site * (($free + $half) / $site + 1)}]
    for {set x $first} {$x - $half < $width} {incr x $site} {
        if {$x == $free || $x + $half <= 0} {
            continue
        }
        lappend rects [list [expr {($x - $half) / 1000.0}] 0.0 [expr {($x + $half) / 1000.0}] $height]
    }
    return $rects
}

# a copy of a macro under a new name, with Metal2 obstructions added
proc pin_access::copy_macro {macro name copy rects} {
    set obstructions [list "    LAYER Metal2 ;"]
    foreach rect $rects {
        lappend obstructions [format "      RECT %.3f %.3f %.3f %.3f ;" {*}$rect]
    }
    set lines {}
    set added 0
    foreach line [dict get $macro lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set line "MACRO $copy"
        } elseif {[lindex $words 0] eq "END" && [lindex $words 1] eq $name} {
            if {!$added} {
                lappend lines "  OBS" {*}$obstructions "  END"
            }
            set line "END $copy"
        }
        lappend lines $line
        if {[lindex $words 0] eq "OBS" && !$added} {
            lappend lines {*}$obstructions
            set added 1
        }
    }
    return [join $lines \n]
}

# the test design: one instance of each copy on the site grid, with only its pin connected
proc pin_access::design_def {copies values} {
    set site [expr {round([dict get $values site] * 1000)}]
    set height [expr {round([dict get $values height] * 1000)}]
    set x $site
    set components {}
    set nets {}
    set index 0
    foreach {copy pin width} $copies {
        lappend components "- c$index $copy + PLACED ( $x $height ) N ;"
        lappend nets "- n$index ( c$index $pin ) ;"
        set x [expr {$x + $site * (int(ceil(round($width * 1000) / double($site))) + 2)}]
        incr index
    }
    set sites [expr {$x / $site + 1}]
    set die_width [expr {$sites * $site}]
    set die_height [expr {3 * $height}]
    set offset [expr {round([dict get $values m2_offset] * 1000)}]
    set pitch [expr {round([dict get $values track] * 1000)}]
    set lines [list "VERSION 5.8 ;" "DIVIDERCHAR \"/\" ;" "BUSBITCHARS \"\[\]\" ;" "DESIGN pin_access ;" \
        "UNITS DISTANCE MICRONS 1000 ;" "DIEAREA ( 0 0 ) ( $die_width $die_height ) ;" \
        "ROW row0 [dict get $values site_name] 0 $height N DO $sites BY 1 STEP $site 0 ;"]
    variable layers
    foreach layer $layers {
        lappend lines "TRACKS X $offset DO $sites STEP $site LAYER $layer ;" \
            "TRACKS Y 0 DO [expr {$die_height / $pitch + 1}] STEP $pitch LAYER $layer ;"
    }
    lappend lines "COMPONENTS [llength $components] ;" {*}$components "END COMPONENTS" \
        "NETS [llength $nets] ;" {*}$nets "END NETS" "END DESIGN"
    return [join $lines \n]\n
}

# the OpenROAD script of one pass
proc pin_access::openroad_script {lefs def} {
    set lines {}
    foreach lef $lefs {
        lappend lines [list read_lef $lef]
    }
    lappend lines [list read_def $def] \
        "set_routing_layers -signal Metal2-Metal5" \
        "pin_access" \
        "foreach inst \[\[ord::get_db_block\] getInsts\] \{" \
        "    foreach iterm \[\$inst getITerms\] \{" \
        "        if \{\[\$iterm getNet\] eq \"NULL\"\} continue" \
        "        set points \[\$iterm getPrefAccessPoints\]" \
        "        if \{\[llength \$points\] == 0\} \{ puts \"deck: none \[\$inst getName\] \[\[\$iterm getMTerm\] getName\]\" \}" \
        "        foreach point \$points \{" \
        "            lassign \[\$point getPoint\] x y" \
        "            puts \"deck: point \[\$inst getName\] \[\[\$iterm getMTerm\] getName\] \$x \$y \[\[\$point getLayer\] getName\]\"" \
        "        \}" \
        "    \}" \
        "\}"
    return [join $lines \n]\n
}

# read an OpenROAD log of a pass: misses (instance pin master), points (instance -> x y), finished
proc pin_access::read_log {text} {
    set misses {}
    set points [dict create]
    set finished 0
    set stopped 0
    foreach line [split $text \n] {
        if {[regexp {^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.?$} $line -> instance pin master]} {
            lappend misses [list $instance $pin $master]
        } elseif {[regexp {^deck: point (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$} $line -> instance pin x y layer]} {
            dict lappend points $instance [list $x $y $layer]
        } elseif {[regexp {^deck: none (\S+) (\S+)$} $line -> instance pin]} {
            dict set points $instance {}
        } elseif {[regexp {^\[INFO DRT-0166\] Complete pin access\.$} $line]} {
            set finished 1
        } elseif {[regexp {^Error: .*DRT-0073} $line] && [llength $misses] > 0} {
            set stopped 1
        } elseif {[regexp {^\[INFO [A-Z]+-\d+\]} $line] || [regexp {^#\w+(\s+\w+)?\s*=\s*\d+$} $line]
                  || [regexp {^\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\. Skipping for layer \w+$} $line]
                  || [regexp {^(Design|Die area|Units|Number of [a-zA-Z ]+):\s+\S.*$} $line]
                  || [regexp {^\s+(Layer|default via:) \w+$} $line]
                  || [regexp {^\s*$} $line] || [regexp {^OpenROAD } $line]
                  || [regexp {^(Features included|This program is licensed|Components of this program)} $line]} {
            continue
        } else {
            error "unread line in the OpenROAD log: $line"
        }
    }
    return [dict create misses $misses points $points finished $finished stopped $stopped]
}

# whether an access point x lies within the tolerance of its track x, both in nm
proc pin_access::on_track {point track} {
    variable track_tolerance
    return [expr {abs($point - $track) <= round($track_tolerance * 1000)}]
}

# the copies of one cell: copy -> dict cell pin x enclosure text width
proc pin_access::cell_copies {cell macro values width_m2} {
    set copies [dict create]
    set tracks [tracks [dict get $macro width] $values]
    foreach pin [signal_pins $macro] {
        set boxes [dict get $macro pins $pin boxes]
        foreach x [tracks_over $boxes $tracks] {
            set copy ${cell}__${pin}__$x
            set rects [obstructions [dict get $macro width] [dict get $macro height] $x $values $width_m2]
            dict set copies $copy [dict create cell $cell pin $pin x $x \
                enclosure [via_fits $boxes $x $values] \
                text [copy_macro $macro $cell $copy $rects] width [dict get $macro width]]
        }
    }
    return $copies
}

# write the files of one OpenROAD pass over some copies; returns its shell command
proc pin_access::write_pass {folder copies names lefs sites values} {
    file mkdir $folder
    set handle [open [file join $folder copies.lef] w]
    puts $handle "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n$sites"
    set instances {}
    foreach name $names {
        puts $handle [dict get $copies $name text]
        lappend instances $name [dict get $copies $name pin] [dict get $copies $name width]
    }
    puts $handle "END LIBRARY"
    close $handle
    set handle [open [file join $folder design.def] w]
    puts -nonewline $handle [design_def $instances $values]
    close $handle
    set handle [open [file join $folder run.tcl] w]
    puts -nonewline $handle [openroad_script [concat $lefs [list [file join $folder copies.lef]]] \
        [file join $folder design.def]]
    close $handle
    return "openroad -no_init -exit [list [file join $folder run.tcl]]"
}

# read a finished pass: the copies that OpenROAD named, and the point of each other copy
proc pin_access::read_pass {folder names} {
    set log [file join $folder run.log]
    set text [deck::read_text $log "OpenROAD log"]
    set status [deck::exit_code $log]
    set result [read_log $text]
    set missed {}
    foreach miss [dict get $result misses] {
        lassign $miss instance pin master
        if {$master ni $names} {
            error "the OpenROAD log of $folder names an unknown master $master"
        }
        lappend missed $master
    }
    if {[llength $missed] == 0 && ($status != 0 || ![dict get $result finished])} {
        error "OpenROAD stopped in $folder without naming a pin (exit code $status)"
    }
    if {[llength $missed] > 0 && ![dict get $result stopped]} {
        error "OpenROAD named pins without access in $folder but did not stop on them"
    }
    dict set result missed $missed
    dict set result status $status
    return $result
}

# judge every signal pin of some cells; returns cell -> pin -> {x enclosure openroad} ...
proc pin_access::run {template_path kit lefs cells out jobs} {
    set values [deck::template_numbers $template_path {site m2_offset track height via1_size via1_side via1_end}]
    set width_m2 [dict get [template_check::kit_rules $kit] Mn_a]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set tech_lef [file join $::env(PDK_ROOT) $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {![file readable $tech_lef]} {
        error "no technology LEF for kit $kit ($tech_lef)"
    }
    if {[llength $lefs] == 0} {
        error "no LEF file given"
    }
    lassign [read_lef $lefs] macros sites
    if {$sites eq ""} {
        error "no SITE definition in the LEF files"
    }

    # the cells to judge: named ones must have signal pins, the others are skipped without
    set skipped {}
    if {$cells eq ""} {
        foreach cell [dict keys $macros] {
            if {[llength [signal_pins [dict get $macros $cell]]] == 0} {
                lappend skipped $cell
            } else {
                lappend cells $cell
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $macros $cell]} {
            error "no macro $cell in the LEF files"
        }
        if {[llength [signal_pins [dict get $macros $cell]]] == 0} {
            error "cell $cell has no signal pin on Metal1 to judge"
        }
    }
    if {[llength $cells] == 0} {
        error "no cell with a signal pin in the LEF files"
    }
    set readers [list $tech_lef]

    # first pass over every copy of each cell
    set copies [dict create]
    set commands {}
    foreach cell $cells {
        set own [cell_copies $cell [dict get $macros $cell] $values $width_m2]
        dict set copies $cell $own
        if {[dict size $own] > 0} {
            set folder [file join $out $cell first]
            lappend commands [write_pass $folder $own [dict keys $own] $readers $sites $values] [file join $folder run.log]
        }
    }
    deck::run_jobs $commands $jobs

    # second pass over the copies that the first did not name
    set commands {}
    set first [dict create]
    foreach cell $cells {
        set own [dict get $copies $cell]
        if {[dict size $own] == 0} {
            continue
        }
        set result [read_pass [file join $out $cell first] [dict keys $own]]
        dict set first $cell $result
        set rest [lmap name [dict keys $own] {expr {$name in [dict get $result missed] ? [continue] : $name}}]
        if {[llength [dict get $result missed]] > 0 && [llength $rest] > 0} {
            set folder [file join $out $cell second]
            lappend commands [write_pass $folder $own $rest $readers $sites $values] [file join $folder run.log]
        }
    }
    deck::run_jobs $commands $jobs

    # points of the second pass, within the tolerance of each copy's track
    set results [dict create]
    foreach cell $cells {
        set own [dict get $copies $cell]
        set missed {}
        set points [dict create]
        if {[dict exists $first $cell]} {
            set missed [dict get $first $cell missed]
            set rest [lmap name [dict keys $own] {expr {$name in $missed ? [continue] : $name}}]
            if {[llength $missed] == 0} {
                set points [dict get $first $cell points]
            } elseif {[llength $rest] > 0} {
                set result [read_pass [file join $out $cell second] $rest]
                if {[llength [dict get $result missed]] > 0 || [dict get $result status] != 0} {
                    error "the second OpenROAD pass of $cell did not finish cleanly"
                }
                set points [dict get $result points]
            }
        }
        set index 0
        set names [expr {[llength $missed] > 0 ? $rest : [dict keys $own]}]
        set instance_of [dict create]
        foreach name $names {
            dict set instance_of $name c$index
            incr index
        }
        set pins [dict create]
        foreach pin [signal_pins [dict get $macros $cell]] {
            dict set pins $pin {}
        }
        dict for {name copy} $own {
            set pin [dict get $copy pin]
            set track [dict get $copy x]
            set reached [expr {$name ni $missed}]
            if {$reached} {
                set instance [dict get $instance_of $name]
                if {![dict exists $points $instance] || [llength [dict get $points $instance]] == 0} {
                    error "OpenROAD gave no access point for $cell/$pin on track $track"
                }
                set point [lindex [dict get $points $instance] 0 0]
                if {![on_track $point $track]} {
                    error "the access point of $cell/$pin lies at x = $point, not within $track_tolerance of its track $track"
                }
            }
            dict lappend pins $pin [list $track [dict get $copy enclosure] $reached]
        }
        dict set results $cell $pins
    }
    return [list $results $skipped $macros]
}

# picture marks of each pin: a strip over its Metal1 at each track, green where reached
proc pin_access::marks {results macros} {
    set lines {}
    dict for {cell pins} $results {
        dict for {pin entries} $pins {
            set boxes [dict get $macros $cell pins $pin boxes]
            set bottom [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
            set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
            foreach entry $entries {
                lassign $entry x enclosure openroad
                lappend lines [format "%s %.3f %.3f %.3f %.3f %s" $cell [expr {($x - 50) / 1000.0}] \
                    [expr {($bottom - 100) / 1000.0}] [expr {($x + 50) / 1000.0}] [expr {($top + 100) / 1000.0}] \
                    [expr {$enclosure && $openroad ? "good" : "bad"}]]
            }
        }
    }
    return $lines
}

# draw the cells of the GDS files with their marks
proc pin_access::picture {results macros gds_files height path out} {
    set marks [file join $out marks.txt]
    set handle [open $marks w]
    puts $handle [join [marks $results $macros] \n]
    close $handle
    if {[catch {exec klayout -b -r [file join $deck::here pin_access_picture.rb] -rd gds=[join $gds_files |] \
            -rd marks=$marks -rd height=$height -rd picture=$path 2>@1} output]} {
        error "the picture was not written: [lindex [split $output \n] 0]"
    }
}

# the tracks that reach a pin, by both methods
proc pin_access::reached {entries} {
    return [lmap entry $entries {
        lassign $entry x enclosure openroad
        expr {$enclosure && $openroad ? $x : [continue]}
    }]
}

# report lines of one cell: a line per pin with its tracks, and a line per miss
proc pin_access::cell_lines {cell pins} {
    variable tracks_needed
    set lines {}
    dict for {pin entries} $pins {
        set tracks [reached $entries]
        set verdict [expr {[llength $tracks] >= $tracks_needed ? "pass" : "fail"}]
        lappend lines [format "%-4s %-24s %d tracks: %s" $verdict $cell/$pin [llength $tracks] \
            [join [lmap x $tracks {format %.3f [expr {$x / 1000.0}]}] " "]]
        foreach entry $entries {
            lassign $entry x enclosure openroad
            if {$enclosure && $openroad} {
                continue
            }
            set method [expr {!$enclosure && !$openroad ? "both" : ($enclosure ? "openroad" : "enclosure")}]
            lappend lines [format "     miss %s track %.3f: %s" $cell/$pin [expr {$x / 1000.0}] $method]
        }
    }
    return $lines
}

# pins per number of reaching tracks, with the last bin for that many or more
proc pin_access::histogram {results} {
    set bins [dict create 0 0 1 0 2 0 3 0]
    dict for {cell pins} $results {
        dict for {pin entries} $pins {
            dict incr bins [expr {min([llength [reached $entries]], 3)}]
        }
    }
    return $bins
}

# pins that fail, as cell/pin
proc pin_access::failures {results} {
    variable tracks_needed
    set failed {}
    dict for {cell pins} $results {
        dict for {pin entries} $pins {
            if {[llength [reached $entries]] < $tracks_needed} {
                lappend failed $cell/$pin
            }
        }
    }
    return $failed
}

# misses by the method that missed
proc pin_access::miss_counts {results} {
    set counts [dict create enclosure 0 openroad 0 both 0]
    dict for {cell pins} $results {
        dict for {pin entries} $pins {
            foreach entry $entries {
                lassign $entry x enclosure openroad
                if {!$enclosure || !$openroad} {
                    dict incr counts [expr {!$enclosure && !$openroad ? "both" : ($enclosure ? "openroad" : "enclosure")}]
                }
            }
        }
    }
    return $counts
}

# the summary lines of a run
proc pin_access::summary {results skipped} {
    variable tracks_needed
    set pins 0
    dict for {cell cell_pins} $results {
        incr pins [dict size $cell_pins]
    }
    set bins [histogram $results]
    set misses [miss_counts $results]
    set lines [list [format "%d cells, %d signal pins, %d with fewer than %d tracks" \
        [dict size $results] $pins [llength [failures $results]] $tracks_needed]]
    lappend lines [format "tracks per pin: 0: %d, 1: %d, 2: %d, 3 or more: %d" {*}[dict values $bins]]
    lappend lines [format "misses: %d by the enclosure alone, %d by OpenROAD alone, %d by both" \
        [dict get $misses enclosure] [dict get $misses openroad] [dict get $misses both]]
    if {[llength $skipped] > 0} {
        lappend lines "not judged, no signal pin: [join [lsort $skipped] {, }]"
    }
    return $lines
}

# markdown section of a run, for a library report
proc pin_access::section {results skipped command} {
    variable tracks_needed
    set pins 0
    dict for {cell cell_pins} $results {
        incr pins [dict size $cell_pins]
    }
    set lines [list "## Pin access" "" "Made by \`$command\`. It judged $pins signal pins of\
        [dict size $results] cells; [llength $skipped] cells have no signal pin and were not judged." ""]
    lappend lines "| Tracks that reach a pin | Pins |" "|---|---|"
    dict for {bin count} [histogram $results] {
        lappend lines "| [expr {$bin == 3 ? "3 or more" : $bin}] | $count |"
    }
    set misses [miss_counts $results]
    lappend lines "" [format "Of the tracks over a pin's Metal1, %d were missed by the enclosure alone, %d by\
        OpenROAD alone and %d by both." [dict get $misses enclosure] [dict get $misses openroad] [dict get $misses both]]

    # pins below the mark, and tracks where the methods differ
    lappend lines "" "Pins with fewer than $tracks_needed tracks, with the tracks that reach them:" ""
    set differ {}
    dict for {cell cell_pins} $results {
        set short {}
        dict for {pin entries} $cell_pins {
            set tracks [reached $entries]
            if {[llength $tracks] < $tracks_needed} {
                lappend short "$pin ([join [lmap x $tracks {format %.2f [expr {$x / 1000.0}]}] { }])"
            }
            foreach entry $entries {
                lassign $entry x enclosure openroad
                if {$enclosure != $openroad} {
                    lappend differ [format "%s/%s %.2f (%s)" $cell $pin [expr {$x / 1000.0}] \
                        [expr {$enclosure ? "OpenROAD missed" : "the enclosure missed"}]]
                }
            }
        }
        if {[llength $short] > 0} {
            lappend lines "- $cell: [join $short {, }]"
        }
    }
    lappend lines "" "Tracks where the two methods differ:" "" {*}[deck::bullets $differ]
    return [join $lines \n]
}

proc pin_access::main {arguments} {
    set usage "usage: pin_access.tcl ?-template FILE? ?-kit NAME? -lef FILE ?-lef FILE ...? ?-cells LIST? -out DIR ?-jobs N? ?-gds FILE ... -picture PNG?"
    set defaults [dict create template [file join $::template_check::here template.tcl] \
        kit ihp-sg13g2 lef {} cells "" out "" jobs 1 gds {} picture ""]
    if {[catch {deck::driver_options "pin access deck" $arguments $defaults $usage} options]} {
        puts stderr $options
        return 1
    }
    dict with options {}
    set start [clock seconds]
    if {[catch {run $template $kit $lef $cells $out $jobs} run]} {
        puts stderr "pin access deck: $run"
        return 1
    }
    lassign $run results skipped macros
    dict for {cell pins} $results {
        set lines [cell_lines $cell $pins]
        set handle [open [file join $out $cell.txt] w]
        puts $handle [join $lines \n]
        close $handle
        puts [join $lines \n]
    }
    foreach line [summary $results $skipped] {
        puts "pin access deck: $line"
    }
    puts "pin access deck: [expr {[clock seconds] - $start}] s"
    if {$picture ne ""} {
        set height [dict get [template_check::template_values $template] height]
        if {[catch {picture $results $macros $gds $height $picture $out} message]} {
            puts stderr "pin access deck: $message"
            return 1
        }
        puts "pin access deck: picture in $picture"
    }
    return [expr {[llength [failures $results]] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [pin_access::main $argv]
}
