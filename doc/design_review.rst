Design review
=============

The plan of the library was read three times for failing cases: before any
layout was drawn, in a second reading of the plan and the specification, and
after the template change that the second reading caused. Each row below is a failing
case that the review showed, its severity, the fix or the reason for none, and
the test or run that covers it. Rows whose part is not built yet name their row
in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PFET on the P+ band up to y = 3.00 under pSD ending at 3.18 is
       enclosed by 0.18 at its top edge, against pSD.i (0.30).
     - high
     - PFET gates stay within y = 1.93 to 2.88. Other P+ Activ may reach 3.00.
     - template check rules ``psd_over_pfet_top`` and
       ``psd_over_pfet_bottom`` with their limit pairs; template deck rule
       ``pfet_band`` on every cell in ``make check``, with its pairs
       ``template_deck-2.pfet_band.top`` and ``.bottom`` (2.88 and 1.93 against
       2.885 and 1.925); signoff ``drc`` item ``evt_inv_1``.
   * - 2
     - An NFET gate on N+ Activ from y = 0.11 needs its 0.18 end cap (Gat.c)
       down to -0.07, into the flipped row's end cap across VSS.
     - high
     - NFET gates stay within y = 0.27 to 1.31.
     - template check rule ``nfet_endcap``; template deck rule ``nfet_band``
       with its pairs ``template_deck-2.nfet_band.bottom`` and ``.top`` (0.27
       and 1.31 against 0.265 and 1.315); signoff ``drc`` item ``evt_inv_1``
       and ``abutment`` item ``rows_3.36um``.
   * - 3
     - A logic cell in the flipped row above a tap puts its PFET end cap 0.03
       from the tap's N+ tie under the VDD rail, against Gat.d (0.07).
     - high
     - GatPoly keeps 0.22 from the VDD edge.
     - template check rule ``poly_to_tie``; template deck rule
       ``poly_keepout`` with its pair ``template_deck-2.poly_keepout.top``
       (0.22 against 0.215 from the VDD edge); abutment deck in ``make
       check`` (every pair across both rails, with ``evt_tap`` at every row
       end and over and under every cell) and test ``abutment-1.poly.past``;
       signoff ``abutment`` item
       ``rows_3.36um``; signoff ``routed`` on ``muxrow``, whose flipped rows
       share their rails (in this block a tap faces only taps across a
       rail).
   * - 4
     - P+ Activ 0.105 from a side edge fails pSD.c beside a tap or filler
       without the pSD band, and NW.c at a row end where NWell stops.
     - high
     - Every cell, taps and fillers included, carries the NWell and pSD bands,
       now 0.21 past both side edges (second review, case 3). ``evt_tap`` is
       the end cell of every row.
     - template check rules ``nwell_side`` and ``psd_side``; tests
       ``generator-2.0`` and ``generator-2.1``; template deck rules
       ``nwell_band`` and ``psd_band`` on every cell, taps and fillers
       included, with their pairs ``template_deck-2.nwell_band.*`` and
       ``template_deck-2.psd_band.*`` (each side alone for NWell); signoff ``drc`` on all five
       cells, with ``evt_tap`` as tap and end cell; signoff ``routed`` (kit
       DRC of ``muxrow``, whose rows end in ``evt_tap``); the row check of
       ``block/rows.tcl``, test ``block-2.4``.
   * - 5
     - The bare nMOS node's rising output settles near 70% of VDD, so no
       20/80 slew exists and its arcs cannot be matched.
     - high
     - The bare nodes are generator subcells and ring-study elements, not row
       cells.
     - pending (``release1:subcell:evt_nnode``)
   * - 6
     - With kit inv_1 sizes and a 0.15/0.20 pull-up, ``evt_nsel_1`` behind six
       pass devices never flips at sf, 1.08 V, -40 C. The slow corner (ss,
       125 C) hides it.
     - high
     - Stress configuration with ss and sf at 1.08 V and -40 C, and ff at
       1.32 V and 125 C. The pull-up and switching point are sized there.
     - stress bench ``restore`` at every stress corner (``signoff run
       signoff/stress.toml``). The drawn ``evt_nsel_1`` has one pass device
       and its lowest margin is 0.405 V, at ss, 1.08 V, -40 C. Chains of six
       devices belong to the ring study (``release1:study:ring_oscillator``).
   * - 7
     - Read net by net, the restoration rule fails the correct
       ``evt_nmux4_1`` and never checks the restored node.
     - medium
     - The rule judges each net by its channel paths to VDD and the data
       inputs; a net that needs restoring and reaches no gate passes.
     - restoration tests ``restoration-1.NMUX4_LEVELS`` and
       ``restoration-1.3`` (two levels of pass devices, the first-level nets
       reach no gate and pass); ``restoration-2.NSEL_NO_PULLUP`` and
       ``restoration-2.NSEL_NO_PULLUP_X`` (the restored node is judged)
   * - 8
     - Tabulating every select side state at three corners costs about 44
       minutes on two cores, so CI reaches 85 minutes.
     - high
     - Side states are screened at the four table corners and only the
       slowest is tabulated, one ngspice process per arc.
     - ``char/screen.tcl`` with tests ``char-screen-1.0`` to ``1.5``,
       ``char-run-1.3`` and ``char-run-1.4`` (the kit's mux2_1); signoff
       ``arcs``. The screen runs on the data inputs of ``evt_tgsel_1``, whose
       corner takes 16 screened and 125 or 150 tabulated points in 20 to 30 s on two
       cores. CI wall time is logged by ``.ci/run``
   * - 9
     - Signoff's ``abutment`` lays at most 500 junctions outside a release,
       against 900 ordered, flipped pairs of the 15 row cells.
     - medium
     - The project's abutment deck lays every pair.
     - abutment deck in ``make check``: 64 ordered pairs of the 8 row cells
       in 4 flips, 256 tiles and 768 junctions, each marker attributed to its
       pair (tests ``abutment-2.0`` and ``abutment-2.1``)
   * - 10
     - A chain of six transmission-gate nodes took 309 ps against about 135 ps
       summed from per-cell figures.
     - medium
     - Only the inverter-separated ring with one pass stage is compared with
       Liberty.
     - pending (``release1:study:ring_oscillator``)
   * - 11
     - One finger reaches at most 1.04 um (N) and 0.95 um (P) in the gate
       bands, so the kit's inv_1 PFET (1.12 um) does not fit in one finger.
     - medium
     - Devices wider than a band take two fingers. ``evt_inv_1`` is not such
       a device. Two PFET fingers with the 0.105 keep-out need 1.53 um against
       the 1.44 um of 3 sites, and a 4-site cell was 18.5% larger than the
       kit's (case V2 below), so its PFET is one finger of 0.95 um.
     - signoff ``lvs`` item ``evt_inv_1`` (0.74 and 0.95 um). No drawn cell
       has a device wider than a band yet (``evt_nsel_1`` has none, and
       ``evt_tgsel_1`` keeps its output pMOS at one finger of 0.95 um,
       because two fingers of 0.56 um shortened its slowest data arc by 5%
       for one more site). ``evt_ebufn_1`` does not use two fingers either.
       Its output pMOS devices are one finger of 0.95 um, not the 1.12 um
       of half the kit's ``sg13g2_ebufn_2``, because two fingers of 0.56 um
       leaked 16.5 nA into Z against 14.4 nA on the schematic at
       fast_1p32V_125C, under the 20 nA bar of row 13, and needed two more
       poly columns (``doc/ebufn.rst``). The two-finger rule is therefore
       first exercised by a later cell (``release1:cell:evt_buf_1``) and the
       kit comparison (``release1:compare:kit_cells``).
   * - 12
     - The kit's abutment array of 84 cells is 28,224 pairs, about an hour on
       two cores.
     - medium
     - The kit run is ``make kit-report``, outside CI.
     - ``make kit-report`` (``reports/kit_library.md``, Abutment), outside CI

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``evt_nxor2_1`` with its pull-up removed. Its pass channels join A, !A
       and the inner node into one network, and the inverter that makes !A
       puts a pMOS on it, so the network is not nMOS-only and the deck passes.
       The same happens to ``evt_nsel_1`` and ``evt_nmux4_1`` in the block,
       through the driving inverter's output. The case holds for the rule as
       the plan defines it.
     - high
     - The deck must stop a pass network at driven nets (cell data inputs and
       nets with their own pMOS drive), treat them as sources, and judge each
       remaining net by its own channels.
     - The deck follows each net's paths to VDD and the data inputs through
       the driving inverter, which gives the same verdict: tests
       ``restoration-2.NXOR2_NO_PULLUP`` (the structure of ``evt_nxor2_1``)
       and ``restoration-3.1`` (a block whose selector lost its pull-up)
   * - R2
     - Select arcs hold only the slowest side state without ``when``. In
       ``evt_nsel_1``, S falling waits for the select inverter and S rising
       does not, so at fast_1p32V_m40C a hold path through S rising is
       shorter than the table says.
     - medium
     - Separate select arcs by sense, with ``when`` tables for the fastest
       and slowest states per output edge where they differ by more than 5%
       and 2 ps.
     - The characteriser splits arcs by sense, tabulates the slowest state
       without ``when``, and gives the fastest state a ``when`` table where
       at one screened point it is more than 5% and 2 ps quicker (tests
       ``char-screen-2.*`` and ``3.*``, ``char-tabulate-1.*``,
       ``char-liberty-2.*``, ``char-run-1.4``). In ``evt_tgsel_1`` each
       select sense has one state, and the two states of each data input
       differ by less than 0.1 ps, so it has no ``when`` table. The same
       holds for ``evt_nsel_1``, whose S rising and S falling arcs are
       separate tables (signoff ``arcs``).
   * - R3
     - NWell stopped at the cell edge, so a cell with P+ Activ 0.105 from the
       edge failed NW.c alone, and an abutment deck that subtracts markers a
       cell shows alone would hide the same error beside an nMOS-only cell.
       Drawn with a 0.20 NWell overhang, such a cell fails NW.c in the kit's
       DRC, and with 0.205 it does not.
     - high
     - NWell and pSD reach 0.21 past both side edges of every cell. Every own
       cell must be clean alone, and the abutment deck subtracts no markers
       for own cells.
     - tests ``generator-2.0`` and ``generator-2.1`` (kit DRC on
       ``tests/cases/pplus_at_edge.tcl``); template check rule
       ``nwell_side``; signoff fault ``nwell_at_cell_edge``; the abutment
       deck in ``make check`` subtracts nothing for own cells (``-alone`` is
       used only for the kit)

Review of the template change
-----------------------------

The NWell and pSD overhang, the tap ties and the first ``evt_inv_1`` (4 sites,
two fingers each way) were read against the plan, and arrangements of the
cells were run through the kit's DRC (extra rules on, density off): cells
alone, side by side in every orientation, flipped rows sharing rails, row
ends, taps in adjacent rows and an OpenROAD placement of 60 inverters. These
showed no DRC marker apart from latch-up on tapless cells.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - An nMOS-only cell with n-diffusion at x = 0 gives no kit marker beside
       ``evt_tap``, a filler or its own mirror image (the diffusions merge).
       NW.d can never fire between template cells, because N+ stops at 1.31
       and NWell starts at 1.62, so the kit's deck catches the fault only
       through Act.b beside Activ closer than 0.21 to its edge.
     - medium
     - The abutment deck gets its own rule at each junction: Activ, GatPoly
       or Metal1 inside the template keep-outs of a shared edge is a marker.
       The mirrored pair of the fault cell is kept as a case.
     - fault ``nmos_diffusion_at_edge`` on the abutment deck, which reports
       markers beside every row cell and its own mirror image (``signoff run
       signoff/evtrak.toml``, check ``faults``); limit tests
       ``abutment-1.activ.*``
   * - V2
     - ``evt_inv_1`` in 4 sites with the kit's 0.74 and 1.12 um devices was
       6.45 um2 (signoff figure ``evt_inv_1.area_um2``) against 5.44 um2 for
       ``sg13g2_inv_1``, 18.5% larger.
     - medium
     - ``evt_inv_1`` is 3 sites (4.84 um2) with one 0.95 um PFET finger. Its
       NFET equals the kit's, and its PFET is 85% as wide, so only its rising
       edge is slower.
     - signoff ``lvs`` and ``drc`` items ``evt_inv_1``; the kit comparison
       is pending (``release1:compare:kit_cells``)
   * - V3
     - With rails joining two tapped segments, an unfilled gap of 2 sites
       gives NW.b (0.54 against 0.62), which is new with the overhang. A
       1-site gap gave NW.b and pSD.b before the change too. A 3-site gap is
       clean.
     - low
     - The block flow fills every empty site with ``evt_fill_*``, and its row
       check fails the build on any empty site.
     - row check of ``block/rows.tcl`` in every ``make`` of the block, tests
       ``block-2.2`` (a 1-site gap) and ``block-2.0``; signoff ``routed``

Review of the transmission-gate selector
----------------------------------------

The first pass cell, ``evt_tgsel_1``, changed the template's reading of the
gate-contact band and brought the ``when`` split. A fresh reading of the change
ran ngspice decks on the extracted cells, OpenSTA on the Liberty files and the
kit's DRC on 260 abutted groups of the new cell with its neighbours, flipped
rows included. The contacts outside the band, the ``when`` split (checked on
full 25-point grids of the kit's mux2_1), the data arcs under a real driver
(STA within 2.7% of the simulated chain), the two swapped-input faults and the
``muxrow`` netlist showed no failing case. The rows below are the cases that
failed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The select arcs are taken with ideal sources on A0 and A1. With an
       ``evt_inv_1`` on each data input the node is charged through the
       driver while the old input still holds it, and at slow_1p08V_125C the
       select delay is 8% to 25% above the table at 40 ps and 10 fF, and up
       to 34% at 10 ps and 1 fF. The kit's mux2_1 moves by 1% to 4%.
     - high
     - None in the tables, because signoff's ``arcs`` check simulates the
       select arcs with ideal sources and holds the tables to 5% or 2 ps of
       that. The selector guide gives the driven figures and tells you to
       derate the cell by 1.35 for late analysis.
     - bench ``char/driven.tcl``, test ``driven-2.0`` (the bench gives the
       tables back with ideal sources) and the listed miss
       ``miss-driven-1.0``, which fails
   * - T2
     - A toggle of S while A0 equals A1 moves no output, so no arc held its
       energy, and OpenSTA's ``report_power`` gave 0 W of internal power for
       the cell with S toggling and the data held. The extracted cell draws
       about 4.85 fJ a cycle there at typ_1p20V_25C (40 ps, 10 fF). The kit's
       mux2_1 has input-pin power on S for these states.
     - medium
     - Every input gets a run per hidden state (a state in which its toggle
       moves no output), and the Liberty file holds the energies in the
       input pin, one ``internal_power`` group per state.
     - tests ``char-hidden-1.*``, ``char-toggle-*``, ``char-liberty-3.*``
       (``3.7`` runs ``report_power``), ``char-run-1.6`` (second
       simulation, within 0.01 fJ); signoff ``arcs`` (each pin's energy)
   * - T3
     - The stated capacitance of S was that of the first sense characterised,
       3.38 fF, while the other sense gives 4.48 to 4.56 fF over the table.
       Only a tool that reads the bare ``capacitance`` sees too little,
       because the ranges were right.
     - low
     - The stated capacitance of each edge is the largest of the pin's side
       states at the stated point.
     - tests ``char-capacitance-1.0`` to ``1.3``; signoff ``arcs``
       (capacitance within a factor of 1.35)

Review of the stress benches and the changed rules
--------------------------------------------------

These rows come from a reading of the stated benches, the restored nMOS
selector, the restoration rule and the split select arcs, with single-thread
schematic decks at the five stress corners.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A drive-1 tri-state buffer in the kit's topology at inv_1 widths
       leaks 14.6 nA into Z at ff, 1.32 V, 125 C, and the kit's
       ``sg13g2_ebufn_2`` leaks 29 nA there, against a bound of 10 nA.
       Longer enable devices leak more.
     - high
     - The every-corner bound on Z is 20 nA, and the 0.1 nA bound at the
       typical corner stays.
     - stress bench ``ebufn_off`` and rows ``z_leak`` and ``z_leak_typ`` on
       the extracted ``evt_ebufn_1`` (``signoff run signoff/stress.toml``,
       14.44 nA at fast_1p32V_125C and 0.040 nA at typ_1p20V_25C); tests
       ``ebufn_off-*``. Its enable devices are 0.13 um long.
   * - 14
     - Two nMOS devices in series (the mux4 structure) with 0.5 um pass
       devices settle in 8.9 to 10.6 ns at ss, 1.08 V, -40 C against the
       10 ns limit.
     - medium
     - ``evt_nmux4_1`` is sized with the restore bench on its schematic,
       with estimated wiring, before it is drawn.
     - pending (``release1:cell:evt_nmux4_1``)
   * - 15
     - The nMOS selector's rising data arc takes 0.62 ns at ss, 1.08 V,
       125 C but 3.99 ns at -40 C, so Liberty at the slow hot corner alone
       makes STA 6 to 13 times optimistic when cold.
     - medium
     - A fourth Liberty corner, slow_1p08V_m40C, for every cell. In the
       drawn ``evt_nsel_1`` the falling Y from A0 takes 595 ps at
       slow_1p08V_125C and 3851 ps at slow_1p08V_m40C (40 ps, 10 fF).
     - signoff ``liberty``, ``arcs`` and ``logic`` of
       ``signoff/evtrak.toml`` at slow_1p08V_m40C, on every cell; tests
       ``char-corners-2.*`` (the corner read from the configuration)
   * - 16
     - A clean node drop is 0.0002 to 0.28 mV, which signoff takes for a
       missing unit prefix against a 10 mV bar. A layout-only patch breaks
       the LVS match, after which only labelled nets can be probed, and
       ``signoff extract`` stops on it, so a fault whose build characterises
       again crashes.
     - high
     - The bench lists ``node_drop_mv`` in ``as_printed``, the restored node
       is labelled ``node`` in the layout, and a layout fault's build remakes
       only the GDS and LEF.
     - stress rows ``node_drop`` (0.0002 to 0.42 mV on the extracted cell)
       and fault ``pullup_removed`` (166.5 to 249.9 mV, caught by
       ``spec:node_drop``); tests ``restore-4.*`` and ``restore-6.2``
   * - 17
     - The restoration rule as first written takes only cell inputs and nets
       with pMOS drive from VDD as sources, so the node of ``evt_tgsel_1``,
       net6 of the kit's mux2_1 and the Z of a tri-state buffer fail.
     - medium
     - A net needs restoring only when every channel path to VDD or a data
       input passes an nMOS device. Full-swing nets are just-inside cases.
     - restoration tests ``restoration-1.TG_NODE``,
       ``restoration-1.TRISTATE`` and ``restoration-4.0`` (the kit's
       mux2_1, ebufn_2 and tielo; net6 of mux2_1 is not among the nets that
       need restoring)

Review of the restored nMOS selector
------------------------------------

A fresh reading of ``evt_nsel_1``, its stress benches and its Liberty ran
ngspice on the extracted cell at every stress corner, with netlist variants of
the pull-up and the output inverter, mismatch samples of the step bench and
OpenSTA on a chain through the cell. The bench conditions held up: selecting
A1 instead of A0 or holding the unselected input high moved no figure past
0.5%, other edge rates at the driver moved settling by at most 60 ps, a
pull-up that is too strong, too weak or gated by S failed a row, and 500
mismatch samples at ss and sf, -40 C settled within 9.46 ns. The reading of
the trip points from the DC sweeps was within 2.5 mV of an ideal-source sweep
on the optimistic side, and the Liberty tables matched a separate ngspice run
at slow_1p08V_m40C to the last printed digit. The rows below are the cases
that failed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The library's ``max_transition`` and the end of its slew axis are
       0.4 ns, but the falling Y of ``evt_nsel_1`` takes 2.1 to 6.5 ns at
       every point of slow_1p08V_m40C and up to 1.39 ns at slow_1p08V_125C.
       OpenSTA flags Y and the receiving pin even at 2.9 fF, and times an
       ``evt_inv_1`` behind the cell 35% slower than ngspice at
       slow_1p08V_m40C.
     - medium
     - None in this change; fixed by row 33 of the review of the
       characterisation plan.
     - test ``slew-1.0`` (the chain is timed); the listed miss
       ``miss-slew-1.0`` failed until row 33 and is now test ``slew-2.0``
   * - N2
     - A pull-up tied on (gate at VSS) passes every stress row at every
       corner (low margin 0.396 V, settling 0.62 ns, node drop 0.42 mV) and
       draws 2.7 to 6.4 uA of static current with the selected input low.
     - low
     - It is a case for the restoration rule, whose just-past cases include a
       pull-up tied on and one gated by S (row 23). No locked stress row
       bounds static current.
     - restoration tests ``restoration-2.NSEL_PULLUP_TIED`` and
       ``restoration-2.NSEL_PULLUP_ON_S``
   * - N3
     - With ``evt_inv_1`` on A0 and A1 the fast select edges of
       ``evt_nsel_1`` take 11% to 14% longer than the tables at both slow
       corners, as in case T1.
     - low
     - None in the tables, for the reason given in T1. The selector guide
       gives the driven figures.
     - test ``driven-2.1`` and the listed miss ``miss-driven-1.1``, which
       fails
   * - N4
     - STA times a cell driving a falling A0 or A1 of ``evt_nsel_1`` late,
       because the pin's fall capacitance counts charge the driver sees little
       of before its output crosses 50%.
     - low
     - The selector guide says so. The tables stay.
     - none

Review of the deck plan
-----------------------

These rows come from the reading of the deck plan before the decks were
written, with the template numbers, the cell LEFs and the kit's rule values at
hand.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Pin A of ``evt_inv_1`` cut 0.005 short of its first track keeps 0.045
       of Via1 end enclosure, yet OpenROAD places a via there, because the
       via's own Metal1 pad makes up the difference. With OpenROAD as the pass
       mark a shrunk pin passes.
     - high
     - A track reaches a pin only when the Via1 fits inside the pin's own
       Metal1 with its enclosure and OpenROAD also finds an access point on
       it; the deck prints which method missed.
     - pin-access tests ``pin_access-1.0`` and ``pin_access-1.1`` (exact end
       enclosure against 0.005 short, the enclosure missing while OpenROAD
       reaches), ``pin_access-2.0`` to ``2.5``; fault ``pin_shrunk`` on the
       deck (``signoff run signoff/evtrak.toml``, check ``faults``)
   * - 19
     - KLayout's default SPICE reader turns the X calls of the kit's devices
       into empty subcircuits, so a restoration rule read that way passes
       anything.
     - high
     - The restoration deck reads every netlist through its own delegate.
     - restoration tests ``restoration-2.NSEL_NO_PULLUP_X`` (X calls),
       ``restoration-5.0`` to ``5.2`` (unknown model, undefined subcircuit,
       garbled netlist); fault ``pullup_removed_restoration`` found in the
       extracted netlist (``signoff run signoff/stress.toml``)
   * - 20
     - The inner net of a tie cell reaches only VSS, so a rule on every path
       to a source flags it vacuously.
     - medium
     - Only nets with a path to VDD or a data input are judged.
     - restoration tests ``restoration-1.2`` (tie cells), ``restoration-3.0``
       (a block with a tie cell on a select input) and ``restoration-4.0``
       (the kit's tiehi and tielo)
   * - 21
     - Kit pins judged on the project's site-centre Metal2 grid: A and Y of
       ``sg13g2_inv_1`` lie under no track, though the kit's technology LEF
       puts Metal2 at pitch 0.48 from x = 0.
     - medium
     - The kit's template description (``template/sg13g2_stdcell.tcl``)
       carries its own Metal2 grid, and the porosity and pin-access decks
       read the grid from the description.
     - pin-access test ``pin_access-3.0`` (both grids) and the kit run of
       ``make kit-report`` (``reports/kit_library.md``, Pin access), where A
       and Y of ``sg13g2_inv_1`` each reach one track; the kit's porosity run
       in ``make check``
   * - 22
     - The n-diffusion fault on ``evt_nmux4_1``, which is drawn after the
       decks, would leave the abutment deck without its fault.
     - medium
     - The fault is planted first on ``evt_nsel_1``.
     - fault ``nmos_diffusion_at_edge`` on ``evt_nsel_1``; the same fault on
       ``evt_nmux4_1`` is pending (``release1:fault:nmos_diffusion_at_edge``)
   * - 23
     - ``evt_nsel_1`` with its pull-up gated by S, or with its gate tied to
       VSS, passes a rule that leaves out only the pull-up gated by the
       net's own inverter.
     - high
     - Every pMOS between the net and VDD is left out of the paths, and every
       pull-up on a net that needs restoring must be gated by its inverter's
       output.
     - restoration tests ``restoration-2.NSEL_PULLUP_ON_S`` and
       ``restoration-2.NSEL_PULLUP_TIED``; the 123 nets of the kit's spice
       view that need restoring, the total that the design review's separate
       Python version of the rule gave on the kit's CDL (``restoration-4.1``)

Review of the decks on further cases
------------------------------------

These rows come from netlists derived from the own selectors, run through the
restoration rule and a separate Python version of it, from thirteen further
layout cases run through the abutment deck, and from copies of two kit cells
with the abutment bugs that were reported against earlier versions of the kit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - ``evt_nsel_1`` without its output inverter and pull-up, so that Y is
       the pass node, passes because Y reaches no gate.
     - high
     - A net that needs restoring and is a port of its circuit is a finding,
       and so is a flattened block's top-level output port.
     - restoration tests ``restoration-2.NSEL_BARE`` (fails) beside
       ``restoration-1.NSEL_DRAWN`` (a restored port, passes), and
       ``restoration-3.3`` (a block output on a bare node, fails) beside
       ``restoration-3.2``; ``evt_nnode`` when it is drawn
       (``release1:subcell:evt_nnode``)
   * - 25
     - A keeper of two pMOS in series, both held on by VSS, passes, because
       only a single device from the net to VDD counted as a pull-up.
     - medium
     - A chain of pMOS in series from VDD whose inner nets touch nothing
       else is one pull-up. Each device is gated by the inverter's output or
       held on by VSS, and at least one by the output.
     - ``restoration-1.KEEPER_SERIES`` and
       ``restoration-1.KEEPER_SERIES_SWAPPED`` (one device gated by Y, in
       either place, pass), ``restoration-2.KEEPER_HELD`` and
       ``restoration-2.KEEPER_ON_S`` (fail), ``restoration-1.5``
   * - 26
     - A pull-up gated by S on a net that needs restoring but reaches no
       inverter is never judged.
     - medium
     - The pull-ups of every net that needs restoring are judged, and a
       pull-up on a net that reaches no inverter is a finding.
     - ``restoration-2.NMUX4_LOW_PULLUP`` (fails) beside
       ``restoration-1.NMUX4_LEVELS`` (passes)
   * - 27
     - A GatPoly end of ``evt_tgsel_1`` 0.08 above its VSS edge gives four
       Gat.b markers named ``side``, because they lie on the rail past cell
       A's span.
     - low
     - A marker on a rail belongs to that rail's junction wherever it lies
       along the tile.
     - abutment tests ``abutment-2.5`` (``ab_poly_rails`` beside a one-site
       filler gives Gat.b named ``vdd`` and ``vss`` in all four flips) and
       ``abutment-2.6`` (``junction()`` on markers past A's span)
   * - 28
     - With row 26 fixed, the ``!A`` net of a correct ``evt_nxor2_1`` is
       flagged, because its own pMOS counts as a pull-up gated by A. An
       inverter in a block that drives an nMOS data input is flagged the
       same way.
     - high
     - A net driven by a static CMOS stage (every gate of its pMOS network
       also gates its nMOS network) is a source and is not judged. Only the
       other pMOS chains from VDD to a net are its pull-ups.
     - ``restoration-1.4`` and ``restoration-1.NXOR2_RESTORED`` (pass),
       ``restoration-2.NXOR2_STAGE_ON_B`` (its pMOS gated by B, fails),
       ``restoration-3.2`` (a block with inverters on nMOS data inputs,
       passes); the kit's spice view keeps no finding
       (``restoration-4.0``), with its changed totals explained in
       ``reports/kit_library.md``
   * - 31
     - A copy of ``sg13g2_ebufn_2`` with its NWell cut back 0.21 inside both
       side edges keeps its own 128 NW.d and NW.e markers in the NWell above
       the VDD edge as pair markers, because a marker is matched to the
       cell's markers alone only inside its prBoundary plus 0.01. They are
       named ``end`` in a run without taps.
     - medium
     - Markers alone are matched by their box over the cell's whole drawn
       extent, and ``end`` is named only where a tap is placed (``none``
       elsewhere).
     - ``abutment-2.7`` (the kit-like ``ab_kit_cut`` beside ``ab_kit_plain``
       with ``-alone yes``, no taps); the kit run of ``make kit-report``
   * - 32
     - A marker of a rule that a cell shows alone is set apart anywhere on
       that cell, by rule name, so a real pair fault of the same rule is
       hidden in a kit run.
     - medium
     - A marker is set apart only when, in the coordinates and flip of a cell
       placed in its tile, its rule and box equal a marker of that cell alone
       within 0.002. The cells alone are laid in all four flips.
     - ``abutment-2.8`` (Act.b across the side edge of ``ab_kit_close``
       beside its mirror image stays a pair marker, though the cell breaks
       Act.b alone) and ``abutment-2.6`` (the match by box, rule and flip)

Review of the characterisation plan
-----------------------------------

Rows 33 and 34 are rows 30 and 29 of the Design review of the library plan,
built here. The other rows come from reading the changed characteriser for
failing cases and from probes run in that reading, each named where its
figures appear.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - With one input-transition axis ending at 0.4 ns, the output
       transitions of ``evt_nsel_1`` pass it at three corners (falling Y up
       to 6.5 ns at slow_1p08V_m40C, 1.39 ns at slow_1p08V_125C, 0.72 ns at
       typ_1p20V_25C), and so do those of ``evt_ebufn_1`` at the slow
       corners (0.60 ns and 0.62 ns), in the libraries of commit fd2a3d8.
     - medium
     - Each corner's library has its own index, whose top is its
       ``max_transition`` and reaches its largest output transition: 0.8 ns,
       1.6 ns, 0.4 ns and 7.0 ns. The characteriser fails when an output
       transition passes the top.
     - ``char-slew-1.0`` (at the top) and ``char-slew-1.1`` (just past);
       ``slew-2.0``, the former listed miss ``miss-slew-1.0``; ``slew-2.1``
       on each built library
   * - 34
     - With the select states of each mux4 screened at all four corners,
       characterising the first release was projected at 34 to 49 minutes on
       2 cores, and CI at 47 to 66 minutes.
     - high
     - One screen, at slow_1p08V_m40C. Every corner tabulates its slowest
       states, and only the fast_1p32V_m40C library gets ``when`` tables.
     - ``char-screen-4.*``, ``char-screen-5.*``, ``char-tabulate-1.6`` to
       ``1.9``; the per-corner choices of commit fd2a3d8 in the
       characterisation guide
   * - 35
     - A fixed half period cannot hold the cold index. The 11.7 ns ramp of a
       7 ns input transition is longer than the 2 ns half period of every
       CMOS cell, and the S edge of ``evt_nsel_1`` settles 9.6 ns after such
       a ramp with 40 fF.
     - high
     - Each half period is the input ramp, then a settling time with a fixed
       part and a part per pF of load, per cell and corner.
     - ``char-step-1.1``, ``char-step-1.2``, ``char-half-1.*``; the settled
       check at every point of ``make lib``
   * - 36
     - A print step of 1% of the ramp, with no upper bound, is 117 ps at a
       7 ns input. The rising Y of ``evt_nsel_1`` from S at 1 fF then comes
       0.75% late and its 68 ps transition reads 128 ps against a 1 ps step.
     - medium
     - The step is 1% of the ramp, at least 5 ps and at most 10 ps.
     - ``char-run-3.0`` (delays within 0.5%, transitions within 2% of a 1 ps
       step at the two largest steps)
   * - 37
     - Settling times taken from the output alone leave the restored node of
       ``evt_nsel_1`` a quarter of VDD low at the end of a window (0.5 ns at
       typ_1p20V_25C). In a probe of this review the next rising delay came
       out 12% short at typ_1p20V_25C and slow_1p08V_125C, and the falling
       energy 1.47 times low.
     - high
     - A window ends at rest only when, one print step before its end, the
       supply current is back at the static current and the input current at
       zero, each within 5% of the window's mean current or 10 nA.
       ``evt_nsel_1`` takes longer settling times.
     - ``char-settle-1.*``, ``char-run-4.0`` (the short window fails, the
       cell's own passes) and ``char-run-4.2`` (against 30 ns windows)
   * - 38
     - A hidden-state toggle moves no output, so no check proved that it had
       come to rest. The A0 toggle of ``evt_nsel_1`` with S high read its
       falling energy 1.38 times low in a probe of this review.
     - medium
     - The end currents of row 37 are checked on toggles too.
     - ``char-settle-2.0``, ``char-run-4.1``
   * - 39
     - When the ``when`` tables of the fast library follow the cold screen's
       gap alone, a state that is far enough ahead only at the fast corner
       gets none. In a probe of this review the A0 to falling X of
       ``sg13g2_mux2_1`` was 4.4% ahead in the cold screen and 5.1% and
       5.8 ps ahead at fast_1p32V_m40C.
     - medium
     - At fast_1p32V_m40C the screen's fastest state is tabulated whenever it
       differs from the slowest, and the gap is taken from those full
       tables.
     - ``char-tabulate-1.8``, ``char-tabulate-1.9``
   * - 40
     - A corner run with ``-netlist`` took the default screen file, made from
       another netlist, without notice.
     - low
     - A screen records the md5 sum of its netlist, and a corner fails on
       another.
     - ``char-screen-5.7``, ``char-screen-5.8``
   * - 41
     - A fixed settling time under 0.1 ns would put the charge window of a
       floating three-state output past its second edge.
     - low
     - The fixed part must be at least 0.2 ns.
     - ``char-half-1.3`` (0.19 ns fails), ``char-half-1.7`` (0.2 ns passes)
   * - 42
     - A mux4 data input has 24 hidden states, so its hidden toggles alone
       would cost 640 points a corner and pass the first release's time
       budget.
     - high
     - Hidden states are screened once and those with alike energies share
       one table.
     - ``char-hidden-2.*``, ``char-hidden-3.*``, ``char-run-1.6``; the
       projection in the characterisation guide
   * - 43
     - With the end currents held to 1 nA, ``make compare`` failed on
       ``sg13g2_mux2_1`` at slow_1p08V_m40C: a toggle of an unselected data
       input leaves a small tail, 10 nA 3 ns after a 1.2 ns input
       transition and 6 nA 5 ns after a 7 ns one.
     - low
     - The end currents may stand off by 10 nA, and the kit's mux and
       tri-state buffer take a settling time of 5 ns. A short window of
       ``evt_nsel_1`` still fails.
     - ``char-settle-1.3`` (9 nA passes, 11 nA fails), ``char-run-4.0`` and
       ``char-run-4.1``; ``make compare``, run on commit e609e36 with the
       settling times and the 10 nA of this row
   * - 44
     - The kit netlists that ``make compare`` characterises
       (``build/extracted/sg13g2_*.spice``) have no prerequisites, so they are
       never extracted again.
     - low
     - None in this change. ``make compare`` is not part of CI, and the kit's
       layouts do not change.
     - none
