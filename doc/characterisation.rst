Characterisation
================

The timing and power views of the library come from ngspice runs on the
netlists that ``signoff extract signoff/evtrak.toml`` writes to
``build/extracted/``. Signoff's ``arcs`` check simulates those same netlists
again, so any other extraction would put the tables outside its 5% or 2 ps.
The characteriser is written in Tcl (``char/``) and driven by make. It writes
one Liberty file per corner, ``build/lib/evtrak_CORNER.lib``, and one Verilog
model per cell, ``build/verilog/CELL.v``, generated from the typical Liberty
file. ``make views`` copies both over the committed ``lib/`` and ``verilog/``,
and signoff's ``rebuilt`` check compares them.

Corners
-------

The corners are read from ``signoff/evtrak.toml`` together with the locked
limits file that it includes, ``signoff/evtrak.limits.toml``, in the way that
signoff reads them. The limits file gives the models, supply and temperature of
the three locked corners, and ``signoff/evtrak.toml`` adds their Liberty files.
Tables of the same name are merged, and a key that the two files give with
different values is an error. Each corner selects its section of the kit's
``cornerMOSlv.lib``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
   * - typ_1p20V_25C
     - ``mos_tt``
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ``mos_ss``
     - 1.08 V
     - 125 C
   * - fast_1p32V_m40C
     - ``mos_ff``
     - 1.32 V
     - -40 C
   * - slow_1p08V_m40C
     - ``mos_ss``
     - 1.08 V
     - -40 C

The fourth corner, slow_1p08V_m40C, is not locked and is given in full in
``signoff/evtrak.toml``. It is there for the nMOS selector ``evt_nsel_1``, whose
rising data arc is about 6 times slower at -40 C than at slow_1p08V_125C, so the
slow hot corner does not bound it. You can add a corner in the same way, with
``name``, ``process``, ``vdd``, ``temp`` and ``lib``, and make will characterise
it.

Tables and thresholds
---------------------

Every combinational arc has 5 by 5 tables of delay, transition and internal
energy over input transition and output load. The numbers below live in
``char/settings.tcl``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input transition (index 1)
     - per corner, in the table below
   * - Output load (index 2)
     - 0.001, 0.004, 0.01, 0.02, 0.04 pF
   * - Delay thresholds
     - 50% of VDD at input and output
   * - Transition thresholds
     - 20% and 80% of VDD, derate 1
   * - Input waveform
     - a straight ramp, 0 to VDD in the table transition divided by 0.6
   * - Simulator print step, also the largest time step
     - 1% of the input ramp, at least 5 ps and at most 10 ps
   * - Half period
     - the input ramp, then a settling time of 0.5 ns and 50 ns/pF of load
       by default, set per cell and corner in ``char/cells.tcl``
   * - Settled output
     - within 2% of VDD of its rail at the end of each half period
   * - Verilog delay
     - table point (2, 2) of the typical library: 0.04 ns and 0.004 pF
   * - Stated pin capacitance
     - table point (1, 2): 0.01 ns and 0.004 pF

Each corner's library has its own input-transition index. Its top is the
library's ``max_transition`` and must reach the largest output transition of
every cell in that library, so that STA never times a cell beyond its tables.
The nMOS selector ``evt_nsel_1`` sets the top at three corners, through its
falling Y, and every index keeps the first two points, so that the Verilog
delay and the stated capacitance come from the same point everywhere. The
largest transitions below are from the ``make lib`` run of commit e609e36
(Run time).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input transition (ns)
     - Largest output transition
   * - typ_1p20V_25C
     - 0.01, 0.04, 0.1, 0.3, 0.8
     - 0.756 ns, falling Y of ``evt_nsel_1``
   * - slow_1p08V_125C
     - 0.01, 0.04, 0.15, 0.5, 1.6
     - 1.474 ns, falling Y of ``evt_nsel_1``
   * - fast_1p32V_m40C
     - 0.01, 0.04, 0.1, 0.2, 0.4
     - 0.361 ns, falling Y of ``evt_nsel_1``
   * - slow_1p08V_m40C
     - 0.01, 0.04, 0.2, 1.2, 7.0
     - 6.716 ns, falling Y of ``evt_nsel_1``

The characteriser fails, and writes no figures, when an output transition of
the cell passes the top of its corner's index. Every transition table that
goes into the library counts, the enable and disable tables of a three-state
output too. The error names the arc, the edge and the table point, for
example::

    char: evt_nsel_1 at slow_1p08V_m40C: output transition 7.2 ns (S to Y, fall
    output, input transition 7 ns, load 0.04 pF) passes the top of the corner's
    input-transition index, 7 ns; raise the index of slow_1p08V_m40C in
    char/settings.tcl

When you raise the top, check that it is still above the largest transition,
because a slower input edge also slows the output a little (the falling Y of
``evt_nsel_1`` at 40 fF goes from 6.51 ns to 6.72 ns as its input transition
goes from 0.4 ns to 7 ns). The log of each cell ends with its largest output
transition and the top of the index.

The step is small because ngspice interpolates the measured crossings between
time points. In the typical ``evt_inv_1`` sweep, delays at a 5 ps step lay
within 0.2 ps of those at a 1 ps step, and a 50 ps maximum step moved some
transitions of the slow_1p08V_125C deck by up to 40%. A slow input ramp gets a
longer step, 1% of the ramp, but never more than 10 ps, because a fast output
edge can follow a slow input: the rising Y of ``evt_nsel_1`` from S at 7 ns and
1 fF has a 68 ps transition, which a step of 1% of its 11.7 ns ramp (117 ps)
turned into 128 ps. Test ``char-run-3.0`` runs the largest steps, the top two
input transitions of the cold index at 1 fF, again with a 1 ps step, for
``evt_inv_1`` and the S edge of ``evt_nsel_1``. In the ``.ci/run`` of commit
70f8925 the delays agreed within 0.03% and the transitions within 1.1%, and
the test holds them to 0.5% and 2%.

What is measured
----------------

One ngspice process runs one arc at one corner, in its own folder under
``build/char/CORNER/CELL/``, with one thread. It sweeps every table point in a
single run with ``alterparam`` and ``reset``. At each point the related input
rises and, one half period later, falls, and both output edges are measured.
Each half period is the input ramp followed by the cell's settling time, so a
slow input never runs into the second edge. The settling time has a fixed part
and a part per pF of load, because a slow output settles later with a larger
load. Each figure is defined as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - input at 50% to output at 50%
   * - Transition
     - output from 20% to 80% (rising) or 80% to 20% (falling)
   * - Internal energy
     - energy from VDD over the half period, less the static supply power over
       that time, less C V\ :sup:`2` of the load on the edge where VDD charges it
   * - Pin capacitance
     - charge from the input source over the half period, divided by VDD
   * - Leakage
     - power from VDD and from every input held high, in a DC operating point,
       for each input vector

Note that the internal energy of a falling output is often slightly negative.
The rising input pushes charge through the PFET's gate capacitance back into
VDD, and the falling input draws it out again, so only the sum of the two edges
is a dissipated energy. Signoff compares that sum.

A run fails, and no table is written, when ngspice reports an error or a
measurement fails, when a printed value is not a number, when a point is
missing or printed twice, or when the cell has not come to rest at either end
of a half period. At rest, the output is within 2% of VDD of its rail, and one
print step before the end, the supply current is back at the static current of
the new state and the input current at zero. Each current may stand off by 5%
of the half period's mean current or by 10 nA, whichever is larger. The currents
are needed because an output can settle while a node inside the cell still
charges. In a probe of the design review (row 37), with a settling time of
0.5 ns at typ_1p20V_25C, Y of ``evt_nsel_1`` was within 2 mV of ground at the
end of a window while its restored node was a quarter of VDD low. The next
edge then started from the wrong state, and its delay came out 12% short. Tests ``char-run-4.0`` and ``4.1`` hold
that case, for an arc and for a hidden-state toggle. The 10 nA allow a slow,
small tail: a toggle of an unselected data input of the kit's
``sg13g2_mux2_1`` at slow_1p08V_m40C still draws 10 nA 3 ns after the end of
a 1.2 ns input transition and 6 nA 5 ns after a 7 ns one, so the kit's mux and
tri-state buffer take a settling time of 5 ns when you compare them (``make
compare``).

Raise the cell's settling time (``settle_ns`` in ``char/cells.tcl``, one value
or one per corner, as ``{ns ns/pF}``) if a cell fails to come to rest. The
default of 0.5 ns and 50 ns/pF leaves Z of ``evt_ebufn_1``, the slowest CMOS
output, 1.8 times the 1.38 ns that it needs with 40 fF at slow_1p08V_m40C.
``evt_nsel_1`` takes 2 ns and 50 ns/pF at the typical and fast corners, 4 ns and
80 ns/pF at slow_1p08V_125C and 6 ns and 200 ns/pF at slow_1p08V_m40C. There its
Y falls within 2% of its rail 3.3 ns after a fast input edge with 1 fF and
10.2 ns with 40 fF, and its node needs longer. Test ``char-run-4.2`` compares
these settling times at the fastest input, with 1 fF and 40 fF, against
windows of 30 ns. In the ``.ci/run`` of commit 70f8925 the delays agreed within
0.1 ps and the energies within 0.4%.
The fixed part must be at least 0.2 ns, so that the charge window of a floating
three-state output fits. Each run goes one print step past the end of its
second half period, so that the output level at that end is read inside the
run.

Side states
-----------

For each input and output, the characteriser lists the states of the other
inputs in which the input switches the output, and groups them by sense
(positive or negative unate). A select input of a mux therefore gets two arcs.
An inverter has one state, so no screen runs for it.

When a group holds more than one state, the states are screened once, at
slow_1p08V_m40C, where the delays are largest, and every corner takes that
choice. Each state is run at the four corner points of that corner's table.
For each output edge, the state with the largest mean delay over those points
is the slowest, and the state with the least mean delay is the fastest (on a
tie, the first state listed). At every corner the slowest state of each edge
is run over all 25 points, and its tables carry no ``when``, because signoff's
``arcs`` check requires the tables without ``when`` to hold the slowest state.
Where the slowest state of one edge is within 0.1 ps of the slowest mean delay
of the other edge, it serves both edges, so the arc takes one full run instead
of two. The data inputs of both selectors are such cases, because the
unselected data input is cut off from the node (``tie_ns``).

The fastest state gets a timing group of its own, with a ``when`` that names
its side inputs (for example ``!A1&!S``), if at one point of its full tables
its delay is shorter than the slowest state's by both of the following gaps:

.. list-table::
   :header-rows: 1

   * - Gap
     - Value
   * - Share of the slowest state's delay
     - more than 5%
   * - Absolute
     - more than 2 ps

Such a group is made only in the fast_1p32V_m40C library, where hold is
checked, so hold analysis at the fast corner is not optimistic while setup
analysis needs only the slowest state. There the screen's fastest state is run
over all 25 points where the screen found it ahead by at least half of both
gaps (2.5% and 1 ps), and the gaps are taken from the full tables of that
corner, because a gap can pass the limits at the fast corner and not at the
cold one. The fastest state's group holds the delay, transition and energy of
both output edges. If the two edges pick the same fastest state, one ``when``
group serves both. If they pick different states and both pass, each gets its
own group. The Verilog ``specify`` delays are read from the groups without
``when`` only. The thresholds are ``split_pct`` and ``split_ns``, and the two
corners ``screen_corner`` and ``hold_corner``, in ``char/settings.tcl``.

``make`` runs the screen of each cell before its corners::

    tclsh char/char.tcl evt_tgsel_1 screen

It writes ``build/char/screen/evt_tgsel_1.dict`` and logs each decision, with
the slowest and fastest state, their mean delays and their largest gap in ps
and percent. Each corner reads that file (option ``-screen``) and fails if it
is missing, was made at another corner, for another cell or from another
netlist (by its md5 sum), or was made over other side states. The ``screens`` entry of each corner's ``.dict`` keeps the
decision that the corner used and the corner where it was made, so you can
count the ``when`` tables of a library from the figures alone.

The screen at one corner holds only while no other corner has a slower state
by more than signoff's 5% or 2 ps. For the cells so far the side states of an
arc barely differ, because the unselected data input is cut off from the node.
In a screen at every corner (``make lib`` at commit fd2a3d8, before this
scheme) the mean delays of the two states of each data arc of ``evt_tgsel_1``
and ``evt_nsel_1`` agreed within 0.03 ps at every corner. The slowest state
of three edges still changed with the corner, by less than 0.001 ps:

.. list-table::
   :header-rows: 1

   * - Cell and edge
     - Slowest at slow_1p08V_m40C
     - Slowest elsewhere
     - Gap there
   * - ``evt_tgsel_1``, A1 to falling Y
     - ``!A0&S``
     - ``A0&S`` at fast_1p32V_m40C
     - 0.0004 ps
   * - ``evt_nsel_1``, A0 to rising Y
     - ``!A1&!S`` (a tie)
     - ``A1&!S`` at slow_1p08V_125C
     - 0.0009 ps
   * - ``evt_nsel_1``, A1 to rising Y
     - ``A0&S`` (by 0.0001 ps)
     - ``!A0&S`` at fast_1p32V_m40C (a tie)
     - 0 ps

Signoff's ``arcs`` check runs at every corner and would fail a corner whose
slowest state is further ahead.

Internal power follows the timing groups, so that no two ``internal_power``
groups of an output share both their related pin and their ``when``:

.. list-table::
   :header-rows: 1

   * - Arc
     - ``when`` of its ``internal_power``
   * - Default table of a pin with one sense
     - none
   * - Default table of a pin with arcs of both senses
     - the states of that sense, joined with ``|`` (``!A0&A1`` and ``A0&!A1``
       for the select input of ``sg13g2_mux2_1``)
   * - ``when`` table
     - the same ``when`` as its timing group

Hidden-state energy
-------------------

An input can toggle without moving any output and still draw energy. The
select input of ``evt_tgsel_1`` does this while A0 equals A1, because it still
switches the select inverter and the gates of both transmission gates. For
every input, the characteriser lists its hidden states, in which the function
gives the same outputs with the input low and high. An inverter has none. The
hidden states of ``evt_tgsel_1`` are A0 equal to A1 for S, S high for A0 and S
low for A1.

Each input and hidden state gets one ngspice run, in the folder
``toggle_PIN_STATE_N`` beside the arc runs, with N points. A full run has one
point per input transition of the table, and every output carries the load of
the first table column. The input rises and, one half period later, falls, as in an arc
run. The energy of each edge is VDD times the supply charge over the half
period, less the static supply current of the state after the edge over that
time. No C V\ :sup:`2` term is taken off, because no output moves. The run
fails, and no table is written, if an output has not settled at the rail of
its logic level at the start or end of a half period, or for any of the
reasons that fail an arc run.

Hidden states often draw the same energy, because the inputs that differ
between them are cut off from the toggled pin. A mux4 data input has 24
hidden states, against 2 for a mux2. Where an input has more than one hidden
state, the screen at slow_1p08V_m40C toggles each at the fastest input
transition, where the energy that depends on the state stands out most
against that of the input's own gates. A state shares the table of the first
group whose first state it matches on both edges within 5% of the larger
energy or within 0.05 fJ, and starts a new group otherwise.
Every corner then runs one full toggle per group, in the group's first state.
The bounds are ``hidden_pct`` and ``hidden_pj`` in ``char/settings.tcl``.

The Liberty file holds these energies in the input pin, as one
``internal_power`` group per group of hidden states, whose ``when`` joins the
states with ``|``. Its
``rise_power`` and ``fall_power`` tables run over input transition alone, on
the template ``passive_energy_5``, as the kit's ``sg13g2_mux2_1`` does for its
select input. With these groups, OpenSTA's ``report_power`` gives internal
power for a select input that toggles while the data inputs are held. At
typ_1p20V_25C and 0.04 ns, each state of S of ``evt_tgsel_1`` had the
following energies in a run of its own (commit fd2a3d8, before the grouping).

.. list-table::
   :header-rows: 1

   * - State
     - S rising
     - S falling
   * - ``!A0&!A1``
     - -0.54 fJ
     - 5.36 fJ
   * - ``A0&A1``
     - -0.56 fJ
     - 5.36 fJ

The two states now share one group, ``!A0&!A1|A0&A1``, and so do the two
states of A0. The two states of A1 differ by more than the bounds at the
screen and keep a group each. As with the arcs, the rising edge is slightly
negative and only the sum, about 4.8 fJ per cycle, is dissipated. Signoff's ``arcs`` check compares that sum
for each input. A data input in a hidden state reaches VDD only through
coupling capacitance. It returns and draws about 0.4 fJ (A0) or 0.7 fJ to
0.8 fJ (A1) per edge, which cancels over a cycle.

Three-state outputs
-------------------

A cell description in ``char/cells.tcl`` can give an output the condition under
which it floats, as ``evt_ebufn_1`` does with ``three_state {Z "TE_B"}``. The
data arcs of such an output are run only in side states where it drives, so A
of ``evt_ebufn_1`` has one arc, with TE_B low. A data input toggling while the
output floats is a hidden state (A with TE_B high), and the output is then not
held to a rail. The enable pin never has a hidden state, because each of its
edges turns the driver on or off.

Each state of the other inputs gets two runs for the enable pin, in the folders
``enable_PIN_OUTPUT_STATE`` and ``disable_PIN_OUTPUT_STATE``, and one more run
measures the output while it floats.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Figures
   * - Enable
     - The output starts at the other rail from the level that it is enabled
       to (an initial condition on the load) and the pin enables it at the
       first edge and disables it at the second, at all 25 points.
     - delay and transition as for an arc, the energy of the enabling edge
       less C V\ :sup:`2` where VDD charges the load, the energy of the
       disabling edge, and the pin capacitance
   * - Disable
     - The output is held at VDD/2 by a source, so the driver that the pin
       turns off carries a steady current, and the pin disables it once per
       input transition.
     - delay from the pin at 50% to that current at 10% of its value before
       the edge, and its fall time from 80% to 20%
   * - Floating
     - The output is swung from 0 to VDD and back by a source at 40 ps, in
       every state where it floats.
     - capacitance, the charge over each ramp and 0.1 ns after it divided by
       VDD, the largest over the states

For each output edge, the slowest state gives the enable tables. A disable
that cuts the pull-down is written as ``cell_rise`` (0 to Z) and one that cuts
the pull-up as ``cell_fall`` (1 to Z), as Liberty and OpenSTA read them. The
disable tables repeat each input transition's value at every load, because the
held output takes no charge from the load. The current fall time stands in the
transition tables of the disable arc. Signoff's ``arcs`` check simulates the
enable arcs, starting the output at the other rail, but neither the disable
arcs nor the energy of the enable pin. The project's own tests
(``tests/tristate.test``) compare both at one point with a second simulation,
and Z's capacitance with a hand estimate.

The Liberty file gives the output ``three_state``, its floating capacitance,
a ``three_state_enable`` and a ``three_state_disable`` group per enable pin and
an ``internal_power`` group related to the pin with the energy of the enabling
edges. The energy of a disabling edge has no output edge to index it, so it
goes into the enable pin's own ``internal_power`` groups, one per side state
with its ``when``.

Verilog models
--------------

``char/verilog.tcl`` reads the typical Liberty file and writes each cell's
function as a continuous assignment, with a ``specify`` path per related pin.
A three-state output is assigned ``1'bz`` while its condition holds, for
example ``assign Z = (TE_B) ? 1'bz : A;``. The path delay of each output edge
is the table value at point (2, 2), and where a pin has more than one arc to
an output the larger value is taken.

Running one cell
----------------

You can characterise one cell at one corner by hand, from the project's root,
after ``make`` has drawn and extracted it and screened its side states::

    tclsh char/char.tcl evt_inv_1 screen
    tclsh char/char.tcl evt_inv_1 slow_1p08V_125C

The figures go to ``build/char/slow_1p08V_125C/evt_inv_1.dict`` and the decks
and logs to ``build/char/slow_1p08V_125C/evt_inv_1/``. Options set other paths
(``-netlist``, ``-lef``, ``-limits``, ``-screen``, ``-out`` and ``-run``),
which is how a kit cell is characterised for comparison::

    signoff extract signoff/evtrak.toml sg13g2_inv_1
    tclsh char/char.tcl sg13g2_inv_1 screen \
        -netlist build/extracted/sg13g2_inv_1.spice \
        -out build/compare/screen/sg13g2_inv_1.dict \
        -run build/compare/screen/sg13g2_inv_1
    tclsh char/char.tcl sg13g2_inv_1 typ_1p20V_25C \
        -netlist build/extracted/sg13g2_inv_1.spice \
        -lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
        -screen build/compare/screen/sg13g2_inv_1.dict \
        -out build/compare/typ_1p20V_25C/sg13g2_inv_1.dict \
        -run build/compare/typ_1p20V_25C/sg13g2_inv_1

``make lib`` rebuilds every Liberty file and Verilog model.

Run time
--------

Characterisation is most of the cost of CI, and the first release is held to
45 minutes of ``.ci/run`` on 2 cores. The figures below come from two runs of
``taskset -c 0,1 make -j2 lib`` after removing ``build/char``, ``build/lib``
and ``build/verilog``: one at commit fd2a3d8, which screened every corner on
an axis ending at 0.4 ns with fixed half periods, and one at commit e609e36.
A point is one transient run of a deck (an arc point, a screened point, a
toggle transition, an enable or disable point or a floating state), and the
seconds are those of the cell's own log. Each is a single run on a machine
shared with other work, so a figure can be off by a few tens of percent.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Before: points
     - seconds
     - s a point
     - After: points
     - seconds
     - s a point
   * - ``evt_inv_1``
     - typ_1p20V_25C
     - 25
     - 2.3
     - 0.09
     - 25
     - 2.0
     - 0.08
   * - ``evt_inv_1``
     - slow_1p08V_125C
     - 25
     - 1.8
     - 0.07
     - 25
     - 2.1
     - 0.08
   * - ``evt_inv_1``
     - fast_1p32V_m40C
     - 25
     - 1.9
     - 0.08
     - 25
     - 1.9
     - 0.08
   * - ``evt_inv_1``
     - slow_1p08V_m40C
     - 25
     - 1.7
     - 0.07
     - 25
     - 2.4
     - 0.10
   * - ``evt_tgsel_1``
     - screen (slow_1p08V_m40C)
     - none
     - none
     - none
     - 22
     - 10.4
     - 0.47
   * - ``evt_tgsel_1``
     - typ_1p20V_25C
     - 171
     - 30.6
     - 0.18
     - 120
     - 20.3
     - 0.17
   * - ``evt_tgsel_1``
     - slow_1p08V_125C
     - 171
     - 33.2
     - 0.19
     - 120
     - 22.1
     - 0.18
   * - ``evt_tgsel_1``
     - fast_1p32V_m40C
     - 196
     - 35.3
     - 0.18
     - 120
     - 20.7
     - 0.17
   * - ``evt_tgsel_1``
     - slow_1p08V_m40C
     - 171
     - 38.5
     - 0.23
     - 120
     - 34.2
     - 0.29
   * - ``evt_nsel_1``
     - screen (slow_1p08V_m40C)
     - none
     - none
     - none
     - 22
     - 19.6
     - 0.89
   * - ``evt_nsel_1``
     - typ_1p20V_25C
     - 171
     - 120.3
     - 0.70
     - 130
     - 34.9
     - 0.27
   * - ``evt_nsel_1``
     - slow_1p08V_125C
     - 196
     - 149.2
     - 0.76
     - 130
     - 54.8
     - 0.42
   * - ``evt_nsel_1``
     - fast_1p32V_m40C
     - 146
     - 111.9
     - 0.77
     - 130
     - 35.6
     - 0.27
   * - ``evt_nsel_1``
     - slow_1p08V_m40C
     - 171
     - 140.9
     - 0.82
     - 130
     - 95.4
     - 0.73
   * - ``evt_ebufn_1``
     - typ_1p20V_25C
     - 92
     - 15.7
     - 0.17
     - 92
     - 16.6
     - 0.18
   * - ``evt_ebufn_1``
     - slow_1p08V_125C
     - 92
     - 16.6
     - 0.18
     - 92
     - 18.6
     - 0.20
   * - ``evt_ebufn_1``
     - fast_1p32V_m40C
     - 92
     - 17.3
     - 0.19
     - 92
     - 18.6
     - 0.20
   * - ``evt_ebufn_1``
     - slow_1p08V_m40C
     - 92
     - 18.3
     - 0.20
     - 92
     - 28.9
     - 0.31

The whole library took 429 s before and 244 s after, or 736 and 439
cell-seconds. The screen now runs once, at slow_1p08V_m40C, where the points
are dearest, and a state that is slowest on both edges within 0.1 ps gives
both edges one run. The half periods shrank at the corners where the cells
settle quickly. At slow_1p08V_m40C the longer input transitions and the rest of
the node of ``evt_nsel_1`` set them, and a point there costs from 10% less
(``evt_nsel_1``) to 60% more (``evt_ebufn_1``) than before.

Projection for the first release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first release has 15 row cells, 11 of them with logic. The projection
below counts each cell's points with the characteriser's own rules and prices
them at the costs a point of the run of e609e36 above, a cell of two levels at
1.5 times the one-level selector of its style. The mux4 counts rest on two assumptions:
each of its 8 arcs takes one or, for a select input whose two edges pick
different states, two full runs (8 to 12 runs of 25 points), and its 128 hidden
states fall into about 24 groups, since a select or pass gate cuts each
unselected data input off. Each group more would add 5 points a corner, 6
cell-seconds over the four corners for ``evt_tgmux4_1`` and 13 for
``evt_nmux4_1``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points a corner
     - Screen points
     - Cost a point
     - Cell-seconds
   * - ``evt_inv_1``, ``evt_tgsel_1``, ``evt_nsel_1``, ``evt_ebufn_1``
     - 25, 120, 130, 92
     - 0, 22, 22, 0
     - measured
     - 439
   * - ``evt_buf_1``
     - 25
     - 0
     - as ``evt_inv_1``
     - 8
   * - ``evt_tiehi``, ``evt_tielo``
     - 0 (a leakage run)
     - 0
     - about 0.25 s a run
     - 2
   * - ``evt_tgxor2_1``
     - 100 (four arcs of one state each, no hidden state)
     - 0
     - as ``evt_tgsel_1``, 0.81 s summed over the corners
     - 81
   * - ``evt_nxor2_1``
     - 100
     - 0
     - as ``evt_nsel_1``, 1.70 s summed over the corners
     - 170
   * - ``evt_tgmux4_1``
     - 320 to 420, and up to 100 at fast_1p32V_m40C for ``when`` tables
     - 256 side and 128 hidden
     - 1.5 times ``evt_tgsel_1``
     - 661 to 809
   * - ``evt_nmux4_1``
     - 320 to 420, and up to 100 at fast_1p32V_m40C
     - 256 side and 128 hidden
     - 1.5 times ``evt_nsel_1``
     - 1,328 to 1,624
   * - ``evt_tap``, ``evt_fill_1``, ``evt_fill_2``, ``evt_fill_4``
     - none
     - none
     - none
     - 0

For ``evt_tgmux4_1`` the low end is 320 x 1.5 x 0.81 = 389 cell-seconds for the
corners and 384 x 1.5 x 0.47 = 272 for the screen, and the high end adds 100 x
1.5 x 0.81 and 100 x 1.5 x 0.17 at the fast corner. ``evt_nmux4_1`` is priced
the same way with 1.70, 0.89 and 0.27. In all, characterisation takes 2,690 to
3,133 cell-seconds, 22 to 26 minutes on 2 cores.

``.ci/run`` on a clean clone of commit e609e36 took 1,099 s on 2 cores
(``taskset -c 0,1``), 18 minutes, and on one of commit 70f8925, with the same
code for the own cells, 907 s. Run apart on the clone of e609e36 and the same
cores, the steps of the first took 509 s for the own tests, 176 s for
``signoff run signoff/evtrak.toml`` and 64 s for ``signoff run
signoff/stress.toml``, which leaves about 350 s for ``make all`` and the short
kit runs. The 415 cell-seconds of characterisation in that run take about
210 s of it. The other steps come to about 15 minutes, against 15 to 18 in the
plan, which sets 20 minutes for them in the first release (more cells in the
decks and in signoff, the new stress benches and the ring bench).

.. list-table::
   :header-rows: 1

   * - Part of ``.ci/run`` on 2 cores
     - Today (e609e36)
     - First release, projected
   * - Characterisation
     - 3.5 minutes (415 cell-seconds)
     - 22 to 26 minutes (2,690 to 3,133 cell-seconds)
   * - Other steps
     - 15 minutes
     - 20 minutes
   * - Whole CI
     - 18 minutes
     - 42 to 46 minutes, about 44 in the middle

The middle of the projection stays within the 45 minutes of the plan, and its
upper end, with every select input of both mux4 cells taking two runs and
every ``when`` table run at the fast corner, passes it by about a minute.
Each cell issue measures its own cells and projects again. The next levers
are in the screen of the two mux4 cells, which takes 785 of their cell-seconds
at the coldest corner, where a point costs the most.
