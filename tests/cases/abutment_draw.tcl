# Cells for the abutment deck limit pairs, each with one shape near its right edge

source [file join $::env(EVT_ROOT) cells common.tcl]
namespace import cell::rect

cell::generate ab_filler 1 {}

# layer, shape inside the right keep-out at the limit and one grid step past it
foreach {name layer inside past bottom top length} {
    activ  ndiff  0.105  0.10   0.50 1.00 0.40
    poly   poly   0.09   0.085  1.45 1.58 0.40
    metal  m1     0.09   0.085  0.90 1.06 0.40
} {
    foreach {side keepout} [list inside $inside past $past] {
        set right [expr {0.96 - $keepout}]
        cell::generate ab_${name}_$side 2 {
            rect $layer [expr {$right - $length}] $bottom $right $top
        }
    }
}

# N+ Activ 0.05 from the edge, so that two mirrored copies break Act.b
cell::generate ab_activ_close 2 {
    rect ndiff 0.41 0.50 0.91 1.00
}
# N+ Activ 0.10 wide, below Act.a, a marker that the cell shows alone
cell::generate ab_activ_narrow 2 {
    rect ndiff 0.40 0.50 0.50 1.00
}
# GatPoly bars 0.08 inside both rail edges, clear of a one-site neighbour's span in every flip,
# so that Gat.b across each rail lies nearer the side edge than any other edge but the rail
cell::generate ab_poly_rails 4 {
    rect poly 0.60 0.08 1.32 0.40
    rect poly 0.60 2.96 1.32 3.28
}
exit 0
