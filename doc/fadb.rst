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
measure slews between 20 % and 80 %. The nets H, HB, SI and COI carry labels in
the top cell, so that benches can probe them after extraction.

Sizes
-----

The widths come from ``make size`` (see the Sizing page). The reports in
``reports/`` were written by the run committed in 0ad2609.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Devices
     - Width
   * - MD3, MD7, MD8
     - 0.41 um
   * - MB2
     - 0.51 um
   * - the other core devices
     - 0.31 um, the smallest contacted width
   * - MS1 / MS2 (first S inverter)
     - 0.40 / 0.50 um
   * - MS3 / MS4 (S output inverter)
     - 0.50 / 0.70 um
   * - MS5 / MS6 (first CO inverter)
     - 0.31 / 0.31 um
   * - MS7 / MS8 (CO output inverter)
     - 0.70 / 0.90 um

Every gate is 0.13 um long. The widest core device is 0.70 um and the widest
stage pMOS 0.90 um, because wider devices would close the gap between the
device rows that the routing needs (see Layout).

The loop stopped early. In the module1 loop, one widening lowered the
power-delay product. In the loop on the whole cell, four widenings did. On
the schematic, the stage step ended at a gap of 84.4 ps at tt and 134.0 ps at
ss, which is above the rows fadb_gap_tt (60 ps) and fadb_gap_ss (95 ps).
These are schematic figures from ``reports/sizing_stage.csv``. The rows are
judged by the fa64_fadb bench on the extracted cell, with an extracted
ember_latp_1 on each output. In the runs of ``make benches`` and ``signoff
sim`` at 790f5ec, it gives a gap of 90.9 ps at tt and 233.1 ps at ss and a
jitter of 368.8 ps and 736.5 ps. All four rows miss and stand on the pending
list with these values. In the same ``make benches`` run, the kit adder
netlist gives 115.8 ps and 190.6 ps of gap and 149.3 ps and 240.1 ps of
jitter through the same bench, so the extracted cell has a smaller gap at tt
but a larger one at ss, and more than twice the jitter. The datasheet of
ember_fadb_1 gives every figure beside the kit adder's.

Layout
------

Both device rows run the whole width of the cell. From left to right they
hold the CO inverters, the XNOR pair of module1 (MD5, MD6 under MD3, MD4), the
XOR stack (MD1, MD2 under MD7, MD8), the carry multiplexer, the sum module and
the S inverters. The core is the subcell from the B node to the sum module's
last node.

A node's Metal1 stub runs from its contact column to one Metal2 track per net,
and a gate reaches its track through a poly contact in the gap between the
rows. A small router in ``ember/layout/channel.py`` picks the track height of
each net. Nets whose spans overlap keep a Metal2 pitch (0.41 um) apart, and
the two stubs of one column keep two Via1 landings and M1.b apart. Columns
stand 0.39 um apart, so stubs, gate pads and Via1 landings of two columns
never meet. Where two gates of one diffusion strip differ in width, the wider
Activ stops Act.c (0.23 um) short of the narrower gate, and contacts stay
inside the narrower width.

The Metal2 is written to the LEF as an obstruction. The pins are on Metal1
and lie on the Metal2 tracks of the template. CO and S are the end columns,
A, B and CI are node columns where both rows carry the input, each moved onto
a Metal2 track.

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
