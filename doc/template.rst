Row template
============

Evtrak cells sit on rows of 8 Metal1 tracks of 0.42 um, one track lower than the
kit's 9-track rows. A cell is a whole number of 0.48 um sites wide, and every
other row is flipped (MX) so that neighbouring rows share a supply rail. Every
number below is defined once, in ``template/template.tcl``. The Magic
generators, the site LEF writer and the template check read it from there, so
you change a number in that file and nowhere else.

All coordinates are in um, in cell coordinates with the origin at the lower
left corner of the cell boundary (the prBoundary layer, 189/4). Note that the
NWell and pSD bands reach past the side edges and the rails past the top and
bottom edges, so a tool that needs the cell outline must take it from
prBoundary or from the LEF SIZE, never from the bounding box of the GDS.

Row and site
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Height
     - 3.36 (8 tracks of 0.42)
     - below nine tracks
   * - SITE
     - ``EvtSite``, 0.48 by 3.36, CLASS CORE, SYMMETRY Y
     - cell widths are whole sites
   * - VSS rail
     - Metal1, y = -0.15 to 0.15, full width
     - 0.30 keeps M1.b (0.18) and stays out of M1.e
   * - VDD rail
     - Metal1, y = 3.21 to 3.51, full width
     - as VSS
   * - Metal1 tracks
     - y = 0.42 k, k = 1 to 7
     - pitch of the kit's technology LEF
   * - Signal pins
     - Metal1, 0.21 high, centred on tracks k = 2 to 6
     - tracks 1 and 7 stay free for wiring inside the cell
   * - Metal2 tracks
     - x = 0.24 + 0.48 j (site centres)
     - no track lies on a cell edge

Wells, implants and devices
---------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - NWell
     - y = 1.62 to 3.75, x = -0.21 to W + 0.21, in every cell
     - NW.c (0.31) for P+ Activ at the side keep-out, NW.e for the N+ tie
   * - pSD band
     - y = 1.62 to 3.18, x = -0.21 to W + 0.21, in every cell
     - fixed implant edge; the 0.36 gap across the VDD rail keeps pSD.b and
       holds the N+ ties
   * - NFET gates
     - Activ under GatPoly within y = 0.27 to 1.31
     - NW.d and pSD.j at the top, and the 0.18 end cap (Gat.c) stays 0.09
       inside the VSS edge
   * - PFET gates
     - Activ under GatPoly within y = 1.93 to 2.88
     - NW.c and pSD.i at both ends
   * - Other N+ and P+ Activ
     - N+ from 0.105 to 1.31, P+ from 1.93 to 3.00
     - Act.b across the shared rail, pSD.c at the top
   * - Gate contacts
     - Cont on GatPoly within y = 1.45 to 1.79
     - Cnt.e (0.14) to Activ that fills the gate bands, and input pins land on
       track 4; a contact may lie outside the band where the Activ beside it
       is narrower and Cnt.e still holds (``evt_tgsel_1``)

The NWell and pSD bands reach 0.21 past both side edges of every cell, taps and
fillers included. A cell is therefore clean in the kit's DRC on its own, apart
from the latch-up tie distance that the tap provides, and any two cells abut
with their bands merged. The overhang is the NW.c enclosure less the Activ
keep-out (0.31 - 0.105), rounded up to the 5 nm grid and one more step.

Edge keep-outs
--------------

Any two cells must abut cleanly, side by side in either orientation and across
a shared rail, so every cell keeps these distances from its boundary.

.. list-table::
   :header-rows: 1

   * - Layer
     - Keep-out
     - Rule that it protects
   * - Activ
     - 0.105 from all four edges
     - Act.b (0.21) between neighbours
   * - GatPoly
     - 0.09 from the left, right and VSS edges, 0.22 from the VDD edge
     - Gat.b (0.18) between neighbours, and Gat.d (0.07) to a tap's N+ tie in
       the flipped row above
   * - Metal1
     - 0.09 from the left and right edges, except the rails
     - M1.b (0.18) between neighbours

Taps
----

Logic cells have no well or substrate ties of their own. ``evt_tap`` (2 sites)
ties NWell to VDD and the substrate to VSS. It is the end cell of every row,
and taps stand at most 25 um apart, so that no device lies more than 12.5 um
from a tie (LU.a and LU.b allow 20 um).

The tap's N+ tie lies under the VDD rail in the gap of the pSD band (y = 3.21
to 3.51, x = 0.24 to 0.72). It keeps 0.03 from pSD (pSD.d1) and 0.24 inside
NWell (NW.e). Its P+ tie lies in the tap's own nMOS area (x = 0.30 to 0.66,
y = 0.28 to 0.92) and is strapped down to the VSS rail. The pSD patch around it
stays 0.31 below the band (pSD.b), 0.50 from the mirrored patch of a tap in the
flipped row below, and at least 0.30 from a neighbour's NFET gate (pSD.j). A
P+ tie under the VSS rail would put every NFET gate of the flipped row below
within 0.30 of pSD, which is why the tie is not placed there.

Pin access
----------

A pin is reached by a Metal2 track where a 0.19 Via1 at the track's x fits
inside the pin with 0.01 side and 0.05 end enclosure (V1.c, V1.c1). A pin on a
Metal1 track is 0.21 high for that reason, and a pin that two tracks must reach
is at least 0.77 long in x. In ``evt_inv_1``, for example, input A on track 4
spans x = 0.095 to 0.865 (Metal2 tracks at 0.24 and 0.72) and output Y on
track 3 spans x = 0.575 to 1.345 (tracks at 0.72 and 1.20).

Drawing a new cell
------------------

You draw a cell in a generator ``cells/CELL.tcl`` that sources
``cells/common.tcl`` and calls ``cell::generate NAME SITES { ... }``. The
procedure draws the rails, the NWell band, the pSD band (a Magic mask hint,
because Magic otherwise derives pSD from the diffusion alone), the boundary and
the LEF properties, then runs the body and writes ``build/gds/CELL.gds`` and
``build/lef/CELL.lef``. Inside the body you paint with ``rect LAYER X1 Y1 X2
Y2`` in Magic's layer names (``ndiff``, ``pdiff``, ``poly``, ``ndc``, ``pdc``,
``pc``, ``m1``) and place pins with ``cell::pin NAME TRACK X1 X2 DIRECTION``, where
``cell::pin_span FIRST LAST`` gives the x span that Metal2 tracks FIRST to
LAST reach.
An unknown layer or an empty rectangle stops the generator with an error.

Keep the devices inside the gate bands, keep every layer inside its keep-out,
and put each signal pin on a track from 2 to 6, long enough to be reached by
two Metal2 tracks. Add the cell to the Makefile and to ``signoff/evtrak.toml``,
write its schematic in ``cells/CELL.spice`` with the ports in the order in
which they are labelled (signal pins first, then VDD and VSS), run ``make
views`` and commit the LEF.

Template check
--------------

``tclsh template/check.tcl`` reads the template and the rule values of the
kit's KLayout deck (``sg13g2_tech_default.json`` under ``$PDK_ROOT``) and
prints each derived spacing, enclosure and width against the rule that it
protects. It exits with 1 when a rule fails or when the template or the kit
cannot be read. ``-template FILE`` and ``-kit NAME`` select another template or
kit. Every rule has a pair of cases in ``tests/cases/template_limits.tcl``, one
at the limit and one a grid step past it.

The template check judges the numbers. The template conformance deck of
``doc/decks.rst`` judges each cell's GDS against them, and ``make`` runs it on
every cell.
