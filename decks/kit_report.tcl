# Decks on the kit's library

source [file join [file dirname [file normalize [info script]]] template.tcl]
source [file join [file dirname [file normalize [info script]]] porosity.tcl]
source [file join [file dirname [file normalize [info script]]] pin_access.tcl]
source [file join [file dirname [file normalize [info script]]] restoration.tcl]
source [file join [file dirname [file normalize [info script]]] abutment.tcl]

namespace eval kit_report {
    variable root [file dirname $::deck::here]
    variable description template/sg13g2_stdcell.tcl
    variable gds {ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds}
    variable out build/decks/kit

    # findings on the kit's cells; a rule with markers must have a note, a rule without none
    variable template_notes {
        rails {
            The VSS rail of sg13g2_nor3_2 reaches 0.005 past its right edge (x = 4.320 to
            4.325). The rail of the neighbour covers it in a row, so the slip is harmless.
            The same shape is counted under metal1_keepout.
        }
        nwell_band {
            Differs by design. The flip-flops, latches, clock gates and sg13g2_mux4_1 move
            the lower NWell edge to between 1.595 and 2.215 under part of their width, and
            sg13g2_dlhq_1, sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_o21ai_1 and sg13g2_slgcp_1
            reach 0.01 to 0.06 further past a side edge. Every kit cell ties its own well,
            so the kit needs no band that abuts exactly.
        }
        psd_band {
            Differs by design. Twelve sequential cells move the lower pSD edge to between
            1.60 and 2.46 under part of their width, as for NWell, and 13 cells reach up to
            0.09 further past a side edge than the 0.07 that most cells use.
        }
        diffusion {
            Differs by design. The kit butts its ties to its devices: Activ strips join a
            source to the tie under a rail, so N+ Activ lies between the VSS tie's pSD
            (0.18) and 0.30, and P+ Activ between 3.48 and the VDD tie (3.63). The fillers
            carry such a strip on the VSS side.
        }
        metal1_keepout {
            The rail slip of sg13g2_nor3_2 (see rails).
        }
        pins {
            Differs by design. Kit pins are Metal1 shapes of free form, mostly vertical bars
            that Metal2 reaches along their length, not horizontal bars on Metal1 tracks.
            The 6 cells without a marker have no signal pin.
        }
    }

    # changes of the restoration totals since sources took in CMOS-driven nets and pull-ups
    # took in series chains
    variable restoration_notes {
        The rule of commit 81873df, before nets driven by a static CMOS stage became sources
        and series chains of pMOS became pull-ups, judged 275 nets of the kit in its
        `make kit-report` run, and 123 of them needed restoring. The same 123 nets need
        restoring now, and no finding came or went. The nets judged changed in these
        circuits:

        | Circuits | Judged before | Judged now | Now sources | Now inside a pull-up chain | Now without a path to a source | Judged now, not before |
        |---|---|---|---|---|---|---|
        | SG13G2_A21OI_1 | 2 | 2 | Y | | | NET2 |
        | SG13G2_A21OI_2 | 2 | 2 | Y | | | NET1 |
        | SG13G2_A21O_1, SG13G2_A21O_2 | 2 | 2 | NET1 | | | NET3 |
        | SG13G2_A221OI_1 | 4 | 4 | Y | | | NET1 |
        | SG13G2_A22OI_1 | 3 | 3 | Y | | | NET3 |
        | SG13G2_DFRBPQ_1, SG13G2_DFRBPQ_2, SG13G2_DFRBP_1, SG13G2_DFRBP_2 | 11 | 7 | DB, NET4 | NET3, NET7 | | |
        | SG13G2_DLHQ_1 | 5 | 4 | QINT | | | |
        | SG13G2_DLHRQ_1, SG13G2_DLHR_1, SG13G2_DLLRQ_1, SG13G2_DLLR_1 | 6 | 5 | QINT | | | |
        | SG13G2_EBUFN_2, SG13G2_EBUFN_4, SG13G2_EBUFN_8, SG13G2_EINVN_2, SG13G2_EINVN_4, SG13G2_EINVN_8 | 2 | 1 | | | Z | |
        | SG13G2_LGCP_1 | 6 | 5 | NET1 | | | |
        | SG13G2_MUX2_1, SG13G2_MUX2_2 | 5 | 4 | NET6 | | | |
        | SG13G2_MUX4_1 | 11 | 9 | HIGH, LOW | | | |
        | SG13G2_NOR2B_1, SG13G2_NOR2B_2, SG13G2_NOR2_1, SG13G2_NOR2_2 | 1 | 1 | Y | | | NET1 |
        | SG13G2_NOR3_1, SG13G2_NOR3_2 | 2 | 1 | Y | | | |
        | SG13G2_NOR4_1, SG13G2_NOR4_2 | 3 | 1 | Y | NET2 | | |
        | SG13G2_O21AI_1 | 3 | 2 | Y | | | |
        | SG13G2_OR2_1, SG13G2_OR2_2 | 1 | 1 | NET2 | | | NET3 |
        | SG13G2_OR3_1, SG13G2_OR3_2 | 2 | 1 | NET1 | | | |
        | SG13G2_OR4_1, SG13G2_OR4_2 | 3 | 1 | NET1 | NET3 | | |
        | SG13G2_SDFBBP_1 | 19 | 14 | DB, DBBLATCH2, DBLATCHM, PRE_Q | NET10 | | |
        | SG13G2_SDFRBPQ_1, SG13G2_SDFRBPQ_2, SG13G2_SDFRBP_2 | 16 | 11 | DB, DBBB, NET4 | NET3, NET7 | | |
        | SG13G2_SDFRBP_1 | 16 | 11 | DB, DBB, NET4 | NET3, NET7 | | |
        | SG13G2_SLGCP_1 | 6 | 4 | NET1 | NET4 | | |
        | SG13G2_XNOR2_1 | 4 | 3 | Y | | | |
        | SG13G2_XOR2_1 | 3 | 3 | NET1, X | | | NET5, NET6 |

        The new sources are outputs of NOR, AOI and OAI stages, the AOI-style output stage of
        the mux2 cells (NET6), and nodes where two clocked inverters meet, such as QINT of the
        latches and HIGH and LOW of sg13g2_mux4_1, because together their pMOS and nMOS
        networks share every gate. An inner net of a pMOS stack that reaches such an output
        through pMOS alone is judged now and swings fully. The pMOS stack from VDD to Z of the
        tri-state cells is a pull-up chain of Z, so Z keeps no path to a source and is not
        judged. A net inside a pull-up chain belongs to that chain and is not judged apart.
    }
}

# the command line of a kit run, with PDK_ROOT left unexpanded
proc kit_report::template_command {} {
    variable description
    variable gds
    variable out
    return "tclsh decks/template.tcl -template $description -gds \$PDK_ROOT/$gds -out $out/template"
}

# markdown of the template section from the reports of a run
proc kit_report::template_section {reports} {
    variable template_notes
    set cells [dict size $reports]
    set lines [list "## Template conformance" ""]
    lappend lines "Made by \`[template_command]\`, with the kit's template description" \
        "\`$kit_report::description\`. The kit states no device bands, keep-outs or gate" \
        "contact band, so the description takes those numbers as the extremes over the" \
        "84 cells, and the kit meets those rules by construction." ""
    lappend lines "| Rule | Cells with markers | Markers | Finding |" "|---|---|---|---|"
    set listed {}
    foreach rule $template_deck::rules {
        set names {}
        set markers 0
        dict for {cell report} $reports {
            set count [lindex [dict get $report $rule] 0]
            if {$count > 0} {
                lappend names $cell
                incr markers $count
            }
        }
        set noted [dict exists $template_notes $rule]
        if {[llength $names] > 0 && !$noted} {
            error "rule $rule has markers on the kit's cells but no note"
        }
        if {[llength $names] == 0 && $noted} {
            error "rule $rule has a note but no markers on the kit's cells"
        }
        if {$noted} {
            set finding [join [string trim [dict get $template_notes $rule]]]
            set finding [regsub -all {\s+} $finding " "]
            lappend listed $rule $names
        } else {
            set finding "meets"
        }
        lappend lines "| $rule | [llength $names] of $cells | $markers | $finding |"
    }
    lappend lines "" "Cells with markers, by rule:" ""
    foreach {rule names} $listed {
        if {2 * [llength $names] > $cells} {
            set others [lmap cell [dict keys $reports] {expr {$cell in $names ? [continue] : $cell}}]
            lappend lines "- $rule: every cell but [join $others {, }]"
        } else {
            lappend lines "- $rule: [join $names {, }]"
        }
    }
    return [join $lines \n]
}

# run the template deck on the kit's library
proc kit_report::template_run {kit} {
    variable root
    variable description
    variable out
    return [template_deck::run [file join $root $description] $kit [list [kit_file $kit gds]] "" \
        [file join $root $out template] ""]
}

# a view of the kit's library (gds, lef or spice), under PDK_ROOT as the report writes it
proc kit_report::kit_view {view} {
    variable gds
    return [string map [list /gds/ /$view/ .gds .$view] $gds]
}

# the same view of the named kit on this machine
proc kit_report::kit_file {kit view} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) [string map [list ihp-sg13g2 $kit] [kit_view $view]]]
}

# the porosity section, with the kit's own Metal2 grid from its description
proc kit_report::porosity_section {kit} {
    variable root
    variable description
    variable gds
    variable out
    set folder [file join $root $out porosity]
    set reports [porosity::run [file join $root $description] $kit [list [kit_file $kit gds]] "" \
        $folder [file join $folder sg13g2_stdcell.png]]
    set command "tclsh decks/porosity.tcl -template $description -gds \$PDK_ROOT/$gds -out $out/porosity"
    return [porosity::section $reports $command 1]
}

# the pin-access section, with the kit's own Metal2 grid; it takes minutes
proc kit_report::pin_access_section {kit jobs} {
    variable root
    variable description
    variable gds
    variable out
    set run [pin_access::run [file join $root $description] $kit [list [kit_file $kit lef]] "" \
        [file join $root $out pin_access] $jobs]
    set command "tclsh decks/pin_access.tcl -template $description -lef \$PDK_ROOT/[kit_view lef] -out $out/pin_access -jobs $jobs"
    return [pin_access::section [lindex $run 0] [lindex $run 1] $command]
}

# the restoration section, on the kit's spice view with the directions of its LEF
proc kit_report::restoration_section {kit} {
    variable root
    variable gds
    variable out
    set results [restoration::run $kit [list [kit_file $kit spice]] [list [kit_file $kit lef]] "" \
        [file join $root $out restoration]]
    set command "tclsh decks/restoration.tcl -netlist \$PDK_ROOT/[kit_view spice] -lef \$PDK_ROOT/[kit_view lef] -out $out/restoration"
    variable restoration_notes
    return [restoration::section $results $command {SG13G2_MUX2_1 SG13G2_EBUFN_2 SG13G2_TIEHI SG13G2_TIELO} \
        [string trim [regsub -all -line {^ +} $restoration_notes ""]]]
}

# the abutment section: every pair of the kit's cells, with markers that a cell shows alone
# set apart; it takes tens of minutes
proc kit_report::abutment_section {kit jobs} {
    variable root
    variable description
    variable gds
    variable out
    set cells [dict keys [lindex [pin_access::read_lef [list [kit_file $kit lef]]] 0]]
    set chunks [expr {4 * $jobs}]
    lassign [abutment::run [file join $root $description] $kit [list [kit_file $kit gds]] $cells "" "" \
        [file join $root $out abutment] $jobs $chunks 1] tiles markers
    set command "tclsh decks/abutment.tcl -template $description -gds \$PDK_ROOT/$gds -cells <the [llength $cells] cells of the LEF> -out $out/abutment -jobs $jobs -chunks $chunks -alone yes"
    return [abutment::section $tiles $markers [llength $cells] $command \
        [file join $root $out abutment alone alone.json]]
}

# the sections that a run makes now, in report order; the slow ones only when asked
proc kit_report::sections {kit jobs slow} {
    set sections [list template [template_section [template_run $kit]] porosity [porosity_section $kit] \
        restoration [restoration_section $kit]]
    if {$slow} {
        lappend sections pin_access [pin_access_section $kit $jobs] abutment [abutment_section $kit $jobs]
    }
    return $sections
}

proc kit_report::document {sections} {
    set text "Generated by \`make kit-report\` (decks/kit_report.tcl); edit the notes there, not this file.\n\n"
    append text "# QA decks on the kit's sg13g2_stdcell\n\n"
    append text "Each deck runs on the kit's 84 cells with the kit's template description. The\n"
    append text "findings need not be zero. Each rule with markers carries a note that says\n"
    append text "whether the kit differs by design.\n"
    foreach {name section} $sections {
        append text "\n$section\n"
    }
    return $text
}

# compare the sections that a run makes with the committed report; returns the differences
proc kit_report::compare {path sections} {
    set differences {}
    foreach {name section} $sections {
        foreach line [deck::compare_section $path $section] {
            lappend differences "$name $line"
        }
    }
    return $differences
}

proc kit_report::main {arguments} {
    set usage "usage: kit_report.tcl ?-kit NAME? ?-jobs N? (-out FILE | -check FILE)"
    if {[catch {deck::options $arguments [dict create kit ihp-sg13g2 out "" check "" jobs 6] $usage} options]} {
        puts stderr $options
        return 1
    }
    dict with options {}
    set output $out
    if {($output eq "") == ($check eq "")} {
        puts stderr "kit report: give one of -out and -check"
        return 1
    }

    # the check repeats the runs that take seconds
    if {[catch {sections $kit $jobs [expr {$output ne ""}]} sections]} {
        puts stderr "kit report: $sections"
        return 1
    }
    if {$output ne ""} {
        set handle [open $output w]
        puts -nonewline $handle [document $sections]
        close $handle
        puts "kit report: wrote $output"
        return 0
    }
    if {[catch {compare $check $sections} differences]} {
        puts stderr "kit report: $differences"
        return 1
    }
    if {[deck::print_differences "kit report" $differences $check kit-report]} {
        return 1
    }
    puts "kit report: the kit run matches $check"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [kit_report::main $argv]
}
