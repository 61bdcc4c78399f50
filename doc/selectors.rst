Selectors
=========

``evt_tgsel_1`` is the transmission-gate 2:1 selector of the library. It is the
node with an output inverter (C1B) of Cell Libraries for Pass-Transistor Logic
and Application Examples, section 2.2, sized again for the kit's 1.2 V
``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices. Its output is the inverse of the
selected input, Y = !(S ? A1 : A0), so it cannot replace the kit's
non-inverting ``sg13g2_mux2_1`` without a change of polarity.

Circuit
-------

A select inverter makes ``sel_b`` from S. Two transmission gates connect A0
and A1 to an inner node, and an output inverter drives Y from that node. The
output inverter restores the level and gives the cell its drive, so the pass
devices and the select inverter only have to switch the node and the gate of
the output inverter.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A0
     - input
     - data, passed while S is low
   * - A1
     - input
     - data, passed while S is high
   * - S
     - input
     - select
   * - Y
     - output
     - inverse of the selected input
   * - VDD, VSS
     - supply
     - supply and ground

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Source and drain
     - Group
   * - MN0
     - nMOS
     - S
     - VSS, ``sel_b``
     - select inverter
   * - MP0
     - pMOS
     - S
     - VDD, ``sel_b``
     - select inverter
   * - MN1
     - nMOS
     - ``sel_b``
     - A0, node
     - pass gate of A0
   * - MP1
     - pMOS
     - S
     - A0, node
     - pass gate of A0
   * - MN2
     - nMOS
     - S
     - A1, node
     - pass gate of A1
   * - MP2
     - pMOS
     - ``sel_b``
     - A1, node
     - pass gate of A1
   * - MN3
     - nMOS
     - node
     - VSS, Y
     - output inverter
   * - MP3
     - pMOS
     - node
     - VDD, Y
     - output inverter

Because A0 and A1 pass straight into the node, the cell that drives the
selected input also charges the node and the gate of the output inverter. The
pin capacitance of A0 is therefore about twice that of ``sg13g2_mux2_1``. The
internal energy in the Liberty file counts only the charge drawn from VDD, so
it leaves that part out. To compare the energy of this cell with a CMOS cell,
add C V\ :sup:`2` of the input pin to the energy of its arc, as the tables
below do.

The select arcs are slower than the data arcs. For about one select-inverter
delay after S switches, the devices gated by S have switched and those gated
by ``sel_b`` have not, so the newly selected input drives the node through one
device while the other input still holds it through one. The slowest case is
S switching while A0 is low and A1 is high.

Note that the two data inputs are not quite alike. The nMOS of A0 and the pMOS
of A1 are gated by ``sel_b``, which the small select inverter holds while the
node couples into it. The devices gated by S are driven from an ideal source in
characterisation, so they pass their level a little faster. At the slow corner
a rising Y takes 130.4 ps from A0 and 123.8 ps from A1.

Sizing
------

The widths were chosen from schematic netlists of the cell, characterised by
the project's characteriser (Characterisation, section What is measured) at
the three Liberty corners. The table was reduced to a 40 ps input transition
and loads of 1, 10 and 40 fF, and every figure here is at 10 fF unless a load
is given. The sweep varied one group of devices at a time around the
provisional schematic (pass gates 0.42/0.60 um, select inverter 0.42/0.55 um,
output inverter 0.74/0.95 um, nMOS/pMOS), and then combined the pass nMOS of
0.46 um with the two-finger output pMOS. Every length is 0.13 um.

The layout limits the widths as follows. The four poly lines that cross the
gap between the gate bands (see Layout) need 1.30 um between the pass nMOS and
the pass pMOS, and the lines that run under the select inverter's drain bound
its devices as well.

.. list-table::
   :header-rows: 1

   * - Devices
     - nMOS, one finger
     - pMOS, one finger
   * - Pass gates
     - 0.46 um
     - 0.78 um
   * - Select inverter
     - 0.77 um
     - 0.78 um
   * - Output inverter
     - 1.04 um
     - 0.95 um, or two fingers at the cost of one more site

The candidates with a pass pMOS of 0.80 or 0.95 um and the select inverter of
0.74/0.95 um lie outside these limits. They were run to show the trend, and
none of them was chosen.

The chosen widths and their reasons are given below. The figures are those of
the slow corner from the sweep (``taskset -c 4,5 tclsh sizing/tgsel.tcl``),
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 8 58

   * - Group
     - Devices
     - nMOS
     - pMOS
     - Reason
   * - Pass gates
     - MN1, MP1, MN2, MP2
     - 0.46 um
     - 0.60 um
     - The nMOS is at the layout limit. A rising Y from A0 takes 132.9 ps
       at 0.42 um and 143.2 ps at 0.30 um, and at 0.46 um it takes 130.4 ps
       for 0.12 fF more on A0. The pMOS of 0.60 um gives the shortest slowest data
       arc. At 0.42 um a falling Y from A1 slows to 135.8 ps, and at 0.80 and
       0.95 um a rising Y from A0 slows to 134.3 and 135.6 ps, while each
       wider step adds about 0.5 fF on A0.
   * - Select inverter
     - MN0, MP0
     - 0.42 um
     - 0.55 um
     - It only switches the gates of the pass devices (Cell Libraries for
       Pass-Transistor Logic and Application Examples, section 2.2). At
       0.74/0.95 um the slowest select arc shortens from 179.0 to 167.8 ps
       (6%), but the S capacitance grows by 57% and the leakage by 19%, and
       the slowest data arc moves by 2 ps.
   * - Output inverter
     - MN3, MP3
     - 0.74 um
     - 0.95 um
     - These are the devices of ``evt_inv_1``, one finger each, so the cell
       has the drive of the library's _1 inverter. Two fingers of 0.56 um
       shorten the slowest data arc only from 130.4 to 123.9 ps (5%), and cost
       one more site and 5% more leakage. The same paper balanced its edges
       with a wider output pMOS (section 3.1), but here the rising and
       falling Y from A0 already lie within 12.2 ps of each other at the slow
       corner.

The sweep at the slow corner is shown below. The slowest select arc is the
largest of the four delays from S. The energy is that of the A0 arc, rising
plus falling, with C V\ :sup:`2` of the A0 pin added. ``sg13g2_mux2_1`` was
run from the same command on its extracted netlist.

.. list-table:: slow_1p08V_125C at 10 fF, from ``taskset -c 4,5 tclsh sizing/tgsel.tcl``
   :header-rows: 1

   * - Candidate
     - Change from the centre
     - A0 to Y, rise/fall (ps)
     - A1 to Y, rise/fall (ps)
     - Slowest select arc (ps)
     - C of A0/S (fF)
     - Energy (fJ)
     - Leakage (pW)
   * - ``centre``
     - none
     - 132.9/118.3
     - 126.5/123.1
     - 179.0
     - 6.36/2.44
     - 10.01
     - 666
   * - ``pass_n_0.30``
     - pass nMOS 0.30
     - 143.2/118.7
     - 137.6/122.8
     - 187.8
     - 5.97/2.36
     - 9.55
     - 655
   * - ``pass_n_0.46`` (chosen)
     - pass nMOS 0.46
     - 130.4/118.2
     - 123.8/123.2
     - 177.2
     - 6.48/2.46
     - 10.16
     - 670
   * - ``pass_p_0.42``
     - pass pMOS 0.42
     - 132.0/131.3
     - 126.3/135.8
     - 173.5
     - 5.86/2.34
     - 9.43
     - 594
   * - ``pass_p_0.80``
     - pass pMOS 0.80
     - 134.3/110.4
     - 127.2/115.7
     - 185.6
     - 6.91/2.54
     - 10.65
     - 744
   * - ``pass_p_0.95``
     - pass pMOS 0.95
     - 135.6/106.6
     - 127.9/112.3
     - 190.6
     - 7.32/2.62
     - 11.14
     - 801
   * - ``select_0.55_0.74``
     - select 0.55/0.74
     - 131.5/118.7
     - 126.7/122.2
     - 171.8
     - 6.36/3.05
     - 10.01
     - 722
   * - ``select_0.74_0.95``
     - select 0.74/0.95
     - 130.6/119.0
     - 126.9/121.6
     - 167.8
     - 6.35/3.82
     - 10.01
     - 789
   * - ``output_0.74_1.12``
     - output pMOS 2 x 0.56
     - 123.9/119.0
     - 117.4/123.8
     - 170.1
     - 6.47/2.44
     - 10.02
     - 697
   * - ``pass_n_0.46_output_1.12``
     - pass nMOS 0.46, output pMOS 2 x 0.56
     - 121.4/118.9
     - 114.7/123.9
     - 168.1
     - 6.59/2.46
     - 10.17
     - 701
   * - ``sg13g2_mux2_1``
     - kit cell, extracted, output X
     - 175.1/211.6
     - 178.5/223.7
     - 281.0
     - 3.00/4.99
     - 17.72
     - 1044

The chosen widths are compared with ``sg13g2_mux2_1`` at every corner below.
The slowest data arc is the largest of the four delays from A0 and A1. The
supply energy is the internal energy of the Liberty file, and the driven
energy adds C V\ :sup:`2` of the A0 pin.

.. list-table:: Chosen widths at 10 fF, from ``taskset -c 4,5 tclsh sizing/tgsel.tcl``
   :header-rows: 1

   * - Corner
     - Cell
     - Slowest data arc (ps)
     - Slowest select arc (ps)
     - Y transition, rise/fall (ps)
     - Energy of A0, supply/driven (fJ)
     - C of A0/S (fF)
     - Leakage (pW)
   * - typ_1p20V_25C
     - ``evt_tgsel_1``
     - 86.7
     - 117.4
     - 57.1/42.0
     - 3.05/12.57
     - 6.61/2.57
     - 120
   * - typ_1p20V_25C
     - ``sg13g2_mux2_1``
     - 143.7
     - 180.0
     - 54.8/50.8
     - 17.33/21.81
     - 3.11/5.19
     - 225
   * - slow_1p08V_125C
     - ``evt_tgsel_1``
     - 130.4
     - 177.2
     - 88.6/68.0
     - 2.60/10.16
     - 6.48/2.46
     - 670
   * - slow_1p08V_125C
     - ``sg13g2_mux2_1``
     - 223.7
     - 281.0
     - 85.7/82.2
     - 14.22/17.72
     - 3.00/4.99
     - 1044
   * - fast_1p32V_m40C
     - ``evt_tgsel_1``
     - 60.7
     - 80.9
     - 37.2/28.9
     - 3.60/15.44
     - 6.80/2.69
     - 225
   * - fast_1p32V_m40C
     - ``sg13g2_mux2_1``
     - 95.3
     - 120.3
     - 36.1/34.2
     - 21.01/26.63
     - 3.23/5.42
     - 514

At 10 fF the slowest data arc is 42% shorter than that of ``sg13g2_mux2_1`` at
the slow corner, and the driven energy is 43% lower. The price is twice the
capacitance on A0. At 40 fF the margin is smaller, because the output pMOS is
0.95 um against 1.12 um in the kit cell. At the slow corner the slowest data
arc is 283.9 ps against 342.6 ps, and the rising Y transition is 304.9 ps
against 267.3 ps. The two-finger output of ``pass_n_0.46_output_1.12`` brings
that transition to 257.2 ps. These 40 fF figures are in the
``build/sizing/*/figures.tsv`` files of the same run.

The figures of ``evt_tgsel_1`` are schematic-level. The kit's model estimates
the diffusion areas from the widths, and there is no wiring capacitance. The
figures of ``sg13g2_mux2_1`` come from its extracted netlist, which has both,
so the extracted ``evt_tgsel_1`` was expected to lose part of its lead. It
did not: at 10 fF its extracted A0 arc (Liberty, below) is 83.2 ps rising and
74.8 ps falling at typ_1p20V_25C, against 86.7 and 78.7 ps for the chosen
schematic.

Only one group was varied at a time, and only two changes were combined, so
the full cross product was not run. No other input transition, no corner
outside the three Liberty corners, no mismatch run and no extracted
``evt_tgsel_1`` were run.

Layout
------

The cell is 10 sites wide (4.80 by 3.36 um, 16.13 um2) and is drawn by
``cells/evt_tgsel_1.tcl`` on the template procedures of ``cells/common.tcl``.
Every wire is on Metal1 or poly, so the cell leaves all ten Metal2 tracks over
it free. From left to right it holds the select inverter, a gap for the two
``sel_b`` gate contacts, one diffusion strip per band with the two pass gates
(A0, first pass gate, node, second pass gate, A1), and the output inverter.

The two pass gates need S and ``sel_b`` on opposite devices, so their poly is
split between the bands. Four poly lines cross the gap between the bands,
from the bottom up:

.. list-table::
   :header-rows: 1

   * - Line
     - Net
     - From
     - To
   * - 1
     - ``sel_b``
     - contact on the ``sel_b`` strap
     - nMOS of the first pass gate (A0)
   * - 2
     - S
     - select inverter gate
     - nMOS of the second pass gate (A1)
   * - 3
     - ``sel_b``
     - contact on the ``sel_b`` strap
     - pMOS of the second pass gate
   * - 4
     - S
     - select inverter gate
     - pMOS of the first pass gate

The Metal1 straps of A0 and node cross over the lines. The node strap reaches
the output gate through a contact right of the second pass gate and a poly
arm under the A1 strap, which steps round that contact. In this order no two
lines cross, and the height that the four lines need sets the width limits in
Sizing.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 track (y)
     - Extent in x (um)
     - Metal2 tracks (x)
   * - A0
     - 6 (2.52)
     - 1.535 to 2.305
     - 1.68, 2.16
   * - A1
     - 2 (0.84)
     - 2.975 to 3.745
     - 3.12, 3.60
   * - S
     - 4 (1.68)
     - 0.095 to 0.865
     - 0.24, 0.72
   * - Y
     - 4 (1.68)
     - 3.935 to 4.705
     - 4.08, 4.56

Two gate contacts lie outside the template's gate-contact band (y = 1.45 to
1.79): the contact of line 1 (y = 0.70 to 0.86) and that of the node arm
(y = 1.41 to 1.57). The band keeps Cnt.e (0.14 um) to Activ that fills the gate
bands. The first contact stands in the gap between diffusions and the second
above the 0.46 um pass nMOS, so both keep Cnt.e, and the kit's DRC finds
nothing on the cell. No device is wider than one finger.

Liberty
-------

The data inputs A0 and A1 each have one negative-unate arc with two side
states (the other data input low or high). The screen finds no difference
between them, because the unselected input is cut off from the node by its
own pass gate. At every corner the mean screened delays of the two states
agree within 0.1 ps (at typ_1p20V_25C 171.6 ps to a rising Y and 151.6 ps to
a falling Y from A0), so the cell has no ``when`` table. S has a
positive-unate arc (A0 high, A1 low) and a negative-unate arc (A0 low, A1
high), one state each, and the internal power of S carries ``when`` "A0&!A1"
and "!A0&A1" to tell the two apart. While A0 equals A1, a toggle of S moves
no output but still switches the select inverter and both pass gates, about
4.8 fJ per cycle at typ_1p20V_25C. That energy is in the input pin S, under
``when`` "!A0&!A1" and "A0&A1".

The figures at a 40 ps input transition and 10 fF, from ``make lib`` (the
extracted netlist), are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - A0 to Y, rise/fall (ps)
     - A1 to Y, rise/fall (ps)
     - S to Y, A0 high (ps)
     - S to Y, A0 low (ps)
     - Y transition, rise/fall (ps)
   * - typ_1p20V_25C
     - 83.2/74.8
     - 79.8/76.3
     - 88.5/87.8
     - 122.0/108.1
     - 57.3/41.7
   * - slow_1p08V_125C
     - 125.2/112.5
     - 118.8/115.6
     - 132.3/131.7
     - 186.3/167.0
     - 89.1/67.7
   * - fast_1p32V_m40C
     - 58.2/53.3
     - 56.4/54.0
     - 62.4/61.7
     - 83.0/75.4
     - 37.3/28.9

A corner of the cell takes 16 screened points, five full runs of 25 points
(six at fast_1p32V_m40C, where the slowest states of A1 differ by edge), six
runs of 5 points for the inputs' hidden states (Characterisation,
Hidden-state energy) and one leakage run of eight vectors. In a ``taskset -c
6,7 make -j2 lib`` run from an empty ``build/char``, the three corners of the
cell took 20.3 s to 29.4 s each, and the whole library 52 s.

The test ``char-run-1.5`` checks the A0 tables against a second, separately
written ngspice deck (``tests/cases/tgsel_second_sim.sp``) at 40 ps and 10 fF,
with S low and A1 at either level. In the run above it gave 84.6 ps to a
rising Y and 75.0 ps to a falling Y, against 84.6 and 75.0 in the typical
table, and the test holds them within 2%.

Against sg13g2_mux2_1
---------------------

``make compare`` extracts the kit's ``sg13g2_mux2_1`` with ``signoff extract``,
characterises it at typ_1p20V_25C with the same characteriser, and compares
the A0 arc of both cells at a 40 ps input transition and 10 fF (table point 2,
3). The figures below are from ``taskset -c 0,1 make compare``, which took
38 s. Both netlists are extracted. Note that the kit cell is non-inverting, so
its rising output follows a rising A0, while that of ``evt_tgsel_1`` follows a
falling A0.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``evt_tgsel_1``
     - ``sg13g2_mux2_1``
     - Ratio
   * - Area (um2)
     - 16.13
     - 18.14
     - 0.89
   * - A0 to output rising (ps)
     - 83.2
     - 113.0
     - 0.74
   * - A0 to output falling (ps)
     - 74.8
     - 136.8
     - 0.55
   * - Output transition, rising (ps)
     - 57.3
     - 54.8
     - 1.05
   * - Output transition, falling (ps)
     - 41.7
     - 50.8
     - 0.82
   * - Switching energy of A0, both edges, from VDD (fJ)
     - 3.14
     - 17.33
     - 0.18
   * - Capacitance of A0 (fF)
     - 5.94
     - 3.09
     - 1.92
   * - Energy with C V\ :sup:`2` of A0 (fJ)
     - 11.70
     - 21.78
     - 0.54
   * - Leakage, mean of the input vectors (nW)
     - 0.115
     - 0.225
     - 0.51

An earlier probe of the kit cell, not repeated here, driven by an inverter
with 10 fF gave 110 ps rising and 131 ps falling, close to the figures above.

Driven data inputs
------------------

The characteriser drives every input with an ideal ramp and holds the other
inputs at ideal sources, as signoff's ``arcs`` check simulates them. A pass
cell's data inputs are driven by other cells, and its node is charged through
the driving cell. For the data arcs STA covers this well enough, because the
driver's own arc sees the larger pin capacitance of A0: a design review ran
``evt_inv_1`` into A0 with 10 fF on Y and found the STA sum within 2.7% of the
simulated chain at typ_1p20V_25C and slow_1p08V_125C.

The select arcs are different. When S switches, the newly selected input's
driver charges the node through its pass gate, while for one select-inverter
delay the old input's driver still holds the node through the other device.
The data drivers' outputs do not switch, so STA has no arc of theirs to carry
this share, and the select tables, taken with ideal sources, are optimistic.
The bench of ``char/driven.tcl`` runs both selecting states with ideal sources
and with an ``evt_inv_1`` on each data input (40 ps on S, 10 fF on Y). Test
``driven-2.0`` holds the ideal half to the slow_1p08V_125C tables, and the
listed miss ``miss-driven-1.0`` compares the driven half with them, and
fails. In the ``.ci/run`` of this change it printed:

.. list-table:: slow_1p08V_125C, 40 ps on S, 10 fF on Y
   :header-rows: 1

   * - State
     - S edge
     - Liberty table (ps)
     - Ideal sources (ps)
     - ``evt_inv_1`` on A0 and A1 (ps)
     - Error of the table
   * - A0 high, A1 low
     - rise
     - 132.3
     - 132.3
     - 151.0
     - -12%
   * - A0 high, A1 low
     - fall
     - 131.7
     - 131.7
     - 164.1
     - -20%
   * - A0 low, A1 high
     - rise
     - 167.0
     - 167.0
     - 195.2
     - -14%
   * - A0 low, A1 high
     - fall
     - 186.3
     - 186.3
     - 201.5
     - -8%

The review found the driven select delay up to 34% above the table at the
slow corner (10 ps on S and 1 fF on Y), and only 1% to 4% for
``sg13g2_mux2_1``, whose data inputs drive gates. Tables with the drivers in
them would no longer match the ideal-source simulation of signoff's ``arcs``
check within 5%, so the tables stay as they are. Until the library has a
better model, you should treat the select arcs of ``evt_tgsel_1`` as 35% slower
than its Liberty files say, for example with ``set_timing_derate
-cell_delay -late 1.35 [get_lib_cells LIBRARY/evt_tgsel_1]`` in OpenSTA, which
derates its data arcs too, or keep S off critical paths.

Running the sweep
-----------------

Extract the kit cell once, then run the driver from the project's root::

    signoff extract signoff/evtrak.toml sg13g2_mux2_1
    taskset -c 4,5 tclsh sizing/tgsel.tcl

The driver writes a netlist for each candidate and characterises it at each
corner with the procedures of ``char/``, one ngspice process at a time with
one thread. It prints one row per candidate and corner as it goes. You can
name candidates on the command line to run only those, for example
``taskset -c 4,5 tclsh sizing/tgsel.tcl centre sg13g2_mux2_1``, but note that
such a run rewrites the table with its own rows. Every file is written under
``build/sizing/``.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/sizing/table.txt``
     - the printed rows, at 10 fF
   * - ``build/sizing/CANDIDATE/evt_tgsel_1.spice``
     - netlist of the candidate
   * - ``build/sizing/CANDIDATE/figures.tsv``
     - figures at every load and corner
   * - ``build/sizing/CANDIDATE/CORNER/``
     - ngspice decks and logs

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - A0>Y r/f, A1>Y r/f
     - delay to a rising and to a falling Y, from the slowest side state
   * - S>Y A0=1, S>Y A0=0
     - delay from S to a rising and to a falling Y, with A0 high and A1 low,
       or A0 low and A1 high
   * - Y tr r/f
     - rising and falling Y transition of the A0 arc
   * - E A0 +CV2
     - internal energy of the A0 arc, rising plus falling, then the same with
       C V\ :sup:`2` of the A0 pin added
   * - C A0/S
     - pin capacitance, the mean of rise and fall, at 40 ps and 10 fF
   * - leakage
     - mean over the eight input vectors

The full run of the ten candidates and ``sg13g2_mux2_1`` at three corners
makes 348 ngspice runs. It took 199 s and 230 s in two runs on the shared
machine, which printed the same table. The driver runs one process at a time,
so it keeps only one of its two cores busy.
