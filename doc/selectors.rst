Selectors
=========

The library has two inverting 2:1 selectors with the same pins, the
transmission-gate ``evt_tgsel_1`` and the restored nMOS selector
``evt_nsel_1`` (The restored nMOS selector, below).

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
``when`` "!A0&!A1|A0&A1", because the two states draw the same energy.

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

The cell's side states and hidden states are screened once, in 22 points at
slow_1p08V_m40C. A corner then takes four full runs of 25 points, one for each
arc, four runs of 5 points for the groups of hidden states (Characterisation,
Hidden-state energy) and one leakage run of eight vectors. In the run of
commit e609e36 in the characterisation guide (Run time), the corners took
20.3 s to 34.2 s each and the screen 10.4 s.

The test ``char-run-1.5`` checks the A0 tables against a second, separately
written ngspice deck (``tests/cases/tgsel_second_sim.sp``) at 40 ps and 10 fF,
with S low and A1 at either level. In the run above it gave 84.6 ps to a
rising Y and 75.0 ps to a falling Y, against 84.6 and 75.0 in the typical
table, and the test holds them within 2%.

Against sg13g2_mux2_1
---------------------

``make compare`` extracts the kit's ``sg13g2_mux2_1`` with ``signoff extract``,
characterises it with the same characteriser, and compares the A0 arc of both
cells at a 40 ps input transition and 10 fF (table point 2, 3). The figures
below are from a ``taskset -c 0,1 make compare`` run at typ_1p20V_25C alone,
which took 38 s. The target now also runs slow_1p08V_m40C and
``evt_nsel_1`` (Against sg13g2_mux2_1 and evt_tgsel_1, below), and it gave
the same typical figures again. Both netlists are extracted. Note that the kit cell is non-inverting, so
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
the driving cell. For the data arcs of ``evt_tgsel_1`` STA covers this well
enough, because the driver's own arc sees the larger pin capacitance of A0: a
design review ran ``evt_inv_1`` into A0 with 10 fF on Y and found the STA sum
within 2.7% of the simulated chain at typ_1p20V_25C and slow_1p08V_125C.

This does not hold for the data inputs of ``evt_nsel_1``. Their fall
capacitance (Characterisation, What is measured) counts the pull-up's current
and the node's charge, which the driving cell sees little of before its output
crosses 50%. STA therefore times a cell that drives a falling A0 or A1 of
``evt_nsel_1``, and every path through that cell, later than the transistors
do. That is pessimistic for setup and optimistic for hold.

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

The restored nMOS selector
--------------------------

``evt_nsel_1`` is the nMOS selector with a level-restoring pull-up (N1B) of
Cell Libraries for Pass-Transistor Logic and Application Examples, section 2.2,
sized again for the kit's 1.2 V devices. It has the pins and the function of
``evt_tgsel_1``, Y = !(S ? A1 : A0), with 7 devices in 8 sites instead of 8
devices in 10.

Circuit
~~~~~~~

A select inverter makes ``sel_b`` from S. Two nMOS pass devices connect A0
and A1 to the inner net ``node``, and the output inverter drives Y from it. A
long, narrow pMOS from VDD to ``node``, gated by Y, restores the high level
that an nMOS device passes only up to VDD less a threshold. The net is labelled
``node`` in the layout as well, so a bench can probe ``xdut.node`` of the
extracted cell, also under a layout fault.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Source and drain
     - W/L (um)
     - Group
   * - MN0
     - nMOS
     - S
     - VSS, ``sel_b``
     - 0.42/0.13
     - select inverter
   * - MP0
     - pMOS
     - S
     - VDD, ``sel_b``
     - 0.55/0.13
     - select inverter
   * - MN1
     - nMOS
     - ``sel_b``
     - A0, ``node``
     - 0.74/0.13
     - pass device of A0
   * - MN2
     - nMOS
     - S
     - A1, ``node``
     - 0.74/0.13
     - pass device of A1
   * - MP1
     - pMOS
     - Y
     - VDD, ``node``
     - 0.15/1.0
     - pull-up
   * - MN3
     - nMOS
     - ``node``
     - VSS, Y
     - 1.04/0.13
     - output inverter
   * - MP3
     - pMOS
     - ``node``
     - VDD, Y
     - 0.55/0.13
     - output inverter

When the selected input falls, its pass device pulls ``node`` down against the
pull-up, which is on while Y is low. Once ``node`` is below the switching point
of the output inverter, Y rises and turns the pull-up off. When the selected
input rises, the pass device raises ``node`` only towards VDD less a
threshold, and ever more slowly as it gets there. Once ``node`` passes the
switching point, Y falls and the pull-up takes ``node`` to VDD. This second
edge is the slow one. It is much slower when cold, because the threshold grows
while VDD stays at 1.08 V, so the library has a Liberty corner at ss, 1.08 V,
-40 C (Characterisation, Corners).

Sizing
~~~~~~

The sizes were chosen with the two stated benches of the stress configuration
(Stated benches, below) run on schematic netlists at the five stress corners.
``sizing/nsel.tcl`` writes each candidate's netlist, runs the bench decks of
``benches/`` on it with the kit's models and measures them with the same
procedures that signoff runs. One group was varied at a time around the
chosen sizes, and the plan's first probe (one 0.50 um pass device, a 0.15/1.0
pull-up and a 1.00/0.15 output inverter) was run as well. The table gives the
worst value of each figure over the five corners, from ``taskset -c 7 tclsh
sizing/nsel.tcl`` (10 candidates in 303 s). The stress limits are 0.10 V for
each margin, 10 ns for settling and 10 mV for the node drop.

.. list-table:: Worst of the five stress corners, schematic level
   :header-rows: 1

   * - Candidate
     - Change from the chosen sizes
     - Low margin (V)
     - High margin (V)
     - Settling, Y falling (ns)
     - Settling, Y rising (ns)
     - Node drop (mV)
   * - ``centre`` (chosen)
     - none
     - 0.405, ss -40 C
     - 0.552, sf -40 C
     - 5.00, ss -40 C
     - 0.34
     - 0.420
   * - ``pass_0.50``
     - pass devices 0.50
     - 0.376
     - 0.552
     - 6.28
     - 0.35
     - 0.286
   * - ``pass_1.04``
     - pass devices 1.04
     - 0.428
     - 0.552
     - 4.21
     - 0.34
     - 0.605
   * - ``pullup_l_0.13``
     - pull-up 0.15/0.13
     - 0.267, sf -40 C
     - 0.552
     - 4.42
     - 0.35
     - 0.037
   * - ``pullup_l_0.50``
     - pull-up 0.15/0.50
     - 0.370
     - 0.552
     - 4.55
     - 0.33
     - 0.206
   * - ``pullup_l_2.00``
     - pull-up 0.15/2.00
     - 0.436
     - 0.550
     - 5.90
     - 0.36
     - 0.848
   * - ``output_p_0.30``
     - output pMOS 0.30
     - 0.404
     - 0.571
     - 4.54
     - 0.54
     - 0.420
   * - ``output_p_0.95``
     - output pMOS 0.95
     - 0.407
     - 0.533
     - 5.86
     - 0.25
     - 0.420
   * - ``output_n_0.74``
     - output nMOS 0.74
     - 0.406
     - 0.539
     - 5.95
     - 0.33
     - 0.410
   * - ``plan_probe``
     - pass 0.50, output 1.00/0.15
     - 0.373
     - 0.567
     - 5.29
     - 0.76
     - 0.284

Unless a corner is named, the worst low margin and the slowest falling Y are at
ss, 1.08 V, -40 C, the worst high margin at sf, 1.08 V, -40 C, the slowest
rising Y at ss, 1.08 V, 125 C and the largest node drop at ff, 1.32 V, 125 C.
Every candidate meets every limit. The sizes were chosen as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Group
     - Sizes (um)
     - Reason
   * - Pass devices
     - 0.74
     - The slow edge is set by how fast a pass device charges ``node`` near
       VDD less a threshold. At 0.50 um it settles in 6.28 ns, at 0.74 um in
       5.00 ns and at 1.04 um, the full height of the band, in 4.21 ns with
       40% more diffusion on A0 and A1 for their drivers to charge.
   * - Pull-up
     - 0.15/1.0
     - The width is the kit's minimum. The length sets how hard a pass device
       must pull ``node`` down. At 0.13 um the low margin falls to 0.267 V,
       and settling gains only 0.6 ns. At 2.0 um the margin grows by 0.03 V
       and settling loses 0.9 ns. 1.0 um keeps most of the margin for the
       mismatch that the benches do not simulate.
   * - Output inverter
     - 1.04/0.55
     - A wide nMOS and a narrow pMOS put the switching point low, which the
       slow edge needs. An nMOS of 0.74 um slows it to 5.95 ns and a pMOS of
       0.95 um to 5.86 ns. A pMOS of 0.30 um speeds it to 4.54 ns, but the
       rising Y then settles in 0.54 ns and drives a load half as well.
   * - Select inverter
     - 0.42/0.55
     - As in ``evt_tgsel_1``. It only switches the gates of the pass devices,
       and it was not varied.

The figures are schematic-level, without wiring. Only one group was varied at
a time, and no mismatch was run. The extracted cell settles in 5.34 ns at ss,
1.08 V, -40 C against 5.00 ns for its schematic (Stated benches, below).

Layout
~~~~~~

The cell is 8 sites wide (3.84 by 3.36 um, 12.90 um2) and is drawn by
``cells/evt_nsel_1.tcl``. From left to right it holds the select inverter,
the pass strip in the nMOS band (A0, the ``sel_b`` gate, ``node``, the S gate,
A1) with the pull-up above it in the pMOS band, and the output inverter at
the right edge. The pull-up shares its source with the output pMOS. The nMOS
band sets the width, because its three diffusions side by side need 3.57 um,
more than the 3.36 um of 7 sites. Every wire is on Metal1 or poly, so all
eight Metal2 tracks over the cell stay free. No device is wider than one
finger.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 track (y)
     - Extent in x (um)
     - Metal2 tracks (x)
   * - A0
     - 2 (0.84)
     - 0.575 to 1.345
     - 0.72, 1.20
   * - A1
     - 3 (1.26)
     - 2.015 to 2.785
     - 2.16, 2.64
   * - S
     - 4 (1.68)
     - 0.095 to 0.865
     - 0.24, 0.72
   * - Y
     - 5 (2.10)
     - 2.975 to 3.745
     - 3.12, 3.60

Note that S and A0 share the track at x = 0.72, as A and Y of ``evt_inv_1``
do, because the 8 sites leave only three tracks left of the pass strip. A
router that takes that track for one pin leaves the other with one. Each pin
has its own pair of tracks only in 9 sites.

Two gate contacts lie outside the template's gate-contact band (y = 1.45 to
1.79). The ``sel_b`` contact (y = 1.15 to 1.31) is exactly 0.14 um above the
pass nMOS, so it keeps Cnt.e at its limit, and the contact of the pull-up's
gate (y = 2.02 to 2.18) is 0.55 um below the pull-up's channel. The kit's DRC
finds nothing on the cell.

Liberty
~~~~~~~

The arcs are split as for ``evt_tgsel_1``. A0 and A1 each have one
negative-unate arc with two side states, which the screen finds equal within
0.1 ps at every corner, and S has one arc of each sense with one state each,
so the cell has no ``when`` table. At the time of this table each half period
of the characterisation was 12 ns, long enough for the slow edge to settle
within 2% of its rail at slow_1p08V_m40C, and a corner of the cell took 71 to
90 s in ``make -j8 all``, against 22 s for ``evt_tgsel_1``. The settling time
now grows with the load (Characterisation, What is measured). The figures at a
40 ps input transition and 10 fF, from that run, are given below. The rising A0
gives the falling Y.

.. list-table::
   :header-rows: 1

   * - Corner
     - A0 to Y, rise/fall (ps)
     - A1 to Y, rise/fall (ps)
     - S to Y, A0 high (ps)
     - S to Y, A0 low (ps)
     - Y transition, rise/fall (ps)
   * - typ_1p20V_25C
     - 130.7/308.7
     - 125.3/318.2
     - 124.0/378.2
     - 157.3/366.3
     - 106.6/343.6
   * - slow_1p08V_125C
     - 195.9/595.2
     - 187.0/613.0
     - 186.8/693.1
     - 239.5/673.9
     - 165.3/672.8
   * - slow_1p08V_m40C
     - 195.7/3851.4
     - 185.9/3872.9
     - 186.2/3959.4
     - 241.3/3935.0
     - 157.0/3513.4
   * - fast_1p32V_m40C
     - 90.1/148.6
     - 87.0/152.6
     - 84.4/197.1
     - 105.8/191.5
     - 68.9/163.4

The falling Y from A0 takes 6.5 times as long at slow_1p08V_m40C as at
slow_1p08V_125C, and its transition is 3.5 ns, so you must time a block that
uses the cell at the cold slow corner too.

The falling Y is slow at the cold corner at every table point (2.1 to 6.7 ns).
Each corner's library therefore has its own input-transition index, and the
index of slow_1p08V_m40C reaches 7 ns, so that the library's
``max_transition`` covers this edge and a cell that it drives is timed inside
its tables (Characterisation, Tables and thresholds). Test ``slew-2.0`` times a
chain of ``evt_inv_1``, ``evt_nsel_1`` and ``evt_inv_1`` with OpenSTA at both
slow corners and finds no pin over its ``max_transition``. A design review had
found the STA arrival of an ``evt_inv_1`` behind the cell 35% above ngspice at
slow_1p08V_m40C while the index ended at 0.4 ns.

Driven data inputs explains why STA times a cell that drives a falling A0 or
A1 of this selector later than the transistors do.

The select arcs are taken with ideal sources on A0 and A1, as for
``evt_tgsel_1`` (Driven data inputs). With an ``evt_inv_1`` on each data input,
bench ``char/driven.tcl`` gives 211.4 and 267.9 ps for the two fast select
edges at slow_1p08V_m40C (40 ps, 10 fF) against 186.2 and 241.3 ps in the
tables, 11% to 14% more. The slow edges (about 3.95 ns) move by less than
0.1%. Test ``driven-2.1`` holds the ideal half of that bench to the tables, and
the listed miss ``miss-driven-1.1`` compares the driven half with them and
fails.

Stated benches
~~~~~~~~~~~~~~

``signoff/stress.toml`` holds the cell to the stress corners of the
specification with two benches of its own, run on the extracted netlists.
Each drives A0 through an ``evt_inv_1`` with S and A1 low, and loads Y with
10 fF.

``restore`` (``benches/restore.sp``) holds two copies of the circuit. In the
first, the driver's input is swept in 0.1 mV steps from VDD to 0 and back by
two DC analyses, each of which starts from the state that the last point left.
Each sweep therefore keeps its state until that state no longer exists, as
a ramp slower than any time constant of the cell would. A0 sits inside the
loop, because the pull-up's current flows back through the pass device into
the driver, so A0 jumps when the state flips. The trip point of a sweep is
the last level of A0 before Y crosses VDD/2. The low margin ``nm_low_v`` is the
lower of the two trip points and the high margin ``nm_high_v`` is VDD less the
higher one, so a level only counts as low or high when it reads right after
either sweep. In the second copy the driver's input steps at 20 ns and 60 ns,
and ``settle_ns`` is the later of the two times from A0 crossing VDD/2 until Y
stays within 10% of VDD of its final rail. ``benches/restore.tcl`` reads the
three waveform files that the deck writes and prints the three figures.

``restore_static`` (``benches/restore_static.sp``) solves the operating point
with A0 selected and high and then with A1 selected and high, the other input
low, and ``benches/restore_static.tcl`` prints the larger drop of ``node``
below VDD in mV. The deck tightens the tolerances, because a clean drop is
below a microvolt at the cold corners.

The figures below are from ``signoff run signoff/stress.toml`` on the
extracted cells. Every figure meets its limit, so the rows nm_low, nm_high,
settle and node_drop pass.

.. list-table:: evt_nsel_1 at the stress corners, extracted
   :header-rows: 1

   * - Corner
     - Trip point, A0 up/down (V)
     - ``nm_low_v`` (V)
     - ``nm_high_v`` (V)
     - ``settle_ns`` (ns)
     - ``node_drop_mv`` (mV)
   * - typ_1p20V_25C
     - 0.531/0.558
     - 0.531
     - 0.642
     - 0.550
     - 0.0034
   * - slow_1p08V_125C
     - 0.481/0.495
     - 0.481
     - 0.585
     - 1.074
     - 0.0141
   * - slow_1p08V_m40C
     - 0.506/0.405
     - 0.405
     - 0.574
     - 5.340
     - 0.0002
   * - skew_sf_1p08V_m40C
     - 0.528/0.418
     - 0.418
     - 0.552
     - 3.105
     - 0.0005
   * - fast_1p32V_125C
     - 0.544/0.601
     - 0.544
     - 0.719
     - 0.177
     - 0.419

Note that the trip point of the falling sweep lies above that of the rising
sweep at the typical and fast corners, which is why each margin takes the
worse trip point rather than a fixed one.

The limits hold at the specification's 10 fF. The design review of the cell
(Design review, N1 to N3) also ran the step part of the bench with 40 fF, the
largest load of the Liberty tables, and the cell then settled in 10.02 ns at
ss, 1.08 V, -40 C. In 300 mismatch samples of the kit's models at that corner
and 10 fF the slowest sample settled in 9.46 ns. Neither run is part of the
benches, so you should keep the load of an ``evt_nsel_1`` well below 40 fF where
the cold slow corner matters.

The fault ``pullup_removed`` takes the pull-up out of the layout and the
schematic alike. Signoff builds its GDS and LEF, and ``restore_static`` then
gives a node drop of 166.5 to 249.9 mV, worst at slow_1p08V_m40C, so the row
node_drop fails as it should.

Three own tests compare the benches with a second simulation of the extracted
cells at slow_1p08V_m40C. Test ``restore-6.0`` runs a transient ramp of 100 us
each way and finds the trip points at 0.5095 and 0.4024 V against 0.5058 and
0.4051 V from the sweeps, within its 10 mV. Test ``restore-6.1`` measures both
settling times with ngspice's own ``meas`` and agrees within 2% (5.340 and
0.344 ns). Test ``restore-6.2`` divides the pull-up's drain current by its
output conductance at the operating point and gets the same node drop,
0.000212 mV.

Against sg13g2_mux2_1 and evt_tgsel_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make compare`` characterises the kit's extracted ``sg13g2_mux2_1`` at
typ_1p20V_25C and slow_1p08V_m40C and compares the A0 arc of the three cells
at a 40 ps input transition and 10 fF (table point 2, 3). Both selectors
invert, so their rising output follows a falling A0, while the kit cell's
follows a rising A0. The figures are from a ``make -j4 compare`` run that took
31 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - ``evt_nsel_1``
     - ``evt_tgsel_1``
     - ``sg13g2_mux2_1``
   * - Area (um2)
     -
     - 12.90
     - 16.13
     - 18.14
   * - A0 to output rising (ps)
     - typ_1p20V_25C
     - 130.7
     - 83.2
     - 113.0
   * - A0 to output falling (ps)
     - typ_1p20V_25C
     - 308.7
     - 74.8
     - 136.8
   * - Output transition, rising/falling (ps)
     - typ_1p20V_25C
     - 106.6/343.6
     - 57.3/41.7
     - 54.8/50.8
   * - Energy of A0 with C V\ :sup:`2` of the pin (fJ)
     - typ_1p20V_25C
     - 20.27
     - 11.70
     - 21.78
   * - Capacitance of A0 (fF)
     - typ_1p20V_25C
     - 5.56
     - 5.94
     - 3.09
   * - Leakage, mean of the input vectors (nW)
     - typ_1p20V_25C
     - 0.109
     - 0.115
     - 0.225
   * - A0 to output rising (ps)
     - slow_1p08V_m40C
     - 195.7
     - 126.4
     - 173.3
   * - A0 to output falling (ps)
     - slow_1p08V_m40C
     - 3851.4
     - 116.3
     - 215.3
   * - Output transition, rising/falling (ps)
     - slow_1p08V_m40C
     - 157.0/3513.4
     - 84.0/62.9
     - 79.2/75.5
   * - Energy of A0 with C V\ :sup:`2` of the pin (fJ)
     - slow_1p08V_m40C
     - 15.70
     - 9.45
     - 17.36
   * - Capacitance of A0 (fF)
     - slow_1p08V_m40C
     - 5.20
     - 5.84
     - 2.99
   * - Leakage, mean of the input vectors (nW)
     - slow_1p08V_m40C
     - 0.005
     - 0.004
     - 0.011

``evt_nsel_1`` is the smallest of the three (0.71 of the kit cell's area) and
draws less energy per A0 cycle than the kit cell, but its falling output is
2.3 times slower than the kit cell's at typ_1p20V_25C and 18 times slower at
slow_1p08V_m40C. ``evt_tgsel_1`` is faster than both at both corners. You
should use ``evt_nsel_1`` where area counts and the path has slack at the
cold slow corner, and ``evt_tgsel_1`` elsewhere.

Running the sweep
~~~~~~~~~~~~~~~~~

Run the driver from the project's root::

    taskset -c 7 tclsh sizing/nsel.tcl

You can name candidates to run only those (``centre``, ``pass_0.50`` and so
on, as in the table above). The driver runs one ngspice process at a time with
one thread and writes everything under ``build/sizing/nsel/``: ``table.txt``
with the printed rows, and for each candidate its netlist and the run folders
of both benches at each corner.
