# Template deck limit pairs

# rule, case, sites, just inside, just past, template numbers drawn at the value, body.
# The body runs inside cell::generate with the value in v; the deck reads the committed
# template, so a template number drawn at the past value shows up as a marker.
set template_pairs {
    boundary       width          2  0.96   0.965  {}              {property FIXED_BBOX "0 0 $v 3.36"}
    boundary       height         2  3.36   3.365  {}              {property FIXED_BBOX "0 0 0.96 $v"}
    boundary       origin         2  0      0.005  {}              {property FIXED_BBOX "$v 0 [expr {$v + 0.96}] 3.36"}
    rails          wider          2  0.30   0.31   {rail_width}    {}
    rails          narrower       2  0.30   0.29   {rail_width}    {}
    nwell_band     sides          2  0.21   0.205  {nwell_overhang} {}
    nwell_band     left_only      2  0.21   0.205  {nwell_overhang} {rect nwell 0.96 1.62 1.17 3.75}
    nwell_band     right_only     2  0.21   0.205  {nwell_overhang} {rect nwell -0.21 1.62 0 3.75}
    nwell_band     bottom         2  1.62   1.615  {nwell_bottom}  {}
    nwell_band     top            2  3.75   3.755  {nwell_top}     {}
    psd_band       sides          2  0.21   0.205  {psd_overhang}  {}
    psd_band       left_only      2  0.21   0.205  {}              {property MASKHINTS_PSD "-$v 1.62 1.17 3.18"}
    psd_band       right_only     2  0.21   0.205  {}              {property MASKHINTS_PSD "-0.21 1.62 [expr {0.96 + $v}] 3.18"}
    psd_band       bottom         2  1.62   1.625  {psd_bottom}    {}
    psd_band       top            2  3.18   3.185  {psd_top}       {}
    psd_band       tie_patch      2  1.28   1.285  {}              {rect psd 0.30 0.28 0.66 $v}
    nfet_band      bottom         2  0.27   0.265  {}              {rect ndiff 0.30 $v 0.66 1.0; rect poly 0.415 [expr {$v - 0.18}] 0.545 1.18}
    nfet_band      top            2  1.31   1.315  {}              {rect ndiff 0.30 0.5 0.66 $v; rect poly 0.415 0.32 0.545 [expr {$v + 0.18}]}
    pfet_band      bottom         2  1.93   1.925  {}              {rect pdiff 0.30 $v 0.66 2.5; rect poly 0.415 [expr {$v - 0.18}] 0.545 2.68}
    pfet_band      top            2  2.88   2.885  {}              {rect pdiff 0.30 2.2 0.66 $v; rect poly 0.415 2.02 0.545 [expr {$v + 0.18}]}
    diffusion      nplus_top      2  1.31   1.315  {}              {rect ndiff 0.30 0.5 0.66 $v}
    diffusion      nplus_bottom   2  0.105  0.10   {}              {rect ndiff 0.30 $v 0.66 1.0}
    diffusion      pplus_bottom   2  1.93   1.925  {}              {rect pdiff 0.30 $v 0.66 2.5}
    diffusion      pplus_top      2  3.00   3.005  {}              {rect pdiff 0.30 2.2 0.66 $v}
    diffusion      ntie_left      2  0.24   0.235  {}              {rect nsd $v 3.21 0.72 3.51}
    diffusion      ntie_right     2  0.24   0.235  {}              {rect nsd 0.24 3.21 [expr {0.96 - $v}] 3.51}
    diffusion      ptie_left      2  0.30   0.295  {}              {rect psd $v 0.28 0.66 0.92}
    diffusion      ptie_right     2  0.30   0.295  {}              {rect psd 0.30 0.28 [expr {0.96 - $v}] 0.92}
    active_keepout left_only      2  0.105  0.10   {}              {rect ndiff $v 0.5 0.855 1.0}
    active_keepout right_only     2  0.105  0.10   {}              {rect ndiff 0.105 0.5 [expr {0.96 - $v}] 1.0}
    active_keepout bottom         2  0.105  0.10   {}              {rect ndiff 0.30 $v 0.66 1.0}
    poly_keepout   left_only      2  0.09   0.085  {}              {rect poly $v 1.45 0.87 1.58}
    poly_keepout   right_only     2  0.09   0.085  {}              {rect poly 0.09 1.45 [expr {0.96 - $v}] 1.58}
    poly_keepout   bottom         2  0.09   0.085  {}              {rect poly 0.415 $v 0.545 0.6}
    poly_keepout   top            2  0.22   0.215  {}              {rect poly 0.415 2.5 0.545 [expr {3.36 - $v}]}
    metal1_keepout left_only      2  0.09   0.085  {}              {rect m1 $v 0.9 0.87 1.06}
    metal1_keepout right_only     2  0.09   0.085  {}              {rect m1 0.09 0.9 [expr {0.96 - $v}] 1.06}
    gate_contacts  band_bottom    2  1.45   1.445  {}              {rect ndiff 0.30 0.27 0.66 1.31; cell::gate_contact 0.40 $v}
    gate_contacts  band_top       2  1.79   1.795  {}              {rect pdiff 0.30 1.93 0.66 2.88; cell::gate_contact 0.40 [expr {$v - 0.16}]}
    gate_contacts  left_nearer    3  0.14   0.135  {}              {rect ndiff 0.105 0.27 [expr {0.64 - $v}] 1.0; rect ndiff 0.94 0.27 1.335 1.0; cell::gate_contact 0.64 0.60}
    gate_contacts  right_nearer   3  0.14   0.135  {}              {rect ndiff 0.105 0.27 0.50 1.0; rect ndiff [expr {0.80 + $v}] 0.27 1.335 1.0; cell::gate_contact 0.64 0.60}
    pins           centre         2  0      0.005  {}              {rect m1 0.095 [expr {1.575 + $v}] 0.865 [expr {1.785 + $v}]; cell::label_port A m1 0.095 [expr {1.575 + $v}] 0.865 [expr {1.785 + $v}] input signal}
    pins           height         2  0.21   0.205  {pin_width}     {cell::pin A 4 0.095 0.865 input}
    pins           taller         2  0.21   0.215  {pin_width}     {cell::pin A 4 0.095 0.865 input}
    pins           track_top      2  6      7      {}              {cell::pin A $v 0.095 0.865 input}
    pins           track_bottom   2  2      1      {}              {cell::pin A $v 0.095 0.865 input}
}
