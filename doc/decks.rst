QA decks
========

The QA decks check what the kit's DRC and LVS cannot see in one layout at a
time: whether a cell keeps the row template that lets it abut any other cell,
how much room it leaves for Metal2 over it, whether two Metal2 tracks reach each
of its pins, whether every weak nMOS-driven node is restored, and whether every
pair of cells abuts cleanly. Each deck takes a library (GDS, LEF or netlists)
and a template description, so you can run it on your own cells as well as on
Evtrak and on the kit's ``sg13g2_stdcell``. A template description is a Tcl
file in the form of ``template/template.tcl``. Evtrak's own is that file, and
the kit's is ``template/sg13g2_stdcell.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Deck
     - Driver
     - Pass mark
   * - Template conformance
     - ``decks/template.tcl``
     - no marker on any rule
   * - Porosity
     - ``decks/porosity.tcl``
     - free-track fraction of at least 0.75 in every cell
   * - Pin access
     - ``decks/pin_access.tcl``
     - two Metal2 tracks for every signal pin, each reached by both methods
   * - Restoration
     - ``decks/restoration.tcl``
     - no finding
   * - Abutment
     - ``decks/abutment.tcl``
     - no marker on any pair

``make`` runs every deck on the own library into ``build/decks/``, and
``make kit-report`` runs them on the kit's library into
``reports/kit_library.md``.

Template conformance
--------------------

``decks/template.drc`` is written in KLayout's DRC language and holds the GDS
of each cell to the row template of ``doc/template.rst``. You run it through
its Tcl driver, which reads the template description and passes every number to
KLayout with ``-rd``, so no number is written in the deck itself. The Cnt.e
value of the gate contact rule is read from the kit's KLayout rule values.

.. code-block:: sh

   tclsh decks/template.tcl -gds build/gds/evt_inv_1.gds -out build/decks/template
   tclsh decks/template.tcl -template my_template.tcl -gds my_library.gds -out build/mine

``-gds`` may be given more than once. Without ``-cells`` every top cell of every
file is checked. ``-kit`` names another kit under ``$PDK_ROOT`` (default
``ihp-sg13g2``), and ``-rdb`` names the marker database (default
``OUT/GDSNAME.lyrdb``). The driver exits with 0 when no marker is found and 1
on any marker. It also exits with 1, with a message that starts with
``template deck:``, when the deck cannot run: a missing GDS, a cell without a
boundary, a template file that does not load or lacks a number, an unknown kit,
or a report that it cannot read.

Every cell is measured from its prBoundary (189/4), never from its bounding box,
because the bands and rails reach past the cell edges. In the table, W is the
cell width and H the template height.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Rule
     - A marker is placed where
     - Template row
   * - ``boundary``
     - prBoundary is not one rectangle from (0, 0) to a whole number of sites
       by H
     - Height, SITE
   * - ``rails``
     - Metal1 does not cover a rail (x = 0 to W, ``rail_width`` centred on
       y = 0 and y = H), a rail pin shape differs from its rail, a rail has no
       label, or Metal1 lies outside x = 0 to W or beyond the outer rail edges
     - VSS and VDD rails
   * - ``nwell_band``
     - NWell differs from the band ``nwell_bottom`` to ``nwell_top``,
       ``nwell_overhang`` past each side edge
     - NWell
   * - ``psd_band``
     - pSD that touches the band differs from it (``psd_bottom`` to
       ``psd_top``, ``psd_overhang`` past each side), or other pSD reaches above
       ``ptie_psd_top``
     - pSD band, taps
   * - ``nfet_band``
     - GatPoly over N+ Activ (Activ outside pSD) lies outside ``nfet_bottom``
       to ``nfet_top``
     - NFET gates
   * - ``pfet_band``
     - GatPoly over P+ Activ (Activ inside pSD) lies outside ``pfet_bottom``
       to ``pfet_top``
     - PFET gates
   * - ``diffusion``
     - N+ Activ lies outside ``nplus_bottom`` to ``nplus_top`` and outside the
       N+ tie box, or P+ Activ outside ``pplus_bottom`` to ``pplus_top`` and
       outside the P+ tie box
     - Other N+ and P+ Activ, taps
   * - ``active_keepout``
     - Activ outside the tie boxes lies within ``active_keepout`` of an edge
     - Edge keep-outs
   * - ``poly_keepout``
     - GatPoly lies within ``poly_keepout`` of the left, right or VSS edge, or
       within ``poly_keepout_vdd`` of the VDD edge
     - Edge keep-outs
   * - ``metal1_keepout``
     - Metal1 other than the rails lies within ``metal1_keepout`` of the left
       or right edge
     - Edge keep-outs
   * - ``gate_contacts``
     - Cont on GatPoly lies outside ``gate_cont_bottom`` to
       ``gate_cont_top`` and closer than Cnt.e to Activ
     - Gate contacts
   * - ``pins``
     - a signal pin shape (Metal1 pin, not a rail) is not a rectangle
       ``pin_width`` high centred on one of ``pin_tracks``, is not covered by
       Metal1, or carries no label
     - Signal pins

The N+ tie box spans ``ntie_inset`` to W less ``ntie_inset`` and
``ntie_bottom`` to ``ntie_top``. The P+ tie box spans ``ptie_inset`` to W less
``ptie_inset`` and ``ptie_bottom`` to ``ptie_psd_top``. Only a tap fills them in
Evtrak, but the rules do not ask which cell is a tap. Labels that lie on no
pin, such as the restored node label of ``evt_nsel_1``, are net names and are
not judged.

The Metal2 tracks of the template table are the pin-access deck's subject, and
the tap pitch is checked on the routed block by ``block/rows.tcl``.

Reading the report
~~~~~~~~~~~~~~~~~~

The driver prints one line per cell with its markers by rule, then one line per
rule with the number of cells that have markers and the number of markers. For
each cell it writes ``OUT/CELL.txt``, which gives the marker count of every
rule and the box of each marker in um::

   # template deck on nwell_band_sides_past (.../nwell_band_sides_past.gds)
   boundary 0
   rails 0
   nwell_band 2
     at -0.210 1.620 -0.205 3.750
     at 1.165 1.620 1.170 3.750
   ...
   total 2

The marker database ``OUT/GDSNAME.lyrdb`` holds the same markers as items under
a category per rule and a cell per checked cell, each with a text that names the
rule, the cell and the limit. Open the GDS in KLayout, then load the database
with Tools > Marker Browser > File > Open, and click a marker to zoom to it.

On the library
~~~~~~~~~~~~~~

``make`` and ``make check`` run the deck once per cell into
``build/decks/template/``, taps and fillers included, and fail on any marker.
``make kit-report`` runs it on the kit's 84 cells with the kit's description
and writes ``reports/kit_library.md``. Because that run takes seconds,
``make check`` repeats it and fails when its table differs from the committed
report. When a rule fires on a kit cell, the note in ``decks/kit_report.tcl``
says why. A rule that fires without a note, or a note on a rule that no longer
fires, stops the report.

The kit states no device bands, keep-outs or gate contact band, so its
description takes those numbers as the extremes over its cells, and those rules
only confirm the description. Its rails, well and implant bands and grids are
the ones that most of its cells share.

Limit pairs
~~~~~~~~~~~

Every rule has limit pairs in ``tests/cases/template_pairs.tcl``: a cell drawn
exactly at the limit, which must give no marker, and one drawn a grid step past
it, which must fire the named rule. Where a rule reads the nearer of two edges,
the pair is drawn on each side in turn. ``tests/cases/template_draw.tcl`` draws
all of them in one Magic run, and ``tests/template_deck.test`` checks them in
one KLayout run.

Porosity
--------

``decks/porosity.drc`` measures how much room each cell leaves for Metal2
routing over it, in the sense of Cell Libraries for Pass-Transistor Logic and
Application Examples (section 4.2, Table 5), which gives 0.32 of the area over
its CMOS cells and 0.13 over its transmission-gate cells as routable in Metal2.
It reports two figures per cell.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Figure
     - Definition
     - Pass mark
   * - Metal2-free area
     - 1 less the area of Metal2 (10/0 and its pin shapes 10/2) inside the cell
       boundary, over the boundary area
     - none, compared with the paper
   * - Free-track fraction
     - the share of the cell's Metal2 tracks (x = ``m2_offset`` + j
       ``site``, from 0 up to the cell width) that are free over the full
       height
     - at least 0.75

A track is free when a wire of the least Metal2 width (Mn.a, 0.20) on it keeps
the least Metal2 space (Mn.b, 0.21) to every Metal2 shape of the cell, so a
shape closer than 0.31 to the track's centre line blocks it. Both values come
from the kit's rule values, and the grid comes from the template description:
Evtrak's tracks lie on the site centres (``m2_offset`` 0.24), and the kit's on
its technology LEF grid (pitch 0.48 from x = 0).

.. code-block:: sh

   tclsh decks/porosity.tcl -gds build/gds/evt_inv_1.gds -out build/decks/porosity -picture build/decks/porosity/evtrak.png
   tclsh decks/porosity.tcl -template template/sg13g2_stdcell.tcl -gds $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds -out build/kit

The driver prints a table with a row per cell, then the share of the whole
library's cell area that is free of Metal2 and the least porous cell (the least
free-track fraction, then the least free area). It exits with 1 when a cell is
below the pass mark and prints a line such as ``below 0.75: evt_tgsel_1
free-track fraction 0.00`` for each. ``OUT/CELL.txt`` lists the cell's width,
its Metal2 area and each track with its state. ``-picture`` writes a PNG of the
cells in rows, each with its free tracks in green and its blocked tracks in red.

``make`` runs the deck on the own library into ``build/decks/porosity/``,
writes ``evtrak.png`` there and fails when the table differs from the
committed ``reports/porosity.md``, which ``make porosity-report`` writes. ``make kit-report`` adds the kit's table to ``reports/kit_library.md``,
listing only the cells that carry Metal2, and ``make check`` compares it too.

The fault ``metal2_strap`` of ``signoff/evtrak.toml`` lays a Metal2 strap
across ``evt_tgsel_1`` in its generator, and the deck must report its
free-track fraction of 0.00. The limit pairs are strapped fillers drawn by
``tests/cases/porosity_draw.tcl``: a strap that ends exactly 0.31 from the
second track leaves 0.75 of the tracks free, and the same strap 0.005 wider
leaves 0.50.

Pin access
----------

``decks/pin_access.tcl`` is a Tcl driver of OpenROAD that finds which Metal2
tracks reach each signal pin with a legal Via1. A track reaches a pin only when
two methods agree on it.

- **Enclosure.** A 0.19 Via1 at the track's x fits inside the pin's own Metal1
  in the LEF, with 0.01 of side and 0.05 of end enclosure (V1.c, V1.c1), with its
  ends along x or along y and anywhere along the track.
- **OpenROAD.** ``pin_access`` finds an access point on that track in the
  cell's own surroundings.

OpenROAD alone is not enough, because it counts a via as legal when the via's
own Metal1 pad, added as routing, is clean. It would pass a pin cut 0.005
short of its track, and it skips the LEF58 enclosure rules of the kit's cut
layers (its warning DRT-0349). The enclosure alone is not enough either,
because it does not see the cell's other shapes, such as Metal2 beside the
via's pad.

For each pin the driver takes the tracks whose x lies over the pin's Metal1 in
the LEF, on the grid of the template description (x = ``m2_offset`` + j
``site``). For each such track it writes a copy of the cell's macro with Metal2
obstructions 0.20 wide (Mn.a) over every other track position that touches the
cell, the edge margins included, so that a Via1 fits only within 0.07 of the
free track. It places one instance of each copy on the site grid, connects only
that pin, and runs ``pin_access`` once for all copies of a cell. OpenROAD logs
``[ERROR DRT-0073] No access point for INST/PIN (MASTER)`` for each copy that
it cannot reach and then stops, so the driver runs a second pass with the
copies that were not named. That pass must finish without an error and give
each pin a preferred access point within 0.07 of its track. Any other error,
a line of the log that the driver does not know, or a missing point stops the
deck. One OpenROAD job runs per cell, ``-jobs`` at a time, each in its own
folder under the output folder.

.. code-block:: sh

   tclsh decks/pin_access.tcl -lef build/template/evt_site.lef -lef build/lef/evt_inv_1.lef -out build/decks/pin_access
   tclsh decks/pin_access.tcl -template template/sg13g2_stdcell.tcl -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef -out build/kit -jobs 6

The LEF files must define the site that the cells name. The driver prints a
line per pin with the tracks that reach it, ``pass`` with two or more and
``fail`` otherwise, and a line per missed track that says which method missed
(``enclosure``, ``openroad`` or ``both``), for example::

   pass evt_nsel_1/Y             2 tracks: 3.120 3.600
        miss evt_nsel_1/Y track 2.640: enclosure

Then it prints the number of pins, the pins per number of reaching tracks, the
misses per method and the cells without a signal pin, which are not judged.
It exits with 1 when a pin reaches fewer than two tracks. ``-gds`` files and
``-picture`` add a PNG of the cells, with a green strip over each pin at each
track that reaches it and a red strip where a track over the pin misses.

.. image:: images/pin_access.png
   :alt: evt_inv_1, evt_tgsel_1, evt_nsel_1 and evt_ebufn_1 with the tracks that reach their pins

The picture above was written by ``make`` (``build/decks/pin_access/evtrak.png``).
The red strip is Y of ``evt_nsel_1`` at x = 2.64, where OpenROAD reaches a
0.16 bar of the pin but a Via1 does not fit inside it. Y still reaches two
other tracks.

``make`` and ``make check`` run the deck on the own library and fail on a pin
with fewer than two tracks. ``make kit-report`` runs it on the kit's cells with
the kit's description, whose Metal2 grid has pitch 0.48 from x = 0 as in the
kit's technology LEF, and writes its section of ``reports/kit_library.md``.
That run takes tens of minutes, so ``make check`` does not repeat it.

The fault ``pin_shrunk`` of ``signoff/evtrak.toml`` shrinks pin A of
``evt_inv_1`` by 0.005 at its first track, and the deck must report
``fail evt_inv_1/A``. The limit cells are in ``tests/cases/pin_access_cells.lef``:
a pin with exactly the end enclosure at its first track, the same pin 0.005
short (the enclosure misses), and the same pin beside Metal2 of the cell
(OpenROAD misses). Metal1 of another net too close to a pin that holds the via
is seen by neither method, because the via's pad then adds no metal; that case
is a listed miss in ``tests/misses/pin_access.test``, and the kit's DRC finds
the crowding in the cell itself.

Restoration
-----------

``decks/restoration.lvs`` is written in KLayout's LVS language and judges SPICE
netlists: every net that is driven only through nMOS pass devices, and so rises
only to VDD less a threshold, must end at the gate of an inverter that restores
it with a pull-up pMOS. It runs on schematics, on the netlists that
``signoff extract`` writes, on the kit's spice view and on a block flattened
through its cell schematics.

The deck reads every netlist through its own reader delegate, which turns the
kit's devices into MOS4 devices (``sg13_lv_nmos``, ``sg13_lv_pmos``) and
diodes (``dantenna``, ``dpantenna``), whether they are written as M lines or,
as ``signoff extract`` and the kit's spice view write them, as X calls.
KLayout's own reader would turn those calls into empty subcircuits without an
error, so the deck stops on an X call of a subcircuit that no netlist defines,
on an M line of another model, and on a subcircuit whose text holds device
lines when none were read.

Sources swing fully and are never judged. They are VDD, the cell's data inputs
and every net driven by a static CMOS stage: a net where a pMOS network from
VDD and an nMOS network to VSS meet, with every gate of the pMOS network also
gating a device of the nMOS network. Inverter, NAND, NOR and AOI outputs are
sources, and so is the ``!A`` net of an XOR built from one nMOS node, or an
inverter in a block that drives a pass cell's data input. Data inputs come from
the LEF (``DIRECTION INPUT``) or from ``*.PININFO`` lines, and a block's from
the inputs of its Verilog module.

The pull-ups of any other net are the chains of pMOS in series from VDD to the
net whose inner nets touch nothing but the chain, so a keeper split into two
series devices is one pull-up. The deck follows channel paths from the net,
without its pull-ups, that end at VSS or at a source. A net with no such path
to a source, such as the inner net of a tie cell, is not judged. A judged net
needs restoring when every such path passes an nMOS device, because it then
rises only to VDD less a threshold. A net that needs restoring is a finding
when:

- it is a port of its circuit (a flattened block's top-level output port
  included), because it would leave the cell unrestored;
- it reaches a gate that is not the input of one inverter;
- it reaches an inverter and has no pull-up;
- a pull-up has a device that is neither gated by the inverter's output nor
  held on by VSS, or no device gated by that output. A pull-up on a net that
  reaches no inverter is always a finding.

A net that needs restoring, reaches no gate and has no pull-up passes. Inner
nodes of nMOS stacks and the first-level nets of a two-level pass tree are such
nets. A net inside a pull-up chain belongs to that chain and is not judged
apart. A keeper with devices in parallel is no chain, so the net between its
parts is judged alone and its devices gated by the inverter's output are
findings, although the keeper restores the node (listed miss
``miss-restoration-1.0``).

.. code-block:: sh

   tclsh decks/restoration.tcl -netlist cells/evt_nsel_1.spice -lef build/lef/evt_nsel_1.lef -out build/decks/nsel
   tclsh decks/restoration.tcl -netlist cells/evt_inv_1.spice -netlist cells/evt_nsel_1.spice -lef build/lef/evt_inv_1.lef -lef build/lef/evt_nsel_1.lef -block build/block/muxrow.v -out build/decks/block

The driver prints, per circuit, the nets that it judged, the nets that need
restoring and the findings, and then each finding with the circuit, the net
and the devices on its path to the nearest source::

   finding: NSEL_NO_PULLUP NODE (path MN1 to A0): drives the inverter to Y but has no pull-up from VDD

It exits with 0 on no finding, 1 on a finding, and 2 when the rule cannot run
(a missing, empty or garbled netlist, an unknown device model, an undefined
subcircuit). ``OUT/report.txt`` also lists the nets that need restoring.
Names are in upper case, as KLayout reads them, and nets of a flattened block
carry their instance path with a dot (``SELECT.NODE``).

``make`` and ``make check`` run the rule on every schematic and every extracted
netlist of the library and on ``muxrow`` flattened through the schematics, and
fail on any finding. ``make kit-report`` runs it on the kit's spice view, and
``make check`` compares that table with ``reports/kit_library.md``. The fault
``pullup_removed_restoration`` of ``signoff/stress.toml`` takes the pull-up out
of the schematic and the layout of ``evt_nsel_1`` together, extracts the cell
again and must be found in the extracted netlist. The cases are SPICE netlists
in ``tests/cases/restore_pass.spice`` and ``restore_fail.spice``, with the
blocks ``restore_block_tie.v`` and ``restore_block_inverter.v`` (no finding)
and ``restore_block_no_pullup.v`` and ``restore_block_bare.v`` (a finding
each).

Abutment
--------

``decks/abutment.tcl`` lays every ordered pair of row cells in every flip into
one GDS and checks the junctions. ``decks/abutment/build.py`` (KLayout Python)
draws one tile for each ordered pair (A, B) and each of the four flips of A and
B (R0 or MY). In the middle row A and B abut side by side. In the flipped (MX)
rows above and below, B lies over A across the shared VDD rail and under A
across the shared VSS rail. With ``-tap`` every row starts and ends with the
tap cell, as in a real row. Each tile thus holds three junctions of the pair:
the side edge, the VDD rail and the VSS rail.

Two decks run on the array:

- the kit's DRC deck (``run_drc.py``, extra rules on, density off), which
  finds what two clean cells break together, such as Act.b across a side edge
  or Gat.d between an end cap and a tie across a rail;
- the junction rules of ``decks/abutment/junctions.drc``, in KLayout's DRC
  language, which flag Activ, GatPoly or Metal1 inside the template keep-outs
  of a shared edge (Activ 0.105 on every edge with ties aside, GatPoly 0.09 and
  0.22 at the VDD rail, Metal1 0.09 at a side edge with rails aside). The
  kit's deck cannot see a diffusion that merges with its mirror image, which
  these rules do.

``decks/abutment/attribute.py`` gives every marker to the tile that holds it
and to the junction of that tile nearest to the marker's centre. A junction
more than 1.0 away is not taken.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Junction
     - Nearest to the marker's centre
   * - ``side``
     - the shared side edge of A and B, within the middle row
   * - ``vdd``
     - the VDD rail between the middle row and the row above, anywhere along
       the tile, including the part past A's span where the flipped cell lies
       over B
   * - ``vss``
     - the VSS rail between the middle row and the row below, anywhere along
       the tile
   * - ``end``
     - an edge between a tap and a cell, in any row (only with ``-tap``)
   * - ``none``
     - nothing within 1.0, such as in the outer half of a flipped row

A marker that the kit's deck leaves inside one cell is the same in every
placement of that cell, so it is reported once per cell (``inside CELL``) with
the junction ``none``.

With ``-alone yes`` the deck first lays each cell alone in every flip that the
tiles place it in (R0, MY, MX and R180) and runs the kit's deck on that array.
It keeps the rule, the flip and the box of each marker in the cell's own
coordinates. A marker of the pair array is then set apart as one that the cell
shows alone only when, taken back into the coordinates of a cell placed in its
tile, it has the rule and flip of such a marker and every edge of its box lies
within 0.002 of that marker's. The box may lie anywhere in the cell's drawn
extent, so a marker in NWell that overhangs the cell boundary is matched too. A
marker that the kit's deck merges across a junction with the neighbour's shapes
has another box and stays a pair marker, even when the cell breaks the same
rule alone. You can thus judge a library that is not clean alone by its pairs.
Evtrak's cells are clean alone, so nothing is set apart for them.

.. code-block:: sh

   tclsh decks/abutment.tcl -gds build/gds/evt_inv_1.gds -gds build/gds/evt_tap.gds -cells "evt_inv_1 evt_tap" -tap evt_tap -out build/decks/abutment -jobs 2
   tclsh decks/abutment.tcl -template template/sg13g2_stdcell.tcl -gds $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds -cells "..." -out build/kit -jobs 6 -chunks 24 -alone yes

``-pairs FILE`` takes ordered pairs, one ``CELL_A CELL_B`` per line, instead of
every pair of ``-cells``. The array is split into ``-chunks`` parts (default
``-jobs``), each built and checked in its own folder, ``-jobs`` at a time.
``-drc no`` runs the junction rules alone, as the limit pairs do. The driver
prints the markers per rule and kind, each pair with markers and its rules and
junctions, and each cell that has markers beside every row cell, itself
included. It exits with 1 on any marker on a pair or inside a cell (inside a
cell only without ``-alone``). ``-picture PNG`` draws the first tile with a
junction marker, such as this one, made on a copy with the fault
``nmos_diffusion_at_edge``:

.. image:: images/abutment_junction.png
   :alt: evt_nsel_1 beside its mirror image, with the n-diffusion of its A0 pass device on the VSS rail marked at the junction

``make`` and ``make check`` run the deck on every ordered pair of the row
cells and fail on any marker. ``make kit-report`` runs it on every pair of the
kit's cells with the kit's description, without taps because every kit cell
ties its own wells, and adds its section to ``reports/kit_library.md``; the
run takes tens of minutes, so ``make check`` does not repeat it. The fault
``nmos_diffusion_at_edge`` of ``signoff/evtrak.toml`` runs the n-diffusion of
the A0 pass device of ``evt_nsel_1`` along the VSS rail to its left edge, and
the deck must report markers beside every row cell, the tap, the fillers and
its own mirror image included. The limit cells are drawn by
``tests/cases/abutment_draw.tcl`` and paired by the pair lists beside it.
``ab_poly_rails`` beside a one-site filler gives Gat.b on both rails past the
filler's span. ``tests/cases/abutment_kit_draw.py`` draws cells in the kit's
row for the ``-alone yes`` cases. ``ab_kit_cut`` has its NWell cut back 0.21
inside both side edges, and its own NW.d and NW.e markers above the VDD edge
must be set apart beside ``ab_kit_plain``. ``ab_kit_close`` breaks Act.b
alone, and the Act.b marker across the side edge beside its mirror image must
stay a pair marker.
