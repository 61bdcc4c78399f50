# Evtrak cell drawing

set cells_dir [file dirname [file normalize [info script]]]
source [file join $cells_dir .. template template.tcl]

namespace eval cell {
    variable name  ""
    variable width 0.0
    variable build [file join $::cells_dir .. build]
    if {[info exists ::env(EVT_BUILD)]} {
        set build $::env(EVT_BUILD)
    }
    namespace export rect contact_rows gate_contact
}

# paint a rectangle, refusing what Magic would skip without an error
proc cell::rect {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} {
        error "unknown layer $layer"
    }
    if {!($x1 < $x2 && $y1 < $y2)} {
        error "empty rectangle $x1 $y1 $x2 $y2 on $layer"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact rows of a source or drain, centred in its gate band or pushed to one end;
# returns the bottom and top of the stack
proc cell::contact_rows {layer x bottom top {align centre}} {
    set cont 0.16
    set rows [expr {($top - $bottom - 0.14 + 0.18) >= 2 * ($cont + 0.18) ? 2 : 1}]
    set stack [expr {$rows * $cont + ($rows - 1) * 0.18}]
    switch $align {
        centre { set y [expr {($bottom + $top - $stack) / 2.0}] }
        bottom { set y [expr {$bottom + 0.07}] }
        top    { set y [expr {$top - 0.07 - $stack}] }
    }
    set first $y
    for {set row 0} {$row < $rows} {incr row} {
        rect $layer $x $y [expr {$x + $cont}] [expr {$y + $cont}]
        set y [expr {$y + $cont + 0.18}]
    }
    return [list $first [expr {$first + $stack}]]
}

# poly contact with its pad
proc cell::gate_contact {x y} {
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# set the drawing values of a generator body in its scope: contact, gate length and contact
# to gate space, the rail edges, and the top of each named nMOS and the bottom of each named
# pMOS in its gate band from the global width_NAME variables
proc cell::drawing_values {n_names p_names} {
    upvar 1 cont cont gate gate to_gate to_gate half half vdd_rail vdd_rail pin_half pin_half
    upvar 1 n_bottom n_bottom p_top p_top top top bottom bottom
    set cont    0.16
    set gate    0.13
    set to_gate 0.11
    set half [expr {$template::rail_width / 2.0}]
    set vdd_rail [expr {$template::height - $half}]
    set pin_half [expr {$template::pin_width / 2.0}]
    set n_bottom $template::nfet_bottom
    set p_top    $template::pfet_top
    foreach name $n_names {
        set top($name) [expr {$n_bottom + [set ::width_$name]}]
    }
    foreach name $p_names {
        set bottom($name) [expr {$p_top - [set ::width_$name]}]
    }
}

# nMOS and pMOS diffusion of one column group, from the band edges to the given top and bottom
proc cell::diffusion {left right n_top p_bottom} {
    rect ndiff $left $template::nfet_bottom $right $n_top
    rect pdiff $left $p_bottom $right $template::pfet_top
}

# Metal1 track y, in cell coordinates
proc cell::m1y {index} {
    return [expr {$index * $template::track}]
}

# x span of a pin that Via1 reaches from Metal2 tracks first to last
proc cell::pin_span {first last} {
    set reach [expr {$template::via1_size / 2.0 + $template::via1_end}]
    set x1 [expr {$template::m2_offset + $first * $template::site - $reach}]
    set x2 [expr {$template::m2_offset + $last * $template::site + $reach}]
    return [list [format %.3f $x1] [format %.3f $x2]]
}

# start a cell of a whole number of sites with rails, bands and boundary
proc cell::begin {cellname sites} {
    variable name $cellname
    variable width [expr {$sites * $template::site}]
    set height $template::height
    set half [expr {$template::rail_width / 2.0}]

    # open an empty cell
    load $cellname -silent
    select top cell
    erase
    snap internal

    # supply rails, labelled last so that the signal ports come first
    rect m1 0 -$half $width $half
    rect m1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # NWell band past both side edges
    set overhang $template::nwell_overhang
    rect nwell -$overhang $template::nwell_bottom [expr {$width + $overhang}] $template::nwell_top

    # pSD band as a mask hint, because Magic derives pSD from diffusion alone
    set overhang $template::psd_overhang
    property MASKHINTS_PSD "-$overhang $template::psd_bottom [expr {$width + $overhang}] $template::psd_top"

    # abutment box (prBoundary) and LEF macro properties
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"
}

# label a port on its metal, in the top cell
proc cell::label_port {port layer x1 y1 x2 y2 direction use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c $layer
    port make
    port class $direction
    port use $use
    if {$use in {power ground}} {
        port shape abutment
    }
}

# horizontal signal pin on Metal1 track k, spanning x1 to x2
proc cell::pin {port track x1 x2 direction} {
    set y [m1y $track]
    set half [expr {$template::pin_width / 2.0}]
    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    label_port $port m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $direction signal
}

# write the GDS and LEF views into build/
proc cell::finish {} {
    variable name
    variable width
    variable build
    file mkdir [file join $build gds] [file join $build lef]

    # rail ports
    set height $template::height
    set half [expr {$template::rail_width / 2.0}]
    label_port VDD m1 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power
    label_port VSS m1 0 -$half $width $half inout ground

    select top cell
    cif ostyle gdsii
    gds write [file join $build gds $name.gds]
    set lef [file join $build lef $name.lef]
    lef write $lef -toplayer

    # name the generator in the first line of the LEF
    set in [open $lef]
    set text [read $in]
    close $in
    set out [open $lef w]
    puts $out "# Generated by cells/[file tail [info script]] (Magic lef write)"
    puts -nonewline $out $text
    close $out
    puts "wrote $name: [file join $build gds $name.gds]"
}

# draw one cell from a body of drawing commands, and exit 1 on any error
proc cell::generate {cellname sites body} {
    if {[catch {
        begin $cellname $sites
        uplevel 1 $body
        finish
    }]} {
        puts stderr "error in $cellname: $::errorInfo"
        exit 1
    }
}
