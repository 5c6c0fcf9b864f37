ember_famir_1
=============

ember_famir_1 is a full adder built from the 28-transistor mirror adder, the
CMOS reference cell of *Performance Analysis of Low-Power 1-Bit CMOS Full
Adder Cells* (Shams, Darwish and Bayoumi, Section II), re-sized for SG13G2 at
1.2 V. The carry gate makes the inverted carry COB and the sum gate makes the
inverted sum SB from COB, so the sum arrives one gate after the carry. The
paper's cell takes each output through one inverter. ember_famir_1 takes
COB through three inverters instead, so that CO lands with S. This is the
one departure from the paper's cell, and it adds four transistors.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - A, B, CI
     - input
     - operands and carry in, gates only
   * - S
     - output
     - ``A^B^CI``
   * - CO
     - output
     - ``(A*B)+(CI*(A^B))``
   * - VDD, VSS
     - supply
     - rails

The paper's cell is drawn beside it as ember_famir_plain, with the same
sizes and one inverter on each output. It is not a library cell. ``make
views`` draws it into ``build/reference/`` and ``make extract`` extracts it,
so that the sizing loop and the adder comparison can run on its layout.

Circuit
-------

Each line of the table is one gate. The devices are named in
``ember/cells/mirror.py``, and ``ember/cells/famir.py`` adds the carry
inverters.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Gate
     - Devices
     - Pull-down network (the pull-up is its mirror image)
   * - Carry, COB
     - MC1 to MC10
     - A or B (MC1, MC2) in series with CI (MC3), beside A and B in series
       (MC4, MC5)
   * - Sum, SB
     - MS1 to MS14
     - A, B or CI (MS1 to MS3) in series with COB (MS4), beside A, B and CI in
       series (MS5 to MS7), with A next to SB and CI at the rail
   * - S inverter
     - MI1, MI2
     - SB to S
   * - Carry inverters
     - MI3 to MI8
     - COB to C1, C1 to C2, C2 to CO (ember_famir_plain has MI7 and MI8 only,
       COB to CO)

Layout
------

The cell has two device rows, as every cell of the library, and its device
groups are ordered by the placement search (``make place``). Each series
stack of three or two devices is one strip of shared diffusion with no
contact on its middle nodes (n2, n4, n5 and p2, p4, p5), because the charge
of those nodes carries history from one state to the next and wiring on them
makes it worse (see Benches, History). The parallel devices of each gate
share their inner node (n1, p1, n3, p3) at two contacts, and these nodes and
COB and SB are the nets that the search keeps short first.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - NMOS row (PMOS row likewise)
   * - ``carry_parallel``
     - n1 MC2 VSS MC1 n1 MC3 COB
   * - ``carry_series``
     - COB MC5 - MC4 VSS
   * - ``sum_parallel``
     - SB MS4 n3 MS1 VSS MS2 n3 MS3 VSS
   * - ``sum_series``
     - SB MS5 - MS6 - MS7 VSS
   * - ``s_inverter``, ``co_inverter``
     - S MI1 VSS, CO MI7 VSS
   * - ``co_first``, ``co_second``
     - C1 MI3 VSS, C2 MI5 VSS (ember_famir_1 only)

A, B and CI each reach eight or six gates across most of the cell, and the
inner nodes of a parallel group take two more Metal2 tracks where that group
stands. The channel between the rows holds six Metal2 heights at the
0.41 um pitch, so few orders route. The search therefore starts from an
order given in the cell's source (``START``), which shares the SB column of
the two sum groups and brings COB from the carry side only. An output pin
sits on its node column and reaches the nearest Metal2 track on Metal1, so
the search also refuses an order in which that Metal1 would come too close
to the column beside it (``crowded_pin``).

The generator draws every gate on a 0.39 um pitch from the node beside it,
also across an uncontacted node. With that pitch the plain cell's 28
transistors fit in 28 sites (12.96 um of rows), but ember_famir_1 needs 32
sites (15.21 um of rows in 15.36 um), against the area goal of 28 sites
(45.16 um\ :sup:`2`). Its area is 51.61 um\ :sup:`2`, and the goal stays on
the pending list with that figure. Four extra devices cost about 1.6 um of
rows, and the pin columns, which must land on Metal2 tracks, cost the rest.

Sizing
------

The widths come from two runs of ``make size`` on extracted layouts (see
Mirror adder on the Sizing page). The paper's loop sized the plain cell from
the smallest width for the power-delay product, and a stage step of the
project's own then sized the three carry inverters of ember_famir_1 against
the gap and jitter rows. ``ember/cells/famir_widths.py`` holds the result,
and both cells read it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Devices
     - Width (um)
     - Set by
   * - MC9
     - 0.71
     - loop
   * - MC7, MI2
     - 0.51
     - loop
   * - MC1, MC4, MC6, MS8, MS14
     - 0.41
     - loop
   * - every other device of the gates, MI1
     - 0.31
     - loop
   * - MI3, MI4 (COB to C1)
     - 0.31, 0.45
     - stage step
   * - MI5, MI6 (C1 to C2)
     - 0.31, 0.35
     - stage step
   * - MI7, MI8 (C2 to CO)
     - 0.31, 0.31
     - loop, kept by the stage step

On the sizing bench (S and CO into the latch input and 2 fF) the stage step
lowered the gap from 83.8 to 76.0 ps at tt and from 142.3 to 128.9 ps at ss
by narrowing the pMOS of the second carry inverter, so that CO leaves a
little later. The jitter, 205.1 ps at tt and 333.3 ps at ss, did not move:
it is set by S, whose delay follows COB through the sum gate. The step
stopped when no carry inverter one step wider or narrower lowered its
objective, and narrower than 0.31 um is not a step of the loop.

Figures
-------

The datasheet of ember_famir_1 gives its Liberty delays, its figures in the
fa64 bench and the specification rows, and the Adder comparison page sets
them beside ember_fadb_1, the plain cell and the kit adder netlist. In
``make benches`` of 0aba456 the cell misses all four of its rows: a gap of
75.8 ps at tt and 128.0 ps at ss against 60 and 95 ps, and a jitter of
203.9 and 331.3 ps against 75 and 115 ps. The S inverter and the last carry
inverter are small (0.31 um nMOS), so S falls slowly into a large load, and
characterisation gives each edge a 3 ns window (``SETTLE_NS``) to settle
within 2 % of the rail at ss into 75 fF.

Over every two-state history, in the order-4 run of ``make history`` on the
same netlists, the gap bound is 75.8 ps at tt and 128.6 ps at ss, and the
jitter 210.6 and 343.3 ps. The middle nodes of the stacks carry no contact,
so the history spread of a transition stays near 20 ps at tt, about that of
the kit adder netlist.

