# Abutment deck driver

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval abutment {
    variable folder [file join $deck::here abutment]

    # template numbers that the builder reads
    variable numbers {
        height rail_width active_keepout poly_keepout poly_keepout_vdd metal1_keepout
        ntie_inset ntie_bottom ntie_top ptie_inset ptie_bottom ptie_psd_top
    }
}

# the kit's DRC deck and the Python with the klayout module
proc abutment::tools {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set deck [file join $::env(PDK_ROOT) $kit libs.tech klayout tech drc run_drc.py]
    if {![file readable $deck]} {
        error "no KLayout DRC deck for kit $kit ($deck)"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    return [list $deck $python]
}

# the shell command of the kit's DRC deck on the array of a folder; the deck exits with 1 on
# any violation, so its finish is read from its last line, and a run that stops before it fails.
# KLayout runs one thread per deck process (--density_thr sets the threads of every rule deck),
# because each chunk is one job already, and with a thread per CPU in six jobs at once
# KLayout's deep mode stopped with a segmentation fault in 4 of 24 chunks of the kit's array.
proc abutment::drc_command {python deck folder parts} {
    set output [file join $folder drc.out]
    return "{ $python $deck --path=[file join $folder abutment.gds] --topcell=abutment\
        --run_dir=[file join $folder drc] --no_density --mp=$parts --density_thr=1 >$output 2>&1; true; }\
        && grep -q 'Total DRC Run time' $output && test -f [file join $folder drc abutment_abutment_full.lyrdb]"
}

# the shell command of one chunk: build, kit DRC, junction rules, attribution
proc abutment::chunk_command {python deck gds_files pairs template tap part parts folder alone kit_drc} {
    set here $abutment::folder
    set build [list $python [file join $here build.py] --pairs $pairs --template $template \
        --chunk $part/$parts --out [file join $folder abutment.gds] --index [file join $folder index.json]]
    if {$tap ne ""} {
        lappend build --tap $tap
    }
    foreach path $gds_files {
        lappend build --gds $path
    }
    set drc [drc_command $python $deck $folder 1]
    set junctions [list klayout -b -r [file join $here junctions.drc] -rd gds=[file join $folder abutment.gds] \
        -rd report=[file join $folder junctions.lyrdb]]
    set attribute [list $python [file join $here attribute.py] --index [file join $folder index.json] \
        --rdb [file join $folder junctions.lyrdb] --out [file join $folder report.txt]]
    if {$alone ne ""} {
        lappend attribute --alone $alone
    }
    set steps [list [join $build] [join $junctions]]
    if {$kit_drc} {
        lappend steps $drc
        lappend attribute --rdb [file join $folder drc abutment_abutment_full.lyrdb]
    }
    lappend steps [join $attribute]
    return [join $steps " && "]
}

# read a chunk report: the number of tiles and the marker lines
proc abutment::read_report {path} {
    set lines [split [string trimright [deck::read_text $path report] \n] \n]
    if {![regexp {^tiles (\d+)$} [lindex $lines 0] -> tiles]} {
        error "report $path has no tile count"
    }
    set markers {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^marker (\S+) (pair|alone|cell) (-?\d+) (\S+) (\S+) (\S+) (\S+) (side|vdd|vss|end|none) (.+)$} $line -> \
                rule kind tile a flip_a b flip_b where box]} {
            error "report $path has an unread line: $line"
        }
        lappend markers [dict create rule $rule kind $kind tile $tile a $a flip_a $flip_a b $b flip_b $flip_b \
            where $where box $box]
    }
    return [list $tiles $markers]
}

# every ordered pair of some cells, written to a file
proc abutment::write_pairs {cells path} {
    set handle [open $path w]
    foreach a $cells {
        foreach b $cells {
            puts $handle "$a $b"
        }
    }
    close $handle
}

# run the deck; returns the number of tiles and the markers
proc abutment::run {template_path kit gds_files cells pairs tap out jobs chunks alone {kit_drc 1}} {
    variable numbers
    lassign [tools $kit] deck python
    set values [deck::template_numbers $template_path $numbers]
    if {[llength $gds_files] == 0} {
        error "no GDS file given"
    }
    foreach path $gds_files {
        if {![file readable $path]} {
            error "GDS file $path is missing"
        }
    }
    set out [file normalize $out]
    set gds_files [lmap path $gds_files {file normalize $path}]
    file mkdir $out
    set template [file join $out template.json]
    set handle [open $template w]
    puts $handle "\{[join [lmap name $numbers {format {"%s": %s} $name [dict get $values $name]}] {, }]\}"
    close $handle
    if {$pairs eq ""} {
        if {[llength $cells] == 0} {
            error "give the cells or a pair list"
        }
        set pairs [file join $out pairs.txt]
        write_pairs $cells $pairs
    }

    # markers of each cell alone, reported apart
    set alone_file ""
    if {$alone} {
        set folder [file join $out alone]
        file mkdir $folder
        set build [list $python [file join $abutment::folder build.py] --pairs $pairs --template $template \
            --alone --out [file join $folder abutment.gds] --index [file join $folder index.json]]
        foreach path $gds_files {
            lappend build --gds $path
        }
        set alone_file [file join $folder alone.json]
        set command [join [list [join $build] \
            [drc_command $python $deck $folder $jobs] \
            "$python [file join $abutment::folder attribute.py] --index [file join $folder index.json] --rdb [file join $folder drc abutment_abutment_full.lyrdb] --write-alone $alone_file --out [file join $folder report.txt]"] " && "]
        deck::run_jobs [list $command [file join $folder run.log]] 1
        if {[deck::exit_code [file join $folder run.log]] != 0} {
            error "the run of the cells alone failed: [lindex [split [deck::read_text [file join $folder run.log] log] \n] end-1]"
        }
    }

    # the chunks, each in its own folder, jobs at a time
    if {$chunks eq ""} {
        set chunks $jobs
    }
    set commands {}
    for {set part 1} {$part <= $chunks} {incr part} {
        set folder [file join $out chunk$part]
        file delete -force $folder
        file mkdir $folder
        lappend commands [chunk_command $python $deck $gds_files $pairs $template $tap $part $chunks $folder $alone_file $kit_drc] \
            [file join $folder run.log]
    }
    deck::run_jobs $commands $jobs
    lassign [collect $out $chunks] tiles markers
    set names {}
    foreach line [split [deck::read_text $pairs "pair list"] \n] {
        lappend names {*}[regexp -all -inline {\S+} $line]
    }
    return [list $tiles $markers [llength [lsort -unique $names]]]
}

# read the chunk reports of a run; returns the number of tiles and the markers
proc abutment::collect {out chunks} {
    set tiles 0
    set markers {}
    for {set part 1} {$part <= $chunks} {incr part} {
        set folder [file join $out chunk$part]
        set status [deck::exit_code [file join $folder run.log]]
        if {$status != 0} {
            set log [split [string trim [deck::read_text [file join $folder run.log] log]] \n]
            error "chunk $part failed: [lindex $log end]"
        }
        lassign [read_report [file join $folder report.txt]] count found
        incr tiles $count
        foreach marker $found {
            lappend markers [dict replace $marker chunk $part]
        }
    }
    return [list $tiles $markers]
}

# markdown section of a run: markers per rule and kind, and the pairs of each rule
proc abutment::section {tiles markers cells command {alone ""}} {
    set counts [dict create]
    set pairs [dict create]
    foreach marker $markers {
        dict with marker {
            dict incr counts $rule,$kind
            if {$kind eq "pair"} {
                dict set pairs $rule "$a beside $b" 1
            } elseif {$kind eq "cell"} {
                dict set pairs $rule "inside $a" 1
            }
        }
    }
    set lines [list "## Abutment" "" "Made by \`$command\`, on $cells cells: [expr {$tiles / 4}] ordered pairs in four\
        flips, $tiles tiles and [expr {3 * $tiles}] junctions (side, VDD rail, VSS rail)." ""]
    lappend lines "| Rule | On pairs | Inside a cell | As the cell shows alone | Pairs or cells |" "|---|---|---|---|---|"
    foreach rule [lsort -unique [lmap key [dict keys $counts] {lindex [split $key ,] 0}]] {
        set row [lmap kind {pair cell alone} {expr {[dict exists $counts $rule,$kind] ? [dict get $counts $rule,$kind] : 0}}]
        set names [expr {[dict exists $pairs $rule] ? [lsort [dict keys [dict get $pairs $rule]]] : {}}]
        set shown [join [lrange $names 0 5] {, }]
        if {[llength $names] > 6} {
            append shown " and [expr {[llength $names] - 6}] more"
        }
        lappend lines "| $rule | [join $row { | }] | $shown |"
    }
    if {[dict size $counts] == 0} {
        lappend lines "| none | 0 | 0 | 0 | |"
    }

    # the rules that each cell breaks alone, from the run of the cells alone
    if {$alone ne ""} {
        set shown {}
        dict for {cell entries} [json::json2dict [deck::read_text $alone "markers alone"]] {
            lappend shown "$cell ([join [lsort -unique [lmap entry $entries {lindex $entry 0}]] {, }])"
        }
        lappend lines "" "Alone, the kit's deck marks [expr {[llength $shown] ? [join $shown {, }] : {no cell}}]."
    }
    return [join $lines \n]
}

# the summary lines of a run and the number of markers that fail it; markers that a cell
# shows alone fail it too unless they are reported apart
proc abutment::summary {tiles markers row_cells apart} {
    set rules [dict create]
    set pairs [dict create]
    set cells [dict create]
    foreach marker $markers {
        dict with marker {
            dict incr rules "$rule $kind"
            if {$kind eq "pair"} {
                dict lappend pairs "$a $flip_a | $b $flip_b" "$rule ($where)"
            } elseif {$kind eq "cell"} {
                dict lappend cells $a $rule
            }
        }
    }
    set lines [list "$tiles tiles of ordered pairs in their flips, [expr {3 * $tiles}] junctions (side, VDD rail, VSS rail)"]
    dict for {key count} $rules {
        lappend lines "rule $key: $count"
    }
    dict for {pair found} $pairs {
        lappend lines "pair $pair: [join [lsort -unique $found] {, }] ([llength $found] markers)"
    }
    dict for {cell found} $cells {
        lappend lines "inside $cell, in every placement: [join [lsort -unique $found] {, }]"
    }
    # cells with markers beside every row cell of the run, themselves included
    set partners [dict create]
    foreach marker $markers {
        if {[dict get $marker kind] eq "pair"} {
            dict lappend partners [dict get $marker a] [dict get $marker b]
            dict lappend partners [dict get $marker b] [dict get $marker a]
        }
    }
    dict for {cell found} $partners {
        set found [lsort -unique $found]
        if {[llength $found] == $row_cells} {
            lappend lines "$cell has markers beside every row cell, itself included ($row_cells of $row_cells)"
        }
    }
    set kinds [lmap marker $markers {dict get $marker kind}]
    set count [llength [lsearch -all -exact $kinds pair]]
    set inside [llength [lsearch -all -exact $kinds cell]]
    lappend lines "$count markers on pairs, $inside inside single cells, [llength [lsearch -all -exact $kinds alone]] that a cell shows alone"
    return [list $lines [expr {$apart ? $count : $count + $inside}]]
}

# a picture of the first tile with a junction marker, with every marker of that tile
proc abutment::picture {out markers path} {
    set chosen ""
    foreach marker $markers {
        if {[dict get $marker kind] eq "pair" && [string match junction_* [dict get $marker rule]]} {
            set chosen $marker
            break
        }
    }
    if {$chosen eq ""} {
        error "no junction marker to draw"
    }
    set folder [file join $out chunk[dict get $chosen chunk]]
    set tile [dict get $chosen tile]
    set boxes {}
    foreach marker $markers {
        if {[dict get $marker chunk] == [dict get $chosen chunk] && [dict get $marker tile] == $tile} {
            lappend boxes [dict get $marker box]
        }
    }
    set index [deck::read_text [file join $folder index.json] "tile index"]
    set box [tile_box $index $tile]
    if {[catch {exec klayout -b -r [file join $abutment::folder picture.rb] -rd gds=[file join $folder abutment.gds] \
            -rd box=$box -rd marks=[join $boxes {;}] -rd picture=$path 2>@1} output]} {
        error "the picture was not written: [lindex [split $output \n] 0]"
    }
    return "[dict get $chosen a] [dict get $chosen flip_a] | [dict get $chosen b] [dict get $chosen flip_b]"
}

# the box of a tile, read from the builder's index
proc abutment::tile_box {index tile} {
    set boxes [regexp -all -inline {"box": \[\s*([-\d.e]+),\s*([-\d.e]+),\s*([-\d.e]+),\s*([-\d.e]+)\s*\]} $index]
    if {$tile < 0 || 5 * $tile + 4 >= [llength $boxes]} {
        error "the tile index has no tile $tile"
    }
    return [lrange $boxes [expr {5 * $tile + 1}] [expr {5 * $tile + 4}]]
}

proc abutment::main {arguments} {
    set usage "usage: abutment.tcl ?-template FILE? ?-kit NAME? -gds FILE ?-gds FILE ...? (-cells LIST | -pairs FILE) ?-tap CELL? -out DIR ?-jobs N? ?-chunks N? ?-alone yes? ?-drc no? ?-picture PNG?"
    set defaults [dict create template [file join $::template_check::here template.tcl] \
        kit ihp-sg13g2 gds {} cells "" pairs "" tap "" out "" jobs 1 chunks "" alone no drc yes picture ""]
    if {[catch {deck::driver_options "abutment deck" $arguments $defaults $usage} options]} {
        puts stderr $options
        return 1
    }
    dict with options {}
    set start [clock seconds]
    if {[catch {run $template $kit $gds $cells $pairs $tap $out $jobs $chunks [expr {$alone eq "yes"}] \
            [expr {$drc ne "no"}]} result]} {
        puts stderr "abutment deck: $result"
        return 1
    }
    lassign $result tiles markers row_cells
    lassign [summary $tiles $markers $row_cells [expr {$alone eq "yes"}]] lines count
    foreach line $lines {
        puts "abutment deck: $line"
    }
    puts "abutment deck: [expr {[clock seconds] - $start}] s"
    if {$picture ne "" && $count > 0} {
        if {[catch {abutment::picture [file normalize $out] $markers $picture} pair]} {
            puts stderr "abutment deck: $pair"
            return 1
        }
        puts "abutment deck: picture of $pair in $picture"
    }
    return [expr {$count > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [abutment::main $argv]
}
