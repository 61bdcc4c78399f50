QA decks
========

The QA decks check what the kit's DRC and LVS cannot see in one layout at a
time: whether a cell keeps the row template that lets it abut any other cell.
Each deck takes a library (GDS, LEF or netlists) and a template description, so
you can run it on your own cells as well as on Evtrak and on the kit's
``sg13g2_stdcell``. A template description is a Tcl file in the form of
``template/template.tcl``. Evtrak's own is that file, and the kit's is
``template/sg13g2_stdcell.tcl``.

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
