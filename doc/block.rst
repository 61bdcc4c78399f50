The muxrow block
================

``muxrow`` is the routed block that holds the library to a real place and
route. It will become an 8-bit, 4-input bus multiplexer built from both mux4
styles, with select buffers, an XOR2 parity tree, two tri-state drivers on one
shared bus and tie cells. Each cell issue adds its cells, so that the block
always uses every row cell of ``signoff/evtrak.toml``, which signoff's
``routed`` check requires. With the cells drawn so far it is the first selector
stage of that multiplexer in both styles: every bit of two data words passes
an ``evt_inv_1``, because a pass cell's data input must be driven, and one
``evt_tgsel_1`` and one ``evt_nsel_1`` per bit select between them, each with
its own select input and output word. Two ``evt_ebufn_1`` drive bit 0 of the
inverted words onto one shared output, ``bus``, with opposite enables made by
one more ``evt_inv_1``, so exactly one of them drives at a time. Taps and
fillers complete the rows.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``a[7:0]``, ``b[7:0]``
     - input
     - data words, each bit into an ``evt_inv_1``
   * - ``s``
     - input
     - select, to the S input of all eight ``evt_tgsel_1``
   * - ``y[7:0]``
     - output
     - ``s ? b : a``, from the inverting selectors
   * - ``t``
     - input
     - select, to the S input of all eight ``evt_nsel_1``
   * - ``z[7:0]``
     - output
     - ``t ? b : a``, from the restored nMOS selectors
   * - ``e``
     - input
     - bus select, to TE_B of the driver of ``a[0]`` and, inverted, of the
       driver of ``b[0]``
   * - ``bus``
     - output
     - ``e ? !b[0] : !a[0]``, from two ``evt_ebufn_1`` on one net
   * - ``VDD``, ``VSS``
     - supply
     - vertical Metal4 straps, joined to the Metal1 rails of every row

Running the flow
----------------

``make block`` builds the cells, their LEF and the typical Liberty file if
needed, then runs three steps into ``build/block/``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Output
   * - ``tclsh block/muxrow.tcl``
     - ``muxrow.v`` and ``cells.tcl`` (the tap, fillers and logic cells for the
       flow)
   * - ``openroad block/flow.tcl``, then ``tclsh block/rows.tcl``
     - ``muxrow.odb`` and ``muxrow.def``, the log in
       ``build/log/block_flow.log``, and the row check with the block's figures
       in ``rows.txt``
   * - ``block/merge.py`` (KLayout)
     - ``muxrow.gds``, the routed DEF with every cell's own GDS in place of its
       LEF abstract

``make all`` and ``make check`` include the block, and ``signoff run
signoff/evtrak.toml`` judges ``muxrow.odb`` and ``muxrow.gds`` in its
``routed`` check (DRC and LVS of the whole block, and that every row cell is
used as now drawn).

The generator sorts the library by LEF class. ``CORE WELLTAP`` must be the
library's ``tap``, ``CORE SPACER`` cells are the fillers, and every ``CORE``
cell must have a place in the netlist. A logic cell in the configuration that
the generator does not use stops it with an error naming the cell, so a new
cell cannot reach the library without reaching the block.

The flow
--------

The flow reads the kit's technology LEF, the site LEF, the cells' LEF and the
typical Liberty file, and then works as follows.

1. The core is sized from the logic area for a utilisation of 70% (logic cells
   and the two end taps of each row over the core), in whole 0.48 um sites and
   3.36 um rows, nearly square. The die adds one row height all round, for the
   pins. You can set another value with ``BLOCK_UTILISATION`` in the
   environment.
2. Rows alternate N and FS, so neighbouring rows share their rails.
3. Tracks are laid for Metal1 to Metal5 with vertical tracks at
   x = 0.24 + 0.48 j from the core edge and horizontal tracks on the 0.42 um
   grid, which are the tracks that the cells' pins are drawn for.
4. ``evt_tap`` is placed at both ends of every row with ``place_endcaps``.
   Where a row is longer, further taps are placed evenly between the end
   taps, no more than 25 um apart (centre to centre). The flow places these
   itself, because ``tapcell`` lays a checkerboard. In an earlier version of
   this flow on a 40.32 um wide core, ``tapcell -distance 12.5`` put taps
   12.48 um apart in every other row, twice as many as the tap policy needs,
   and ``-distance 25`` left 39.36 um between taps in the other rows.
5. The power grid has 0.30 um Metal1 rails on the rows and 1.0 um Metal4
   straps at a 10.08 um pitch, with vias down to Metal1. Metal3 runs
   horizontally in the kit's LEF, and a probe of the plan found that straps
   there, parallel to the rails, fail in ``pdngen`` (PDN-0179).
6. Global placement, pin placement on the die edge (Metal2 and Metal3) and
   detailed placement follow. Every empty site is then filled with
   ``evt_fill_4``, ``evt_fill_2`` and ``evt_fill_1``, because an unfilled
   2-site gap breaks NW.b.
7. Signals are routed on Metal2 to Metal5, and Metal1 is left to the cells.
   The detailed router stops after 64 iterations and uses seed 1, with one
   thread, so the result repeats. Antennas are not checked on the block,
   neither here nor by signoff's ``routed``.

Row check
---------

``block/rows.tcl`` reads the routed DEF and the cells' LEF sizes and fails the
build when any of these is not true:

* every row is on ``EvtSite`` with a 0.48 um step, and every cell lies on a row
  and on its site grid
* every site of every row is covered by exactly one cell, with no gap and no
  overlap
* the first and last cell of every row is ``evt_tap``, and taps in a row are at
  most 25 um apart, centre to centre
* Metal1 to Metal5 have vertical tracks at 0.24 um plus whole sites from the
  core edge, 0.48 um apart, and horizontal tracks on the 0.42 um grid

It also prints the core size, the cell counts and the utilisation. The own
tests in ``tests/block.test`` hold each rule with a passing case and one just
past it (taps 24.96 um and 25.44 um apart, for example), and check the figures
of a two-row case against a count of its sites.

Size
----

From ``.ci/run`` on a clean clone of the change that added ``evt_ebufn_1``
(commit b592a61), pinned to two cores with ``taskset -c 0,1``:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - core
     - 23.52 x 23.52 um (553.2 um2), 7 rows of 49 sites
   * - die
     - 30.24 x 30.24 um
   * - logic cells
     - 17 ``evt_inv_1``, 8 ``evt_tgsel_1``, 8 ``evt_nsel_1`` and 2
       ``evt_ebufn_1`` (340.3 um2)
   * - taps and fillers
     - 14 ``evt_tap`` (45.2 um2), 41 fillers
   * - utilisation
     - 61.5% of the core for logic cells, 69.7% with the taps
   * - routing
     - 588 um of wire (355 um on Metal2, 226 um on Metal3, 7 um on Metal4),
       191 vias, no violation left by the detailed router
   * - flow time
     - 5 s for ``block/flow.tcl``

Three further runs of the same flow, not part of CI, show its range. They were
made with the earlier block of 16 ``evt_inv_1`` and no selector. With
``BLOCK_UTILISATION=80`` the detailed router finished with no violation (61.5%
of the core for logic cells), and with 90 detailed placement failed (DPL-0036). With
``BLOCK_UTILISATION=5`` the core grew to 76.80 x 40.32 um with three taps
between the row ends in each of its 12 rows. That block passed the row check,
and ``signoff run --only routed`` on a copy of ``signoff/evtrak.toml`` pointed
at it passed DRC and LVS. In that block two taps between the row ends abut an
inverter (``TAP_4`` after ``out_6``, ``in_2`` after ``TAP_5``), and the others
abut fillers.
