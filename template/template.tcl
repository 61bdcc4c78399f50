# Evtrak row template

namespace eval template {
    # row and site
    variable track           0.42
    variable tracks          8
    variable site            0.48

    # supply rails on Metal1, centred on the bottom and top edges
    variable rail_width      0.30

    # Metal1 tracks at y = k * track, pins only on the middle ones
    variable m1_tracks       {1 2 3 4 5 6 7}
    variable pin_tracks      {2 3 4 5 6}
    variable pin_width       0.21

    # Metal2 tracks at x = offset + j * site
    variable m2_offset       0.24

    # well and implant bands, full width plus a side overhang
    variable nwell_bottom    1.62
    variable nwell_top       3.75
    variable nwell_overhang  0.21
    variable psd_bottom      1.62
    variable psd_top         3.18
    variable psd_overhang    0.21

    # gate bands (Activ under GatPoly) and other diffusion
    variable nfet_bottom     0.27
    variable nfet_top        1.31
    variable pfet_bottom     1.93
    variable pfet_top        2.88
    variable nplus_bottom    0.105
    variable nplus_top       1.31
    variable pplus_bottom    1.93
    variable pplus_top       3.00

    # keep-outs from the cell boundary
    variable active_keepout  0.105
    variable poly_keepout    0.09
    variable poly_keepout_vdd 0.22
    variable metal1_keepout  0.09

    # gate contacts between the bands
    variable gate_cont_bottom 1.45
    variable gate_cont_top    1.79

    # Via1 landing on a pin
    variable via1_size       0.19
    variable via1_side       0.01
    variable via1_end        0.05

    # tap cell and tap policy
    variable tap_sites       2
    variable ntie_bottom     3.21
    variable ntie_top        3.51
    variable ntie_inset      0.24
    variable ptie_bottom     0.28
    variable ptie_psd_top    1.31
    variable ptie_inset      0.30
    variable tap_pitch_max   25.0

    # name of the site
    variable site_name       EvtSite

    # derived
    variable height [expr {round($track * $tracks * 1000) / 1000.0}]
}
