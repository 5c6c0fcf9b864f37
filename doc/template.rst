Row template
============

Every ember-carry cell is drawn on one row template. The numbers below are
defined once, in ``ember/template.py``, and the cells, the LEF writer and the
tests read them from there. The page gives each rule with its reason, so that
you can place the cells in your own rows and check a new cell against them.

Row, site and tracks
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value
     - Note
   * - Row height
     - 3.36 um
     - eight Metal1 pitches
   * - Site
     - ``EmberSite``, 0.48 um by 3.36 um
     - symmetry Y, class CORE; every cell is a whole number of sites
   * - Metal1 tracks
     - horizontal, y = 0.42 k
     - tracks 0 and 8 lie under the rails, tracks 1 to 7 carry signals
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 k
     - one track at the centre of each site
   * - Rails
     - Metal1, 0.26 um wide
     - VSS centred on y = 0, VDD centred on y = 3.36

Rows are flipped in turn and share their rails. A rail of 0.26 um leaves
0.21 um between its edge and a minimum-width wire on track 1 or 7, which is
above the kit's Metal1 spacing of 0.18 um (M1.b). A rail of 0.33 um or more
would take those two tracks away.

Wells and implants
------------------

The cells are tapless. NWell and the PMOS pSD start at the same height in
every cell, so that they merge between neighbours and between the two rows
that share a VDD rail.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Edge
     - Value
     - Note
   * - NWell bottom
     - y = 1.47 um
     - NWell spans y = 1.47 um to 3.60 um
   * - NWell overhang
     - 0.24 um past the left, right and top sides
     - as the kit's cells do
   * - pSD (PMOS)
     - y = 1.47 um to 3.55 um
     - ends exactly at the left and right sides, and 0.19 um past the row
       top, over the VDD rail (see below)
   * - NMOS Activ band
     - y = 0.28 um to 1.16 um
     - NW.d keeps N+ Activ 0.31 um below the NWell
   * - PMOS Activ band
     - y = 1.78 um to 3.06 um
     - NW.c keeps P+ Activ 0.31 um inside the NWell, pSD.i keeps a PFET
       gate 0.30 um below the pSD top

Two more margins follow from the rails and the pSD edge. An NMOS contact on a
net other than VSS must keep its Metal1 0.18 um (M1.b) from the VSS rail, so
the smallest NMOS that holds a contact is 0.31 um wide. pSD ends at the cell
sides, and pSD.c asks it to enclose P+ Activ by 0.18 um, so PMOS Activ stays
at least 0.18 um inside both sides. ember_inv_1 keeps both by its size alone,
and ember_fadb_1 starts and ends its rows 0.18 um inside the sides.

The bottom of the NMOS band leaves room for a 0.18 um gate end cap that stays
0.09 um inside the row, so that the end caps of two mirrored rows keep the
kit's GatPoly spacing (Gat.b).

pSD between rows
----------------

pSD runs 0.19 um past the row top, and ends exactly at the cell sides. This is
the one rule for pSD between rows:

- The pSD of two rows that share a VDD rail overlaps by 0.38 um. Where a cell
  of one row ends at the x at which a cell of the other row begins, and
  nothing beside them carries pSD at the rail, their pSD joins in a step
  0.38 um tall. Without the overhang it would meet at a single point, which
  the kit's DRC reports as pSD.a and pSD.b. The step must be at least pSD.a
  (0.31 um) tall, so the overhang is at least 0.155 um.
- A tap in the other row has its N+ NWell tie 0.30 um from the rail centre,
  so the overhang stays 0.11 um from it, more than pSD.d1 (0.03 um). The
  overhang is at most 0.27 um.
- The NMOS and PMOS device bands are where they were: the overhang adds pSD
  only above the PMOS band, over the rail.

A route probe of packed, flipped rows of ember_inv_1 and ember_tap found the
corner case at x = 60.96 um between rows at y = 13.44 um and 16.80 um, when pSD
still ended at the row top.

Gaps between cells
------------------

A gap of one site is closed by the overhangs: the NWell overhang of 0.24 um on
each side meets across 0.48 um, and the pSD of the cells on either side keeps
0.48 um apart, more than pSD.b (0.31 um).

Every gap of two sites or more must be filled. An open gap of two sites leaves
0.48 um between the NWell edges, less than NW.b (0.62 um), and cuts the NWell
into islands that no tap ties. In block core6 ``ember_tap`` fills such gaps;
later blocks use the fill cells ``ember_fill_1``, ``ember_fill_2`` and
``ember_fill_4``, which are not built yet. A gap of three sites takes a tap
and leaves one open site.

Side margins
------------

Any two cells must abut in any flip. Each cell therefore keeps half of the
kit's spacing from its left and right sides.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Layer
     - From each side
     - Reason
   * - Activ
     - 0.105 um
     - half of Act.b (0.21 um)
   * - GatPoly
     - 0.09 um
     - half of Gat.b (0.18 um)
   * - Metal1, other than rails
     - 0.11 um
     - half of M1.e (0.22 um), which applies to wires wider than 0.3 um
   * - Tap ties
     - 0.24 um
     - the whole of Act.b, whatever the neighbour draws at its side

A cell drawn only to these margins can still break a rule at a row end, where
its side faces nothing. The P+ Activ of ember_inv_1 lies 0.315 um from its
sides, which keeps NW.c and pSD.c there.

Edge array
----------

Sign-off's drc places each cell between taps and its abutment check pairs
cells side by side, so neither sees a side that faces nothing or a cell of
the row above. The edge arrays hold those cases, ``ember_edge`` for the
inverter and both adders and ``ember_edge_latch`` for the latch. Both sign-off
configurations list each array as a cell of its own, so that drc and lvs
judge it. Each row cell has eight rows in an array:

- The first six rows put the cell at both row ends, in both flips, and
  beside a tap on both sides.
- The next two rows share a VDD rail. Cells meet only at a corner across the
  rail in both senses (lower cell left of the upper one, and right of it),
  cells are offset by one site both ways, and a cell stands over gaps of one,
  two and three sites in the other row. The two-site gap is filled with
  ember_tap, the three-site gap with ember_tap and one open site. ember_tap
  stands above a cell and below one.

When you add a row cell, give it its eight rows. The latch has an array of
its own because signoff's logic check simulates each array whole, and its
time grows with the array, while separate arrays run side by side. Where a gap
splits a rail, the array labels each piece of the rail; sign-off takes the
pieces of VDD and of VSS as joined above the array.

Pin access
----------

Signal pins are Metal1 with a shape on the Metal1 pin layer and a label on that
layer in the cell itself. Each pin must hold at least two crossings of a
Metal1 track and a Metal2 track at which a whole Via1 landing fits: a 0.19 um
via with 0.01 um of Metal1 on two sides and 0.05 um on the ends (V1.c and
V1.c1). The layout code refuses a pin that offers fewer.

Metal2 inside a cell
--------------------

Cells use Metal1 only where they can. A cell with more nets than the gap
between its device rows can carry, such as ember_fadb_1, also routes on
horizontal Metal2 inside the cell. The Metal2 of an inner net is written to
the LEF as an obstruction, and the Metal2 of a pin net is written as part of
its pin. The Metal1 pins still lie on Metal2 tracks of the template, but inner
Metal2 can pass close to their crossings. In the searched layout of
ember_fadb_1, A and B have no free crossing, and the router reaches each on
its own Metal2. CI has four free crossings and its own Metal2, and S and CO
have five each. ``tests/test_pin_access.py`` counts them; these counts are
from its run on the short-net layout.

Device groups and the placement search
--------------------------------------

A cell such as ember_fadb_1 gives its two device rows as groups: aligned
pieces of the NMOS and PMOS rows that stay together, such as the two
inverters of an output stage or one module of the adder. A generated module
beside the cell's source (``ember/cells/fadb_order.py``) names the groups
from left to right, each with its NMOS and PMOS piece mirrored or not, and
the cell draws that order. ``make views`` never searches, so a rebuild gives
the same LEF.

Between two groups the diffusion breaks in both rows, unless the facing end
nodes carry one net. Where both rows carry it, the two groups share that node
column. Where one row carries it, that row's diffusion runs on and the left
node of it loses its contact (the right one, where only the left column holds
the net in both rows). Groups of different parts never share diffusion, and
the groups of a part that is drawn as a subcell, such as the adder's core,
stay side by side. Each input pin takes the first node column that holds its
net in both rows, or, for a net on no such column, the first gate column
whose two gates are on it.

``make place`` runs the search (``python -m ember.place``, with the search
itself in ``ember/layout/placement.py``) and writes the order module, whose
first line names its generator. The objective is the
Metal2 span of the nets, from the x of their columns: first the sum over the
weak internal nets that the cell names (H, HB, SI and COI in ember_fadb_1),
then the sum over the inputs, then the sum over every net, each on the
0.005 um grid. An order that does not fit in the cell's sites is refused with
the width its rows need, and the cell is never widened. An order that the
channel router cannot route is refused too. Of two orders with equal
objectives, the one whose list of (group, NMOS mirrored, PMOS mirrored)
sorts first is kept, so an order and its mirror image, which tie, always give
the same choice. The search is a steepest descent from random starts, with
seed 1 and a limit of 20,000 looks at an order (a look at an order seen
before counts too). Each move mirrors one group's rows, swaps two groups or
moves one group. A cell can also refuse an order that its drawing cannot
take: the mirror adders refuse one in which an output pin's Metal1, on its
way to the nearest Metal2 track, would come too close to the next column.
A cell can give the search its first start (``START`` in
``ember/cells/famir.py``), which the random starts then follow.
``tests/test_placement.py`` works the objective of a small
case by hand, and holds a tie, a better order found second and the fit at 28
and 29 sites.

The router keeps the order's nets as short as it draws them. A net that sits
on one column only, in one row or in both rows of a column pair, is joined
there on Metal1 and takes no Metal2 track, and a Metal2 track spans only the
Via1 positions of its net, from the first to the last.

After the order is fixed, the router spreads the tracks of the weak nets
apart where the channel has room. Two tracks that overlap in x cost the sum
of their nets' weights (1 for a weak net, 0 for the others) times their
overlap over the gap between them, and each track in turn moves to the legal
height of least cost, for at most 20 passes. In ember_fadb_1 this lifted H
from 1.705 to 1.905 um and A and B above it, so that H and HB stand 0.70 um
apart instead of 0.50 um.

Wide and weak devices
---------------------

The channel generator draws each cell as two aligned device rows, and a row
holds devices up to a largest width that the cell sets (0.70 um nMOS and
0.90 um pMOS in ember_fadb_1). You draw a wider device as fingers by naming
it in k gate slots of its row, for example ``VSS MN1 Y MN1 VSS`` for an nMOS
of two fingers. Each slot is then one finger of w/k. The netlist line gives w
as the total and the finger count as ``ng=k``, and the CDL keeps one line for
the device with the same w and ng.

``ember.layout.rows.slot_devices`` turns a cell's netlist devices, its two
row strings and the rows' largest widths into the device that each slot
draws, which the channel functions take in place of the netlist devices. It
refuses a device that is wider than its row holds and named in too few slots,
a slot count that differs from the netlist's ng, a finger under the smallest
contacted width of 0.31 um and a finger off the 5 nm grid. Each of these
errors names the device, its width, the row's largest width and the number
of slots that it needs. It also refuses a gate whose neighbouring nodes are
not its drain and source, a gate column with a gate in one row only and a
device in the other kind's row. An uncontacted node (``-``) takes the net of
the contacted node that its diffusion runs on to, or else the one terminal
that the devices on both sides of it share. Such a net must reach no other
device, since no contact joins it to anything. Both drawn cells,
ember_fadb_1 and ember_latp_1, pass their devices through this check.

A device that must be weaker than 0.31 um is drawn as two devices of 0.31 um
in series, which conduct roughly as one of 0.31 um at twice the length, so
every width below 0.31 um gives the same pair. The gated device sits next to
the source and the always-on one next to the drain, which is the output.
This keeps the input's gate-to-drain overlap on the inner node and off the
output, and it keeps the gated device's source on its own net.
``ember.layout.rows.series_pair`` writes both netlist lines and the row
tokens from drain to source, such as ``Z MN5_t:tie - MN5 VSS``, where the
inner node (``MN5_s``) has no contact. It refuses a width of 0.31 um or more.

The always-on gate is tied to the opposite supply (an nMOS to VDD, a pMOS to
VSS). It reaches that supply on a Metal2 track of its own, named with a
suffix (``VDD:tie``), and you give the same suffix to one node of that supply
in the row where the supply sits, so that ``VDD:tie`` goes on a PMOS VDD node.
The node's stub then runs on from its rail to the track. Where one gate column
holds both tied gates, the VDD track runs under the VSS track, so the two ties
must join their supplies on different node columns.

Kit run
~~~~~~~

The finger and series-pair kit run, at commit a8ae58a, drew a scratch cell
(ember_fingers_test, 9 sites) with the project's GDS, CDL and LEF writers.
It holds an inverter of 1.2 um nMOS and 1.8 um pMOS as two fingers each and a
weak inverter whose devices are series pairs, beside ember_tap. The cell and
its sign-off configuration are not part of the library and were not
committed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run`` with drc, lvs, lef and abutment
     - drc and abutment find no violation, and the LEF check passes. lvs
       matches 6 devices and 6 ports.
   * - ``signoff extract``, then a sum of the extracted widths
     - 8 devices. MN1 is 0.60 + 0.60 um and MP1 is 0.90 + 0.90 um, and every
       device of the pairs is 0.31 um, with the tied gates on VDD and VSS.
   * - lvs on a schematic with MN1 at 1.00 um
     - fails, as it must: W=1 in the schematic, W=1.2 in the layout.
   * - lvs on a schematic with MN1 at ng=1
     - passes. Sign-off's LVS compares the total width after it merges
       parallel fingers, so only ``slot_devices`` holds the finger count.
   * - lvs on the layout drawn without the stub from a supply node to its
       tie track
     - fails: VDD lacks one nMOS gate and VSS one pMOS gate.

The run did not extract parasitics, simulate the cell or characterise it, and
no library cell uses fingers or series pairs yet.

Changed netlists
----------------

The generators of ember_fadb_1 and ember_latp_1 draw the devices that the
cell's netlist gives, in the cell's own rows and group order. A sizing
candidate changes their widths, and a test may change their connections.
``ember.cells.changed.netlist`` swaps device lines or widths for one block and
restores the cell afterwards. ``changed.draw`` writes the changed cell's GDS,
CDL and LEF into a folder of its own, beside the tap and the site, with a
configuration that signoff can run, and ``changed.judge`` runs signoff's drc
and lvs on that folder and returns every item that failed.

A generator that cannot draw a netlist cleanly refuses it with a
``ChannelError`` that names the cell, the devices and the nets. It refuses
the following:

* a row that does not fit the device list, as checked by ``slot_devices``
  (see above)
* in ember_fadb_1, a net that both the core and the restoring stage use
  without a port of the core between them, because the rows would join what
  the netlist keeps apart
* a gate on a net that no other column reaches, such as a new net, a net of
  uncontacted diffusion, or a pin that the cell draws on another column
* a pin slot that does not hold its net in both rows. ember_fadb_1 draws
  its pins on node columns only.
* rows whose tracks take no heights. The error gives the smallest set of
  nets that fail together, found by dropping one net at a time in name
  order, with the gates on each.
* two Via1 closer than V1.b (0.22 um). A gate on the same net as the node
  beside it, a diode connection, puts two Via1 of one track 0.39 um apart,
  which leaves 0.20 um between them.

A gate input pin that also takes a track, as D of ember_latp_1 does when a
second gate moves onto it, has its pin Metal1 reach the landing of that
track's Via1, so that no Metal1 notch is left between them.

``tests/test_changed.py`` runs the cases of
``tests/cases/changed_netlists.toml``. Each case is either refused with a
message that names the listed device and net, or drawn and then clean in
signoff's drc and lvs.

Taps
----

``ember_tap`` is two sites wide. It ties the NWell to VDD through N+ Activ and
the substrate to VSS through P+ Activ under pSD. Its pSD stops 0.155 um inside
its sides, so that two taps can abut without breaking pSD.b.

You place ``ember_tap`` at both ends of every row, as endcap master, and at a
pitch of at most 30.72 um inside the row. OpenROAD's ``tapcell -distance D``
places a checkerboard: the taps of the first and the last row are D apart,
and those of every inner row 2 D apart. The inner rows set the limit, so you
set D to 15.36 um or less. Between two taps the farthest N+ Activ is then
(30.72 - 0.48) / 2 = 15.12 um from a tie, where 0.48 um is the width of the tie
Activ. This is within the kit's LU.b limit of 20 um, so every row that follows
the rule keeps LU.b without help from the rows above and below it. A row
shorter than D still gets its two endcaps, and so a tie at each end.

Drawing
-------

Each cell's recipe in ``ember/cells/`` draws on a canvas in micrometres. Where
ihp-gdsfactory imports and serves every layer the cells use, the canvas holds a
gdsfactory component and draws on the layers of the ihp-gdsfactory PDK, which
it makes the active PDK. Each cell then has a ``@gf.cell`` function in
``ember/views/components.py``, with its pins as electrical ports on the
Metal1 pin layer, and in a gdsfactory session you get a cell with::

    import ember
    inverter = ember.component("ember_inv_1")

Where ihp-gdsfactory cannot be imported or lacks a layer, the canvas draws
through klayout.db on the project's own layer map, and ``ember.tech`` says so
on standard error; ``ember.component`` then refuses. Both ways give the same
shapes on every layer. The GDS files carry no timestamps and no context
information, so two builds of the same source give the same bytes.

``make pictures`` writes a PNG of each cell's layout, in the kit's layer
colours, to ``build/pictures/``, for the datasheets. The pictures are not
committed.
