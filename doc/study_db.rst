Study of the unbuffered DB core
===============================

ember_fadb_1 holds cell DB of *Performance Analysis of Low-Power 1-Bit CMOS
Full Adder Cells* (Shams, Darwish and Bayoumi) as its subcell
ember_fadb_core, and adds a restoring output stage. This study measures the
16-transistor core the way the paper uses it, without that stage, on the
layout that the library draws. It also cuts the slowest step of the whole
ember_fadb_1 into its parts, and it shows how far the delays depend on the
history of H and HB, which float in some states (DR-19).

Every figure on this page comes from the run of ``make study`` at commit
f64c4f9, except those of the section on the current between the input
drivers, which names its own run. Its ``reports/study_db.csv`` is the committed one, which the run at
a332333 had written with the same figures. The figures
measured in the paper (0.35 um CMOS at 3.3 V) are quoted as context only. They
are never limits for SG13G2.

Running the study
-----------------

``make study`` runs ``python -m ember.study --out build`` after the
library's views and extraction. It is never run by ``make``, ``make check`` or
CI. It writes everything into ``build/study/``, one folder per ngspice run,
and rewrites ``reports/study_db.csv``. The run named above took 101 s on
eight processors (121 s with the views and extraction that a source change
brings). It made 8 pattern runs and 78 short runs.

Any missing tool or file, any Magic warning other than the two below, any
line of the extracted netlist that the reader does not know, and any ngspice
error stops the run with an error.

Extraction of the core
----------------------

The core subcell has no labels, well or implant of its own, and the library
GDS must not change. The study therefore writes a copy,
``build/study/ember_fadb_core.gds``, in which the core is a top cell. The
copy takes the NWell and pSD of ember_fadb_1 over the core's extent, because
without them Magic would find no pMOS. Every port label is placed at a point
taken from ``ember.cells.fadb.layout_plan()``, by these rules:

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Ports
     - Layer
     - Point
   * - A, B, CI, H, HB
     - Metal2 pin
     - the leftmost Via1 of the net's Metal2 track, which lies in the core
   * - SI, COI
     - Metal1 pin
     - the Metal1 landing of the net's Via1 in the core (the track itself is
       drawn in ember_fadb_1)
   * - VDD, VSS
     - Metal1 pin
     - the middle of the contact Metal1 of the net's node in the core

The well is labelled VDD and the substrate VSS, because the taps of a row tie
them and the core holds no tie. Magic warns that the labels VDD and VSS each
sit on two unconnected nodes, and those two warnings are expected. Before the
copy is written, every label is checked to lie on metal of its own net and of
no other net, as the generator draws it.

``ember/study/extract_core.tcl`` runs Magic with the kit's
``ihp-sg13g2.magicrc``. It extracts devices, junctions and wiring
capacitance, with coupling and without wire resistance, and keeps every
capacitor (``cthresh 0``). The netlist ``build/study/ember_fadb_core.spice``
is then read back, and each of the 16 devices of the core schematic must be
present with its terminals and its width within 2.5 nm. A device that is
missing, one with another width, and a device that the schematic lacks all
stop the run with the device's name. The run named above found the 16
devices and 44 capacitors with 9.65 fF in all.

Testbench
---------

The benches are those of the sizing loop (see the Sizing page) with the
schematics replaced by the extracted netlists. Each input is driven through
two ember_inv_1 from ``build/extracted/ember_inv_1.spice``, a reference copy of
each driver gives the time reference, and the 64-transition pattern runs with
2 ns steps. A delay runs from the reference of the last input to switch to
the last 50 % crossing of the output. SI and COI of the core are each loaded
with three gates and one source/drain, as in the module benches of the paper
(Section IV-A-3). Levels are read at the end of each 2 ns step and given in
percent of the supply.

Swing of the 4T XOR and XNOR
----------------------------

The paper notes that design D of Fig. 3 has an incomplete swing at H when A
and B are low and at H' when both are high, and that it may not suit a low
supply (Section IV-A-4). Inside the extracted core the loss is large at both
corners.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Level
     - tt (1.20 V, 25 C)
     - ss (1.08 V, 125 C)
     - Step
   * - H with A = B = 0, at the end of the step (highest low)
     - 39.7 %
     - 43.8 %
     - 101 to 001
   * - H after 20 ns in 000, entered from 010
     - 30.6 %
     - 30.6 %
     -
   * - HB with A = B = 1, at the end of the step (lowest high)
     - 61.8 %
     - 57.8 %
     - 010 to 110
   * - HB after 20 ns in 110, entered from 100
     - 68.7 %
     - 67.7 %
     -

States are written A, B, CI. H keeps falling after the step ends, through
the pMOS pair in subthreshold, and HB keeps rising, so neither level is a
true rest. No other level of H, HB, SI or COI ends a step farther than 10 %
of the supply from its rail. SI and COI reach their rails within the step,
because the transmission gates of modules 2 and 3 pass CI and A with both
polarities.

Modules
-------

The paper sizes and compares each module alone (Tables I to III). The study
times each module's output inside the extracted core, over the 64
transitions.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 20 20 18

   * - Module, output
     - Devices
     - Corner
     - Largest delay
     - Smallest delay
     - Paper
   * - module1, H
     - 8
     - tt / ss
     - 342.6 / 763.8 ps
     - 4.5 / 4.8 ps
     - 68.8 ps (Table I, D)
   * - module1, HB
     - 8
     - tt / ss
     - 291.3 / 531.0 ps
     - 9.8 / 5.3 ps
     - 68.8 ps (Table I, D)
   * - module2, SI
     - 4
     - tt / ss
     - 289.2 / 488.5 ps
     - 13.4 / 22.8 ps
     - 46.0 ps (Table II, B)
   * - module3, COI
     - 4
     - tt / ss
     - 299.8 / 493.6 ps
     - 14.8 / 24.7 ps
     - 44.3 ps (Table III)

The largest H delay is the step from 101 to 001, in which H falls through the
pMOS pair to its weak low. The largest HB delay is the step from 010 to 110,
in which HB rises through the nMOS pair to its weak high. Each module's delay
includes the modules before it, because the study times from the inputs of
the core. The core and the last inverter of each driver drew 8.83 uW at tt
and 7.08 uW at ss over the pattern.

Ripple chain of four cores
--------------------------

The second circuit structure of the paper is a cascade of four cells with
buffered inputs and buffer loads (Section VI-B, Fig. 11(b)). The study chains
four extracted cores, each carry out to the next carry in. Every stage takes
the same A and B, each through its own two ember_inv_1, and the first carry
in is driven the same way, so the 64 transitions of A, B and CI run the carry
through all four stages whenever A and B differ. Each sum and the last carry
drive one ember_inv_1 gate.

The paper inserts a buffer after every other cell on both the sum and the
carry of cell DB, which costs four transistors a cell (Section VI-D, Table
VI). The buffered chain follows it with two ember_inv_1 after cores 2 and 4,
on the sum and on the carry.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Output
     - No buffer, tt / ss
     - Buffers after cores 2 and 4, tt / ss
     - Levels, no buffer, tt / ss
   * - S1
     - 312.1 / 583.9 ps
     - 311.5 / 582.4 ps
     - 99.8 / 98.8 % high, 0.1 / 0.5 % low
   * - S2
     - 369.4 / 603.3 ps
     - 453.9 / 709.8 ps
     - 99.6 / 99.4 % high, 0.3 / 0.5 % low
   * - S3
     - 659.5 / 1098.3 ps
     - 591.5 / 973.5 ps
     - 100.0 / 99.1 % high, 0.0 / 0.3 % low
   * - S4
     - 840.4 / 1441.7 ps
     - 823.3 / 1371.3 ps
     - 100.0 / 95.8 % high, 0.1 / 1.9 % low
   * - CO4
     - 756.0 / 1303.9 ps
     - 762.0 / 1285.6 ps
     -

Levels are the lowest high and the highest low of each sum over the
pattern. With the buffers, S2 and S4 reach the rails (100.0 % and 0.0 % at
both corners), and S1 and S3 stay within 1.2 % of the rails.

In the paper, cell DB with its buffers drew the least power of the
cascades and was the third fastest, at 0.876 ns for four cells (Tables VII
and VIII). In SG13G2 the buffers change less. The unbuffered sums end
every 2 ns step within 5 % of the rails, even at the fourth stage at ss,
because modules 2 and 3 are transmission gates that pass CI and A with both
polarities. The buffers make S2 slower by the two inverters they add, and
they shorten the carry path for cores 3 and 4 so that S3 and S4 arrive 17 to
125 ps sooner. The last carry changes little (6 ps later at tt, 18 ps
sooner at ss).

Jitter of ember_fadb_1 in parts
-------------------------------

The whole cell was run on signoff's extracted netlist
``build/extracted/ember_fadb_1.spice`` with the same pattern. The jitter is
the larger spread of S and CO over the transitions in which each counts, and
S sets it at both corners. The slowest and the fastest S steps are cut at the
last 50 % crossings inside the step: the later of H and HB that crosses before
SI (the XOR part), SI (the second pass device), and S (the restoring stage).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Step, corner
     - S delay
     - H or HB
     - To SI
     - Stage
     - Level left
   * - 010 to 110, tt (slowest)
     - 478.3 ps
     - 145.6 ps
     - 92.0 ps
     - 240.7 ps
     - HB 62.0 %
   * - 010 to 110, ss (slowest)
     - 919.3 ps
     - 245.5 ps
     - 205.6 ps
     - 468.2 ps
     - HB 58.2 %
   * - 011 to 001, tt
     - 456.6 ps
     - 191.0 ps
     - 71.1 ps
     - 194.4 ps
     - H 39.1 %
   * - 011 to 001, ss
     - 830.1 ps
     - 307.4 ps
     - 171.9 ps
     - 350.9 ps
     - H 42.0 %
   * - 000 to 111, tt (fastest)
     - 109.7 ps
     - 0.0 ps
     - 12.9 ps
     - 96.8 ps
     -
   * - 000 to 111, ss (fastest)
     - 182.7 ps
     - 0.0 ps
     - 22.4 ps
     - 160.2 ps
     -

The jitter is 368.6 ps at tt and 736.7 ps at ss. On the extracted cell the
slowest step is not the one that the schematic probe of the library
architecture named (011 to 001), although that step comes within 22 ps at tt.
In the step from 010 to 110, H falls through the nMOS pair, HB rises through
the XNOR's nMOS pair to its weak high, and SI is pulled low by MB1, whose gate
is HB. SI therefore falls slowly, and the restoring stage takes half the
delay on that edge. In the step from 011 to 001 the parts are the ones that
the probe described, with H falling through the pMOS pair to its weak low,
but each is 2.4 to 4.9 times as long as the schematic probe of the library
architecture found. The fastest step
leaves H and HB where they were, so S follows CI through one transmission
gate and the restoring stage.

History of H and HB
-------------------

H and HB float in some states, so a step can start from different levels. The
study runs each final step below after each of the seven other earlier
states. Each run starts at the operating point of the earlier state, holds it
2 ns, then takes the two steps. The run whose earlier state matches the
pattern's gives the pattern's S delay to 0.1 ps in every case.

.. list-table::
   :header-rows: 1
   :widths: 16 8 24 24 28

   * - Final step
     - Corner
     - Start level
     - S delay
     - CO delay
   * - 000 to 100
     - tt
     - H -32.2 to 38.2 %
     - 373.6 to 482.5 ps
     - 410.9 to 414.8 ps
   * - 000 to 100
     - ss
     - H -35.5 to 41.1 %
     - 609.8 to 803.1 ps
     - 692.6 to 705.1 ps
   * - 001 to 011
     - tt
     - H -31.0 to 39.4 %
     - 296.5 to 334.8 ps
     - 311.2 to 329.8 ps
   * - 001 to 011
     - ss
     - H -32.4 to 42.8 %
     - 499.2 to 565.9 ps
     - 522.6 to 560.4 ps
   * - 110 to 010
     - tt
     - HB 62.0 to 126.7 %
     - 389.2 to 421.4 ps
     - 211.1 to 343.0 ps
   * - 110 to 010
     - ss
     - HB 58.2 to 124.4 %
     - 634.5 to 688.3 ps
     - 433.8 to 572.8 ps
   * - 111 to 101
     - tt
     - HB 63.4 to 130.2 %
     - 275.5 to 318.0 ps
     - CO does not switch
   * - 111 to 101
     - ss
     - HB 60.3 to 132.0 %
     - 457.3 to 535.8 ps
     - CO does not switch
   * - 010 to 110
     - tt / ss
     - H and HB driven
     - 478.3 / 919.3 ps
     - 405.8 / 685.5 ps

When A and B fall together (from 110 or 111), the coupling of both inputs
drives H below ground, and after the step H holds -32 % of the supply at tt,
because the pMOS pair is off. When they rise together, HB is driven above the
supply and holds 127 to 132 % after the step. The peaks during the step lie
further out (Circuit on the ember_fadb_1 page). The next step must first
bring the node back. For
the step from 000 to 100, S is slowest after 111 and fastest after 100, with
109 ps between them at tt and 193 ps at ss. At tt the slowest of these runs
(482.5 ps) is 4.2 ps slower than the slowest step of the 64-transition
pattern, because the pattern enters each state from only some of the others.
The slowest step of the pattern, from 010 to 110, starts with H and HB
driven, and its delay does not depend on history.

Current between the input drivers
---------------------------------

A and CI of the core reach source and drain terminals, so a driver can send
current through the cell into another driver without passing the cell's VDD
(DR-10). The cross_fadb bench of ``make benches`` runs the whole ember_fadb_1
through the 64-transition pattern with 5 ns steps and each pin behind a 0 V
source, and reads each pin's current as its mean over the last nanosecond of
the step (see Benches and figures). The table gives, for each input state,
the way into it that carries the most, from the run of ``make benches`` at
commit 9602507.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - A B CI
     - Between the drivers, tt / ss
     - Entered from, tt / ss
     - H, tt / ss
     - HB, tt / ss
   * - 0 0 1
     - 0.603 / 0.396 uA
     - 100 / 100
     - 36.1 / 38.0 %
     - 100.0 / 100.0 %
   * - 1 1 0
     - 0.380 / 0.283 uA
     - 100 / 100
     - 0.0 / 0.0 %
     - 65.0 / 62.7 %
   * - the other six
     - at most 0.005 / 0.005 uA
     -
     -
     -

With A = B = 0 and CI = 1, H rests at its weak low and half opens the carry
multiplexer's nMOS MM1, which joins CI to COI. The current flows from the CI
driver through MM1 and COI into the A driver. With A = B = 1 and CI = 0, HB
rests at its weak high and half opens the multiplexer's pMOS MM2, and the
current flows from the A driver through COI into the CI driver. Both fall as
H and HB decay from their weak levels over hundreds of nanoseconds.

``tests/test_bench_runs.py`` checks the state 0 0 1 at tt twice. MM1 alone,
simulated at the bench's levels of H, CI and COI, carries 0.54 uA, within
20 % of the 0.60 uA at the CI pin (the rest leaks through the other devices
on CI). The same pattern with each driver's last inverter on rails of its own
and no sense source gives every pin current within 5 %, so the sign and the
size of the pin currents do not rest on the sense sources.

A first version of the bench read each current at the last time point of the
step with a 20 ps time step, and it gave up to 0.9 uA in states where no
device conducts. The current through a voltage source rings from one time
point to the next at such steps. The bench now takes 5 ps steps and the mean
over the last nanosecond.

Checks
------

``tests/test_study.py`` runs in ``make check`` and needs only ``make``. It
builds ember_fadb_1 from its generator, writes the study copy and extracts it
with the committed script, and compares each kind of figure with a second run
made with ideal input ramps and no drivers, or with the same step run alone:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Second measurement
     - Agreement required
   * - Weak low of H (101 to 001, tt)
     - the core with ideal inputs
     - 3 % of the supply
   * - Module delay of H (same step)
     - the same run with ideal inputs
     - 30 % or 15 ps
   * - Chain delay of S4 (001 to 011, tt)
     - the step alone from its operating point, against the same step after
       100
     - 5 %
   * - Jitter parts (010 to 110, tt)
     - the cell with ideal inputs and 4 fF loads
     - 20 % or 10 ps (stage and pass), 30 % or 15 ps (XOR)
   * - H after A and B fall together (110 to 000, tt)
     - the cell with ideal inputs
     - 50 mV

Two cases stay in as listed misses (strict xfail). After A and B fall
together, the S delay of the next step (000 to 100) behind the two-inverter
driver is about 100 ps longer than behind an ideal ramp at tt, because the A
driver must lift H from below ground through MD4. An ideal source hides that
load (DR-15), so the ideal-input deck is no second measure of this delay.

The jitter parts missed from the short-net layout (cccd162) on. In the step
010 to 110 at tt, HB's last crossing comes after SI's behind the drivers,
but 8 ps before it with ideal inputs. The cut takes the later of H and HB
that crosses before SI, so the two runs cut at different nets. The drivers'
run gives 138.0 ps of XOR and 98.9 ps of pass delay, and the ideal run
202.7 ps and 8.0 ps, while the stage parts agree (235.2 and 212.2 ps). The
cut jumps where HB and SI cross together, so the comparison holds only while
both runs cross in the same order. The test's run of ``make test`` on
cccd162 gave these figures.

The tests also check that every label lies on metal of its own net and that a
label moved onto another net is refused, that a netlist without MD7 or with
MB2 at the wrong width is refused by name, that a garbled or truncated
netlist fails, and that the weakest-level, slowest-step and fastest-step
picks choose correctly with unequal values in both orders.

Limits of the study
-------------------

- The chain gives every stage the same A and B, as described above. Other
  operand patterns were not run.
- Levels are read at the end of 2 ns steps. H and HB keep moving after that,
  as the 20 ns levels show.
- Each history run starts at the operating point of its earlier state, so
  histories longer than one step were not run.
- Power is given for the core's pattern run only. The paper's power and
  power-delay rankings were not repeated.
