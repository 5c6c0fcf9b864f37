Sizing
======

The widths of ember_fadb_1 come from the iterative loop of *Performance
Analysis of Low-Power 1-Bit CMOS Full Adder Cells* (Shams, Darwish and
Bayoumi, Sections IV-A-2 and VI-A), followed by a step of the project's own
that sizes the restoring stage for the gap rows. The paper ran its loop on
schematics, which carry no wiring. On the pass-transistor nets of cell DB the
wiring more than doubled the data-dependent jitter (DR-21), so ``make size``
now runs the loop on the netlist that ``signoff extract`` writes from each
candidate's own layout: the loop sizes the very netlist that sign-off
judges. The run ends with a check that its end point is a local optimum, and
writes the final widths into ``ember/cells/fadb_widths.py``, a generated file
that ``ember/cells/fadb_core.py`` and ``ember/cells/fadb.py`` read, so that
no width is copied by hand.

Running it
----------

``make size`` runs ``python -m ember.sizing`` and is never run by ``make``,
``make check`` or CI. ``make size SIZE=--schematic`` runs the same loops on
the schematic with a fixed wire on every net, as the paper did, and writes
``reports/sizing_schematic_*.csv`` instead; it writes no widths. It was not
run whole for this change; ``tests/test_sizing.py`` runs two iterations of
its module1 loop. The loops
take the cell, its benches, the devices that they may size and the bounds
from the cell's sizing plan (``plan()`` in ``ember/sizing/plans/fadb.py``,
which returns an ``ember.sizing.plan.Plan``). The plan module is found by the
name of the cell's source (``fadb`` for ``ember/cells/fadb.py``). It imports
the cell, and the cell imports nothing of the sizing, so another adder needs a
plan module of its own and no change to its cell or to the loop. ``--cell``
names the cell (ember_fadb_1 by default).

The run sizes module1 alone from the smallest width, then the whole core from
the module1 result, then the restoring stage. Each iteration prints one line,
each loop ends with its end check, and the run ends with its cost and the
final widths. It stops on the first error and resumes from its cache (see
Cache) when it is started again.

Candidates on extracted netlists
--------------------------------

Each distinct candidate (its widths and its order of device groups) is drawn
once by the cell's generator, through ``ember.cells.changed.netlist``, into a
folder of its own under ``build/sizing/extracted/layouts/``. The folder holds
the cell's GDS, CDL and LEF, those of ember_tap and the site, and
``candidate.json`` with the widths and order. Candidates take their parent's
order. A candidate that the generator refuses is recorded as ``no fit`` with
the generator's message, and is not simulated. Then, in that folder:

1. signoff's drc runs on the candidate and the tap, through
   ``signoff/candidate.toml`` with ``-D run=FOLDER -D cell=NAME``, ``--out``
   in the folder and ``-j 1``. A candidate that fails is recorded as
   ``no draw`` with the failed rules, and is not simulated (DR-35: the
   generator has drawn changed netlists with rule errors).
2. ``signoff extract`` writes its netlist with ``--to`` and ``--out`` in the
   folder and ``-j 1``, its files named through the same ``-D`` entries, so
   that candidates run side by side never share a file (DR-23).
3. The width check compares the ports and every device of the extracted
   netlist with the candidate's CDL and stops the run on a difference. The
   ports must come in the CDL's order, in which the bench joins them. Extraction renumbers
   the devices, so each is matched by its kind, its gate net and the pair of
   its drain and source nets; the total width of every match, fingers
   summed, and its length must agree within 0.5 nm.
4. The bench deck includes the extracted netlist. The drivers' ember_inv_1
   stays a schematic, as in the schematic benches.

The devices of the worst path are listed from the candidate's own CDL,
flattened, because the extracted netlist numbers them anew. Nets inside the
core subcell are named as Magic names them (``xcore_n1``).

After a kept step the placement search (see Device groups and the placement
search on the Row template page) runs again at the new widths, from the
present order, with its fixed seed, limit and tie rule. If it finds another
order, that order is drawn at the new widths and kept only if it lowers the
product below that of the kept step; the report's ``order`` column says
which. A kept order would be written to ``ember/cells/fadb_order.py`` with a
first line that names the sizing run.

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

These are the schematic benches, which ``--schematic`` runs. On extracted
netlists the loops run two benches of the same kind on the whole extracted
cell (``ember/sizing/plans/fadb.py``):

.. list-table::
   :header-rows: 1
   :widths: 24 22 12 42

   * - Bench
     - Driven nets
     - Transitions
     - Outputs and loads
   * - ``fadb_module1_extracted``
     - A, B; CI held low through its drivers
     - 16
     - H and HB, probed inside the cell (the labels of the top cell), with
       the loads that the cell gives them. S and CO take the latch input
       and 2 fF of wiring, as in ``fadb_cell``.
   * - ``fadb_cell_extracted``
     - A, B, CI
     - 64
     - S and CO: as ``fadb_cell``

The committed decks in ``benches/`` and ``--measure`` take each transition
once, in the walk described under Patterns. The loops run their benches on
the history-complete sequence and on the worst-history walks instead.

The adder benches of Benches and figures load S and CO with the extracted
ember_latp_1 instead. fadb_cell keeps the two gates, because the sizing
reports in ``reports/`` and the Study of the unbuffered DB core, which runs
fadb_cell on extracted netlists, were made with them.

In the schematic module benches, the module loads copy what each net drives
inside the cell. H drives the gates
of MB2, MM1 and MM4 and the source of MB3, and HB drives the gates of MB1, MM2
and MM3 and the source of MB4. Load devices have the smallest width. Every net
that the cell keeps inside (H, HB, SI, COI, the XOR and XNOR stack nodes, SB
and COB) carries 0.3 fF of wiring.

Two supplies feed each bench. One feeds the cell and the last inverter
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
cell is about four times as long as a walk, so the candidates of the two
loops are judged on a walk built from it (the restoring stage is judged on
whole runs, see Restoring stage).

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
113 to 119 states for the cell and 24 for module1.

The committed decks and ``--measure`` use the older walk, an Eulerian circuit
of all input-to-input transitions, self-loops included. It starts and ends
with every input low and takes each transition exactly once.

Each step lasts 2 ns at both corners, and the sources ramp in 100 ps at its
start. At the end of every step each output must lie on the side of 50 % that
its function gives, or the run stops with an error that names the step. The
largest delay in the stage report, 895.8 ps for S at ss, leaves a margin of
more than half the step.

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
name that sorts first, and a candidate that is ``no fit`` or ``no draw``
takes no part. The loop stops when no widening lowers the product, or after
60 iterations. The kept point starts the next iteration, so the whole
sequence runs at the start and on every kept point.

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
   * - Sites
     - 28, ``SITES`` of ``ember/cells/fadb.py``; the generator never widens
       the cell
   * - Iterations
     - 60 for each loop, 30 for the restoring stage

The module1 loop sizes MD1 to MD8 on ``fadb_module1``. The cell loop sizes the
16 core devices on ``fadb_cell``, starting from the module1 result with the
other core devices at the smallest width. The stage is held at its start
widths during both loops.

Every device up to its largest width fits in the 28 sites: a candidate with
every device at its largest width was drawn and simulated in a test. So in
this cell ``no fit`` only stands for a width past the row, which the loop
never proposes; ``tests/test_sizing_extracted.py`` checks that such a
candidate (MM1 at 0.81 um, past the 0.70 um of the NMOS row) is recorded as
``no fit`` and not simulated.

Restoring stage
---------------

The restoring stage is not part of the paper, and it is sized for the gap rows
fadb_gap_tt and fadb_gap_ss, read from ``signoff/central.limits.toml``. The
gap is the largest magnitude of the S delay minus the CO delay within a
transition in which both outputs count. Each iteration runs the cell bench
on the whole sequence at tt and ss, and judges the present widths and every
candidate on those whole runs. The objective is the larger of the two gaps,
each divided by its row's limit.

Each candidate moves one stage device one step up or down, within the
smallest and largest widths. The best candidate is kept while it improves the
objective, for at most 30 iterations, and a tie goes to the label that sorts
first (stage device order, wider before narrower).

In the schematic run of commit 0ad2609 the stage was judged on the walks,
and the walks gave the whole run's gap within 0.1 ps. On the extracted cell
they do not: at the stage's first point the whole run gave a gap of 244.9 ps
at tt and 387.3 ps at ss, and the worst-history walk 184.8 ps and 332.2 ps.
A walk that entered each transition from the state of its largest gap, tried
with code that has since been removed, gave the same 184.8 and 332.2 ps. The
first two attempts of the run below judged the stage on these walks and were
stopped after two iterations: the step had kept a change that lowered the
walk's gap while the whole run's grew, from 244.9 to 249.2 ps at tt. The
floating nets remember more than the one state before a transition that the
walk reproduces, so the stage is judged on whole runs, at about four times
the cost of a walk (S-1 on the Design review page).

The stage starts from the best sizes of the schematic probe in the library
architecture (0.50/0.50 um first S inverter, 0.20/0.20 um first CO inverter,
0.74/1.12 um output inverters), held within the smallest and largest widths.
The probe found that a small first CO inverter centres the gap and that every
keeper made the gap and the jitter worse, so the stage has no keeper.

End check
---------

Each loop and the stage step end by running their final point again, and
each of its one-step neighbours: every device that the loop sizes one step
wider and one step narrower, within its bounds. These runs take nothing from
the cache. On extracted netlists each of them is drawn, checked in drc,
extracted and width-checked anew in ``build/sizing/extracted/end/``. A loop's
final point runs its whole sequence again, and the neighbours run on the
walk built from it; the stage's final point and neighbours run whole.

The run fails, and writes no widths, when a neighbour lowers the figure (the
product for a loop, the objective for the stage), when the final point's
figure run again differs from the trajectory's by more than 1 %, or when a
loop's walk built again is not the trajectory's. A neighbour that is
``no fit`` or ``no draw`` lowers nothing. The end check of each part is the
last row (``end``) of its trajectory, and ``reports/sizing_end.csv`` lists
every neighbour with its figure.

Cache
-----

Every finished run is kept under ``build/sizing/cache/``, one file per run
holding its measured delays and power, not its waveform. The key is the text
of the simulated deck, which carries the pattern, the step, the corner and
the widths, together with the tool versions: the ``ngspice -v`` version
line, a digest of the kit model files that the deck's ``.lib`` lines name and
of every file that they include, the ``.spiceinit`` text with the compact
models that it loads, and the code that measures a waveform. A run on an
extracted netlist is keyed by its deck without the netlist's path, and also
by the candidate's widths and order, the digests of the files that the
generator drew (GDS, CDL and LEF of the cell and of the tap), ``magic
--version`` and ``signoff --version``. A changed bench, pattern, corner,
model, measurement, width, order, drawing or tool therefore misses the
cache and runs again. The drc verdict of each drawn candidate is kept the
same way, so a resumed run draws every candidate again (about 0.05 s each)
but runs no drc, extraction or simulation that it has already run.

An entry is written to a temporary name and renamed, so that a stopped run
leaves no part of one. Run ``make size`` again to resume: every finished run
comes from the cache, and the run folder of a hit holds the deck and
``cached.txt``, which names its entry. An entry that cannot be read, whose key
does not match its deck or whose check digest does not match its figures stops
the run with its path. Delete it to run that deck again.

A run that fails stops the loop. The error names the bench, the corner and
the run folder, which carries the candidate's name (for example
``build/sizing/extracted/fadb/iteration_03/MD4``), and the runs of its batch
that have not started are cancelled. A failed drc report, a failed
extraction and a netlist that fails the width check stop the run too, with
the candidate's folder under ``layouts/``.

Reports
-------

Each report starts with the command that wrote it and the width limits of the
run. In a loop's trajectory each iteration has two rows: the whole run of the
present widths (``whole``) and the walk (``walk``), with the candidates
measured on that walk and the change that was kept (``none`` on the last
iteration). The stage's trajectory has one ``whole`` row an iteration. The
last row of each trajectory, ``end``, is the end check's run of the final
point, restoring stage included. Every row gives the width of every device
of the cell, because every candidate is the whole cell, and the netlist it
was simulated on: ``extracted`` and the first 12 hex digits of the digest of
the candidate's GDS, or ``schematic``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Report
     - Columns
   * - ``reports/sizing_module1.csv``, ``reports/sizing_fadb.csv``
     - iteration, run (``whole`` or ``walk``), netlist, states of the
       pattern, worst transition (``history_``, ``from_`` and ``to_``
       states), output, its delay (the largest of the pattern), the path
       devices, each candidate's PDP in fJ (or ``no fit``, ``no draw``), the
       widened device, what the placement search after the step gave,
       power, PDP and the width of every device
   * - ``reports/sizing_stage.csv``
     - iteration, run, netlist, objective, and at each corner the states of
       the pattern, the gap and its transition, jitter, largest S and CO
       delays, power and largest history spread, then each candidate's
       objective, the change kept and the width of every device
   * - ``reports/sizing_end.csv``
     - part, point (``final`` or a neighbour such as ``MD3+``), netlist, its
       figure, the final point's figure, and whether it is lower

The path, the candidates and the change are empty on a loop's ``whole``
rows.

Results
-------

These figures are from the ``make size`` run that wrote the reports in
``reports/`` and ``ember/cells/fadb_widths.py``, on the extracted netlists
of signoff 1.6c with Magic 8.3.629 and ngspice-45, at tt unless a corner is
given. It ran on the 8-core machine with 8 workers. It took 2493 s of wall
time and 13,296 CPU-s in ngspice, Magic and signoff, and stored 119 ngspice
runs; 89 of its runs (module1, the cell loop and the stage's first point)
came from the cache of two earlier attempts, which were stopped in the stage
step after 40 and 13 minutes (see Restoring stage). Those attempts ran the
two loops whole: the loops with their end checks took about 33 minutes, and
the stage step with its end check about 33 minutes more. Each loop row gives
the largest delay, the power and the PDP.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Loop
     - Start, whole run
     - End, whole run
     - End, walk
   * - module1, 4 iterations
     - 289.2 ps, 10.487 uW, 3.0325 fJ
     - 247.1 ps, 10.526 uW, 2.6008 fJ
     - 247.1 ps, 11.881 uW, 2.9355 fJ (24 states)
   * - whole cell, 5 iterations
     - 505.9 ps, 13.252 uW, 6.7048 fJ
     - 465.8 ps, 13.447 uW, 6.2634 fJ
     - 465.8 ps, 14.954 uW, 6.9654 fJ (119 states)

The module1 loop widened MD4, MD7 and MD8, and stopped because neither MD5
nor MD6 lowered the product. The cell loop widened MB2, MD6, MD4 (to
0.51 um) and MD1, and stopped when no device of the worst path, S from A, B,
CI = 0, 1, 0 to 1, 1, 0, lowered it. That path runs through the restoring
stage, which the loops do not size. On every iteration the walk's largest
delay was within 0.01 ps of the whole run's and named the same transition.
The placement search after each kept step found the present order again
every time, so the cell keeps the order of ``ember/cells/fadb_order.py``.
No candidate was ``no fit`` or ``no draw``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Restoring stage, 3 iterations, whole runs
     - Start, tt
     - End, tt
     - Start, ss
     - End, ss
   * - Gap
     - 244.9 ps
     - 223.1 ps
     - 387.3 ps
     - 354.2 ps
   * - Jitter
     - 354.1 ps
     - 354.9 ps
     - 709.4 ps
     - 709.8 ps
   * - Largest S and CO delay
     - 465.8, 381.8 ps
     - 466.7, 390.2 ps
     - 895.2, 634.2 ps
     - 895.8, 648.0 ps
   * - Largest history spread
     - 214.6 ps
     - 214.6 ps
     - 485.0 ps
     - 485.1 ps
   * - Power
     - 13.447 uW
     - 13.557 uW
     - 10.803 uW
     - 10.890 uW

The step widened MS5, the nMOS of the first CO inverter, twice, which moved
CO's largest delay from 381.8 to 390.2 ps at tt, towards S; the objective fell
from 4.0821 to 3.7283. It
stopped because the output inverters already stand at their largest widths
(MS3 and MS7 0.70 um, MS4 and MS8 0.90 um), so no candidate could widen them,
and no other change lowered the objective. Each end check ran its final
point again within 0.001 % of the trajectory, and none of the 11, 22 and 11
neighbours lowered the figure (``reports/sizing_end.csv``).

Final widths
------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - Loop on extracted netlists (um)
     - Schematic loop, before (um)
   * - MD1
     - 0.41
     - 0.31
   * - MD3
     - 0.31
     - 0.41
   * - MD4
     - 0.51
     - 0.31
   * - MD6
     - 0.41
     - 0.31
   * - MD7, MD8
     - 0.41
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
     - 0.70 and 0.90
     - 0.50 and 0.70
   * - MS5 and MS6, first CO inverter
     - 0.51 and 0.31
     - 0.31 and 0.31
   * - MS7 and MS8, CO output inverter
     - 0.70 and 0.90
     - 0.70 and 0.90

Note that the gap still misses both rows by far (223.1 ps against 60 ps at
tt, 354.2 ps against 95 ps at ss, on the sizing bench). The loop sizes the
core for the power-delay product, and the largest widths that the rows take
bound the stage. The history spread, about 215 ps at tt, is left to the
floating nets of the core and is what the jitter rows measure; the stage
step moved it by less than 0.1 ps. The rows are judged by fa64_fadb (see the
ember_fadb_1 page).

Mirror adder
------------

The mirror adder is sized in two runs, because the paper's loop runs on the
paper's cell. ``make size SIZE_CELL=ember_famir_plain`` runs the loop
``famir`` on ember_famir_plain, the 28-transistor cell with one inverter on
each output, with every device from the smallest width
(``ember/sizing/plans/famir_plain.py``). It writes
``reports/sizing_famir.csv`` and ``reports/sizing_end_famir.csv``. ``make
size SIZE_CELL=ember_famir_1`` then runs the stage step ``famir_stage`` on
ember_famir_1 (``ember/sizing/plans/famir.py``), which sizes the three
carry inverters MI3 to MI8 with the gates and the S inverter held where the
loop left them. It writes ``reports/sizing_famir_stage.csv`` and
``reports/sizing_end_famir_stage.csv``. Both runs write
``ember/cells/famir_widths.py``, which both mirror cells read. The first run
keeps the carry inverters of the file as they are (``held`` in the plan),
so the file always holds every device of ember_famir_1.

The bench of both runs is ``famir_plain_cell`` or ``famir_cell``: A, B and
CI over the order-3 sequence, with S and CO loaded as in ``fadb_cell``. The
limits are those of the table above, with the row widths of
``ember/cells/mirror.py`` (0.70 um nMOS, 0.90 um pMOS), so no device is
drawn as fingers.

The stage step of the mirror judges the gap and the jitter rows together.
Its objective is the largest of the gap and the jitter at each corner, each
divided by its row's limit (famir_gap_tt, famir_gap_ss, famir_jitter_tt and
famir_jitter_ss of ``signoff/central.limits.toml``). The first two
inverters start from the schematic probe of the library architecture
(0.31/0.45 um, the probe's 0.30 um held at the smallest width), and the last
from the CO inverter that the loop gave the plain cell.

The loop on the plain cell ran on the extracted netlists of signoff 1.6c
with Magic 8.3.629 and ngspice-45, at tt, on the 8-core machine shared with
other runs. It took 3,976 s of wall time and 8,492 CPU-s of tools, and
stored 128 ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Loop
     - Start, whole run
     - End, whole run
     - End, walk
   * - famir, 14 iterations
     - 433.5 ps, 10.479 uW, 4.5422 fJ
     - 345.5 ps, 10.729 uW, 3.7070 fJ
     - 345.5 ps, 10.822 uW, 3.7392 fJ (113 states)

Every worst path ran from S back through the sum gate into the carry gate,
so the loop widened the carry devices of the path that discharges or
charges COB and the S inverter's pMOS. It widened MC9 four times (to
0.71 um), MI2 twice (0.51 um) and MC1, MC4, MC6, MC7 (twice), MS8 and MS14
once each. It stopped at iteration 13, when no device of the worst path, S
from 011 to 001 after 000, lowered the product. The placement search after
each kept step found the present order again. The end check ran the final
point again within 0.001 % of the trajectory, and none of the 36
neighbours lowered the product. The carry inverter MI7 and MI8 stayed at
0.31 um, since CO never set the largest delay.

The stage step ran next, on the same machine. It took 968 s and 4,689
CPU-s of tools, and 24 of its runs came from the cache of a first attempt
that took the largest of the four figures over their limits as its
objective. That attempt was stopped after about 23 minutes, because the
jitter at ss (333.3 ps, 2.9 times its row) set the objective and the carry
inverters barely moved it (2.8979, 2.8905 and 2.8903 in its first three
iterations). With the sum of the four, the step narrowed MI6 from 0.45 to
0.35 um and stopped after two iterations. Its end check ran the final point
again within 0.001 % of the trajectory, and none of the seven neighbours
lowered the objective (the others are below the smallest width).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - famir_stage, 2 iterations, whole runs
     - Start, tt
     - End, tt
     - Start, ss
     - End, ss
   * - Gap
     - 83.8 ps
     - 76.0 ps
     - 142.3 ps
     - 128.9 ps
   * - Jitter
     - 205.1 ps
     - 205.1 ps
     - 333.3 ps
     - 333.3 ps
   * - Largest S and CO delay
     - 364.4, 335.5 ps
     - 364.4, 342.9 ps
     - 598.9, 556.8 ps
     - 598.9, 569.6 ps
   * - Power
     - 11.660 uW
     - 11.626 uW
     - 9.379 uW
     - 9.352 uW
   * - Objective, both corners (sum of the four ratios)
     - 8.5275
     - 8.2567
     - 8.5275
     - 8.2567

These are figures of the sizing bench. The rows are judged by fa64_famir,
which loads S and CO with the extracted ember_latp_1 (see the ember_famir_1
page and the Adder comparison page).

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
