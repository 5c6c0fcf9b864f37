Characterisation
================

The Liberty files of ember-carry come from the project's own ngspice runs on
the netlists that ``signoff extract`` writes into ``build/extracted/``, never
on the schematics. ``make lib`` extracts the cells and runs
``python -m ember.char``, which writes one library for each corner of the
locked limits file ``signoff/central.limits.toml`` (tt at 1.20 V and 25 C, ss
at 1.08 V and 125 C) into ``build/lib/`` and then writes the Verilog views
with their path delays. ``make update-views`` copies
them into ``lib/`` and ``verilog/``, and signoff's rebuilt check holds the
committed copies to the built ones.

The library is characterised and verified at 25 C and 125 C only. On slow
silicon at -40 C the sum of ember_fadb_1 fails to settle within a 4 ns clock
cycle.

The characteriser handles combinational cells and latches. The Liberty of the
clock gate is not built yet and stands on the pending list as
``library:characteriser``.

Tables
------

Every delay, transition and energy table has five input slews by five output
loads, and the grid holds the nominal point that the datasheets quote.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - Input slew, 20 % to 80 % (ns)
     - 0.04, 0.0966, 0.2, 0.4, 0.8
   * - Output load (pF)
     - 0.001, 0.005, 0.012, 0.03, 0.075

Each step is close to a factor of two. With five points, that is what keeps
bilinear interpolation between grid points within the 5 % or 2 ps that
signoff's arcs check allows. A first grid with the kit's wider range (18.6 ps
to 1.26 ns, 1 fF to 0.18 pF) left sg13g2_inv_1's delay 6.9 % off between points
in signoff's arcs check, because delay bends with slew at light load. Inputs are therefore limited to 0.8 ns
(``max_transition``) and outputs to 75 fF (``max_capacitance``).

Header conventions follow the kit's Liberty: ns, pF, V, uA and pW, delays
between 50 % crossings, and slews between 20 % and 80 % of the supply.

Runs
----

Each arc of each cell at each corner is one ngspice process, which sweeps all
25 points with ``alterparam`` and ``reset``, so that the models are loaded once
per arc. The input is a straight ramp from rail to rail, which lasts the slew
divided by 0.6, as in signoff's own runs. The pin rises at 50 ps and falls once
the output has settled. Each arc starts from a settled state. After other
input histories a delay can be longer, by up to the largest history spread
under Delays in context on each adder's datasheet, and a timer using this
Liberty does not see that.

Each window ends 0.4 ns plus the ramp plus 25 ns per pF of load after its
edge, and the output must then lie within 2 % of its rail or the run stops. A cell that settles slowly sets a longer base than 0.4 ns in its
source (``SETTLE_NS``). ember_fadb_1 takes 1.5 ns, because H and HB settle
slowly at their weak levels. ember_famir_1 takes 3.0 ns, because its output
inverters of 0.31 um settle into 75 fF at ss with a time constant of 0.68 ns
and need 2.1 ns on top of the 25 ns per pF. The largest time step is a
hundredth of the ramp, within 0.5 ps and 5 ps.

A second process per cell and corner takes the DC operating point of every
input state for leakage. Every process runs in its own folder under
``build/char/LIBRARY/CELL/``, with the characteriser's own ``.spiceinit``,
which sets ``num_threads=1`` and loads the kit's compact models. The pool has
as many workers as the processor affinity allows, so ``taskset`` narrows it.

A run that fails stops characterisation. The message names the cell, the arc
with its side state, the corner and the grid point, for example
``ember_inv_1, arc A to Y, no side input, corner tt, slew 0.04 ns, load 1 fF``.
An error line in the log, a point that never reports, a missing or garbled
waveform, a crossing that does not occur inside its window and an output that
has not settled are all failures.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Delay
     - From the input's 50 % crossing to the output's last 50 % crossing in
       the window
   * - Transition
     - Between the output's last 20 % and 80 % crossings in the window
   * - Internal energy
     - Energy from the VDD source over the window, less the static power at
       the window's end times the window, less C V\ :sup:`2` of the load when
       the output rises
   * - Pin capacitance
     - Charge taken by the input pin over the window divided by the swing, at
       the nominal point, separately for the rising and the falling input
   * - Leakage
     - VDD times the current of the VDD source at the operating point of each
       input state. Current that the input sources drive through gate oxide is
       not the cell's own supply current and is left out.

Only the sum of the rise and fall energies is physical. The gate charge that
the input couples into VDD when it rises returns to the supply, so the energy
of a falling output can be slightly negative at light load. The sum is what
signoff compares.

An input that moves an output in more than one state of the other inputs gets
one timing and power group for each state, with ``when`` and ``sdf_cond``, and
a default group without ``when``. The default group takes the largest value of
every table entry over the states, and its sense is ``non_unate`` when the
states disagree.

The Verilog view of every characterised cell holds a ``specify`` block. Its
rise and fall delays are the default arcs' ``cell_rise`` and ``cell_fall`` of
the typical library at the nominal point, which lies on the grid.

ember_tap is written as a physical cell, with its area, ``dont_touch`` and
``dont_use``.

Latches
-------

A cell of kind ``latch`` names its enable, data and state in its ``LATCH``
table (for the kit twin they come from the latch group of the kit's Liberty),
and its output's function is the state. The Liberty cell then holds the group
``latch (IQ, IQN) { enable : "GATE"; data_in : "D"; }``, Q has the function
``IQ``, and GATE is marked ``clock : true``. The names below are those of
ember_latp_1.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Group
     - Liberty
     - Run
   * - GATE to Q
     - ``rising_edge``, ``non_unate``, 5 x 5 delay, slew and energy tables
     - D moves while GATE is low, then GATE rises, once for Q rising and once
       for Q falling
   * - D to Q
     - ``combinational``, ``positive_unate``, 5 x 5 tables
     - GATE held high, as for a combinational arc
   * - Setup and hold of D
     - ``setup_falling`` and ``hold_falling`` on D, related to GATE,
       ``rise_constraint`` for rising D and ``fall_constraint`` for falling D,
       3 x 3
     - one ngspice session per table
   * - Pulse width of GATE high
     - ``min_pulse_width`` on GATE, ``rise_constraint``, three points
     - one session for each stored value, and the larger result is written
   * - Leakage
     - one state for each level of D, GATE and Q that can be static (six)
     - one process

The GATE arc runs on the same 5 x 5 grid as every other arc, with D moving at
the nominal slew while the latch is closed. Each run lets GATE fall once more
with Q still, and the charge of that edge gives the fall capacitance of GATE.
Its energy is not written, because it changes no output.

Constraint tables are indexed by the constrained pin's slew (D) and the
related pin's slew (GATE), at 0.04, 0.2 and 0.8 ns. These span the whole input
range up to ``max_transition``, so that a timer never extrapolates them, and a
latch's constraints move almost linearly with slew between these points. A
pulse width is indexed by the slew of GATE alone, because its constrained and
related pin are the same, so a second index would repeat the first. Q carries
the nominal 5 fF while a constraint is searched.

Every point of a constraint table is found by bisection in one ngspice
process, which is fed run by run through its pipe mode, so that the models are
loaded once per table. The first point starts from a bracket of 0.1 ns around
zero (0.1 ns for a pulse width), and every other point from 25 ps around its
left neighbour's result, or the result above it. The bracket doubles outwards
until one end passes and the other fails, and is then halved exactly 12 times.
The value written is the passing end of the last bracket, within 0.05 ps of
the boundary for the first point. Setup and hold are searched from -2 to 2 ns
and pulse width from 1 ps to 3 ns. A boundary outside that range stops
characterisation with a message that names the cell, the constraint, the
corner and the point, for example ``ember_latp_1, setup of D falling to GATE
falling, corner ss, D slew 0.04 ns, GATE slew 0.04 ns: fails up to 2, the end
of the search range``.

Setup and hold are taken between the 50 % crossings of D and of the falling
GATE. A run lasts until 0.6 ns after the last input edge, with a largest time
step of 2 ps. Its pass criterion is:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Constraint
     - The run passes when
   * - Setup, pulse width
     - Q lies within 10 % of the supply from the new value's rail over the last
       0.3 ns of the run
   * - Hold
     - Q never leaves 10 % of the supply from the old value's rail

The 10 % band is the one in which signoff's logic check counts an output as
settled. The setup and pulse-width criterion takes the stored value as it is
finally held, so a late but correct Q still passes. A hold run fails as soon
as the new data disturbs Q beyond the band, even if the latch recovers,
because such a glitch reaches the next stage. Every constraint is the
boundary itself and carries no margin, because signoff's arcs check needs the
cell to work at the table's value and to fail 30 % short of it. A pulse run
first stores the old value (GATE falls, then D moves), and a pulse shorter
than its ramps peaks below the rail with the same 50 % width.

Leakage of a latch cannot be taken from one operating point, because the
latch is bistable while GATE is low. Each state is therefore set by a short
transient (GATE high with D at the stored value, then GATE and D at their own
levels), which runs on to 50 us with Gear integration so that the floating
stack nodes of the clocked inverters settle. The trapezoidal method rings at
such long steps.

The Verilog model of a latch holds its state in a ``reg`` that follows D while
GATE is high. Its ``specify`` block holds the GATE and D path delays at the
nominal point, ``$setuphold`` of each D edge to the falling GATE and
``$width`` of GATE high. The constraints are the middle point of each table
(both slews 0.2 ns), which is the point that the datasheet quotes, because the
nominal slew is not on the constraint grid. Icarus parses the timing checks
but does not run them.

Kit twin
--------

``make kitref`` extracts sg13g2_inv_1, sg13g2_buf_1, sg13g2_mux2_1 and
sg13g2_dlhq_1 from the kit's layout with ``signoff extract
signoff/kitref.toml`` and characterises them with the same code at tt, taking
their pins, functions, latch groups and areas from the kit's typical Liberty.
The select of sg13g2_mux2_1 is non-unate, so it tests the arcs per side state
and the slowest default arc, and sg13g2_dlhq_1 tests the latch code. The result is ``build/kitref/ember_kitref_tt_1p20V_25C.lib``, which is
not committed. ``signoff run signoff/kitref.toml`` compares its tables with the
kit's own, which validates the characteriser apart from the project's cells.
The reference check judges delays and slews only. It reports how far the
constraints lie from the kit's, whose pass criterion is not published, and
does not judge them.

Slow silicon at room temperature
--------------------------------

A block is timed at tt and ss only, so the two libraries must bound each cell
over the conditions between them. ``make bound`` runs ``python -m
ember.char.bound``, which characterises ember_fadb_1 on ss silicon at the ss
supply (1.08 V) and the tt temperature (25 C) with the same decks, at the
nominal point only, each arc starting from a settled state. Each window lasts
8 ns, because the slowest sum takes 1.8 ns there, and an output that has not
settled within it stops the run. The delay of every side state is compared
with the ss default arc of the same pins and output edge and may exceed it by
5 % or 2 ps, whichever is larger. The rows go to
``build/bound/ember_fadb_1.csv``, and ``tests/test_bound.py`` judges them and
compares one arc with a deck of its own. The other cells are not run through
this comparison.

The ss Liberty does not bound ember_fadb_1 on slow silicon below 125 C: at
1.08 V and 25 C, A to S rising with B low and CI high takes 1793.3 ps against
850.6 ps (``make bound`` on the cells of commit bd5b075).

Checks of the figures
---------------------

signoff's arcs check simulates delays and slews again and compares capacitance,
leakage and energy only within a factor of 1.35. The project's own tests in
``tests/test_inverter_figures.py`` compare each kind of figure of ember_inv_1
at tt with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Figure
     - Compared with
     - Liberty
     - Comparison
   * - Delay at the nominal point, Y falling and Y rising
     - Sakurai and Newton's alpha-power delay for a ramp input (alpha = 1.3),
       with the on-current and threshold of each device alone and the load
       plus the extracted Y wiring. Junction and overlap capacitance are left
       out, so the hand figure runs low.
     - 56.1 ps and 59.6 ps
     - 43.6 ps and 46.3 ps
   * - Rise over fall load slope next to the nominal point
     - nMOS over pMOS on-current. Swapped edges turn the ratio over.
     - 1.149
     - 1.245
   * - Rise capacitance of A
     - Time for a 25 uA current to take the pin from rail to rail
     - 3.318 fF
     - 3.316 fF
   * - Leakage, A low and A high
     - The two devices alone, biased as in that state
     - 40.95 pW and 57.10 pW
     - 40.95 pW and 57.10 pW
   * - Internal energy of one rise and one fall
     - Mean supply energy over three cycles of a running 500 MHz input
     - 3.572 fJ
     - 3.575 fJ

The tests allow 35 % on the delays, 15 % on the slope ratio and 10 % on the
others, so a factor of two or a swapped edge or state fails. These figures
come from a pytest run on the build of commit d07ad2e.

The setup of ember_latp_1 is compared with a direct sweep in
``tests/test_sequential.py``. The test searches one point (D slew 0.2 ns, GATE
slew 0.04 ns, tt) with the characteriser's own session, and runs a separate
deck that moves the D edge in 5 ps steps against a GATE edge at a fixed time
and reads whether Q ends past half supply on the new side. The search must lie
within the sweep's last failing and first passing step. On the schematic
netlist in ``tests/cases/`` the search gave 52.05 ps for rising D and
120.75 ps for falling D, and the sweep first captured at 55 and 125 ps, in the
pytest run on commit 0f53873. Swapped edges differ by 69 ps there, so either
fault fails the test, and so does a factor of two.

Results
-------

The figures below come from ``make lib``, ``make kitref`` and the signoff runs
on the build of commit 6ae5c32, on eight cores that another job shared.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Run
     - Processes
     - Runs
     - Wall (s)
     - CPU (s)
     - CPU-s a run
   * - Library, ember_inv_1, ember_fadb_1 and ember_latp_1 at tt and ss
     - 60
     - 2,328
     - 162.7
     - 979.4
     - 0.421
   * - Kit twin at tt
     - 20
     - 882
     - 36.8
     - 206.7
     - 0.234

The 2,328 runs of the library are 1,050 arc points, 1,246 constraint trials
and 32 leakage states. ``signoff run signoff/ember.toml --only models`` passed
the logic, liberty and arcs checks of ember_latp_1 at both corners, setup,
hold and pulse width included. ``signoff run signoff/kitref.toml`` passed with
a median error of 2.54 % against the kit's tables at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Kit cell
     - Median error of delays and slews
     - Entries
   * - sg13g2_inv_1
     - 7.14 %
     - 100
   * - sg13g2_buf_1
     - 2.25 %
     - 100
   * - sg13g2_mux2_1
     - 2.63 %
     - 900
   * - sg13g2_dlhq_1
     - 2.03 %
     - 239

The constraints of sg13g2_dlhq_1 lie 16.6 % from the kit's at the median,
which signoff reports and does not judge. The kit's setup and hold of one
edge add up to 5 to 14 ps at most points of its tables, so its criterion is
also close to the stored value. The sum grows to 119 ps for rising D at slow
GATE edges, where the kit's criterion appears to be stricter than this one.

The constraints of ember_latp_1 at the middle point of their tables (both
slews 0.2 ns), which the Verilog view holds, are on its datasheet, which is
written from the Liberty.

At tt, setup and hold of one edge add up to about 22 ps in the committed
Liberty, which is the time in which a hold-side data edge still moves Q by
more than 10 % of the supply. The input nMOS of the clocked inverter turns off
only when the second clock inverter has fallen, so a rising D shortly after
GATE falls still reaches X.
