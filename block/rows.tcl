# muxrow row check and figures

set block_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $block_dir] template template.tcl]
source [file join [file dirname $block_dir] char char.tcl]

namespace eval rows {}

# rows, tracks and placed components of a DEF, in um
proc rows::read_def {path} {
    if {![file readable $path]} {
        error "rows: cannot read $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set units ""
    set rows {}
    set tracks {}
    set components {}
    set section ""
    set expected -1
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {$section eq "COMPONENTS"} {
            if {$text eq "END COMPONENTS"} {
                set section ""
                continue
            }
            set pattern {^- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (N|S|FN|FS) ;$}
            if {![regexp $pattern $text -> name master x y orient]} {
                error "rows: $path:$number: cannot read component '$text'"
            }
            lappend components [dict create name $name master $master x $x y $y orient $orient]
            continue
        }
        if {[regexp {^UNITS DISTANCE MICRONS (\d+) ;$} $text -> units]} {
            continue
        }
        if {[regexp {^ROW (\S+) (\S+) (-?\d+) (-?\d+) (N|FS) DO (\d+) BY 1 STEP (\d+) 0 ;$} $text \
                -> name site x y orient count step]} {
            lappend rows [dict create name $name site $site x $x y $y orient $orient count $count step $step]
            continue
        }
        if {[string match "ROW *" $text]} {
            error "rows: $path:$number: cannot read row '$text'"
        }
        if {[regexp {^TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER (\S+) ;$} $text \
                -> axis start count step layer]} {
            lappend tracks [dict create axis $axis start $start count $count step $step layer $layer]
            continue
        }
        if {[string match "TRACKS *" $text]} {
            error "rows: $path:$number: cannot read tracks '$text'"
        }
        if {[regexp {^COMPONENTS (\d+) ;$} $text -> expected]} {
            set section COMPONENTS
            continue
        }
    }
    if {$section ne ""} {
        error "rows: $path: COMPONENTS is not closed"
    }
    if {$units eq ""} {
        error "rows: $path has no UNITS DISTANCE MICRONS"
    }
    if {$rows eq ""} {
        error "rows: $path has no ROW"
    }
    if {$expected != [llength $components]} {
        error "rows: $path announces $expected components and holds [llength $components]"
    }

    # scale to um
    set scale [expr {1.0 / $units}]
    foreach key {rows tracks components} {
        set scaled {}
        foreach item [set $key] {
            foreach field {x y start step} {
                if {[dict exists $item $field]} {
                    dict set item $field [expr {[dict get $item $field] * $scale}]
                }
            }
            lappend scaled $item
        }
        set $key $scaled
    }
    return [dict create rows $rows tracks $tracks components $components]
}

# two lengths in um equal to the nanometre
proc rows::same {a b} {
    expr {abs($a - $b) < 0.0005}
}

# a length in um that is a whole number of steps
proc rows::on_grid {length step} {
    set count [expr {round($length / $step)}]
    rows::same $length [expr {$count * $step}]
}

# problems of a placed block, each a line of text
proc rows::problems {def lef_dir tap} {
    set found {}
    set site $template::site
    set sizes {}
    foreach component [dict get $def components] {
        set master [dict get $component master]
        if {![dict exists $sizes $master]} {
            dict set sizes $master [char::lef_size [file join $lef_dir $master.lef] $master]
        }
    }

    # rows on the site and template height
    set origin_x ""
    set origin_y ""
    foreach row [dict get $def rows] {
        if {[dict get $row site] ne $template::site_name} {
            lappend found "row [dict get $row name] is on site [dict get $row site]"
        }
        if {![rows::same [dict get $row step] $site]} {
            lappend found "row [dict get $row name] steps [dict get $row step], not $site"
        }
        if {$origin_x eq "" || [dict get $row x] < $origin_x} {
            set origin_x [dict get $row x]
        }
        if {$origin_y eq "" || [dict get $row y] < $origin_y} {
            set origin_y [dict get $row y]
        }
    }

    # Metal2 and Metal4 tracks half a site in, horizontal layers on the track grid
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        set seen {}
        foreach tracks [dict get $def tracks] {
            if {[dict get $tracks layer] ne $layer} {
                continue
            }
            set axis [dict get $tracks axis]
            lappend seen $axis
            if {$axis eq "X"} {
                set want_step $site
                set offset [expr {[dict get $tracks start] - $origin_x - $template::m2_offset}]
            } else {
                set want_step $template::track
                set offset [expr {[dict get $tracks start] - $origin_y}]
            }
            if {![rows::same [dict get $tracks step] $want_step] || ![rows::on_grid $offset $want_step]} {
                lappend found [format "%s %s tracks start at %.3f with step %.3f" $layer $axis [dict get $tracks start] [dict get $tracks step]]
            }
        }
        foreach axis {X Y} {
            if {$axis ni $seen} {
                lappend found "$layer has no $axis tracks"
            }
        }
    }

    # every site of every row covered once, with a tap at each end
    foreach row [dict get $def rows] {
        set name [dict get $row name]
        set row_x [dict get $row x]
        set row_end [expr {$row_x + [dict get $row count] * $site}]
        set placed {}
        foreach component [dict get $def components] {
            if {[rows::same [dict get $component y] [dict get $row y]]} {
                lappend placed [list [dict get $component x] $component]
            }
        }
        set placed [lsort -real -index 0 $placed]
        if {$placed eq ""} {
            lappend found "row $name is empty"
            continue
        }
        set edge $row_x
        set taps {}
        foreach entry $placed {
            set component [lindex $entry 1]
            set x [dict get $component x]
            set master [dict get $component master]
            set width [lindex [dict get $sizes $master] 0]
            if {![rows::on_grid [expr {$x - $row_x}] $site]} {
                lappend found [format "%s at x = %.3f is off the site grid of row %s" [dict get $component name] $x $name]
            }
            if {$x > $edge + 0.0005} {
                lappend found [format "row %s is empty from x = %.3f to %.3f" $name $edge $x]
            } elseif {$x < $edge - 0.0005} {
                lappend found [format "%s overlaps its neighbour in row %s at x = %.3f" [dict get $component name] $name $x]
            }
            if {$master eq $tap} {
                lappend taps [expr {$x + $width / 2.0}]
            }
            set edge [expr {max($edge, $x + $width)}]
        }
        if {$edge < $row_end - 0.0005} {
            lappend found [format "row %s is empty from x = %.3f to %.3f" $name $edge $row_end]
        } elseif {$edge > $row_end + 0.0005} {
            lappend found [format "row %s is overfilled to x = %.3f" $name $edge]
        }
        foreach end {0 end} {
            set component [lindex $placed $end 1]
            if {[dict get $component master] ne $tap} {
                lappend found "row $name ends in [dict get $component name] ([dict get $component master]), not $tap"
            }
        }
        foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
            if {$right - $left > $template::tap_pitch_max + 0.0005} {
                lappend found "row $name has taps [format %.2f [expr {$right - $left}]] um apart at x = [format %.2f $left]"
            }
        }
    }

    # every component on a row
    foreach component [dict get $def components] {
        set on_row 0
        foreach row [dict get $def rows] {
            if {[rows::same [dict get $component y] [dict get $row y]]} {
                set on_row 1
            }
        }
        if {!$on_row} {
            lappend found [format "%s at y = %.3f is on no row" [dict get $component name] [dict get $component y]]
        }
    }
    return $found
}

# core size, cell counts and utilisation
proc rows::figures {def lef_dir tap fills} {
    set site $template::site
    set core_area 0.0
    set xs {}
    set ys {}
    foreach row [dict get $def rows] {
        set width [expr {[dict get $row count] * $site}]
        set core_area [expr {$core_area + $width * $template::height}]
        lappend xs [dict get $row x] [expr {[dict get $row x] + $width}]
        lappend ys [dict get $row y] [expr {[dict get $row y] + $template::height}]
    }
    set counts [dict create logic 0 tap 0 fill 0]
    set areas [dict create logic 0.0 tap 0.0 fill 0.0]
    foreach component [dict get $def components] {
        set master [dict get $component master]
        lassign [char::lef_size [file join $lef_dir $master.lef] $master] width height
        if {$master eq $tap} {
            set kind tap
        } elseif {$master in $fills} {
            set kind fill
        } else {
            set kind logic
        }
        dict incr counts $kind
        dict set areas $kind [expr {[dict get $areas $kind] + $width * $height}]
    }
    set core_width [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set core_height [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    return [dict create \
        core_width $core_width core_height $core_height core_area $core_area \
        rows [llength [dict get $def rows]] \
        logic_cells [dict get $counts logic] taps [dict get $counts tap] fills [dict get $counts fill] \
        logic_area [dict get $areas logic] tap_area [dict get $areas tap] \
        utilisation [expr {[dict get $areas logic] / $core_area}] \
        utilisation_with_taps [expr {([dict get $areas logic] + [dict get $areas tap]) / $core_area}]]
}

# tclsh block/rows.tcl DEF LEF_DIR CELLS_TCL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/rows.tcl DEF LEF_DIR CELLS_TCL"
        exit 2
    }
    lassign $argv def_path lef_dir cells_tcl
    if {[catch {
        source $cells_tcl
        set def [rows::read_def $def_path]
        set found [rows::problems $def $lef_dir $muxrow_tap]
        foreach line $found {
            puts "rows: $line"
        }
        set figures [rows::figures $def $lef_dir $muxrow_tap $muxrow_fills]
        dict with figures {
            puts [format "rows: core %.2f x %.2f um (%.1f um2) in %d rows" $core_width $core_height $core_area $rows]
            puts [format "rows: %d logic cells (%.1f um2), %d taps (%.1f um2), %d fillers" \
                $logic_cells $logic_area $taps $tap_area $fills]
            puts [format "rows: utilisation %.1f%% of logic cells, %.1f%% with taps" \
                [expr {100 * $utilisation}] [expr {100 * $utilisation_with_taps}]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    if {$found ne ""} {
        puts "rows: FAIL, [llength $found] problems"
        exit 1
    }
    puts "rows: pass"
}
