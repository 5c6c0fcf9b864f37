Sizing
======

The widths of ember_fadb_1 come from the iterative loop of *Performance
Analysis of Low-Power 1-Bit CMOS Full Adder Cells* (Shams, Darwish and
Bayoumi, Sections IV-A-2 and VI-A), run in ngspice on the schematics of the
cell sources, followed by a step of the project's own that sizes the restoring
stage for the gap rows. ``make size`` runs both and writes their trajectories
to ``reports/``. You then copy the final widths into ``WIDTHS`` in
``ember/cells/fadb_core.py`` and ``STAGE_WIDTHS`` in ``ember/cells/fadb.py``
by hand, and extraction confirms the result.

Running it
----------

``make size`` runs ``python -m ember.sizing`` and is never run by ``make``,
``make check`` or CI. It sizes module1 alone, then the whole cell from the
module1 result, then the restoring stage. Each iteration prints one line,
each loop prints a summary, and the run ends with the two width dictionaries
in the form that the cell sources take. The run of the reports below took
482 s on eight processors.

Every ngspice process runs in its own folder under ``build/sizing/``, with the
characteriser's ``.spiceinit`` (one thread), and the pool is as wide as the
processor affinity allows. The candidates of an iteration run side by side.
A waveform is deleted once it is measured, and the deck and log stay.

Two options help between runs:

- ``python -m ember.sizing --write benches`` writes the four benches at the
  widths that the cell sources hold now. The committed copies in
  ``benches/`` must equal what it writes, and a test checks this, so run it
  after you change a width.
- ``python -m ember.sizing --measure fadb_cell --corner ss`` runs one bench at
  the present widths and prints the delay of every transition.

Benches
-------

The benches follow the test circuit of Fig. 4 of the paper (Section IV-A-3).
Each net that the bench drives comes from a piecewise-linear source through
two cascaded ember_inv_1. A second copy of each driver, fed by the same source,
drives one ember_inv_1 gate and gives the time reference of the Benches page.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 12 26

   * - Bench
     - Schematic
     - Driven nets
     - Transitions
     - Outputs and loads
   * - ``fadb_module1``
     - module1 (Fig. 3, design D)
     - A, B
     - 16
     - H: gates of a pMOS, an nMOS and a pMOS, and the source of a pMOS held
       off. HB: gates of an nMOS, a pMOS and an nMOS, and the source of an
       nMOS held off.
   * - ``fadb_module2``
     - module2 (Fig. 6, design B)
     - H, HB from the complement of H's source, CI
     - 16
     - SI: as HB
   * - ``fadb_module3``
     - module3 (Fig. 7)
     - H, HB as above, A, CI
     - 64
     - COI: as HB
   * - ``fadb_cell``
     - ember_fadb_1, core and restoring stage
     - A, B, CI
     - 64
     - S and CO: gates of a 1.00 um pMOS and a 0.82 um nMOS (the C2MOS input
       of the latch) and 2 fF of wiring

The adder benches of Benches and figures load S and CO with the extracted
ember_latp_1 instead. fadb_cell keeps the two gates, because the sizing
reports in ``reports/`` and the Study of the unbuffered DB core, which runs
fadb_cell on extracted netlists, were made with them.

The module loads copy what each net drives inside the cell. H drives the gates
of MB2, MM1 and MM4 and the source of MB3, and HB drives the gates of MB1, MM2
and MM3 and the source of MB4. Load devices have the smallest width. Every net
that the cell keeps inside (H, HB, SI, COI, the XOR and XNOR stack nodes, SB
and COB) carries 0.3 fF of wiring.

Two supplies feed each bench. One feeds the schematic and the last inverter
of each driver, and the power is the mean power drawn from it over the
transitions, so that the charge that the pass devices take through A and CI is
counted. The other feeds the first inverters, the reference drivers and the
loads.

Pattern and delays
------------------

The pattern is an Eulerian circuit of all input-to-input transitions,
self-loops included, so that each transition occurs exactly once. It starts
and ends with every input low, and it never changes from run to run. The first
step holds the starting state. Each step lasts 2 ns at both corners, and the
sources ramp in 100 ps at its start. At the end of every step each output must
lie on the side of 50 % that its function gives, or the run stops with an
error that names the step. The largest delay in the stage report, 523 ps for
S at ss, leaves a wide margin.

Delays follow the Time reference and Transitions that count sections of the
Benches page. A transition is timed from the 50 % crossing of the last
reference driver to switch. An output counts when it crosses 50 % after that
reference within the step, and its delay runs to its last crossing. The steps
in which no input changes are left out. A waveform that cannot be read, ends
early or lacks a reference crossing stops the run.

The loop
--------

Each iteration simulates the present widths at tt and picks the worst
transition, which is the output with the largest delay. A tie goes to the
earlier step of the pattern, then to S before CO (H before HB).

The devices on its path are found from the netlist by switch-level evaluation.
Every net takes the value of the inputs and rails that it reaches through
conducting devices in the final state. The devices on a conducting path from
the output to an input or rail are listed, and so are the paths of every gate
net of those devices that changed in the transition. A net that the waveform
shows crossing 50 % in the step counts as changed, so that a pulse is
followed too.

The candidates are the listed devices that the loop may size and that are
still below their largest width. Each is widened by one step in its own run,
and the widening that lowers the power-delay product (mean power times the
largest delay of the pattern) most is kept. The loop stops when no widening
lowers it, or after 60 iterations.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Limit
     - Value
   * - Smallest width, start of every core device
     - ``SMALLEST_WIDTH`` of ``ember/layout/primitives.py`` (0.31 um in the
       run below)
   * - Step
     - 0.10 um
   * - Largest core width, nMOS and pMOS
     - ``LARGEST`` of ``ember/cells/fadb_core.py`` (0.70 and 0.70 um)
   * - Largest stage width, nMOS and pMOS
     - ``LARGEST`` of ``ember/cells/fadb.py`` (0.70 and 0.90 um)
   * - Iterations
     - 60 for each loop, 30 for the restoring stage

The module1 loop sizes MD1 to MD8 on ``fadb_module1``. The cell loop sizes the
16 core devices on ``fadb_cell``, starting from the module1 result with the
other core devices at the smallest width. The stage is held at its start
widths during both loops.

Restoring stage
---------------

The restoring stage is not part of the paper, and it is sized for the gap rows
fadb_gap_tt and fadb_gap_ss, read from ``signoff/central.limits.toml``. The
gap is the largest magnitude of the S delay minus the CO delay within a
transition in which both outputs count. The step runs ``fadb_cell`` at tt and
ss and minimises the larger of the two gaps, each divided by its row's limit.
Each candidate moves one stage device one step up or down, within the
smallest and largest widths. The best candidate is kept while it improves the
objective, for at most 30 iterations.

The stage starts from the best sizes of the schematic probe in the library
architecture (0.50/0.50 um first S inverter, 0.20/0.20 um first CO inverter,
0.74/1.12 um output inverters), held within the smallest and largest widths.
The probe found that a small first CO inverter centres the gap and that every
keeper made the gap and the jitter worse, so the stage has no keeper.

Reports
-------

Each report starts with the command that wrote it and the width limits of the
run. Each row is one simulated state, the candidates measured from it, and the
change that was kept (``none`` on the last row).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Report
     - Columns
   * - ``reports/sizing_module1.csv``, ``reports/sizing_fadb.csv``
     - iteration, worst transition (``from_`` and ``to_`` states), output,
       its delay (the largest of the pattern), the path devices, each
       candidate's PDP, the widened device, power, PDP and the width of every
       device sized
   * - ``reports/sizing_stage.csv``
     - iteration, objective, and at each corner the gap and its transition,
       jitter, largest S and CO delays and power, then each candidate's
       objective, the change kept and the stage widths

Results
-------

These figures are from the run that wrote the reports in ``reports/``, on
schematics at tt unless a corner is given.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - Start
     - End
     - Worst transition at the end
   * - module1, 2 iterations
     - 108.0 ps, 2.909 uW, 0.3141 fJ
     - 93.0 ps, 2.968 uW, 0.2761 fJ
     - H, A, B from 0, 1 to 0, 0
   * - whole cell, 5 iterations
     - 320.6 ps, 9.320 uW, 2.9884 fJ
     - 283.0 ps, 9.563 uW, 2.7064 fJ
     - S, A, B, CI from 1, 0, 1 to 0, 0, 1

The module1 loop widened MD3 once. The cell loop widened MB2 twice, MD7 and
MD8. Both stopped because no single widening lowered the product. In module1,
after MD3 is widened, HB rising through MD7 and MD8 in the step from A, B =
1, 0 to 0, 0 (91.2 ps) sits just below the worst transition. MD7 and MD8 are
not on the worst path, so they are not candidates, and widening MD3 or MD4
further shortens the largest delay by at most 1.4 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Restoring stage, 6 iterations
     - Start, tt
     - End, tt
     - Start, ss
     - End, ss
   * - Gap
     - 84.9 ps
     - 84.4 ps
     - 150.3 ps
     - 134.0 ps
   * - Jitter
     - 194.5 ps
     - 190.5 ps
     - 378.7 ps
     - 354.9 ps
   * - Largest S and CO delay
     - 283.0, 265.6 ps
     - 282.5, 264.3 ps
     - 523.1, 434.0 ps
     - 505.3, 432.0 ps
   * - Power
     - 9.563 uW
     - 9.272 uW
     - 7.601 uW
     - 7.372 uW

The step narrowed MS1 once, MS3 twice and MS4 twice. The final widths, now in
the cell sources, are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Width (um)
   * - MD3, MD7, MD8
     - 0.41
   * - MB2
     - 0.51
   * - every other core device
     - 0.31
   * - MS1 and MS2, first S inverter
     - 0.40 and 0.50
   * - MS3 and MS4, S output inverter
     - 0.50 and 0.70
   * - MS5 and MS6, first CO inverter
     - 0.31 and 0.31
   * - MS7 and MS8, CO output inverter
     - 0.70 and 0.90

Note that the gap misses both rows (84.4 ps against 60 ps at tt, 134.0 ps
against 95 ps at ss). The loop sizes the core for the power-delay product, not
for the gap, and the core's largest width of 0.70 um and smallest of 0.31 um
keep out the 0.8 um XOR devices and the 0.2 um first CO inverter with which
the schematic probe reached 52.4 ps and 85.2 ps.

Latch
-----

ember_latp_1 is not sized by the loop. Its one figure is the difference
between GATE to Q for rising and falling data, so a short list of sizings is
tried by hand on the extracted cell. ``python -m ember.benches.latch_sizing``
draws each sizing in the cell's own device order, extracts it with
``signoff extract`` from its own GDS and CDL, runs the latch_latp deck at tt
and ss, and writes every sizing to ``reports/sizing_latp.csv``. Its last row
runs the widths that ``ember/cells/latp.py`` holds.

The starting widths are those of the schematic probe. On the extracted cell
they gave a rising Q 18.2 ps later than a falling Q at tt and 30.2 ps later
at ss, because X falls through the nMOS of the input stage, whose gate G
comes from the second clock inverter. Widening that inverter's pMOS (MP2)
brings G up sooner, and it moved the difference by about 1.4 ps at tt for
each 0.05 um. The report holds the one-device steps that were tried. The
cell keeps the probe's widths except MP2, which is 1.01 um.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - GATE to Q rise (ps)
     - GATE to Q fall (ps)
     - Rise less fall (ps)
   * - tt
     - 209.56
     - 210.35
     - -0.80
   * - ss
     - 319.85
     - 320.18
     - -0.34

These figures come from the run of ``python -m ember.benches.latch_sizing``
that wrote the committed report, on the cell as drawn in 16 sites (7.68 um
wide, 25.80 um2). ``signoff sim signoff/ember.toml latch_latp`` at
``--corner tt`` and ``--corner ss``, on the netlist of ``signoff extract``,
gives the same delays within 0.01 ps. The kit latch sg13g2_dlhq_1,
extracted and measured in the same deck, gives 204.7 and 217.2 ps at tt
(12.4 ps apart) and 309.2 and 330.3 ps at ss (21.1 ps apart).
