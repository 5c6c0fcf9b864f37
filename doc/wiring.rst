Wiring and junction load
========================

Each net of an extracted cell carries three kinds of load before any gate
capacitance: the capacitance of its own wiring, the junctions of the device
drains and sources on it, and the gates that it drives. ``make wiring`` reads
them from the netlists that ``signoff extract`` writes into
``build/extracted/`` and writes one report per cell into ``reports/``. Use it
to see which nets of a cell carry the most parasitic load.

Running the report
------------------

``make wiring`` runs ``python -m ember.wiring build/extracted reports`` after
the extraction. By default it covers every cell of the library configuration
whose kind is logic or latch (ember_inv_1, ember_fadb_1 and ember_latp_1). You
can name the cells after the two folders instead::

    .venv/bin/python -m ember.wiring build/extracted reports ember_fadb_1

Neither ``make``, ``make check`` nor CI runs it. The committed reports were
written by the run of ``make wiring`` at commit 9733f91, on the netlists
extracted from the committed cells, and that run took 1 s after the
extraction.

A missing netlist or model file, a line that the reader does not know, a
capacitor value that is not a number, a device of another model, a device
parameter other than w, l, ad, pd, as, ps and pre_layout, a multiplier or
finger count other than 1, and a missing kit parameter each stop the run with
an error that names the file and line, and the command exits with 1.

Report
------

``reports/wiring_CELL.csv`` begins with a line that names its generator and a
line that states the conventions. It then holds one row per net:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Contents
   * - ``net``
     - the net, as the cell spells it
   * - ``wiring_ff``
     - the sum of every capacitor of the netlist on the net, in fF. A
       coupling capacitor counts on both of its nets, and a capacitor to VDD
       or VSS counts on the signal net.
   * - ``junction_ff``
     - the zero-bias junction capacitance of every drain and source on the
       net, in fF, by the formula below
   * - ``gates``
     - the number of device gates on the net

The cell's ports come first in their order, then the inner nets by name. VDD
and VSS are left out. There is no total row, because a coupling capacitor
would count twice in it.

Magic writes inner nets in lower case (h, hb, coi). Net names are matched
case-insensitively against the ports and inner nets of the cell's own
netlist, and are written as the cell spells them, so ember_fadb_1 reports H,
HB, SI, COI, SB and COB. A net that the cell does not name, such as the
core's series node xcore_n1, keeps its extracted name.

Junction formula
----------------

The drain junction of a device is

.. math::

   C_j = C_{bot} \cdot AD + C_{sti} \cdot \max(PD - W_E, 0) + C_{gat} \cdot W_E

with AS and PS in place of AD and PD for the source. The effective width is
W\ :sub:`E` = W - 2 WOT. The kit's cards set ``swjuncap = 3``, so PSP takes
the gate edge, one effective width long, out of the given perimeter and
applies the gate-edge capacitance to it. The report reads the parameters from
the kit's model files at run time. The base values come from the
sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp cards of the low-voltage MOS
parameter library, and each is multiplied by its factor in the ``mos_tt``
section of the MOS corner library. Those factors are 1.0. The run stops if
``swjuncap``, ``swjunasym``, ``swgeo`` or ``wvaro`` differs from the values
that the formula assumes (3, 0, 1 and 0).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - nMOS
     - pMOS
   * - cjorbot (F/m\ :sup:`2`)
     - 9.7636e-4
     - 8.6306e-4
   * - cjorsti (F/m)
     - 2.5279e-11
     - 3.1915e-11
   * - cjorgat (F/m)
     - 3.0e-11
     - 2.7474e-11
   * - wot
     - -10 nm
     - 15 nm
   * - W\ :sub:`E`
     - W + 20 nm
     - W - 30 nm

The formula gives the capacitance at zero bias and at the cards' reference
temperature (TRJ = 21 C). It leaves out the fall of the junction capacitance
with reverse bias and its change with temperature.

Comparison with ngspice
-----------------------

The test ``test_drain_junction_agrees_with_ngspice`` of
``tests/test_wiring.py`` checks the formula against ngspice on the two devices
of a hand-written netlist in the form of the extracted ember_inv_1
(``tests/cases/wiring_ember_inv_1.spice``), with the extracted inverter's
widths and an area and perimeter of the same shape. Each
device is simulated on its own at the tt corner (25 C), in one thread, with
every terminal at 0 V. An AC source of 1 V at 1 MHz drives the bulk, and the
drain-to-bulk capacitance is the imaginary part of the drain current divided
by 2πf. A second run makes the drain area and perimeter negligible
(10\ :sup:`-24` m\ :sup:`2` and 1 pm). The test requires the first run, the
difference of the two runs and the second run to lie within 15 % of the whole
formula, of its area and perimeter part, and of its gate-edge part. The run
of the test in the merge of the short-net layout gave these figures, in fF:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Device (drain Y)
     - ngspice
     - formula
     - difference of runs
     - area and perimeter
     - negligible run
     - gate edge
   * - X0, nMOS, ad 0.1864 pm\ :sup:`2`, pd 2.06 um, w 0.8 um
     - 0.2430
     - 0.2379
     - 0.2180
     - 0.2133
     - 0.0250
     - 0.0246
   * - X1, pMOS, ad 0.2796 pm\ :sup:`2`, pd 2.86 um, w 1.2 um
     - 0.3357
     - 0.3274
     - 0.3027
     - 0.2953
     - 0.0329
     - 0.0321

The run with negligible area and perimeter keeps 0.025 to 0.033 fF, which is the
gate-edge term. That is why the formula holds it and takes the effective width
out of the perimeter. ngspice reads 2 to 3 % above the formula in every
column. The formula leaves out the temperature scaling from 21 C to 25 C and
the model's smoothing of the junction voltage near zero, and this difference
was not split further. The comparison was not run at the ss corner or under
bias, and the report is computed at tt only.
