Sizing
======

The widths of ember_fadb_1 come from the iterative loop of *Performance
Analysis of Low-Power 1-Bit CMOS Full Adder Cells* (Shams, Darwish and
Bayoumi, Sections IV-A-2 and VI-A), run in ngspice on the schematics of the
cell sources, followed by a step of the project's own that sizes the restoring
stage for the gap rows. Every candidate is judged on a worst-history walk,
which enters each transition from the state that was worst for it in the last
run of the history-complete sequence. ``make size`` runs the loops and writes
their trajectories to ``reports/``. The final widths are then copied into
``WIDTHS`` in ``ember/cells/fadb_core.py`` and ``STAGE_WIDTHS`` in
``ember/cells/fadb.py``, and extraction confirms the result.

The widths that the cell sources hold now come from an earlier run, which
judged every candidate on a walk that took each transition once. They are not
the widths with which the run under Results ends (see Final widths). They are
kept until the loop runs on extracted netlists.

Running it
----------

``make size`` runs ``python -m ember.sizing`` and is never run by ``make``,
``make check`` or CI. It sizes module1 alone, then the whole cell from the
module1 result, then the restoring stage. Each iteration prints one line with
the figures of the whole run and of the walk, each loop ends with the two at
its final widths, and the run ends with its cost and the two width
dictionaries in the form that the cell sources take.

Every ngspice process runs in its own folder under ``build/sizing/``, with the
characteriser's ``.spiceinit`` (one thread), and the pool is as wide as the
processor affinity allows. The candidates of an iteration run side by side.
A waveform is deleted once it is measured, and the deck and log stay.

The run that wrote the reports in ``reports/`` was started as
``taskset -c 4-7 make size``, so its pool had four workers. It cost:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Wall time
     - 2025 s
   * - CPU time
     - 4178 s, of which 4119 s in ngspice
   * - ngspice runs
     - 131, and 2 results from the cache
   * - module1
     - 8 runs: 2 whole, 2 walks, 4 candidates
   * - whole cell
     - 49 runs: 6 whole, 6 walks, 37 candidates
   * - restoring stage
     - 74 runs and 2 cache hits: 6 whole, 6 walks and 64 candidates, over
       both corners

The two cache hits are the whole run and the walk of the stage's first point
at tt, which the cell loop had already run at the same widths.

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

The committed decks in ``benches/`` and ``--measure`` take each transition
once, in the walk described under Patterns. The loops run ``fadb_module1``
and ``fadb_cell`` on the history-complete sequence and on the worst-history
walks instead.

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

Patterns
--------

H, HB and COI float in some input states, so a transition's delay depends on
the states before it (see History on the Benches page). The loops therefore
measure each point on the de Bruijn sequence of order 3 over the inputs that
the bench drives, in which every transition follows every state once. It
takes 514 states for ``fadb_cell`` and 66 states over A and B for
``fadb_module1``, and it always runs whole, in one deck. A whole run of the
cell is about four times as long as a walk, so the candidates are judged on
a walk built from it.

For each transition that changes an input, the worst history is the state
before its occurrence with the largest delay of either output in the last
whole run. A tie goes to the earlier occurrence, and an occurrence in which
no output counts ranks below every one in which one does.
``pattern.history_walk`` then builds a walk in which each of these
transitions (56 for the cell, 12 for module1) is entered from its worst
history, so that the three states follow one another. The walk starts with
every input low for two steps, then chains the transitions one at a time. It
takes the transition that adds the fewest states: one when the walk already
ends in its history and before state, two when it ends in its history, three
otherwise. A tie goes to the transition that sorts first by before and after
state in binary order, so the walk never changes for the same histories. A
mapping that misses a transition, names one in which no input changes or
holds a state of another width is refused. In the run below the walks took
114 to 121 states for the cell at tt, 115 to 117 at ss, and 24 and 25 for
module1.

The committed decks and ``--measure`` use the older walk, an Eulerian circuit
of all input-to-input transitions, self-loops included. It starts and ends
with every input low and takes each transition exactly once.

Each step lasts 2 ns at both corners, and the sources ramp in 100 ps at its
start. At the end of every step each output must lie on the side of 50 % that
its function gives, or the run stops with an error that names the step. The
largest delay in the stage report, 531.2 ps for S at ss, leaves a wide margin.

Delays follow the Time reference and Transitions that count sections of the
Benches page. A transition is timed from the 50 % crossing of the last
reference driver to switch. An output counts when it crosses 50 % after that
reference within the step, and its delay runs to its last crossing. The steps
in which no input changes are left out. A waveform that cannot be read, ends
early or lacks a reference crossing stops the run.

The loop
--------

Each iteration runs the present widths at tt on the whole sequence, builds the
walk from that run, and runs the present widths on the walk as well. The
present point and all of its candidates are then judged on that same walk.
The worst transition is the output with the largest delay of the walk. A tie
goes to the earlier step, then to S before CO (H before HB).

The devices on its path are found from the netlist by switch-level evaluation.
Every net takes the value of the inputs and rails that it reaches through
conducting devices in the final state. The devices on a conducting path from
the output to an input or rail are listed, and so are the paths of every gate
net of those devices that changed in the transition. A net that the waveform
shows crossing 50 % in the step counts as changed, so that a pulse is
followed too.

The candidates are the listed devices that the loop may size and that are
still below their largest width. Each is widened by one step in its own run
on the walk, and the widening that lowers the power-delay product (mean power
times the largest delay of the walk) most is kept. A tie goes to the device
name that sorts first. The loop stops when no widening lowers the product, or
after 60 iterations. The kept point starts the next iteration, so the whole
sequence runs at the start and on every kept point, and the final point's
whole run is the end check reported against its walk.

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
transition in which both outputs count. Each iteration runs ``fadb_cell`` on
the whole sequence at tt and ss, builds each corner's walk from that corner's
whole run, and judges the present widths and every candidate on the two
walks. The objective is the larger of the two gaps, each divided by its row's
limit. Each candidate moves one stage device one step up or down, within the
smallest and largest widths. The best candidate is kept while it improves the
objective, for at most 30 iterations, and a tie goes to the candidate listed
first (stage device order, wider before narrower).

The stage starts from the best sizes of the schematic probe in the library
architecture (0.50/0.50 um first S inverter, 0.20/0.20 um first CO inverter,
0.74/1.12 um output inverters), held within the smallest and largest widths.
The probe found that a small first CO inverter centres the gap and that every
keeper made the gap and the jitter worse, so the stage has no keeper.

Cache
-----

Every finished run is kept under ``build/sizing/cache/``, one file per run
holding its measured delays and power, not its waveform. The key is the text
of the simulated deck, which carries the schematic netlist, the widths, the
pattern, the step and the corner, together with the tool versions: the
``ngspice -v`` version line, a digest of the kit model files that the deck's
``.lib`` lines name and of every file that they include, the ``.spiceinit``
text with the compact models that it loads, and the code that measures a
waveform. A changed bench, pattern, corner, model or measurement therefore
misses the cache and runs again.

An entry is written to a temporary name and renamed, so that a stopped run
leaves no part of one. Run ``make size`` again to resume: every finished run
comes from the cache, and the run folder of a hit holds the deck and
``cached.txt``, which names its entry. An entry that cannot be read, whose key
does not match its deck or whose check digest does not match its figures stops
the run with its path. Delete it to run that deck again.

A run that fails stops the loop. The error names the bench, the corner and
the run folder, which carries the candidate's name (for example
``build/sizing/fadb/iteration_03/MD4``), and the runs of its batch that have
not started are cancelled.

Reports
-------

Each report starts with the command that wrote it and the width limits of the
run. Each iteration has two rows: the whole run of the present widths
(``whole``) and the walk (``walk``), with the candidates measured on that
walk and the change that was kept (``none`` on the last iteration).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Report
     - Columns
   * - ``reports/sizing_module1.csv``, ``reports/sizing_fadb.csv``
     - iteration, run (``whole`` or ``walk``), states of the pattern, worst
       transition (``history_``, ``from_`` and ``to_`` states), output, its
       delay (the largest of the pattern), the path devices, each candidate's
       PDP, the widened device, power, PDP and the width of every device
       sized
   * - ``reports/sizing_stage.csv``
     - iteration, run, objective, and at each corner the states of the
       pattern, the gap and its transition, jitter, largest S and CO delays,
       power and largest history spread, then each candidate's objective, the
       change kept and the stage widths

The path, the candidates and the change are empty on the ``whole`` rows.

Results
-------

These figures are from the ``make size`` run that wrote the reports in
``reports/``, on schematics at tt unless a corner is given. Each loop row
gives the largest delay, the power and the PDP.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Loop
     - Start, whole run
     - End, whole run
     - End, walk
   * - module1, 2 iterations
     - 108.0 ps, 2.835 uW, 0.3061 fJ
     - 93.0 ps, 2.892 uW, 0.2691 fJ
     - 93.0 ps, 3.306 uW, 0.3076 fJ (25 states)
   * - whole cell, 6 iterations
     - 320.9 ps, 9.418 uW, 3.0223 fJ
     - 282.2 ps, 9.686 uW, 2.7338 fJ
     - 282.1 ps, 10.008 uW, 2.8231 fJ (121 states)

The module1 loop widened MD3 once. The cell loop widened MB2, MD7, MD8, MD4
and MD7 again. Both stopped because no single widening lowered the product on
the walk. At the end of the cell loop the worst transition is S from A, B, CI
= 1, 0, 0 to 1, 1, 0, after 1, 0, 0. On every iteration the walk's largest
delay was within 0.2 ps of the whole run's, and the walk named the same worst
transition and history. The walk's power was 3 to 8 % higher than the whole
run's for the cell and 14 to 19 % for module1, because fewer of its steps
hold the inputs, so a PDP on a walk is compared only with another on the
same walk.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Restoring stage, 3 iterations, whole runs
     - Start, tt
     - End, tt
     - Start, ss
     - End, ss
   * - Gap
     - 100.2 ps
     - 95.6 ps
     - 161.3 ps
     - 155.4 ps
   * - Jitter
     - 193.2 ps
     - 200.5 ps
     - 379.7 ps
     - 391.7 ps
   * - Largest S and CO delay
     - 282.2, 254.7 ps
     - 285.7, 254.7 ps
     - 525.3, 414.7 ps
     - 531.2, 414.8 ps
   * - Largest history spread
     - 154.8 ps
     - 153.8 ps
     - 348.6 ps
     - 347.2 ps
   * - Power
     - 9.686 uW
     - 9.563 uW
     - 7.698 uW
     - 7.602 uW

The step narrowed MS3 twice, and the objective fell from 1.6978 to 1.6355 on
the whole runs (1.6997 to 1.6355 on the walks). At its final widths the whole
runs and the walks compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - End of the stage
     - Whole, tt
     - Walk, tt (121 states)
     - Whole, ss
     - Walk, ss (115 states)
   * - Gap
     - 95.6 ps
     - 95.7 ps
     - 155.4 ps
     - 155.4 ps
   * - Jitter
     - 200.5 ps
     - 200.3 ps
     - 391.7 ps
     - 391.1 ps
   * - Largest S delay
     - 285.7 ps
     - 285.4 ps
     - 531.2 ps
     - 530.6 ps
   * - Power
     - 9.563 uW
     - 9.786 uW
     - 7.602 uW
     - 8.174 uW

The walk holds each transition's worst history only, so its largest history
spread (104.7 ps at tt, 161.6 ps at ss) is no measure of the cell's.

Final widths
------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - End of the run (um)
     - Cell sources (um)
   * - MD3, MD8
     - 0.41
     - 0.41
   * - MD4
     - 0.41
     - 0.31
   * - MD7
     - 0.51
     - 0.41
   * - MB2
     - 0.41
     - 0.51
   * - every other core device
     - 0.31
     - 0.31
   * - MS1 and MS2, first S inverter
     - 0.50 and 0.50
     - 0.40 and 0.50
   * - MS3 and MS4, S output inverter
     - 0.50 and 0.90
     - 0.50 and 0.70
   * - MS5 and MS6, first CO inverter
     - 0.31 and 0.31
     - 0.31 and 0.31
   * - MS7 and MS8, CO output inverter
     - 0.70 and 0.90
     - 0.70 and 0.90

Note that the gap misses both rows (95.6 ps against 60 ps at tt, 155.4 ps
against 95 ps at ss). The loop sizes the core for the power-delay product, not
for the gap, and the core's largest width of 0.70 um and smallest of 0.31 um
keep out the 0.8 um XOR devices and the 0.2 um first CO inverter with which
the schematic probe reached 52.4 ps and 85.2 ps.

Latch
-----

ember_latp_1 is not sized by the loop. Its one figure is the difference
between GATE to Q for rising and falling data, so a short list of sizings is
tried on the extracted cell. ``python -m ember.benches.latch_sizing``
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
