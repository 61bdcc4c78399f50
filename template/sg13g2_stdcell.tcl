# Row template of the kit's sg13g2_stdcell

# Measured from sg13g2_stdcell.lef, sg13g2_tech.lef and sg13g2_stdcell.gds under PDK_ROOT.
# The kit states no device bands, keep-outs or gate contact band, so those numbers are
# the extremes over its 84 cells; the rails, bands and grids are the ones most cells share.

namespace eval template {
    # row and site (CoreSite, 0.48 by 3.78)
    variable track           0.42
    variable tracks          9
    variable site            0.48

    # supply rails on Metal1, centred on the bottom and top edges
    variable rail_width      0.44

    # Metal1 tracks at y = k * track (tech LEF pitch 0.42, offset 0); pins on any inner track
    variable m1_tracks       {1 2 3 4 5 6 7 8}
    variable pin_tracks      {1 2 3 4 5 6 7 8}
    variable pin_width       0.21

    # Metal2 tracks at x = offset + j * site (tech LEF pitch 0.48, offset 0)
    variable m2_offset       0.0

    # well and implant bands (72 and 59 of the 84 cells)
    variable nwell_bottom    1.75
    variable nwell_top       4.17
    variable nwell_overhang  0.24
    variable psd_bottom      1.76
    variable psd_top         3.60
    variable psd_overhang    0.07

    # gate bands and other diffusion, extremes over the cells
    variable nfet_bottom     0.48
    variable nfet_top        1.78
    variable pfet_bottom     1.905
    variable pfet_top        3.30
    variable nplus_bottom    0.30
    variable nplus_top       1.79
    variable pplus_bottom    1.905
    variable pplus_top       3.48

    # keep-outs from the cell boundary, least over the cells
    variable active_keepout  0.11
    variable poly_keepout    0.105
    variable poly_keepout_vdd 0.25
    variable metal1_keepout  0.105

    # gate contacts, extremes over the cells
    variable gate_cont_bottom 0.45
    variable gate_cont_top    3.235

    # Via1 landing on a pin
    variable via1_size       0.19
    variable via1_side       0.01
    variable via1_end        0.05

    # ties under both rails, full width, in every cell; there is no tap cell
    variable tap_sites       0
    variable ntie_bottom     3.63
    variable ntie_top        3.93
    variable ntie_inset      0.0
    variable ptie_bottom     -0.15
    variable ptie_psd_top    0.18
    variable ptie_inset      0.0
    variable tap_pitch_max   0.0

    # name of the site
    variable site_name       CoreSite

    # derived
    variable height [expr {round($track * $tracks * 1000) / 1000.0}]
}
