Characterisation
================

The Liberty files of ember-carry come from the project's own ngspice runs on
the netlists that ``signoff extract`` writes into ``build/extracted/``, never
on the schematics. ``make lib`` extracts the cells and runs
``python -m ember.char``, which writes one library for each corner of the
locked limits file ``signoff/central.limits.toml`` into ``build/lib/`` and then
writes the Verilog views with their path delays. ``make update-views`` copies
them into ``lib/`` and ``verilog/``, and signoff's rebuilt check holds the
committed copies to the built ones.

Today the characteriser handles combinational cells. Setup, hold and minimum
pulse width, which the latches and the clock gate need, are not built yet and
stand on the pending list as ``library:characteriser``.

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
the output has settled. Each window ends 0.4 ns plus the ramp plus 25 ns per pF
of load after its edge, and the output must then lie within 2 % of its rail or
the run stops. A cell that settles slowly sets a longer base than 0.4 ns in its
source (``SETTLE_NS``). ember_fadb_1 takes 1.5 ns, because H and HB settle
slowly at their weak levels. The largest time step is a hundredth of the ramp, within 0.5 ps
and 5 ps.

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

Kit twin
--------

``make kitref`` extracts sg13g2_inv_1, sg13g2_buf_1 and sg13g2_mux2_1 from
the kit's layout with ``signoff extract signoff/kitref.toml`` and characterises
them with the same code at tt, taking their pins, functions and areas from the
kit's typical Liberty. The select of sg13g2_mux2_1 is non-unate, so it tests
the arcs per side state and the slowest default arc. The result is ``build/kitref/ember_kitref_tt_1p20V_25C.lib``, which is
not committed. ``signoff run signoff/kitref.toml`` compares its tables with the
kit's own, which validates the characteriser apart from the project's cells.
sg13g2_dlhq_1 joins the twin once sequential arcs are characterised (pending
row ``library:kitref``).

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

Results
-------

In a whole CI run on a clean clone of commit d07ad2e with eight cores, the
library's characterisation (ember_inv_1, tt and ss) made 4 ngspice processes
and 54 runs in 1.7 s, 2.9 CPU-s in all or 0.055 CPU-s a run. The kit twin made
54 runs in 2.4 s, 3.8 CPU-s in all or 0.071 CPU-s a run. Both corners of
ember_inv_1 passed signoff's logic, liberty and arcs checks, and the kit twin
passed signoff's reference check with a median error of 3.7 % against the
kit's tables at tt.
