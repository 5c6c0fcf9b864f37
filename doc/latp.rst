ember_latp_1
============

ember_latp_1 is a positive latch for the pipeline ranks of the carry-save
array. Q follows D while GATE is high and holds its value while GATE is low.
D drives only the gates of a clocked inverter, so an adder output can drive
it directly. The cell is sized so that GATE to Q is the same for rising and
falling data at both corners, which keeps the latch from moving edges with
the data.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data
   * - GATE
     - input
     - enable, transparent while high
   * - Q
     - output
     - stored value (Liberty state ``IQ``)
   * - VDD, VSS
     - supply
     - rails

The cell is 16 sites wide (7.68 um), so its area is 25.80 um\ :sup:`2`,
against the specification's goal of at most 27.42 um\ :sup:`2` and the
30.84 um\ :sup:`2` of sg13g2_dlhq_1.

Circuit
-------

The latch holds 16 transistors. GATE makes GN and G through two inverters.
The input stage is a clocked inverter that drives the storage node X with
the inverse of D while GATE is high. A second clocked inverter, driven by XB,
closes the loop while GATE is low. Q is the inverse of X through its own
inverter, so the load on Q never reaches the loop.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Devices
     - Role
     - nMOS width (um)
     - pMOS width (um)
   * - MN1, MP1
     - first clock inverter, GATE to GN
     - 0.41
     - 0.61
   * - MN2, MP2
     - second clock inverter, GN to G
     - 0.41
     - 1.01
   * - MN4, MP4
     - input stage, gates on D
     - 0.82
     - 1.00
   * - MN3, MP3
     - input stage, clocked (G and GN), next to X
     - 0.82
     - 1.00
   * - MN5, MP5
     - X to XB
     - 0.31
     - 0.31
   * - MN6, MN7, MP6, MP7
     - feedback clocked inverter, XB to X
     - 0.31
     - 0.31
   * - MN8, MP8
     - output inverter, X to Q
     - 0.74
     - 1.12

Every length is 0.13 um. The input stage and the output inverter keep the
widths of the schematic probe in the architecture (Latches and clock cells).
On the extracted cell those widths made a rising Q 18.2 ps later than a
falling Q at tt. A rising Q needs X to fall through MN3, whose gate G comes
from the second clock inverter, so MP2 was widened until the two edges met.
The Latch section of the Sizing page lists every sizing that was tried.

Layout
------

Both device rows run, left to right, the output inverter, the input stage,
the feedback stage with the X inverter and, after one diffusion break, the
two clock inverters. The clocked devices MN3 and MP3 take G under GN, and MN6
and MP6 take GN under G. G and GN therefore each run on two Metal2 tracks,
one under the gate pads and one over them, joined on Metal1 at a node
column. D and GATE are gate-only nets, so each pin is a Metal1 shape over its
poly contact. D and GATE each have three free crossings of a Metal1 and a
Metal2 track, and Q has five (``tests/test_pin_access.py``).

The rows fill the 16 sites exactly, so the generator refuses 15 sites
(``tests/test_latch.py``). signoff's pex check reported 8.69 fF of wiring
for the cell in the drawn-check run at commit a8dca22.

Timing
------

The cell's datasheet gives every figure at the nominal point. In the
latch_latp bench of ``make benches``, GATE to Q differs by 0.8 ps between
rising and falling data at tt and by 0.3 ps at ss, against 12.4 ps and
21.1 ps for sg13g2_dlhq_1 in the same run. The specification allows 3 ps.

The balance holds near the nominal point only. Over the Liberty grid of GATE
slews and loads, the largest rise minus fall of ember_latp_1 is +25.7 ps at
tt (200 ps, 75 fF) and +28.3 ps at ss (400 ps, 75 fF), against +33.1 ps and
+26.1 ps for sg13g2_dlhq_1 of the kit twin (800 ps, 75 fF), in the Liberty of
the build at commit 0c4ceec. Most of it comes between 30 fF and 75 fF, where
the rise of Q through MP8 slows more than the fall through MN8 (310 ps
against 237 ps transition at 75 fF and tt). If your latch drives more than
about 30 fF, take the mismatch from the datasheet's table over the grid, not
from the nominal row. ``make grid`` runs the latch_latp deck at each of these
points, stretched in time so that Q settles, and fails when the deck and
Liberty differ by more than 1 ps. In that build they differed by at most
0.13 ps.

The setup of rising D is negative (-33.8 ps in the typical Liberty of
``make lib``, for 0.2 ns slews on both pins). MN3 turns off only when G falls, two inverter delays after
GATE, so a rising D that arrives just after GATE falls still pulls X down.
A falling D needs X to rise through MP3, which GN turns off one inverter
delay after GATE, so its setup is positive (84.6 ps) and its hold negative.
You must time D against both tables. The Characterisation page gives the
pass criterion of each constraint.
