Design review
=============

The design review of the library plan, made before any design work, looked for
faults in ordinary operation, for behaviour at limits, errors and mode changes,
and against the budgets. The first table below is the project's copy of the
findings of the design review of the library plan. For each finding it gives
the failing case, the fix that the plan adopted, and what covers the finding
in this project. Where the part that a finding guards is not built yet, the
table says so and names the rows of ``signoff/pending`` that hold it, so that
you can follow each finding until its check runs.

Keys of the form ``NAME:spec:ROW`` and ``NAME:goals:FIGURE`` are signoff's own.
Every specification row of the central cells appears under both names,
``central`` and ``ember``, because the ember limits include the central ones.
Stretch rows gate nothing, so they have no pending row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A pass nMOS brings a high only to about 73 % of the supply and a pass
       pMOS a low only to about 0.3 V. In some input states the bare DB core
       leaves S and CO short of the 20 % and 80 % points, so no slew can be
       measured and ember_fadb_1 cannot be characterised. At ss its sum settled
       at 0.81 V of 1.08 V. Wider devices do not move a threshold.
     - ember_fadb_1 keeps the 16-transistor DB core and adds a restoring
       output stage on S and CO, recorded as its one departure from cell DB.
       The bare core is studied separately after its own extraction.
     - signoff's logic and arcs checks of ember_fadb_1 at tt and ss, the spec
       rows chain_sum_high and chain_sum_low, and the stretch rows
       xor4t_low_level and xnor4t_high_level. ember_fadb_1 now has its
       restoring stage, and logic (every input vector at tt and ss), liberty
       and arcs (each table at signoff's sample points, at both corners) pass
       in both configurations in
       the CI run at commit ba584dd. The cell is described on the
       ember_fadb_1 page. The benches module1 and chain4_fadb run in both
       configurations. In the sign-off runs of ``make check`` at 9602507 the fourth sum of the
       chain settled at 100.0 % and 0.0 % of VDD at tt and ss, so
       chain_sum_high and chain_sum_low pass. H with A and B low settled at
       36.1 % (tt) and 38.0 % (ss), and HB with both high at 65.0 % and
       62.7 %, so the stretch rows xor4t_low_level and xnor4t_high_level
       miss, as expected of the bare 4T XOR and XNOR. The page Study of the
       unbuffered DB core measures the bare core, extracted by the project's
       own Magic script, and its four-stage chain with and without buffers
       (``make study`` at f64c4f9).
   * - DR-2
     - high
     - The only block, csa4, needed six core cells, so no block of central
       cells could route first. In csa4 ember_tiehi drove nothing and
       ember_inv_1 had no use. The flow could also remove the generator's
       buffers, swap the two X = A cells, or leave out a filler size, while
       signoff's routed check needs every row cell.
     - Block core6 holds the central cells only, with ember_tap in the gaps
       and no one-site gaps. csa4 computes X + Y − Z, which gives ember_inv_1
       and ember_tiehi real work. Every generated instance is dont_touch, and
       ``make blocks`` counts the cell types in 6_final.odb.
     - The routed checks of ``signoff/central.toml`` (core6) and
       ``signoff/ember.toml`` (csa4), and the cell-type count in
       ``make blocks``. Neither block is built yet. Pending rows:
       ``library:block:core6`` and ``library:block:csa4``.
   * - DR-3
     - high
     - OpenROAD's ``tapcell -distance D`` places taps 2D apart in a
       checkerboard, and none at a row start without an endcap. With
       D = 38.4 um a device near the row start lies 37.4 um from a tie, past
       the kit's LU.b distance of 20 um, and a core narrower than D gets no
       tap.
     - D is at most half the in-row tap pitch, and ember_tap is also the
       endcap master, so every row starts and ends with a tie.
     - The tap rule is written in the description of the row template. The
       run that covers it is the kit's DRC (LU.b) in the routed checks of core6
       and csa4, which are not built yet. Pending rows:
       ``library:block:core6`` and ``library:block:csa4``.
   * - DR-4
     - medium
     - signoff's drc places each cell between taps and its abutment check
       pairs cells, so a cell side that faces nothing is not checked before a
       block exists. A cell drawn to the abutment minimum breaks NW.c and
       pSD.c at a row end, and beside the tap only one pSD position is legal.
     - Fixed NWell and pSD edges and side overhangs in the row template, the
       tap's ties set back from its sides, and an edge array (ember_edge)
       listed as a cell of its own.
     - signoff's drc of ember_edge in both configurations, which puts each row
       cell at a row end in both flips and beside a tap, with drc and
       abutment of every listed cell. ember_edge holds ember_inv_1,
       ember_fadb_1 and ember_tap, and ember_edge_latch holds ember_latp_1
       with ember_inv_1 and ember_tap. Each row cell must be given its rows
       when the cell is built. signoff's drc judges both arrays in both
       configurations.
   * - DR-5
     - medium
     - With the kit twin, the planned stages came to about 69 minutes of CI on
       two cores against a 60-minute limit, and 32 minutes on eight cores
       against 30. A time-out is a failure.
     - One ngspice process sweeps a whole arc, constraint grids are three by
       three with at most 12 bisection steps, the twin runs at tt on four
       cells, each stage has a budget row, and the two-core figure is measured
       under ``taskset -c 0,1``.
     - The CI script prints the wall time of every stage, and ``make`` prints
       the time of views, extraction, characterisation (``lib``), the kit
       twin (``kitref``) and datasheets. The characteriser prints its run
       count and CPU time. With the latch, ``make lib`` ran 2,328 runs
       (1,246 of them constraint trials on three by three grids, each search
       ending after 12 bisection steps) in 162.7 s on eight cores, and
       ``make kitref`` ran all four twin cells in 36.8 s, both on the build
       of commit 6ae5c32 (see Characterisation, Results). A whole CI run of
       a fresh clone of dc750f3 under ``taskset -c 0,1`` took 2,073 s
       (34.6 minutes, against the 60-minute limit): build 994 s, of which
       ``make lib`` 632 s for 2,329 runs on two workers, ``make kitref``
       128 s and the benches 182 s; tests 177 s; sign-off of central.toml
       430 s and of ember.toml 463 s. For part of that run a second CI run
       held the other six cores. The run is made again before each release.
   * - DR-6
     - medium
     - Without ``set num_threads=1``, one latch run took 0.65 CPU-s in
       ngspice 45 instead of 0.46, and OMP_NUM_THREADS made no difference. A
       pool of eight such processes overruns the characterisation budget by
       about 40 %.
     - The characteriser's own spiceinit sets ``num_threads=1``.
     - ``tests/test_char.py``: the spiceinit text holds
       ``set num_threads=1``, and a real ngspice run in a folder set up by the
       characteriser reports ``num_threads`` as 1. In place for every run of
       ``make lib`` and ``make kitref``.
   * - DR-7
     - medium
     - Signing off the central cells first and then the whole library runs
       most checks twice, so sign-off takes 25 to 30 minutes rather than the
       15 that were planned.
     - Separate budget rows for ``signoff/central.toml`` and
       ``signoff/ember.toml``, taken from measured runs. The ``[[fault]]``
       entries stand only in ``signoff/ember.toml``, so each fault runs once.
     - The CI stage times, printed for each signoff run. The faults are not
       built yet. Pending rows: the four ``library:fault:`` rows.
   * - DR-8
     - medium
     - Datasheets were to be written from the sign-off report after the run.
       A clean clone has an empty build/, and signoff empties its folder at
       the start of each run, so the rebuilt check could never match them.
     - Every datasheet figure comes from the project's own bench and
       characterisation runs, and ``make datasheets`` runs before
       ``signoff run``.
     - signoff's rebuilt check on ``datasheets/*.md`` against
       ``build/datasheets``, which ``make`` writes from the Liberty of
       ``make lib`` and ``make kitref`` before any sign-off run. In place for
       ember_inv_1. The other datasheets need their cells and benches
       (pending row ``library:datasheets``).
   * - DR-9
     - medium
     - The static clock mux is not glitch-free. S rising during A0's high
       phase gives a high pulse of any width down to zero, and S falling with
       both inputs high gives a low dip of about one inverter delay, on which
       the ICG latch opens and GCLK makes an extra edge. A settled-vector check
       sees neither.
     - S changes only behind the clock gate, and the mux datasheet states the
       sequence.
     - The spec row clkmux_switch_runts on bench clock_switch, in both
       directions of S. The mux, the ICG and the bench are not built yet.
       Pending rows: ``library:cell:ember_clkmux2_1``,
       ``library:cell:ember_icg_1``, ``library:bench:clock_switch`` and
       ``ember:spec:clkmux_switch_runts``. Case 2 of the second review below
       tightens the sequence.
   * - DR-10
     - medium
     - With A = B = 0, H at its weak low half opens the carry multiplexer's
       CI device. With CI = 1 about 1.6 uA flows from the CI driver to the A
       driver outside the cell's supply. Put into Liberty leakage, it differs
       from signoff's ideal-source measurement by a factor of 1,000 or more.
       Left out everywhere, the block's static power is short by about 2 uW
       per adder in that state.
     - Liberty leakage is the cell's own supply current. The cross-current is
       given per input state in the datasheet and counted in power_uw, which
       includes the drivers' supply.
     - signoff's arcs leakage of ember_fadb_1, and one input state of the
       datasheet table checked against a hand calculation. The characteriser
       already writes Liberty leakage as the VDD source's current alone, and
       ``tests/test_inverter_figures.py`` checks it for ember_inv_1 against
       the devices alone. signoff's arcs check of ember_fadb_1 compares three
       of its leakage states within a factor of 1.35 and passes at tt and ss
       in the CI run at commit ba584dd. The bench cross_fadb (``make
       benches``) holds each input state for 5 ns with every pin behind a 0 V
       source, and the datasheet of ember_fadb_1 gives the current between
       the drivers per state. In ``make benches`` at 9602507 the largest are 0.60 uA at tt and
       0.40 uA at ss with A = B = 0 and CI = 1 (H at 36 % and 38 % of VDD),
       and 0.38 uA and 0.28 uA with A = B = 1 and CI = 0. The other states
       carry at most 5 nA. ``tests/test_bench_runs.py`` checks the first
       state twice. The carry multiplexer's nMOS MM1 alone, simulated at the
       bench's node voltages, carries 0.54 uA of the 0.60 uA at the CI pin,
       and the same pattern with each driver on rails of its own gives every
       pin current within 1 %. fa64_fadb's power_uw counts the drivers'
       last stages, so it includes this current.
   * - DR-11
     - medium
     - A 0.44 um Metal1 rail, as in the kit, leaves 0.12 um to a wire on track
       1 or 7, under the 0.18 um Metal1 spacing, so only five signal tracks
       remain in the row.
     - The rails are 0.26 um wide, which keeps tracks 1 and 7 at 0.21 um from
       the rail.
     - signoff's drc and abutment of every cell in ``signoff/central.toml``
       and ``signoff/ember.toml``, the edge array included. In place from the
       first landing for ember_inv_1, ember_tap and ember_edge.

Cases from a second review of the plan
--------------------------------------

A second review, made by reading the plan and the specification, raised four
cases, DR-12 to DR-15. Each verdict below was reasoned from the library
architecture and from *Performance Analysis of Low-Power 1-Bit CMOS Full
Adder Cells* (Shams, Darwish and Bayoumi, Sections III and IV) before any
part was built. The rule for each part is written in Benches and figures. A
case stays on the pending list until its bench runs. Cases 1 and 4 now run
in fa64_fadb.

.. list-table::
   :header-rows: 1
   :widths: 5 28 35 20 12

   * - Case
     - Failing case
     - Holds for the plan
     - Rule now written
     - Pending row
   * - 1 (DR-12)
     - Gap and jitter take only transitions in which the outputs toggle. When
       H and CI both change, S of ember_fadb_1 ends at its old value but can
       pulse while H lags, and it then settles after CO.
     - Holds. S is H xor CI, and in the step from 1, 0, 1 to 0, 0, 0 CI falls
       at once while H falls slowly through a pMOS to its weak low, so S
       rises and returns late while CO falls early. The plan's definitions
       leave such steps out. Whether the restoring stage passes the pulse, and
       by how much the gap grows, cannot be told until ember_fadb_1 is
       extracted.
     - Benches and figures, sections Figures and Transitions that count. An
       output counts wherever it crosses 50 %, timed to its last crossing, and
       the gap is taken wherever both outputs count.
     - Closed. fa64_fadb measures by this rule. ``tests/test_benches.py``
       holds a written pulse case of the step 1, 0, 1 to 0, 0, 0, in which S
       counts to its last crossing and sets the gap, besides cases for a
       single output, no crossing, both orders of unequal delays, a wrong
       level and a truncated waveform. In the extracted ember_fadb_1 at 9602507
       the restoring stage does not pass that pulse past 50 % (S does not
       count in that step at tt or ss).
   * - 2 (DR-13)
     - The clock-switch sequence lets GATE rise straight after S changes, so
       the ICG can pass the runt that the mux makes, and a GATE timed by the
       old clock can break the ICG's setup to the new one. The bench counts
       runts only while the gate is closed.
     - Holds. The plan's sequence sets no wait and no timing relation between
       the re-enable and the new clock, and clock_switch as planned ends
       before GATE rises, so it can report no runt while the datasheet ships
       an unsafe sequence.
     - Benches and figures, section Clock switch. After S changes, one full
       cycle of the new clock passes, GATE rises within the ICG's setup and
       hold limits to that clock, and the bench counts every shortened pulse
       through the re-enable.
     - ``library:review7:2``
   * - 3 (DR-14)
     - Mismatch, distortion and skew are called a difference, so a signed
       result lets a large negative error pass a row with only a maximum.
     - Holds for the wording of the plan. signoff fails a figure that meets a
       lone maximum only by being negative, which would catch the kit latch's
       −9 ps at tt and −17 ps at ss. A signed largest value over the mux's two
       inputs or two edges can still hide a larger negative one.
     - Benches and figures, sections Figures and Differences. Each figure is an
       absolute difference, and for the mux the larger magnitude over both
       data inputs (distortion) or both edges (skew).
     - latch_latp prints the magnitude, and ``tests/test_latch.py`` gives
       the same figure for a later rise and for a later fall. The latch
       benches of ember_latn_1 and the clock benches are not built yet
       (``library:review7:3``).
   * - 4 (DR-15)
     - Delays timed from the loaded input pin leave out the delay that
       ember_fadb_1 adds to its drivers through its source/drain inputs, so
       jitter reads low.
     - Holds for ember_fadb_1, whose A and CI reach pass devices, so the
       driver's load depends on the data. The size of the effect (the review
       estimates 10 ps for 5 fF at 3 kohm) cannot be told before extraction.
       ember_famir_1 loads its inputs with gates only, so the effect there is
       small.
     - Benches and figures, section Time reference. Adder delays run from a
       matching reference driver with the same input edge and a fixed gate
       load.
     - Closed. fa64_fadb, fa64_kit and chain4_fadb time every delay from the
       reference drivers. ``tests/test_bench_runs.py`` loads one of two
       equal drivers with 5 fF more and finds its output crossing 13.9 ps
       (rise) and 11.8 ps (fall) after the reference, against 13.7 ps and
       11.1 ps from the inverter's own delay per fF in its Liberty. The same
       file runs one fa64 transition alone from its own operating point and
       finds S and CO within 0.2 ps of the pattern run.

Findings of probes before layout
--------------------------------

A route probe placed and routed packed, flipped rows of ember_inv_1 and
ember_tap with OpenROAD and ran the kit's DRC and LVS on them, and a schematic
probe measured the adders. Both were made before this project's layout work;
their figures are the review's, not this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-16
     - high
     - In packed, flipped rows, a cell ending at x = 60.96 um in one row and a
       cell starting there in the row above meet in pSD at one corner across
       the shared VDD rail, and the kit's DRC reports pSD.a and pSD.b.
     - pSD runs 0.19 um past the row top, so the pSD of two rows that share
       a VDD rail overlaps by 0.38 um and corner cells join in a step; the
       device bands are unchanged (Row template, pSD between rows). The edge
       array gained two rows sharing a VDD rail with corner-meeting cells in
       both senses, one-site offsets both ways, gaps of one to three sites
       under a cell, and taps above and below a cell.
     - signoff's drc of ember_edge in ``signoff/central.toml`` and
       ``signoff/ember.toml``. With the two new rows and pSD still ending at
       the row top, ``signoff run signoff/ember.toml --only drc`` failed
       ember_edge on pSD.a and pSD.b at (1.44, 23.52) and (2.88, 23.52), the
       two corner meetings; with the overhang it passes. ``tests/test_template.py``
       holds the overhang between pSD.a and pSD.d1 with a case just past each;
       ``tests/test_cells.py`` checks that the array holds every case. The
       routed checks of core6 and csa4 are not built yet: pending rows
       ``central:routed`` and ``ember:routed``.
   * - DR-17
     - high
     - A gap of two sites or more leaves 0.48 um or more between NWell edges
       and cuts the well into islands with no tie (NW.b, LU.a, NW.b1, NBL.d,
       and opens in LVS).
     - Every gap of two sites or more is filled, by ember_tap in core6 and by
       the fill cells later; one-site gaps are closed by the overhangs (Row
       template, Gaps between cells). The edge array holds a two-site gap
       filled with ember_tap and a three-site gap filled with ember_tap and
       one open site.
     - signoff's drc of ember_edge in both configurations, and
       ``tests/test_cells.py``, which fails if a row of the array leaves a gap
       of two sites or more open. A copy of the project with the array's
       two-site gap left open, not committed, failed signoff's drc on NW.b at
       (6.24, 22.455). Blocks, which must apply the rule, are not built yet:
       pending rows ``library:block:core6``, ``central:routed``,
       ``ember:routed`` and ``library:cell:ember_fill_1`` to ``_fill_4``.
   * - DR-18
     - medium
     - The kit's ORFS platform sets Metal1 tracks at 0.48 um and Metal2 at
       0.42 um, places on CoreSite and places no taps, so a block built on
       it routes off the template's grid.
     - The block overlay takes the site, the tracks and the tap rule from
       ``ember/template.py``.
     - The overlay and block core6 are not built yet. ``ember/template.py``
       holds the site, the tracks and the tap distance (15.36 um, with the
       first and last rows D apart and inner rows 2 D apart, Row template,
       Taps). Pending rows: ``library:block:core6`` and ``central:routed``.
   * - DR-19
     - medium
     - Cell DB with a restoring stage, at its best probed sizing, had 164 ps
       of jitter at tt against a 75 ps row. Delay chains brought it to about
       104 ps but broke the ss gap row.
     - The rows stay; misses stand on the pending list with their measured
       values, and the study reports the three parts of the spread.
     - fa64_fadb in both configurations. In the sign-off runs of ``make check`` at 9602507 the
       extracted ember_fadb_1 has 368.6 ps of jitter at tt and 736.7 ps at
       ss, against 149.3 ps and 240.1 ps for the kit adder netlist through
       the same bench. With an extracted ember_latp_1 in place of the gates
       that stood for its input, ``make benches`` and ``signoff sim`` at
       790f5ec give 368.8 ps and 736.5 ps, and the kit adder netlist again
       149.3 ps and 240.1 ps. Both rows miss and stand on the pending list
       with the later values (``central:spec:fadb_jitter_tt`` and
       ``central:spec:fadb_jitter_ss`` with their ``ember`` twins). The page
       Study of the unbuffered DB core (``make study`` at f64c4f9) splits
       the slowest step, which on the extracted cell is 010 to 110, not the
       probe's 011 to 001: 146 ps until HB crosses, 92 ps to SI and 241 ps
       in the restoring stage at tt. It also shows that S of the step 000 to
       100 moves by 109 ps at tt with the earlier state, because H can start
       anywhere from -32 % to 38 % of the supply. The layout with short internal nets and the sizing
       on extracted netlists (DR-21 to DR-27) are still to come.
   * - DR-20
     - high
     - The plain 28-transistor mirror adder, resized, had a gap of 84 to
       100 ps at tt against the 60 ps row, because its sum waits for the
       inverted carry while CO leaves after one inverter.
     - ember_famir_1 takes CO through three inverters (MI3 to MI8), sized
       by the stage step of ``make size SIZE_CELL=ember_famir_1`` against
       the gap and jitter rows. The paper's cell is drawn beside it as
       ember_famir_plain, with the same sizes and one inverter on each
       output, and measured by fa64_famir_plain.
     - fa64_famir at tt and ss in both sign-off configurations. In
       ``make benches`` of 0aba456 the three inverters took the gap of the
       paper's cell from 129.6 to 75.8 ps at tt and from 217.7 to 128.0 ps
       at ss, still over both rows, and the jitter stayed at 203.9 and
       331.3 ps (207.9 and 347.8 ps for the paper's cell). The four famir
       rows stand on the pending list with these figures.
       The four figures and the plain cell's stand on the Adder comparison
       page.

Findings of probes after the first adder
----------------------------------------

The first layout of ember_fadb_1 (commit b0726e9) was simulated on the
netlist of ``signoff extract`` and placed beside ember_inv_1 and ember_tap in
a route probe. Those probes were made outside this project's runs. The
review of the change that followed (a placement search for short nets and a
sizing loop on extracted netlists) was made by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-21
     - high
     - Sized on schematics, ember_fadb_1 carries several femtofarads of
       wiring on H, HB and COI, and its extracted jitter and largest sum
       delay are more than twice those with the wiring removed. The kit
       adder netlist is faster.
     - The generator places device groups by a search for short nets, the
       sizing loop simulates each candidate on its own extracted netlist,
       and ``make wiring`` reports each net's wiring.
     - fa64_fadb confirms the failing case in this project's runs. At 9602507
       the extracted ember_fadb_1 gives 478.3 ps of largest sum delay and
       368.6 ps of jitter at tt, against 222.2 ps and 149.3 ps for the kit
       adder netlist through the same bench (fa64_kit). ``make wiring``
       writes ``reports/wiring_ember_fadb_1.csv``, tested on a hand-written
       netlist (``tests/test_wiring.py``), with its junction figure checked
       against ngspice. The placement search and the track spreading re-laid
       the cell at cccd162: COI's wiring fell from 3.27 to 1.76 fF, H's from
       4.69 to 3.59 fF and HB's from 4.03 to 3.27 fF. fa64_fadb at tt and ss
       before and after is in the Layout section of the ember_fadb_1 page:
       the jitter fell from 368.8 to 353.2 ps at tt and the largest sum delay
       from 476.0 to 469.8 ps. The sizing loop on extracted netlists, its
       other half, then re-sized the cell (Results on the Sizing page):
       fa64_fadb went from 218.7 / 350.3 ps of gap and 353.4 / 714.2 ps of
       jitter at tt / ss to 223.5 / 353.8 ps and 354.5 / 708.9 ps, and the
       largest sum delay from 469.8 / 908.1 to 465.9 / 894.7 ps, against
       222.3 / 358.1 ps for the kit adder netlist (Re-sized on extracted
       netlists on the ember_fadb_1 page). The failing case still stands:
       the history spread of the floating nets holds the jitter, and no
       width step within the rows lowered it. ``make wiring`` rewrote
       ``reports/wiring_ember_fadb_1.csv`` for the re-sized cell.
   * - DR-22
     - medium
     - In a routed block, ember_tap as the only filler leaves a one-site gap
       at every odd gap, and OpenROAD's filler placement and check_placement
       refuse it.
     - core6 brings the fillers ember_fill_1, ember_fill_2 and ember_fill_4
       forward.
     - Not built yet. Pending rows: ``library:block:core6`` and
       ``library:cell:ember_fill_1`` to ``_fill_4``.
   * - DR-23
     - high
     - Sizing candidates run side by side share signoff's default output
       files, so workers can simulate each other's netlists, and a candidate
       can be matched against the committed CDL.
     - Each candidate is extracted from its own GDS and CDL into its own run
       folder, and the loop checks the extracted widths.
     - ``make size`` draws each candidate into a folder of its own under
       ``build/sizing/extracted/layouts/`` and runs signoff's drc and
       ``signoff extract`` there through ``signoff/candidate.toml``, the
       folder and cell named with ``-D``, with ``--to``, ``--out`` and
       ``-j 1`` (the section Candidates on extracted netlists of the
       Sizing page). The width check matches each extracted device to the
       candidate's CDL by kind, gate and drain-source pair, and stops the
       run on any difference. ``tests/test_sizing_extracted.py`` refuses a
       hand-written netlist one step wider, one with a narrower finger, a
       longer gate, a moved gate and a width without its unit, and a real
       extraction of a candidate one step wider at MD3 than the cell
       against the cell's own CDL, the failing case of this row. Every row
       of the trajectories names the netlist it was simulated on.
   * - DR-24
     - high
     - A kept widening can need 29 or 30 sites where the goal is 28.
     - The cell's sites bound the search, and a candidate that does not fit
       is recorded as "no fit".
     - The search and the generator take the cell's 28 sites as a bound: an
       order whose rows need more is refused with the width they need, and
       the cell never widens (``tests/test_placement.py``, an order of
       13.5 to 13.9 um refused at 28 sites and drawn at 29; the adder refuses
       the same order). Fingers of a device wider than its row are drawn
       where the slots are given (``tests/test_rows.py``, and the finger
       kit run on the Row template page). In a sizing trajectory a candidate
       that the generator refuses is recorded as ``no fit`` with the
       generator's message and not simulated, and one that fails signoff's
       drc as ``no draw`` (``tests/test_sizing_extracted.py`` draws MM1 past
       its row). Every device up to its largest width fits the 28 sites,
       so the sizing run recorded no ``no fit``. ember_famir_1 does not fit 28 sites:
       at the generator's fixed 0.39 um pitch from a gate to its node, its
       32 devices need 32 sites (15.21 um of rows in 15.36 um), and the
       area goal stands on the pending list with 51.61 um2. The plain
       28-transistor cell fits 28 sites. The mirror's loop and stage step
       kept every device within its row (the widest is MC9, 0.71 um of
       0.90 um), so no device is drawn as fingers, and the probe's 1.2 and
       1.8 um carry devices were not drawn. Neither sizing run recorded a
       ``no fit``.
   * - DR-25
     - high
     - A placement search run afresh for every candidate, or run again in CI
       unseeded, mixes a width step with a new order and can change the
       rebuilt LEF.
     - The search runs only on request, seeded and limited by count, and
       writes its order to a generated file.
     - ``make place`` alone searches, with seed 1, a limit of 20,000 looks
       and a tie rule that keeps, of an order and its mirror image, the one
       whose key sorts first. It writes ``ember/cells/fadb_order.py``, and
       ``make views`` draws that order without searching.
       ``tests/test_placement.py`` holds a tie, a better order found second,
       the same result on two runs and a build that fails if it searches.
       signoff's rebuilt check compares the LEF built in CI with the
       committed one. Sizing candidates take their parent's order; after a
       kept step the search runs from the present order at the new widths,
       with the same seed and limit, and its order is kept only if it
       lowers the product further (the ``order`` column of the
       trajectories; the section Candidates on extracted netlists of the
       Sizing page).
   * - DR-26
     - medium
     - A weak device drawn with a longer gate loads the net before it more
       than a series pair at the smallest width.
     - A deliberately weak device is a series pair with the second gate tied
       on.
     - ``ember.layout.rows.series_pair`` draws a device below 0.31 um as two
       devices of 0.31 um in series, the one next to the output tied on, and
       ``tests/test_rows.py`` tests it. A scratch cell with a weak inverter
       of series pairs passed signoff's drc and lvs (the kit run on the Row
       template page). ember_fadb_1 has no device below 0.31 um at its
       present widths, so its wiring report holds no series pair. The
       sizing loop starts every device at 0.31 um and never narrows below
       it, so the re-sized cell holds none either.
   * - DR-27
     - medium
     - A loop of 60 iterations on extracted netlists takes hours, and a
       failed extraction late in the run ends it or changes its course
       without notice. Nothing checks that the end point is a local optimum.
     - Results are cached by widths, order and tool versions, a failed
       candidate stops the run, ties go by device name, and the run ends by
       simulating the final point and its one-step neighbours.
     - ``make size`` caches every run on an extracted netlist by its deck,
       the candidate's widths and order, the digests of its drawn files and
       the versions of ngspice, Magic and signoff, and keeps each drc
       verdict the same way, so a stopped run resumes
       (``tests/test_sizing_extracted.py``: a stored candidate is found
       again, and another width, another order, another Magic or signoff
       version misses). A failed drc report, extraction, width check or
       simulation stops the run with the candidate's folder. A tie goes to
       the device name that sorts first, tested with two equal candidates
       in both orders. Each loop and the stage step end by running the final
       point again, without the cache, and every one-step neighbour; the run
       fails if one lowers the figure or if the final figure is more than
       1 % from the trajectory's, tested with a neighbour just lower and a
       figure 1.02 % off in either sense (the section End check of the
       Sizing page). The run that wrote the reports took 2493 s on the 8-core
       machine, with 89 of its runs from the cache of two stopped attempts
       (about 95 minutes of wall time in all, Results on the Sizing page);
       its three end checks found no lower neighbour.

Findings of the review after the re-laid adder
-----------------------------------------------

The re-laid ember_fadb_1 (commit 6e45095) was simulated again on signoff's
extracted netlist, with a deck of its own, in the project's order of the 64
transitions, in another order, and in a sequence in which every transition
follows every state. One reviewer then read the fix against the plan and the
budgets (DR-29 to DR-33). Those runs were made outside this project.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-28
     - high
     - H, HB and COI float in some states, so a transition's delay depends
       on the states before it. The gap of the same 64 transitions was
       124 ps at tt in the project's order and 202 ps in another, so
       fa64_fadb measured one sample of a history-dependent figure.
     - The adder benches and the sizing runs drive a de Bruijn sequence of
       order 3, take every figure over every occurrence, and report each
       transition's history spread.
     - fa64_fadb and fa64_kit run the sequence (514 states) since f78b95d,
       and the failing case is confirmed: in the ``make benches`` run of
       f78b95d the gap of ember_fadb_1 is 218.7 ps at tt and 350.3 ps at ss
       over every history, against 123.7 ps and 323.2 ps in the one order,
       and its largest history spread is 202.7 ps and 464.2 ps (111 to 110,
       S). The kit adder netlist's figures moved by at most 4 ps, and its
       largest spread is 19.8 ps and 42.0 ps, on a pulse of CO. The
       figures and the
       five largest spreads are on the ember_fadb_1 page and in its
       datasheet. ``tests/test_pattern.py`` checks that every word appears
       once and refuses a sequence with a word missing or repeated.
       ``tests/test_benches.py`` tests the history spread in both orders, a
       history without a crossing, a tie, and a garbled and a truncated
       waveform. ``tests/test_bench_runs.py`` runs one occurrence (step 29,
       S from 000 to 001 after 010, 275.1 ps against 146.4 ps in its first
       occurrence) again as a short run of its own word from the same node
       voltages, within 1 ps. The long random sequence that the plan runs
       at each review as a score is not run by the project.
   * - DR-29
     - high
     - A whole run of the sequence takes several CPU-minutes, so running it
       for fa64_fadb, fa64_kit and module1 in ``make benches`` and in both
       sign-off configurations would take CI past its budget.
     - fa64_fadb runs the sequence in both sign-off configurations, fa64_kit
       in ``make benches`` only, and module1 keeps its walk. The CI budget
       is 40 minutes on 8 cores, never past 60.
     - fa64_fadb runs the sequence in ``central.toml`` and
       ``ember.toml``, fa64_kit and the two walk benches only in ``make
       benches``, and module1, chain4_fadb and cross_fadb keep the walk. A
       whole CI run of a clean clone of 9deacd0 under ``taskset -c 0,1``
       passed in 2334 s (38.9 minutes): build 1136 s, of which ``make
       benches`` took 514 s (16 runs, 1005 CPU-s), and tests and sign-off
       1197 s, of which central took 514 s and ember 519 s. On all 8 cores a clean clone of 89dbff9
       passed in 1089 s (18.2 minutes): build 425 s, of which ``make
       benches`` took 192 s (1039 CPU-s), tests 216 s, central 207 s and
       ember 235 s. Before the change, a clean clone of 6e45095 passed in
       943 s.
   * - DR-30
     - high
     - Judging each sizing candidate on the whole sequence would take the
       loop on extracted netlists to about 8 hours per adder.
     - Candidates run a worst-history walk, each transition entered from the
       state that was worst for it in the last whole run. The whole sequence
       runs at the start, on every kept point and at the end.
     - ``make size`` judges every candidate on a worst-history walk, built
       by ``pattern.history_walk`` from the last whole run, and runs the whole
       sequence at the start, on every kept point and at the end (see the
       Sizing page). On extracted netlists, in the run that wrote
       ``reports/``, the cell's walks took 113 to 119 states against 514 and
       the walk's largest delay stayed within 0.01 ps of the whole run's on
       every iteration of both loops. The walk missed the whole run's gap,
       so the restoring-stage step judges its candidates on whole runs
       (S-1 below), and the run took 2493 s on 8 workers with 89 runs from
       the cache of two stopped attempts (Results on the Sizing page).
       ``tests/test_sizing.py`` checks the walk (every transition entered
       from its history, a missing or garbled mapping refused) and the
       choice of the worst history in both orders and on a tie.
   * - DR-31
     - high
     - A sequence split into segments starts each from an operating point,
       so its figures differ from signoff's run of the whole deck by the
       deeper history, and the agreement test fails as the cell nears a
       pass.
     - The sequence always runs whole in one deck.
     - fa64_fadb and fa64_kit are one deck each, and ``make benches`` runs
       the same committed deck as signoff. The agreement test in
       ``tests/after_signoff`` compares the jitter of the two runs at tt and
       ss. In the 2-core CI run of 9deacd0 both agreement tests
       passed, and signoff's spec check reported the same 218.65 ps gap and
       353.37 ps jitter at tt as ``make benches`` in the run of f78b95d.
   * - DR-32
     - medium
     - A sizing cache keyed by widths, order and tool versions would return
       results of the old walk to a run on the new sequence, and could not
       tell the corners apart.
     - The cache is keyed by the text of the simulated deck and netlist and
       by the tool versions.
     - ``ember/sizing/cache.py`` keys each result by the text of the
       deck (which carries the schematic, widths, pattern, step and corner),
       the ``ngspice -v`` line, a digest of the kit model files, the
       ``.spiceinit`` text and the measuring code. ``tests/test_sizing.py``
       checks that the same deck hits, that a changed pattern, corner, width
       or tool misses, and that a garbled entry stops the run.
   * - DR-33
     - medium
     - module1 drives A, B and CI into the whole cell, so its
       history-complete sequence would be 514 states at a 5 ns step, eight
       times its cost in each of six runs a CI. Holding CI to shorten it
       would remove the coupling into a floating H that h_low_pct is meant
       to see.
     - module1 keeps its walk. The 66-state sequence over A and B serves the
       sizing bench of the first module.
     - module1 runs the walk of 64 transitions (``benches/module1.sp``, 5 ns
       a step). The sizing bench ``fadb_module1`` runs the 66-state
       sequence over A and B in ``make size``.

Findings of the review after the latch
--------------------------------------

After ember_latp_1 landed (commit 6e45095), an independent latch bench was
run beside latch_latp, and a random draw of changed netlists was fed to the
generators. Those runs were made outside this project.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-34
     - medium
     - ember_latp_1 matches GATE to Q within 0.8 / 0.3 ps at the nominal
       point (96.6 ps ideal ramp, 5 fF), and an independent bench agrees
       within 0.2 ps. Driven through two inverters and loaded with four
       inverter gates and 2 fF, it gave 2.7 / 2.85 ps against the 3 ps row.
       In the array the latch drives adder inputs, which are heavier than
       5 fF.
     - The row stays at the nominal point. The datasheet gives the largest
       clock-to-Q mismatch over the Liberty grid of slews and loads, with
       the point where it occurs, beside the kit latch's.
     - The section Rise and fall mismatch over the Liberty grid of the
       ember_latp_1 datasheet, read from the Liberty of ``make lib`` and
       of ``make kitref``, which now characterises the kit twin at tt and
       ss. In the build of 0c4ceec the largest rise minus fall was +25.7 ps
       at tt (200 ps, 75 fF) and +28.3 ps at ss (400 ps, 75 fF), against
       +33.1 / +26.1 ps for sg13g2_dlhq_1 (800 ps, 75 fF), so the latch is
       far past 3 ps at heavy loads, as the kit latch is (see the
       ember_latp_1 page). ``make grid`` runs the latch_latp deck at each
       worst point and fails past 1 ps; the two differed by at most
       0.13 ps. ``tests/test_latch_grid.py`` checks the worst point in both
       orders of two unequal entries and on a tie, refuses a missing,
       short or garbled row, and checks the 1 ps agreement just inside and
       just past its limit.
   * - DR-35
     - medium
     - Of 15 changed netlists that the generators accepted, four of
       ember_fadb_1 were drawn with Via1 spacing errors (V1.b) instead of
       being refused, and others stopped the generators with a bare
       KeyError. ember_latp_1's rows were not checked against its device
       list. A sizing candidate drawn with a rule error would be extracted
       and simulated without notice.
     - A generator refuses, with a message that names the device and net,
       every netlist it cannot draw cleanly, and every cell's rows are
       checked against its device list.
     - Both generators check their rows against the device list, and
       refuse a gate that no track reaches, a net shared by the adder's
       core and stage without a core port, a pin slot that does not hold
       its pin, rows whose tracks take no heights and two Via1 closer than
       V1.b (the section Changed netlists of the Row template page). The
       four V1.b cases were diode connections: a gate on the net of the
       node beside it, whose two Via1 on one track stood 0.20 um apart.
       ``tests/test_changed.py`` runs the four gate moves, the changes that
       ended in a KeyError at 9e98930, one that was drawn failing lvs, and
       three drawn changes, each either refused by name or clean in
       signoff's drc and lvs. It lists no miss. MM2's gate is HB already,
       so its move is tried both ways, as its gate moved to CI and as its
       CI terminal moved to HB. At 9e98930 no change of MB2's source ended
       in a KeyError, so the MB2 case moves its gate to n1, which did. ``python -m
       ember.cells.changed`` at f768dab tried every change of one drain,
       gate or source (``reports/changed_netlists.csv``): of 624 changes of
       ember_latp_1, 603 were refused and 21 drawn, and of 1,080 of
       ember_fadb_1, 1,002 were refused and 78 drawn, and every drawn one
       passed signoff's drc and lvs. One signoff drc of ember_fadb_1 with
       its tap took 5.7 to 7.3 s of wall time (12 to 14 CPU-s) on the
       8-core machine. The sizing loop on extracted netlists now judges
       each candidate so before it is extracted (see DR-23); with ``-j 1``
       one such drc took about 17 s.

Findings of the sizing run on extracted netlists
------------------------------------------------

This finding came from the project's own ``make size`` run of the change
that closed the loop on extracted netlists, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S-1
     - medium
     - The restoring-stage step judged candidates on the worst-history
       walk, which on schematics gave the whole run's gap within 0.1 ps. On
       the extracted cell, at the stage's first point, the whole run gave a
       gap of 244.9 ps at tt and 387.3 ps at ss, the walk 184.8 ps and
       332.2 ps, and a walk that entered each transition from the state of
       its largest gap also 184.8 ps at tt. The step kept a change that
       lowered the walk's gap while the whole run's grew, from 244.9 to
       249.2 ps at tt. The floating nets remember more than the one state
       before a transition that the walk reproduces.
     - The stage step and its end check judge every candidate on the whole
       history-complete sequence at tt and ss. The loops keep the walk for
       the power-delay product, whose largest delay the walk gave within
       0.01 ps of the whole run on every iteration of the run.
     - ``tests/test_sizing_extracted.py`` checks that the stage step runs
       every candidate on the whole sequence. The two stopped attempts are
       described under Restoring stage on the Sizing page; the committed
       ``reports/sizing_stage.csv`` comes from whole runs only.

Findings of the review after the re-sized adder
-----------------------------------------------

The re-sized ember_fadb_1 (commit ea17331) was simulated again on signoff's
extracted netlist with a deck of the reviewers' own, in a de Bruijn sequence
of order 3 and in a random 1,000-step sequence; the latch was simulated with
its output on an adder input, and the module imports were drawn as a graph.
Those runs were made outside this project. One reviewer then read the fixes
of DR-36 to DR-38 and the change of csa4 to ORFS synthesis against the plan
and the budgets (DR-39 to DR-44).

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-36
     - high
     - The gap paired S and CO within one occurrence, and both depend on
       states two and more steps back, which an order-3 sequence pairs by
       the accident of its order. At tt the reviewers' deck gave 167.1 ps in
       another order of the words and 225.6 ps in a random 1,000-step
       sequence, and the project's run 223.5 ps because its order happened
       to hold the history of the 225.6 ps step (110 to 010 after 000, with
       110 before that).
     - ``gap_ps`` of the adder benches is the one-state bound: for each
       transition, the larger of the largest S less the smallest CO and the
       largest CO less the smallest S over its occurrences, and the largest
       over the transitions. The gap seen in one occurrence is reported
       beside it as ``gap_seen_ps``, and a gap table names the occurrences
       that set each bound. ``make history`` runs each adder bench over the
       de Bruijn sequence of order 4 (every two-state history, 4,099 states)
       outside CI and commits a short report per bench and corner, which
       names the digests of the extracted netlists and of the deck.
     - ``tests/test_gap_bound.py``: S and CO peaking in different
       occurrences (bound above the seen gap) and in the same one (equal),
       in both orders, a transition where only one output counts, a tie,
       and a missing output column, which fails. ``tests/test_pattern.py``:
       the order-4 sequence holds every word once and a missing or repeated
       word is refused. ``tests/test_history.py``: a report of another
       netlist or deck fails, and the committed reports are checked against
       the build. ``tests/test_bench_runs.py`` runs the occurrence that sets
       the two-state bound again as a short run of its own history.
       ``make history`` of 0367179 (the reports ``reports/history_*``, 1,811 s
       on 8 cores) gave ember_fadb_1 a two-state bound of 223.6 / 354.9 ps
       (tt / ss) against the one-state bound of 223.5 / 354.7 ps in ``make
       benches`` of the same commit, and the kit adder netlist 117.4 / 193.3
       ps against 117.2 / 192.8 ps. The largest occurrence of ember_fadb_1 at
       tt is 110 to 010 after 111 and 000 (step 1331: S 435.8 ps, CO 212.1
       ps, in one occurrence). The reviewers' deck gave 226.1 ps there with
       its own drivers; this project's deck was not changed to match it. The
       excess stands in the pending row ``library:history:ember_fadb_1``;
       both gap rows are missed by either figure, so no row that the
       sign-off figure passes is lost.
   * - DR-37
     - medium
     - In the slice a latch drives an adder input, whose load differs with
       the edge (A of ember_fadb_1: 16.6 fF rising, 9.4 fF falling at tt).
       Into that load ember_latp_1's clock-to-Q mismatch was 4.3 / 5.8 ps
       (tt / ss) against the 3 ps row.
     - The latch benches add the slice's load, an adder input in each side
       state, at tt and ss, and the latches' output stages are balanced for
       it.
     - Not built: the latch benches still drive the nominal load only. The
       row ``library:review:DR-37`` of ``signoff/pending`` holds it, with
       DR-41 and DR-42, and says that the built latch misses the row there:
       a probe of this project on the build of 3f8e5c0 gave 4.3 / 5.9 ps,
       worst with B and CI low.
   * - DR-38
     - low
     - The cell modules imported the sizing code and the sizing bench the
       cell, the layout room imported the cell registry, and the three
       datasheet writers imported each other; the mirror adder would repeat
       the first circle.
     - A cell's sizing plan lives with the sizing code
       (``ember/sizing/plans/``) and imports the cell; the layout room
       imports no cell (the placement entry is ``ember/place.py`` and the
       gdsfactory components are in ``ember/views``); the datasheet writers
       share ``ember/views/sheet.py``, which imports none of them.
     - ``tests/test_imports.py`` reads every import in ``ember/`` and fails
       on a circle; it found 11 at ea17331 and finds none now, and it
       catches a planted circle, a chain through three modules and a file
       that does not parse (``tests/cases/imports_*``).
       ``tests/test_sizing_plans.py`` checks that each plan is found by its
       cell's name and that a cell module imports no sizing code.
   * - DR-39
     - high
     - An ADDER_MAP_FILE cannot choose the adder by bit, because extract_fa
       makes each ``$fa`` one bit wide under a generated name.
     - csa4 instantiates its adders per bit in its RTL; the overlay's map is
       tested on a behavioural row; ``make blocks`` checks the adder of each
       bit.
     - Not built: csa4 and ``make blocks`` do not exist yet
       (``library:block:csa4``).
   * - DR-40
     - high
     - csa4_kit from the same RTL fails: Yosys infers no clock gate, and an
       RTL that instantiates ember_icg_1 stops the kit run.
     - One behavioural datapath with a wrapper per platform; the clock gate
       is ORFS's ``OPENROAD_CLKGATE``, mapped to ember_icg_1 or
       sg13g2_lgcp_1.
     - Not built: csa4 and ember_icg_1 do not exist yet
       (``library:block:csa4``, ``library:cell:ember_icg_1``).
   * - DR-41
     - medium
     - extract_fa, not the plan, decides which pin each latch drives and
       whether an inverter stands between them, and the latch bench of DR-37
       loads only A.
     - The per-bit instances fix the pins; ``make blocks`` lists the driver
       of each adder pin; the latch benches drive the adder pin with the
       largest rise-to-fall difference of input capacitance.
     - Not built (``library:block:csa4``, ``library:review:DR-37``).
   * - DR-42
     - medium
     - Equal rise and fall resistance cannot flatten a load that differs by
       edge: about 5 ps per kohm into fadb's A, moving with B, CI and corner.
     - The latches are sized against the nominal point and the adder-input
       bench together, at tt and ss.
     - Not built (``library:review:DR-37``).
   * - DR-43
     - medium
     - The budget rows added up to 53 minutes against the 40-minute CI row,
       and a 1,000-step random sequence in CI would add an unsplittable run
       of 10 to 14 CPU-minutes to each adder and corner.
     - The rows are re-cut from the measured CI; the order-4 runs stay
       outside CI.
     - ``make history`` runs outside ``make``, ``make check`` and CI.
       The time of each CI stage on a clean clone is given in the closing
       note of each issue, as the finding asks.
   * - DR-44
     - high
     - With every node saved, a 4,099-state run of the matched mirror probe
       held 3.2 to 4.0 GB 40 % of the way through, and with eight side by
       side on a 23 GB machine the kernel killed two runs without an error
       line in the log.
     - The fa64 decks save only the vectors that they measure, and ``make
       history`` starts no more runs at once than memory holds, by a count
       derived from one run's measured peak; a run that dies is an error.
     - ``tests/test_benches.py`` fails when a pattern deck saves more than
       the vectors it writes, or saves after ``tran``, and checks the
       committed fa64_fadb deck and both order-4 decks. ``tests/test_history.py``
       checks the count of runs side by side just inside and just past the
       memory, the estimate from a missing or zero peak, and that a run the
       kernel kills (a process ended by a signal) is an error.
       In ``make benches`` of 0367179 one order-3 run of fa64_fadb or fa64_kit
       peaked at 91 to 92 MB, and in ``make history`` of the same commit one
       order-4 run at 257 to 258 MB, four side by side (the command had
       expected at most 732 MB each and had room for more).

Findings while drawing the mirror adder
---------------------------------------

These rows come from drawing, checking and sizing ember_famir_1 in this
project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 26 26

   * - Item
     - Severity
     - Finding
     - Fix
     - Covered by
   * - M-1
     - high
     - The first drawing of ember_famir_1 failed signoff's drc (M1.b and
       M1.e). An output pin sits on its node column and reaches the nearest
       Metal2 track on Metal1, and where that track lay towards the next
       column the Metal1 came within 0.13 um of the column's metal. The
       placement search knew nothing of it.
     - The search takes a refusal from the cell (``refuse`` of the
       placement spec). The mirror refuses an order whose output pin would
       reach towards a gate column, or more than 0.145 um towards a node
       across a diffusion break. ember_fadb_1 draws its pins the same way
       and passes drc in its present order, but its search does not call
       the check.
     - ``tests/test_mirror.py`` (cases just inside and just past the limit,
       on both sides, and at the cell ends) and ``tests/test_placement.py``;
       signoff's drc on ember_famir_1 and ember_edge.
   * - M-2
     - medium
     - Few orders of the mirror's groups route. A, B and CI run across most
       of the cell, and the inner nodes of a parallel group take two more
       tracks where it stands, so the channel's six Metal2 heights are full.
       The search from random starts found no order that routes in 32 sites.
     - The cell gives the search its start order (``START``), which shares
       the SB column of the two sum groups and brings COB from the carry
       side only.
     - ``tests/test_mirror.py`` draws the start order with every pin.
   * - M-3
     - high
     - The paper's loop sizes for the power-delay product, and on the plain
       mirror it stopped with small devices. The cell is slower and has more
       jitter than the kit adder netlist (in ``make benches`` of 0aba456 a
       largest sum delay of 360.7 against 222.3 ps and a jitter of 203.9
       against 151.5 ps at tt). A stage objective that took the largest of
       the four figures over their limits was set by the jitter at ss,
       which the carry inverters barely move: in the first attempt it went
       from 2.8979 to 2.8903 over three iterations, and the attempt was
       stopped.
     - The mirror's stage step adds the four figures over their limits, so
       that a lower gap counts while the jitter stays. Whether widening the
       carry gate pays was not tried; the four famir rows that it would aim
       at stand on the pending list.
     - ``tests/test_famir_sizing.py``; ``reports/sizing_famir_stage.csv``.
   * - M-4
     - low
     - ``make lib`` failed at ss with every mirror device at 0.31 um: S did
       not settle within 2 % of the rail into 75 fF in the 1.5 ns window.
     - ember_famir_1 takes a 3 ns window.
     - ``make lib`` at tt and ss; signoff's liberty and arcs checks.

Findings on slow silicon at room temperature
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 26 26

   * - Item
     - Severity
     - Finding
     - Fix
     - Covered by
   * - T-1
     - high
     - At ss, 1.08 V and 25 C, ember_fadb_1's sum takes 1793.3 ps against
       the ss Liberty's 850.6 ps, as H and HB rest nearer mid-rail.
     - Three sizing attempts reached +82.4 % at best; pending.
     - ``tests/test_bound.py``; ``library:bound:ember_fadb_1``.

Findings on the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 26 26

   * - Item
     - Severity
     - Finding
     - Fix
     - Covered by
   * - P-1
     - medium
     - Pages omitted settled-start arcs, the -40 C sum failure, H and HB
       past the rails and the latch miss at ss and 25 C.
     - Sentences added; stale latch constraints dropped.
     - ``tests/test_sheet_notes.py``; ``library:review:DR-37``.
