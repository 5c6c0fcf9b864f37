ember_fadb_1
============

ember_fadb_1 is a full adder built from cell DB of *Performance Analysis of
Low-Power 1-Bit CMOS Full Adder Cells* (Shams, Darwish and Bayoumi, Sections
III and V), re-sized for SG13G2 at 1.2 V. Its 16-transistor core is drawn as
the subcell ember_fadb_core. Two inverters on each core output restore the
swing. They are the one departure from cell DB, and they are the
buffered-output option of Section VI-D of the paper.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - A, B, CI
     - input
     - operands and carry in
   * - S
     - output
     - ``A^B^CI``
   * - CO
     - output
     - ``(A*B)+(CI*(A^B))``
   * - VDD, VSS
     - supply
     - rails

The cell is 28 sites wide (13.44 um), so its area is 45.16 um\ :sup:`2`, equal
to the area goal of the specification. signoff's lvs check of the CI run at
commit ba584dd reported ``ember_fadb_1.area_um2=45.158``.

Circuit
-------

The core holds the three modules of the paper.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Module
     - Devices
     - Function
   * - module1
     - MD1 to MD8
     - Design D of Fig. 3: the 4T XOR (MD1 to MD4) makes H = A xor B and the
       4T XNOR (MD5 to MD8) makes HB at the same time
   * - module2
     - MB1 to MB4
     - Design B of Fig. 6: SI = H xor CI, with a transmission gate that
       passes CI while H is low and two pass devices that pass H and HB
   * - module3
     - MM1 to MM4
     - Fig. 7: COI is CI while H is high and A while H is low

The restoring stage takes SI through SB to S (MS1 to MS4) and COI through COB
to CO (MS5 to MS8). It has no keeper.

Note that H only falls to a weak low through the XOR's pMOS when A and B are
both low, and HB only rises to a weak high through the XNOR's nMOS when both
are high. The core's outputs therefore stop short of the rails in some
states, and the restoring stage is what lets the characteriser and signoff
measure slews between 20 % and 80 %. When A and B switch together, their
coupling drives H below VSS and HB above VDD, at peak by about a junction
drop, so the drain junctions on these nets are forward-biased and the devices
gated by H and HB see more than the 1.6 V SOA values of the kit's model
cards. The nets H, HB, SI and COI carry labels in the top cell, so that
benches can probe them after extraction.

Sizes
-----

The widths come from ``make size``, the sizing loop on the extracted netlist
of each candidate's own layout (see the Sizing page), which writes them into
``ember/cells/fadb_widths.py``. The reports in ``reports/`` come from the
run described under Results on that page.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Devices
     - Width
   * - MD4
     - 0.51 um
   * - MD1, MD6, MD7, MD8, MB2
     - 0.41 um
   * - the other core devices
     - 0.31 um, the smallest contacted width
   * - MS1 / MS2 (first S inverter)
     - 0.50 / 0.50 um
   * - MS3 / MS4 (S output inverter)
     - 0.70 / 0.90 um
   * - MS5 / MS6 (first CO inverter)
     - 0.51 / 0.31 um
   * - MS7 / MS8 (CO output inverter)
     - 0.70 / 0.90 um

Every gate is 0.13 um long. The widest core device is 0.70 um and the widest
stage pMOS 0.90 um, because wider devices would close the gap between the
device rows that the routing needs (see Layout). The cell stays 28 sites
wide and keeps its order of device groups: the placement search, run again
after each kept step, found the same order every time.

The loops on extracted netlists widened MD4, MD7 and MD8 in module1, then
MB2, MD6, MD4 and MD1 in the whole cell, and the stage step widened MS5
twice. None of the neighbours of the final point lowered its figure. The
stage step stopped with both output inverters at their largest widths, at a
gap of 223.1 ps at tt and 354.2 ps at ss on the sizing bench, far above the
rows fadb_gap_tt (60 ps) and fadb_gap_ss (95 ps). The rows are judged by the
fa64_fadb bench on the extracted cell, with an extracted ember_latp_1 on each
output, over every history of every transition (see Delays and history
below). Re-sized on extracted netlists below gives its figures before and
after the re-size, beside the kit adder netlist. All four rows still miss
and stand on the pending list with the new values. The datasheet of
ember_fadb_1 gives every figure beside the kit adder's, and the figures
before the re-size beside those of its build. It reads the figures before the
re-size from ``reports/fa64_before_resize.csv``, whose first line names the
run that gave them, and fails when the report is missing or lacks a figure.

Re-sized on extracted netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures are from ``make benches``: the re-laid cell at the widths of the
schematic loop at commit f78b95d, and the re-sized cell in the run of the
change that added ``ember/cells/fadb_widths.py``, except the two bound rows,
which name their runs; the ``make benches`` run of 0367179 gave the re-sized
column's seen gap and jitter to within 0.1 ps. The
kit adder netlist runs in the same bench (fa64_kit) and did not change.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, tt / ss
     - Re-laid
     - Re-sized
     - Kit adder netlist
   * - fa64 gap seen within one occurrence (ps)
     - 218.7 / 350.3
     - 223.5 / 353.8
     - 117.2 / 192.8
   * - fa64 gap, one-state bound (ps), ``make benches`` of 0367179
     - not run
     - 223.5 / 354.7
     - 117.2 / 192.8
   * - fa64 gap, two-state bound (ps), ``make history`` of 0367179
     - not run
     - 223.6 / 354.9
     - 117.4 / 193.3
   * - fa64 jitter (ps)
     - 353.4 / 714.2
     - 354.5 / 708.9
     - 151.5 / 243.7
   * - fa64 largest sum delay (ps)
     - 469.8 / 908.1
     - 465.9 / 894.7
     - 222.3 / 358.1
   * - fa64 largest carry delay (ps)
     - 376.3 / 625.2
     - 388.9 / 646.5
     - 193.6 / 306.7
   * - fa64 largest history spread (ps)
     - 202.7 / 464.1
     - 213.9 / 483.7
     - 19.8 / 42.0
   * - fa64 power (uW)
     - 13.1 / 10.5
     - 13.46 / 10.84
     - 16.34 / 13.05
   * - module1 H low (% of VDD)
     - 35.7 / 37.6
     - 35.2 / 36.9
     - -
   * - module1 HB high (% of VDD)
     - 65.4 / 63.0
     - 65.9 / 63.8
     - -
   * - chain4_fadb ripple (ps)
     - 931.4 / 1553.4
     - 929.7 / 1554.3
     - -

The re-size took 4 ps off the largest sum delay at tt and 13 ps at ss, and
made CO later by 13 and 21 ps, so the gap grew by 4.8 ps at tt and 3.5 ps at
ss, and the jitter moved by about 1 ps at tt and fell by 5 ps at ss. The cell
is still about twice as slow as the kit adder netlist, with twice its gap and
more than twice its jitter, so the failing case of DR-21 still stands: what
holds the jitter is the history spread of the floating nets, which no width
step within the rows reduced. The sizing bench, with the latch's two input
gates on each output in place of the extracted latch, gave the final cell a
gap of 223.1 / 354.2 ps, a jitter of 354.9 / 709.8 ps and a largest sum delay
of 466.7 / 895.8 ps (``reports/sizing_stage.csv``), within 1 ps of fa64_fadb,
a second simulation of the same netlist by another deck.

Layout
------

Both device rows run the whole width of the cell. They are built from six
device groups (``GROUPS`` in ``ember/cells/fadb.py``): the CO inverters, the
XOR and XNOR pairs of module1 (MD5, MD6 under MD3, MD4), the two stacks of
module1 (MD1, MD2 under MD7, MD8), the carry multiplexer, the sum module and
the S inverters. The placement search (``make place``, see Device groups and
the placement search on the Row template page) chose their order and flips,
which ``ember/cells/fadb_order.py`` holds: from left to right the CO
inverters, the multiplexer, the pairs mirrored, the stacks, the sum module
mirrored and the S inverters. The four core groups stay side by side, and
the core subcell is the slots from the multiplexer's first node to the sum
module's last. The multiplexer now stands beside the CO inverters, so COI
runs over three columns, where it crossed the whole core before.

A node's Metal1 stub runs from its contact column to one Metal2 track per net,
and a gate reaches its track through a poly contact in the gap between the
rows. A small router in ``ember/layout/channel.py`` picks the track height of
each net. Nets whose spans overlap keep a Metal2 pitch (0.41 um) apart, and
the two stubs of one column keep two Via1 landings and M1.b apart. A Metal2
track runs only between the first and last Via1 of its net. After the heights
are found, the router spreads the tracks of H, HB, SI and COI apart where the
channel has room. Columns stand 0.39 um apart, so stubs, gate pads and Via1
landings of two columns never meet. Where two gates of one diffusion strip
differ in width, the wider Activ stops Act.c (0.23 um) short of the narrower
gate, and contacts stay inside the narrower width.

No device of this cell is wider than its row holds or weaker than the
smallest contacted width, so it has no fingers and no series pair (see Wide
and weak devices on the Row template page).

The Metal2 is written to the LEF as an obstruction. The pins are on Metal1
and lie on the Metal2 tracks of the template. CO and S are the end columns,
and A, B and CI are the first node columns where both rows carry the input,
each moved onto a Metal2 track.

Wiring before and after the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout (commit 936bab6) and the searched one (cccd162) were both
extracted by ``signoff extract`` in ``make``, and ``make wiring`` summed each net's
capacitors. The figure is the sum of the netlist's capacitors on the net, so
a coupling capacitor counts on both of its nets. The first column is
``make wiring`` run on the extraction of 936bab6, the second is
``reports/wiring_ember_fadb_1.csv``.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 42

   * - Net
     - First layout (fF)
     - Searched (fF)
     - Change
   * - H
     - 4.69
     - 3.59
     - -23 %
   * - HB
     - 4.03
     - 3.27
     - -19 %
   * - COI
     - 3.27
     - 1.76
     - -46 %
   * - SI
     - 1.61
     - 1.72
     - +7 %
   * - A
     - 3.71
     - 3.35
     - -10 %
   * - B
     - 2.18
     - 2.78
     - +28 %
   * - CI
     - 2.17
     - 3.30
     - +52 %

COI fell to about half. H and HB fell by a fifth, not to half, because both
nets reach every core group: the pairs and stacks make them, and the
multiplexer and the sum module take them as gates and pass them, so their
tracks cross the whole core in any order. Most of their wiring is coupling:
in the searched layout 0.89 fF of H's 3.59 fF is to HB, 0.82 fF to A and
0.49 fF to B, much of it between the Metal1 stubs and contact columns of
neighbouring columns. CI grew, because the multiplexer and the sum module no
longer stand side by side, so CI's track now crosses the core.

Three orders were extracted and run through fa64_fadb at tt and ss in a
separate run of the bench on the tree of cccd162, each with the track
spreading; the order was set in that run only. The first layout's order gave H 3.68 fF and HB
3.56 fF, so spreading alone gives most of the gain on H. An order that the
objective with weak nets and inputs weighted alike picks (CO inverters,
stacks, pairs, multiplexer, sum module mirrored, S inverters) gave H 3.84,
HB 3.16, COI 2.82 and CI 2.98 fF.

Benches before and after the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures are from ``make benches``: the first layout's at commit 936bab6
and the searched layout's at cccd162, which re-laid it. The kit adder
netlist runs in the same bench (fa64_kit) and did not change.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, tt / ss
     - First layout
     - Searched
     - Kit adder netlist
   * - fa64 gap (ps)
     - 90.9 / 233.1
     - 123.7 / 323.2
     - 115.8 / 190.6
   * - fa64 jitter (ps)
     - 368.8 / 736.5
     - 353.2 / 713.3
     - 149.3 / 240.1
   * - fa64 largest sum delay (ps)
     - 476.0 / 915.9
     - 469.8 / 908.1
     - 220.2 / 354.6
   * - fa64 largest carry delay (ps)
     - 429.5 / 710.9
     - 376.1 / 624.8
     - 191.5 / 302.9
   * - fa64 power (uW)
     - 13.31 / 10.66
     - 12.86 / 10.33
     - 16.35 / 13.06
   * - module1 H low (% of VDD)
     - 36.1 / 38.0
     - 35.7 / 37.6
     - -
   * - module1 HB high (% of VDD)
     - 65.0 / 62.7
     - 65.4 / 63.0
     - -
   * - chain4_fadb ripple (ps)
     - 1038.9 / 1737.8
     - 931.4 / 1553.4
     - -

The shorter COI brings CO forward by 53 ps at tt, and the ripple chain, which
runs through the carry, by 10 %. The sum, whose slowest steps go through H
and HB, gains 6 ps. The gap therefore grew, because it is the distance
between the two outputs and only CO moved. The jitter fell by 4 %. The
order that weights inputs alike gave 458.2 / 886.4 ps of largest sum delay,
108.7 / 261.2 ps of gap and 343.8 / 695.1 ps of jitter, and the first order
with spreading 464.3 / 893.7 ps, 97.4 / 259.5 ps and 353.9 / 709.3 ps; the
committed order is the search's, with its objective as specified. The
layout alone moves fa64_fadb only a little towards the figures without
wiring (222 ps of largest sum delay at tt). The sizing loop on extracted
netlists then sized the cell on this wiring (see Sizes).

How much each net's wiring costs was measured once, outside the make
targets: fa64_fadb at tt ran through the project's bench code on the
extracted netlist of cccd162 with the capacitors that touch some nets
removed, the junctions kept.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Capacitors removed
     - Largest sum delay (ps)
     - Gap (ps)
     - Jitter (ps)
   * - none
     - 469.8
     - 123.7
     - 353.2
   * - those on H or HB
     - 285.2
     - 82.5
     - 173.4
   * - those on H, HB, SI or COI
     - 229.0
     - 60.9
     - 132.8
   * - those on A, B or CI
     - 410.4
     - 117.8
     - 306.2
   * - those on SB, COB, S or CO
     - 396.7
     - 103.5
     - 309.9
   * - every capacitor
     - 203.1
     - 60.5
     - 130.1

The wiring of H and HB alone holds about 185 ps of the largest sum delay and
180 ps of the jitter, and that of the four weak nets nearly all the loss to
the wiring-free cell. Those are the nets to cut first, in the sizing and in
any later layout. A finer grouping, with module1's pairs split so that the
sum module shares their HB and H column, shortened the weak nets' Metal2 by
5 %, but its extraction gave H 3.54 fF and HB 3.39 fF, no gain, and it was
not kept.

Delays and history
------------------

H, HB and COI float in some input states, so the delay of a transition
depends on the states that came before it. Until commit f78b95d the fa64
benches took each of the 64 transitions once, in one order, and so measured
one sample of each. fa64_fadb and fa64_kit now run the sequence of the
History section of the Benches page, in which every transition follows every
state, and take each figure over every occurrence. The older pattern still
runs in ``make benches`` as fa64_fadb_walk and fa64_kit_walk. Both columns
of each pair below come from the ``make benches`` run of commit f78b95d. The
one-order figures equal those of the searched layout above to within 0.5 ps,
because neither the cell nor the walk changed.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure, tt / ss
     - ember_fadb_1, one order
     - ember_fadb_1, every history
     - Kit adder, one order
     - Kit adder, every history
   * - Gap (ps)
     - 123.7 / 323.2
     - 218.7 / 350.3
     - 115.8 / 190.6
     - 117.2 / 192.8
   * - Jitter (ps)
     - 353.2 / 713.3
     - 353.4 / 714.2
     - 149.3 / 240.1
     - 151.5 / 243.7
   * - Largest sum delay (ps)
     - 469.8 / 908.1
     - 469.8 / 908.1
     - 220.2 / 354.6
     - 222.3 / 358.1
   * - Largest carry delay (ps)
     - 376.1 / 624.8
     - 376.3 / 625.2
     - 191.5 / 302.9
     - 193.6 / 306.7
   * - Largest history spread (ps)
     - -
     - 202.7 / 464.2
     - -
     - 19.8 / 42.0
   * - Power (uW)
     - 12.86 / 10.33
     - 13.11 / 10.54
     - 16.35 / 13.06
     - 16.34 / 13.05

The gap grew by 95 ps at tt. In the one order it was set by the step from
A, B, CI = 1, 0, 0 to 1, 1, 0. Over every history it is set by the step from
1, 1, 0 to 0, 1, 0 entered from 0, 0, 0, which gives S at 391.4 ps and CO at
172.7 ps at tt (642.6 and 292.3 ps at ss). The largest
delays and the jitter hardly moved, because the slowest and the fastest
occurrences were already in the one order. The kit adder's figures moved by
at most 4 ps.

The largest history spreads of ember_fadb_1 in the same run:

.. list-table::
   :header-rows: 1
   :widths: 22 10 24 24 20

   * - Transition (A B CI), tt / ss
     - Output
     - Smallest delay (ps), state before
     - Largest delay (ps), state before
     - Spread (ps)
   * - 111 to 110
     - S
     - 125.3 / 205.5, after 000
     - 327.9 / 669.6, after 101
     - 202.7 / 464.1
   * - 000 to 001
     - S
     - 122.9 / 199.1, after 111
     - 275.3 / 557.6, after 101
     - 152.4 / 358.5
   * - 110 to 010
     - CO
     - 172.7 / 292.3, after 000
     - 286.0 / 476.0, after 110
     - 113.2 / 183.7
   * - 000 to 100
     - S
     - 340.7 / 558.2, after 101
     - 433.0 / 721.3, after 111
     - 92.3 / 163.1
   * - 001 to 101
     - CO
     - 174.8 / 297.4, after 111
     - 254.8 / 433.8, after 010
     - 80.0 / 136.4

Each of the five spreads is the largest at both corners, from the same
states. The kit adder's largest spread (19.8 ps at tt, 42.0 ps at ss) is a
pulse of CO in the step from 1, 1, 0 to 1, 0, 1, in which CO should stay
high, and which crosses 50 % in only some of the histories at ss. Where a kit
output changes value, its delay moves with the history by at most 6.7 ps at
tt and 11.2 ps at ss.

``tests/test_bench_runs.py`` checks one occurrence against a second
simulation. It takes the earliest occurrence whose delay differs by more
than 50 ps from the first occurrence of its transition, at tt: S in the step
from 0, 0, 0 to 0, 0, 1 after 0, 1, 0 (step 29 of the sequence, 275.1 ps,
against 146.4 ps in step 3). It runs the sequence up to 0.5 ns before the
end of the state 0, 1, 0, carries every node voltage into a new deck as
``.ic``, and runs the word's three states alone. The two delays agree within
1 ps.

Characterisation
----------------

Liberty holds one arc per side state, with ``when`` and ``sdf_cond``, for each
input to each output. The default arc of each pair is the slowest of them.
Because H settles slowly at its weak levels, each characterisation window of
this cell lasts 1.5 ns plus the ramp plus 25 ns per pF, where an inverter's
lasts 0.4 ns plus the same. Liberty leakage is the current from the cell's
own VDD only. A current that flows from one input driver to another through a
half-on pass device is not in it (DR-10).

The Verilog model takes its path delays from the default arcs of the typical
Liberty at the nominal point. ``tests/test_icarus.py`` runs the exhaustive
pattern of 64 transitions on ``verilog/ember_fadb_1.v`` in Icarus and compares
S and CO after every transition with a reference built from the kit's own
Verilog models of the kit adder netlist (sg13g2_inv_1, sg13g2_nand2_1, two
sg13g2_xnor2_1 and sg13g2_o21ai_1).
