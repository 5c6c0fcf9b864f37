Adder comparison
================

The library has two full adders. ember_fadb_1 is cell DB of *Performance
Analysis of Low-Power 1-Bit CMOS Full Adder Cells* (Shams, Darwish and
Bayoumi) with two restoring inverters on each output. ember_famir_1 is the
paper's 28-transistor mirror adder with its carry taken through three
inverters instead of one, so that CO lands with S (32 transistors). Both are
compared here with the paper's own mirror adder, drawn as ember_famir_plain
with the sizes of ember_famir_1 and one inverter on each output, and with
the kit adder netlist that Yosys and ABC make on sg13g2_stdcell
(sg13g2_inv_1, sg13g2_nand2_1, two sg13g2_xnor2_1 and sg13g2_o21ai_1).
ember_famir_plain is not a library cell. It is drawn into
``build/reference`` and extracted beside the library.

Every adder runs on its extracted netlist through the same fa64 bench, with
the drivers, loads, reference-driver timing and counting rules of the
Benches and figures page (sections Drivers and loads, Time reference,
History and The gap over the histories). The figures therefore compare
directly, and each column names the ``make benches`` run that made it. The
area of a library cell is its width times the row height, the kit adder's
is the sum of its cells' areas in the kit's typical Liberty, and the kit's
sites are counted from the widths in its LEF. The transistors are counted
in the extracted netlists that the benches ran on.

The tables below are written by ``make adders`` from the results of ``make
benches``. You must run both again after you change an adder, and a test
fails when the tables differ from the figures of the build. A transition is
given by its two states of A, B and CI, with the state before it and its
step in the order-3 sequence. The power-delay product is the mean power
times the largest delay of the later output, which is the delay that sets
the clock period of the array.

.. include:: adders_figures.rst

What the figures show
---------------------

ember_famir_1 has the smallest gap of the four adders at both corners,
75.8 ps at tt and 128.0 ps at ss, but it misses both gap rows (60 and
95 ps). Its three carry inverters take the gap of the paper's cell, which
has one, from 129.6 to 75.8 ps at tt. They do not lower the jitter, which S
sets in every mirror adder: S waits for COB in the sum gate, and its delay
runs from 156.8 ps (000 to 111) to 360.7 ps (100 to 000) at tt. The sizing
loop of the paper sized the plain cell for the power-delay product and left
most devices at the smallest width, so both mirror adders are slower than
the kit adder netlist and spread their sum delay more (203.9 against
151.5 ps at tt). The plain mirror has the lowest power and power-delay
product of the three cells drawn here.

ember_fadb_1 has the largest gap, jitter and sum delay of the four, because
its pass-transistor nets float and remember their history.

The mirror's history spread (20.6 ps at tt) is about the kit adder's, where
cell DB's is about ten times as large, so the uncontacted middle nodes of its
series stacks keep the history small.

Choice of adder per bit
-----------------------

For the array's sum and carry paths, where the clock period is set by the
later output and the gap decides how long the earlier one waits,
ember_famir_1 is the better of the two library adders on every timing
figure at both corners, at 32 sites against 28. ember_fadb_1 is smaller but
about 1.3 times slower on the sum and has three times the gap. On these
figures neither library adder beats the kit adder netlist on delay or
jitter, and the architecture's plan of cell DB on the two low bits and the
mirror on the two high bits of csa4 gives the low bits the slower adder. If
the slice keeps the plan, the low bits set the period, so the two low bits
should also take ember_famir_1 until cell DB's floating nets are resolved,
and cell DB stays in the library for area.
