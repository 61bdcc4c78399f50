Tri-state buffer
================

``evt_ebufn_1`` is the library's tri-state buffer with an active-low enable.
While TE_B is low, Z follows A. While TE_B is high, both halves of the output
stack are off and Z floats, so several drivers can share one bus, as the two
in ``muxrow`` do (see The muxrow block). Its nearest kit cell is
``sg13g2_ebufn_2``, and it has about half of that cell's drive.

Circuit
-------

A data inverter makes ``a_b`` from A, and an enable inverter makes ``en``
from TE_B. The output stack has two devices in series on each side. The data
devices, gated by ``a_b``, sit at the rails, and the enable devices, gated by
``en`` (nMOS) and TE_B (pMOS), sit on Z. With TE_B high both enable devices
are off whatever A does.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data
   * - TE_B
     - input
     - enable, active low
   * - Z
     - output, three-state
     - A while TE_B is low, floating while TE_B is high
   * - VDD, VSS
     - supply
     - supply and ground

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Source and drain
     - Width (um)
   * - MN0, MP0
     - nMOS, pMOS
     - A
     - VSS or VDD, ``a_b``
     - 0.42, 0.55
   * - MN1, MP1
     - nMOS, pMOS
     - TE_B
     - VSS or VDD, ``en``
     - 0.42, 0.55
   * - MN2
     - nMOS
     - ``a_b``
     - VSS, ``n_mid``
     - 0.74
   * - MN3
     - nMOS
     - ``en``
     - ``n_mid``, Z
     - 0.74
   * - MP2
     - pMOS
     - ``a_b``
     - VDD, ``p_mid``
     - 0.95
   * - MP3
     - pMOS
     - TE_B
     - ``p_mid``, Z
     - 0.95

Every length is 0.13 um. The kit's ``sg13g2_ebufn_2`` puts its enable devices
at the rails and its data devices on Z. Here the order is the other way round,
so that Z sees only the drains of the two enable devices while it floats. A
toggling A then moves only the inner nodes ``n_mid`` and ``p_mid``, which the
off enable devices keep away from the bus, and Z's floating capacitance is
smaller (1.68 fF against 4.9 to 5.6 fF for the kit's cell, both characterised
here at typ_1p20V_25C).

The output devices have the widths of ``evt_inv_1``: 0.74 um (nMOS) and
0.95 um (pMOS), each one finger. Half the drive of ``sg13g2_ebufn_2`` would
take a 1.12 um pMOS, which is wider than the pMOS gate band and would need two
fingers (design review, row 11). The 0.95 um pMOS was kept for two reasons.
On a schematic at fast_1p32V_125C, two fingers of 0.56 um leaked 16.5 nA into
Z against 14.4 nA with one finger of 0.95 um, and the bar is 20 nA, with
extraction still to add. One finger also keeps the output stack to two poly
columns, so the cell fits in 8 sites. The rising edge therefore has 43% of the
kit cell's drive and the falling edge 51% (below).

Layout
------

The cell is 8 sites wide (3.84 by 3.36 um, 12.90 um2). From the left, the
data inverter shares its rail contact with the output stack, and the enable
inverter stands apart at the right. The split enable gate carries ``en`` on
its nMOS part and TE_B on its pMOS part. Both parts are led out to the right by
poly under the Z strap, ``en`` just above the nMOS stack to a contact beside
the enable inverter's drain, and TE_B just below the pMOS stack into the
enable inverter's gate. ``a_b`` reaches the data gate from the left on
Metal1. Rail contacts take one row at the rail end, so that this wire can pass
between them. The cell uses Metal1 and poly only.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 track
     - x span (um)
     - Metal2 tracks (x, um)
   * - A
     - 4
     - 0.525 to 1.345
     - 0.72, 1.20
   * - Z
     - 4
     - 1.535 to 2.305
     - 1.68, 2.16
   * - TE_B
     - 4
     - 2.925 to 3.745
     - 3.12, 3.60

The gate contacts of ``a_b`` (from y = 1.15) and ``en`` (from y = 1.08) lie
below the gate-contact band of the template. The Activ beside them ends lower,
at y = 1.01 (output nMOS) and 0.69 (enable inverter), so Cnt.e (0.14) still
holds, as the template allows.

Liberty
-------

Z is ``three_state : "TE_B"``. Its capacitance is measured with the driver
off, as the charge over swing at Z with TE_B high, the larger of A low and A
high. TE_B has a ``three_state_enable`` arc (negative unate) and a
``three_state_disable`` arc (positive unate) to Z. The characteriser's
section Three-state outputs gives how each is measured. The Verilog model is
``assign Z = (TE_B) ? 1'bz : A;``, so signoff's ``logic`` check sees Z float.

.. list-table::
   :header-rows: 1

   * - Figure at 40 ps, 10 fF
     - typ_1p20V_25C
     - slow_1p08V_m40C
   * - A to Z, Z rising
     - 144.4 ps
     - 221.2 ps
   * - A to Z, Z falling
     - 118.8 ps
     - 182.7 ps
   * - TE_B to Z enabled, Z rising
     - 92.1 ps
     - 139.2 ps
   * - TE_B to Z enabled, Z falling
     - 94.7 ps
     - 145.0 ps
   * - TE_B to Z disabled, from 0 (``cell_rise``)
     - 40.4 ps
     - 57.0 ps
   * - TE_B to Z disabled, from 1 (``cell_fall``)
     - 5.1 ps
     - 11.9 ps
   * - Z floating capacitance
     - 1.68 fF
     - 1.71 fF

The disable from 1 is fast because TE_B turns off the pMOS enable device
directly, while the nMOS enable device waits for the enable inverter. The same
method gives the kit's ``sg13g2_ebufn_2`` 50.2 ps and 25.3 ps at
typ_1p20V_25C, close to its own Liberty tables (46.1 ps and 27.6 ps at 18.6 ps
input transition).

Against the kit's cell
----------------------

``make compare`` characterises ``sg13g2_ebufn_2`` after ``signoff extract``
with the same characteriser and compares the A to Z arc at 40 ps input
transition and 10 fF (``build/compare/CORNER/ebufn.txt``). The drive is the
inverse of the delay's slope from 10 to 40 fF, from the same tables.

.. list-table::
   :header-rows: 1

   * - Figure, typ_1p20V_25C
     - ``evt_ebufn_1``
     - ``sg13g2_ebufn_2``
     - Ratio
   * - Area
     - 12.90 um2
     - 18.14 um2
     - 0.71
   * - Delay, Z rising
     - 144.4 ps
     - 94.9 ps
     - 1.52
   * - Delay, Z falling
     - 118.8 ps
     - 91.0 ps
     - 1.30
   * - Drive, Z rising
     - 1 / 6.76 kohm
     - 1 / 2.94 kohm
     - 0.43
   * - Drive, Z falling
     - 1 / 4.08 kohm
     - 1 / 2.10 kohm
     - 0.51
   * - Switching energy, both edges
     - 11.8 fJ
     - 18.6 fJ
     - 0.64
   * - A capacitance
     - 2.09 fF
     - 2.88 fF
     - 0.73
   * - Leakage, mean of the four vectors
     - 0.106 nW
     - 0.217 nW
     - 0.49

At slow_1p08V_m40C the ratios are nearly the same (delay 1.54 and 1.32, drive
0.43 and 0.51).

Off-state leakage
-----------------

The stress bench ``ebufn_off`` (``benches/ebufn_off.sp``) holds TE_B high and
Z at 0 and at VDD by a source, with A at either level, and prints the largest
current through that source as ``z_leak_na``. The locked bars are 20 nA at
every stress corner and 0.1 nA at typ_1p20V_25C. In every case the largest
current leaves Z with Z low and A high. The pMOS enable device is then the only
off device between VDD and Z, with the full supply across it, while on the
other side of Z both ends of the nMOS stack are at 0 V.

.. list-table::
   :header-rows: 1

   * - Stress corner
     - ``evt_ebufn_1``, extracted
     - Schematic
   * - typ_1p20V_25C
     - 0.040 nA
     - 0.040 nA
   * - slow_1p08V_125C
     - 0.371 nA
     - 0.371 nA
   * - slow_1p08V_m40C
     - 0.000089 nA
     - 0.00013 nA
   * - skew_sf_1p08V_m40C
     - 0.0041 nA
     - 0.0044 nA
   * - fast_1p32V_125C
     - 14.44 nA
     - 14.44 nA

The extracted figures come from ``signoff run signoff/stress.toml`` (report in
``build/signoff/stress/``), and the schematic ones from ``signoff sim
signoff/stress.toml ebufn_off --schematic --corner CORNER``. The same deck on
the kit's ``sg13g2_ebufn_2``, extracted by ``signoff extract``, gives 29.17 nA
at fast_1p32V_125C and 0.076 nA at typ_1p20V_25C, also with Z low and A high
(``tclsh benches/ebufn_kit.tcl CORNER``, after ``make
build/extracted/sg13g2_ebufn_2.spice``). The design review's probe found
29 nA for the kit's cell and 14.6 nA for a drive-1 buffer in the kit's
topology at inv_1 widths.

The tests in ``tests/ebufn_off.test`` hold the bench's reading of the four
states to the bars and compare the worst state's DC current at
fast_1p32V_125C with a transient of the same state, in which Z drifts on a
1 pF capacitor (14.44 nA against 14.34 nA from C dV/dt, on the schematic).

Floating capacitance
--------------------

Z's floating capacitance is the sum of the two enable devices' drain
junctions, their gate-drain overlap and the wiring on Z. A hand estimate from
the extracted netlist (``tests/tristate.test``) takes the junctions from the
drain areas and perimeters at the model's zero-bias capacitances, averaged
over a 0 to VDD swing, the overlap at the oxide value (an upper bound), and
the wiring from the extracted coupling capacitors.

.. list-table::
   :header-rows: 1

   * - Part, typ_1p20V_25C
     - Capacitance
   * - Drain junctions (nMOS 0.256 fF, pMOS 0.300 fF)
     - 0.556 fF
   * - Gate-drain overlap (nMOS 0.233 fF, pMOS 0.273 fF)
     - 0.506 fF
   * - Wiring
     - 0.484 fF
   * - Hand estimate
     - 1.546 fF
   * - Liberty (charge over swing)
     - 1.677 fF

The estimate is 7.8% below the characterised figure. The models also carry an
outer fringe capacitance, which the estimate leaves out.
