Benches and figures
===================

The figures of the specification are measured by ngspice testbenches on the
netlists that ``signoff extract`` writes, at the tt and ss corners. signoff's
spec check and the project's own runs for the datasheets use the same decks,
so a figure means the same in both places. The limits are the specification's
and are held in the locked files ``signoff/central.limits.toml`` and
``signoff/ember.limits.toml``. They are not repeated here.

The adder benches module1, fa64_fadb, fa64_famir and chain4_fadb and the
latch bench latch_latp run in both sign-off configurations. fa64_kit and
fa64_famir_plain run the kit adder netlist and the paper's 28-transistor
mirror adder through the fa64 sequence in ``make benches`` only, because
signoff runs only the benches that a specification row reads. So do fa64_fadb_walk
and fa64_kit_walk, which run both adders through the older pattern that takes
each transition once, for comparison in the datasheet. The other benches are not built yet, and
each stands in ``signoff/pending`` as ``library:bench:NAME`` until it runs.
When you write one, keep to the definitions on this page.

Drivers and loads
-----------------

The adder benches follow the test circuit of *Performance Analysis of
Low-Power 1-Bit CMOS Full Adder Cells* (Shams, Darwish and Bayoumi, Section
IV-A-3). Each input is driven from a piecewise-linear source through two
cascaded ember_inv_1. Each source ramps in 0.1 ns at the start of a step, B
1 fs after A and CI 1 fs after B (``SKEW`` in ``ember/benches/decks.py``), and
its times are written in whole femtoseconds. With the edges of two sources
at one instant, ngspice 45 stopped all four order-4 runs of ``make
history`` with "Timestep too small" on a source's branch current, the kit
adder's at tt at 1.994 us; with the skew the same deck cut at 2.01 us ran
through (runs made while fixing it, not kept). Every delay is timed from a reference driver fed by the same
skewed source, so the skew does not enter it. The pattern runs write their
waveform files to 13 significant digits (``set numdgt=12``), so that two
time points a tenth of the skew apart stay apart up to the end of an order-4
run; at the default 9 digits module1's file held two equal times. Tests fail
when two sources of a pattern deck share an instant and when a deck's digits
cannot resolve a tenth of the skew at its stop time.

A module output inside ember_fadb_1 is loaded with three gates and one
source/drain, and a cell output with the D input of an ember_latp_1 and 2 fF
of wiring. The latch is the extracted cell, with GATE
held low and Q on a net of its own, so it stays closed, as it is while a
result settles in the array. It is fed from the bench supply rather than the
supply whose power is measured, so that power_uw holds only the cell and its
drivers. Each step must be long enough for both outputs to settle before
the next input edge, and the bench stops with an error where one does not.

The latch and clock-cell figures are taken at the nominal point of the
characterisation (0.0966 ns input slew, 5 fF on the output). The clock and
data pins of these cells drive only gates, so the pin is a sound time
reference for them.

Levels are given in percent of the supply, so that one limit serves both
corners. Delays are taken between 50 % crossings.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Figure
     - Definition
     - Specification rows
   * - ``module1.h_low_pct``
     - Highest level of H at the end of a step that holds A and B low,
       probed on the labelled net H inside the extracted ember_fadb_1
     - xor4t_low_level (stretch)
   * - ``module1.hb_high_pct``
     - Lowest level of H' at the end of a step that holds A and B high,
       probed on the labelled net HB inside the extracted ember_fadb_1
     - xnor4t_high_level (stretch)
   * - ``fa64_fadb.sum_max_ps``
     - Largest delay of S over every occurrence of every transition in which
       S counts (see Transitions that count)
     - none
   * - ``fa64_fadb.co_max_ps``
     - Largest delay of CO over every occurrence in which CO counts
     - none
   * - ``fa64_fadb.gap_ps``
     - One-state bound of the gap. For each transition in which both outputs
       count, each in at least one occurrence, the larger of its largest S
       delay less its smallest CO delay and its largest CO delay less its
       smallest S delay, over its occurrences, then the largest over the
       transitions (see The gap over the histories)
     - fadb_gap_tt, fadb_gap_ss, fadb_gap_stretch (stretch)
   * - ``fa64_fadb.gap_seen_ps``
     - Largest magnitude of the S delay minus the CO delay within one
       occurrence, over the occurrences in which both outputs count
     - none
   * - ``fa64_fadb.jitter_ps``
     - Larger of the two outputs' spreads. The spread of an output is its
       largest delay minus its smallest, over every occurrence in which it
       counts.
     - fadb_jitter_tt, fadb_jitter_ss, fadb_jitter_stretch (stretch)
   * - ``fa64_fadb.history_ps``
     - Largest history spread: the largest delay less the smallest of one
       output in one transition, over the occurrences of that transition in
       which the output counts, taken over every transition and output (see
       History)
     - none
   * - ``fa64_fadb.power_uw``
     - Mean power over the whole pattern, drawn from a supply that feeds the
       cell and the last inverter of each input driver (the library
       architecture, section Sizing)
     - none
   * - ``fa64_famir.sum_max_ps``, ``co_max_ps``, ``gap_ps``, ``gap_seen_ps``,
       ``jitter_ps``, ``history_ps``, ``power_uw``
     - As for fa64_fadb, on ember_famir_1
     - famir_gap_tt, famir_gap_ss, famir_jitter_tt, famir_jitter_ss
   * - ``fa64_famir_plain``, the same figures
     - As for fa64_fadb, on ember_famir_plain, the paper's 28-transistor
       mirror adder with one inverter on each output and the sizes of
       ember_famir_1. It is not a library cell, and ``make extract`` extracts
       it into ``build/reference/extracted/``.
     - none
   * - ``fa64_kit.sum_max_ps``, ``co_max_ps``, ``gap_ps``, ``gap_seen_ps``,
       ``jitter_ps``, ``history_ps``, ``power_uw``
     - As for fa64_fadb, on the kit adder netlist (sg13g2_inv_1,
       sg13g2_nand2_1, two sg13g2_xnor2_1 and sg13g2_o21ai_1, each extracted)
     - none
   * - ``fa64_fadb_walk``, ``fa64_kit_walk``, the same figures
     - As for fa64_fadb and fa64_kit, over the walk that takes each
       transition once. Its history_ps is 0, because no transition occurs
       twice.
     - none
   * - ``chain4_fadb.s4_high_pct``
     - Lowest settled high of the fourth adder's sum in a ripple chain of
       four ember_fadb_1, over the chain's pattern
     - chain_sum_high
   * - ``chain4_fadb.s4_low_pct``
     - Highest settled low of the fourth adder's sum, over the same pattern
     - chain_sum_low
   * - ``chain4_fadb.chain_ps``
     - Largest delay from the time reference to the last crossing of the
       fourth adder's sum
     - none
   * - ``latch_latp.cq_rise_ps``, ``cq_fall_ps``
     - GATE rising to Q, with D settled high (rise) or low (fall) while the
       latch is closed
     - none
   * - ``latch_latp.cq_mismatch_ps``
     - Absolute difference of cq_rise_ps and cq_fall_ps
     - latp_cq_mismatch
   * - ``latch_latp.kit_cq_rise_ps``, ``kit_cq_fall_ps``,
       ``kit_cq_mismatch_ps``
     - As for ember_latp_1, on the extracted sg13g2_dlhq_1 in the same deck
     - none
   * - ``latch_latn.cq_rise_ps``, ``cq_fall_ps``, ``cq_mismatch_ps``
     - As for latch_latp, on ember_latn_1 with GATE_N falling
     - latn_cq_mismatch
   * - ``clock_icg.dcd_ps``
     - Absolute difference of the CLK to GCLK delays of the rising and the
       falling edge, with the enable held high
     - icg_dcd
   * - ``clock_clkbuf.dcd_ps``
     - Absolute difference of the A to X delays of the rising and the falling
       edge
     - clkbuf_dcd
   * - ``clock_clkmux.dcd_ps``
     - Larger of the two absolute rise and fall differences, A0 to X with S
       low and A1 to X with S high
     - clkmux_dcd
   * - ``clock_clkmux.skew_ps``
     - Larger of the two absolute differences between A0 to X and A1 to X,
       one for the rising and one for the falling edge
     - clkmux_skew
   * - ``clock_switch.runts``
     - Number of shortened GCLK pulses over the whole select change,
       re-enable included (see Clock switch)
     - clkmux_switch_runts

Running the benches
-------------------

The decks in ``benches/`` are written by ``python -m ember.benches --write
benches`` from ``ember/benches/decks.py`` and committed. A test fails when a
committed deck differs from the generator. Each deck instantiates the cells
by name and feeds them from ``{vdd}``, so that signoff supplies the models,
the corner and the extracted cells. Each run writes its waveform to
``wave.txt``, and ``python -m ember.benches.post BENCH`` prints the figures
from it as ``name = value``. signoff calls that script as the bench's post
step.

``make benches`` runs the same decks with the characteriser's own model
lines, at every corner, on the netlists that ``signoff extract`` wrote into
``build/extracted/``, on the kit cells of the kit adder netlist and
sg13g2_dlhq_1, which ``make extract`` writes into ``build/kitadder/``, and on
ember_famir_plain. It writes every figure, the delays of every step, the
history table of each fa64 bench and the occurrences that set its largest
delays, gap and jitter to ``build/benches/figures.json``, each run with the
commit it ran on. ``make datasheets`` writes the adder datasheets from it,
and ``make adders`` writes the tables of the Adder comparison page. The
whole sequences start first, so that the short runs fill the cores while
the last of them finish. Each fa64 run also leaves its history table as
``history.csv`` and its gap table as ``gaps.csv`` in its run folder, under
``build/benches/`` for ``make benches`` and beside the waveform in signoff's
runs. A pattern deck saves only the vectors that it writes (a ``save`` line
before ``tran``), because an ngspice run that keeps every node of a long
sequence runs out of memory. After sign-off, ``make
check`` runs ``tests/after_signoff``, which requires the jitter of fa64_fadb
from ``make benches`` to agree with the value in each sign-off report within
5 % of the smaller value or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 48

   * - Bench
     - Step
     - Largest time step
     - Pattern
   * - fa64_fadb, fa64_famir, fa64_famir_plain, fa64_kit
     - 2 ns
     - 5 ps
     - the history-complete sequence of A, B and CI, 514 states (see
       History)
   * - fa64_fadb_walk, fa64_kit_walk
     - 2 ns
     - 5 ps
     - the walk that takes each of the 64 transitions of A, B and CI once
   * - module1
     - 5 ns
     - 20 ps
     - the same walk, with H and HB probed inside the cell and read at the
       end of each step
   * - chain4_fadb
     - 3 ns
     - 10 ps
     - the same walk on four ember_fadb_1 in a ripple chain. Each
       stage has its own drivers on A and B from the shared sources, CI
       enters the first stage, and every sum and the last carry drive an
       ember_latp_1 and 2 fF
   * - cross_fadb
     - 5 ns
     - 5 ps
     - the same walk, with each pin behind a 0 V source (``make
       benches`` only, see below)
   * - latch_latp
     - 9 ns in all
     - 1 ps
     - three GATE pulses of 1 ns from ideal sources, on ember_latp_1 and
       sg13g2_dlhq_1 side by side. The first pulse clears both latches with
       D low, D rises 1.5 ns before the second pulse (Q rises) and falls
       1.5 ns before the third (Q falls)

Time reference
--------------

Inputs A and CI of ember_fadb_1 reach source/drain terminals of its pass
devices, so the load on their drivers changes with the data, and so does the
moment at which the pin crosses 50 %. A delay timed from the loaded pin would
leave out the part that the cell adds to its driver, which the latches of the
array still see. With a driver resistance of about 3 kohm, 5 fF more load
moves the pin crossing by about 10 ps.

The adder delays are therefore timed from a reference driver. Each input has
a second copy of its driver, two ember_inv_1 fed by the same source, which
drives the A input of one ember_inv_1 and nothing else. The delay of a
transition runs from the 50 % crossing at the reference driver's output of the
last input to switch, to the last 50 % crossing of the cell output. fa64_fadb,
fa64_famir, fa64_famir_plain, chain4_fadb and the kit adder measured beside
them all use this reference, so that their figures can be compared.

History
-------

H, HB and COI of ember_fadb_1 float in some input states, and the middle
nodes of the mirror adders' series stacks keep their charge from one state to
the next, so the delay of a transition depends on the states before it. A
pattern that takes each
transition once measures one sample of each. fa64_fadb, fa64_famir,
fa64_famir_plain and fa64_kit therefore drive a de Bruijn sequence of order 3
over the eight input states,
written by ``ember/sizing/pattern.py``. Every run of three consecutive states
(a word) appears in it exactly once, so each of the 56 transitions that
change an input follows each of the eight states once. The 512 words take
514 states. The sequence holds the all-zero state for its first three steps,
so the first timed transition already has a whole word behind it. The
sequence runs whole in one deck, because a floating node also remembers
states further back than one word, and a deck split into parts would not
agree with signoff's run of the whole.

Each figure is taken over every occurrence of every transition. For each
transition and output, the bench's history table gives the number of
occurrences in which the output counts, the smallest and the largest delay,
the state before the transition in each of those two occurrences, and their
difference, the history spread. An occurrence in which the output does not
count adds nothing to its row. A tie goes to the earlier occurrence.
history_ps is the largest spread in the table. The bench refuses a sequence
in which a word is missing or repeated.

The gap over the histories
--------------------------

The gap that the specification rows judge must cover every history that the
array can give, but S and CO of one occurrence depend on the states two and
more steps back as well, and which of those the order-3 sequence pairs with
each transition is an accident of its order. gap_ps is therefore a bound
rather than a gap that was seen. For each transition in which both outputs
count, each in at least one occurrence, it takes the largest delay of one
output less the smallest delay of the other over the occurrences, in both
ways, and the larger of the two. gap_ps is the largest such bound over the
transitions. It pairs S and CO from different histories, so it covers every
pairing that one state of history can give, and it is never smaller than
gap_seen_ps, the largest gap within one occurrence. A tie goes to the
transition that occurs first, and within a transition to the earlier
occurrence and to S as the later output. The gap table of each run lists, for
every transition, its bound, the step and the state before it of the two
occurrences that set the bound, and the largest gap seen in one occurrence.

``make history`` runs the same benches over a de Bruijn sequence of order 4,
in which every run of four states appears once (4,096 words in 4,099
states), so that every transition follows every pair of states. It runs
every bench of ``TWO_STATE`` in ``ember/benches/decks.py`` (fa64_fadb,
fa64_famir and fa64_kit) at every corner, one whole run each,
side by side, and writes ``reports/history_BENCH_CORNER.csv``. The bound
that it takes there is the two-state bound. Each report names the extracted
netlists and the deck it ran on by their SHA-256 digests, with the commit,
the run time and the peak memory of the run, and holds the fa64 figures, the
20 largest history spreads and the 10 largest gap bounds, each with the two
states before its occurrences. A test fails when a committed report names
another netlist or deck than the build's, so a change of a cell or of the
bench must be followed by a new ``make history``.

The runs go side by side only as far as memory allows. Each run's peak is
taken as the peak of the same bench in ``make benches``, measured by the
kernel for that ngspice process, times the ratio of the two sequences'
states. This errs high, because the fixed part of the memory is scaled too.
As many runs start at once as fit in 75 % of the available memory, at most
one a core. A run that ngspice does not finish, or that the kernel kills,
fails the command, and its report is not written.

Where the two-state bound of a library adder exceeds the gap_ps of ``make
benches``, a row ``library:history:CELL`` of ``signoff/pending`` says by how
much at each corner, and the datasheet judges the gap rows by the two-state
bound as well. ``make history`` runs outside ``make``, ``make check`` and CI.

The committed reports come from ``make history`` of commit 0367179, which
took 1,811 s on 8 cores with the four runs side by side (1,661 to 1,810 s
and 257 to 258 MB of peak memory each, against 91 to 92 MB for one order-3
run in ``make benches`` of the same commit). Against that ``make benches``
run:

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - ember_fadb_1, tt
     - ember_fadb_1, ss
     - kit adder, tt
     - kit adder, ss
   * - gap_ps, one-state bound (``make benches``)
     - 223.5
     - 354.7
     - 117.2
     - 192.8
   * - gap_ps, two-state bound (``make history``)
     - 223.6
     - 354.9
     - 117.4
     - 193.3
   * - gap_seen_ps, order 3 / order 4
     - 223.5 / 223.6
     - 353.9 / 353.9
     - 117.2 / 117.4
     - 192.8 / 193.2
   * - jitter_ps, order 3 / order 4
     - 354.5 / 354.5
     - 708.9 / 709.0
     - 151.5 / 151.5
     - 243.7 / 243.8
   * - history_ps, order 3 / order 4
     - 213.9 / 214.2
     - 483.7 / 485.0
     - 20.0 / 20.7
     - 41.7 / 51.9

Over two-state histories the bound of ember_fadb_1 grows by 0.1 ps at tt and
0.2 ps at ss, so its order-3 sequence already holds the histories that set
its gap, and both its gap rows are missed by either figure. The largest
occurrence at tt is 110 to 010 after 111 and 000 (step 1331), with S at
435.8 ps and CO at 212.1 ps in the same occurrence. The kit adder's largest
history spread grows most, by 10 ps at ss, but its gap by only 0.4 ps.

There is no report of fa64_famir yet. ember_famir_1 still has its first
widths, so ``make history`` must run it once the sizing has set them. Until
then the test of the committed reports fails for fa64_famir at both corners,
and the datasheet of ember_famir_1 says that it gives no two-state bound.

The walk of the other benches starts and ends with every input low and takes
each of the 64 transitions, self-loops included, exactly once. module1 keeps
it, because only stretch rows read it and it drives the whole cell, so its
sequence would be 514 states at a 5 ns step. chain4_fadb and cross_fadb keep
it too.

Transitions that count
----------------------

An output counts in a transition when it crosses 50 % at least once after the
time reference. This includes a pulse that leaves the old value and returns to
it, and the delay is then timed to the last crossing. A pulse that stays on
one side of 50 % does not count. The steps in which no input changes (65 of
the sequence's 513, 8 of the walk's 64) have no time reference and are left
out.

The rule matters most for ember_fadb_1. Its sum is H xor CI, so in a
transition in which H and CI both change, the sum ends at its old value but
can pulse while H lags CI. In the step from A, B, CI = 1, 0, 1 to 0, 0, 0, CI
falls at once while H falls slowly to its weak low. The sum rises while H is
still high and returns low only after H has fallen, whereas CO falls early.
Such steps can set the largest gap that the clock period must cover, so gap_ps
and jitter_ps must include them.

Current between the input drivers
---------------------------------

A and CI of ember_fadb_1 reach source and drain terminals, so a driver can
send current through the cell into another driver without passing the
cell's VDD. The cross_fadb deck holds every input state for 5 ns and reads
each pin's current as the mean over the last nanosecond of the step. A
current through a voltage source rings from one time point to the next where
the transient takes long steps, so both the time step and the mean are
needed. The current between the drivers in a state is the smaller of what
enters by the pins and what leaves by them. For each state the datasheet
gives the way into it that carries the most. Liberty leakage holds the
cell's own supply current only.

Differences
-----------

Mismatch, duty-cycle distortion and skew are magnitudes, so a late falling
edge fails a row in the same way as a late rising edge. For ember_clkmux2_1,
each figure is the larger of two magnitudes, taken over the two data inputs
for dcd_ps and over the two edges for skew_ps, as in the table above.

Clock switch
------------

ember_clkmux2_1 is built from static gates and is not glitch-free, so its
select is changed only while ember_icg_1 holds GCLK low. The clock_switch
bench runs the whole sequence with two unrelated clocks on A0 and A1. The mux
drives CLK of ember_icg_1, and GCLK drives the gate inputs of an ember_latp_1
and an ember_latn_1. The sequence is:

1. Lower GATE within the ICG's setup and hold limits to the running clock.
2. Wait one full cycle of that clock.
3. Change S.
4. Wait one full cycle of the new clock.
5. Raise GATE within the ICG's setup and hold limits to the new clock.

The setup and hold limits are those of ember_icg_1's Liberty at the corner of
the run. In your design, GATE must be raised by logic clocked by the new
clock. A GATE timed by the old clock has no fixed phase to the new one, so it
can change at a rising edge of the new clock and violate the ICG's setup time.
Raising GATE straight after S is not safe either. The ICG latch is open while
the mux output is low, so it takes the enable and then passes the runt that
follows the select change.

The bench changes S in both directions, and places the S edge at three
phases: while the newly selected clock is high and about to fall, while the
old clock is high and the new one is low, and while both clocks are high.

``runts`` counts the shortened GCLK pulses, high or low, from one cycle before
GATE falls to two cycles of the new clock after GATE rises. Any GCLK high
pulse between the closing of the gate and the first rising edge of the new
clock after GATE rises counts, whatever its width. Outside that interval, a
pulse counts when it is narrower than the latches' minimum pulse width (the
larger of ember_latp_1's and ember_latn_1's at that corner), or when it is
shorter than the matching phase of the selected clock at the mux input by
more than the sum of the clkmux_dcd and icg_dcd limits.
