"""Decks of the adder and latch benches"""

from dataclasses import dataclass, field, replace

from ember.cells import fadb, famir, famir_plain, inv, latp
from ember.char import grid, logic
from ember.char.measure import SLEW_HIGH, SLEW_LOW
from ember.char.spice import net
from ember.sizing import pattern
from ember.sizing.bench import Bench, DONE, OUTPUT_WIRE, RAMP, WAVE

COMMAND = "python -m ember.benches --write benches"
SOURCE = "ember/benches/decks.py"
LENGTH = 0.13
INPUTS = ["A", "B", "CI"]

# largest time step of a timed run; the chain, whose delay no row
# limits, and the level runs take coarser ones
MAX_STEP = 5e-12
CHAIN_STEP = 10e-12
LEVEL_STEP = 20e-12

# s between the edges of one input and those of the next. With the edges of
# two sources at one instant, ngspice 45 stopped the order-4 runs of make
# history with "Timestep too small" (the kit adder's at tt at 1.994 us);
# every delay is timed from a reference driver fed by the same skewed
# source, so the skew does not enter it.
SKEW = 1e-15
# significant digits of each number in a pattern run's waveform file
WAVE_DIGITS = 13

# the kit adder that Yosys and ABC make from s = a ^ b ^ ci on sg13g2_stdcell
KIT_ADDER = "kit_adder"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xnor2_1", "sg13g2_o21ai_1")
KIT_ADDER_LINES = [
    f".subckt {KIT_ADDER} a b ci s co vdd vss",
    "xsum1 xn1 a b vdd vss sg13g2_xnor2_1",
    "xsum2 s xn1 ci vdd vss sg13g2_xnor2_1",
    "xcarry1 cin_n ci vdd vss sg13g2_inv_1",
    "xcarry2 n1 a b vdd vss sg13g2_nand2_1",
    "xcarry3 co xn1 cin_n n1 vdd vss sg13g2_o21ai_1",
    ".ends",
]

# fourth sum of a ripple chain whose stages share A and B: the carry
# ripples from CI while A and B differ, and equals A while they agree
CHAIN_SUM = "(!(A^B)*A)+((A^B)*!CI)"
CHAIN_STAGES = 4


@dataclass
class Deck:
    name: str
    title: str
    bench: Bench             # pattern, functions and vector names
    step: float              # s, time of one state of the pattern
    cells: list              # library cells that the deck instantiates
    body: list               # lines between the title and the control block
    control: list = field(default_factory=list)
    kit: tuple = ()          # kit cells that the deck instantiates
    columns: list = None     # vectors of the waveform, when not the timed ones
    length: float = None     # s, run time of a deck without a pattern
    windows: dict = None     # (start, end) in s of the pulses that a latch deck measures
    order: int = None        # states in a word of the pattern's de Bruijn sequence, if it has one
    reference: tuple = ()    # cells drawn for comparison only, which the deck instantiates

    def __post_init__(self):
        if self.columns is None:
            self.columns = columns(self.bench)

    @property
    def stop(self):
        if self.bench is None:
            return self.length
        return len(self.bench.walk) * self.step


def pwl(levels, step, skew=0.0):
    """Source of one input at a level per step, each change ramped from the
    step's start plus skew, in units of the parameter vdd. Times are written
    in whole femtoseconds."""
    points = [(0.0, levels[0])]
    for number, (old, new) in enumerate(zip(levels, levels[1:]), start=1):
        if old != new:
            start = number * step + skew
            points += [(start, old), (start + RAMP, new)]
    words = [f"{femtoseconds(time)} {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def femtoseconds(time):
    """A time in picoseconds with the femtoseconds, and no trailing zeros."""
    text = f"{round(time * 1e15) / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}p"


def levels(bench, text):
    function = logic.Function(text, bench.inputs)
    return [int(function(dict(zip(bench.inputs, map(bool, state))))) for state in bench.walk]


def source(pin, bench, step):
    """The source of one input, its edges SKEW later than those of the input
    before it."""
    node = net(pin)
    skew = list(bench.driven).index(pin) * SKEW
    return f"vsource_{node} source_{node} 0 {pwl(levels(bench, bench.driven[pin]), step, skew)}"


def driver(node, into, supply="vdut"):
    """Two cascaded ember_inv_1 from a source to a pin; the last one is fed
    from supply, so that the charge the pin takes is counted there."""
    return [f"xdrive1_{into} source_{node} middle_{into} vbench 0 {inv.NAME}",
            f"xdrive2_{into} middle_{into} {into} {supply} 0 {inv.NAME}"]


def reference(node):
    """A copy of a driver that loads only one ember_inv_1 gate, whose 50 %
    crossing times every delay."""
    return [f"xrefer1_{node} source_{node} refmiddle_{node} vbench 0 {inv.NAME}",
            f"xrefer2_{node} refmiddle_{node} ref_{node} vbench 0 {inv.NAME}",
            f"xrefload_{node} ref_{node} refload_{node} vbench 0 {inv.NAME}"]


def load(node):
    """The D input of an ember_latp_1 and the wiring on a cell output. The
    latch is held closed, as while a result settles in the array, and is
    fed from vbench, so that its power is not counted."""
    return [f"xload_{node} {node} 0 latch_q_{node} vbench 0 {latp.NAME}",
            f"cwire_{node} {node} 0 {OUTPUT_WIRE * 1e15:g}f"]


def supplies():
    return ["* vdut feeds the cell and the last inverter of each driver; the power is "
            "taken from it",
            "vdut vdut 0 {vdd}", "vbench vbench 0 {vdd}"]


def adder_bench(name, title, subckt, probes=None):
    return Bench(name, title, SOURCE, subckt, list(fadb.PORTS), list(INPUTS),
                 {pin: pin for pin in INPUTS}, dict(fadb.FUNCTION), [], dict(probes or {}))


def pattern_body(bench, step, subckt, nodes, extra=()):
    """Drivers, reference drivers, the adder and its loads."""
    lines = [*supplies(), *extra]
    for pin in bench.driven:
        node = net(pin)
        lines += ["", f"* {pin}: driver and reference driver", source(pin, bench, step),
                  *driver(node, node), *reference(node)]
    lines += ["", "* adder and its loads", f"xdut {nodes} {subckt}"]
    for output in bench.outputs:
        lines += load(net(output))
    return lines


def transient(bench, columns, step, max_step):
    """Control lines of a pattern run. Only the written vectors are saved,
    because a long sequence with every node kept runs out of memory. The
    times are written to WAVE_DIGITS digits, because the edges of two inputs
    lie SKEW apart, and at ngspice's 9 two time points after 1 us can print
    alike."""
    stop = len(bench.walk) * step
    return ["set wr_singlescale", "set wr_vecnames", f"set numdgt={WAVE_DIGITS - 1}",
            f"save {' '.join(columns)}",
            f"tran {max_step * 1e12:g}p {stop * 1e9:g}n 0 {max_step * 1e12:g}p",
            f"wrdata {WAVE} {' '.join(columns)}",
            f"echo \"{DONE}\""]


def columns(bench):
    found = [f"v(ref_{net(pin)})" for pin in bench.driven]
    found += [f"v({net(output)})" for output in bench.outputs]
    found += list(bench.probes.values())
    return found + ["i(vdut)"]


# adders drawn for comparison only, extracted apart from the library
REFERENCE_ADDERS = (famir_plain.NAME,)


def fa64(name, subckt, title, kit=(), history=True, order=pattern.ORDER):
    """An adder through the history-complete sequence of order states a
    word, or through the walk that takes each transition once."""
    step = 2e-9
    bench = adder_bench(name, title, subckt)
    if history:
        bench = replace(bench, sequence=tuple(pattern.de_bruijn(len(INPUTS), order)))
    extra = ["", *KIT_ADDER_LINES] if subckt == KIT_ADDER else []
    body = pattern_body(bench, step, subckt, "a b ci s co vdut 0", extra)
    apart = subckt in (KIT_ADDER, *REFERENCE_ADDERS)
    cells = [inv.NAME, latp.NAME] if apart else [inv.NAME, subckt, latp.NAME]
    reference = (subckt,) if subckt in REFERENCE_ADDERS else ()
    return Deck(name, title, bench, step, cells, body,
                transient(bench, columns(bench), step, MAX_STEP), kit,
                order=order if history else None, reference=reference)


# adder benches by name: the adder, the kit cells it needs and what it runs
ADDERS = {
    "fa64_fadb": (fadb.NAME, (), "ember_fadb_1"),
    "fa64_famir": (famir.NAME, (), "ember_famir_1"),
    "fa64_famir_plain": (famir_plain.NAME, (), "the 28-transistor mirror adder "
                         "ember_famir_plain"),
    "fa64_kit": (KIT_ADDER, KIT_CELLS, "the kit adder netlist"),
}
# the adder benches that `make history` runs over every two-state history
TWO_STATE = ("fa64_fadb", "fa64_famir", "fa64_kit")
TWO_STATE_ORDER = 4


def two_state(name):
    """An adder bench over a sequence in which every four-state word appears
    once, so that every transition follows every pair of states."""
    subckt, kit, what = ADDERS[name]
    return fa64(name, subckt, f"{what} over every input transition after every two input "
                f"states", kit, order=TWO_STATE_ORDER)


def module1():
    step = 5e-9
    probes = {"H": "v(xdut.h)", "HB": "v(xdut.hb)"}
    bench = adder_bench("module1", "H and HB inside ember_fadb_1", fadb.NAME, probes)
    body = pattern_body(bench, step, fadb.NAME, "a b ci s co vdut 0")
    return Deck("module1", bench.title, bench, step, [inv.NAME, fadb.NAME, latp.NAME], body,
                transient(bench, columns(bench), step, LEVEL_STEP))


def chain4():
    step = 3e-9
    last = f"S{CHAIN_STAGES}"
    bench = Bench("chain4_fadb", f"ripple chain of {CHAIN_STAGES} ember_fadb_1", SOURCE,
                  fadb.NAME, list(fadb.PORTS), list(INPUTS), {pin: pin for pin in INPUTS},
                  {last: CHAIN_SUM}, [], {})
    lines = supplies()
    for pin in INPUTS:
        node = net(pin)
        lines += ["", f"* {pin}: source and reference driver", source(pin, bench, step),
                  *reference(node)]
    lines += ["", "* each stage has drivers of its own on A and B; CI enters the first"]
    lines += driver("ci", "ci1")
    for stage in range(1, CHAIN_STAGES + 1):
        lines += driver("a", f"a{stage}") + driver("b", f"b{stage}")
    for stage in range(1, CHAIN_STAGES + 1):
        carry = f"ci{stage + 1}" if stage < CHAIN_STAGES else f"co{stage}"
        lines += ["", f"* stage {stage}",
                  f"xdut{stage} a{stage} b{stage} ci{stage} s{stage} {carry} vdut 0 {fadb.NAME}",
                  *load(f"s{stage}")]
    lines += load(f"co{CHAIN_STAGES}")
    return Deck(bench.name, bench.title, bench, step, [inv.NAME, fadb.NAME, latp.NAME], lines,
                transient(bench, columns(bench), step, CHAIN_STEP))


def cross():
    """The pattern of module1 with each pin behind a 0 V source, so that the
    current that every driver sends into the cell can be read at the end of
    every step."""
    step = 5e-9
    probes = {"H": "v(xdut.h)", "HB": "v(xdut.hb)", "COI": "v(xdut.coi)"}
    bench = adder_bench("cross_fadb", "input pin currents of ember_fadb_1", fadb.NAME, probes)
    lines = ["* vcell feeds the cell alone", "vcell vcell 0 {vdd}", "vbench vbench 0 {vdd}"]
    for pin in INPUTS:
        node = net(pin)
        lines += ["", f"* {pin}: driver and the pin current", source(pin, bench, step),
                  *driver(node, f"drive_{node}", "vbench"),
                  f"vpin_{node} drive_{node} {node} 0"]
    lines += ["", "* adder and its loads", f"xdut a b ci s co vcell 0 {fadb.NAME}"]
    for output in bench.outputs:
        lines += load(net(output))
    every = [*(f"i(vpin_{net(pin)})" for pin in INPUTS), "i(vcell)",
             *(f"v({net(pin)})" for pin in INPUTS), *probes.values()]
    return Deck(bench.name, bench.title, bench, step, [inv.NAME, fadb.NAME, latp.NAME], lines,
                transient(bench, every, step, MAX_STEP), columns=every)


# Latch bench at the nominal point: GATE ramps with the characterisation's
# 20-80 % slew, Q carries 5 fF. Times in s of the GATE pulses and D changes:
# the first pulse clears both latches, the second captures D = 1 and the
# third D = 0. D moves 1.5 ns before each capturing GATE rise. At another
# slew and load, latch_scale stretches all of these times, and the largest
# time step stays 1 ps.
LATCH_SLEW = 0.0966e-9
LATCH_LOAD = 5e-15
LATCH_PULSES = [(1e-9, 2e-9), (4e-9, 5e-9), (7e-9, 8e-9)]
LATCH_DATA = [(2.5e-9, 1), (5.5e-9, 0)]
LATCH_STOP = 9e-9
LATCH_STEP = 1e-12
KIT_LATCH = "sg13g2_dlhq_1"


def ramp_pwl(edges, ramp):
    """pwl() of a source from 0 V that ramps to each (time, level) in turn."""
    points = [(0.0, 0)]
    for time, level in edges:
        points += [(time, points[-1][1]), (time + ramp, level)]
    words = [f"{time * 1e9:.6g}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def _latch_span(slew, load):
    """ns: a GATE ramp and the settling that the characteriser allows after it."""
    ramp = slew * 1e9 / (SLEW_HIGH - SLEW_LOW)
    return grid.SETTLE_BASE + ramp + grid.SETTLE_PER_PF * load * 1e12


def latch_scale(slew=LATCH_SLEW, load=LATCH_LOAD):
    """Factor on every time of the latch deck: 1 at the nominal point, larger
    for a slower GATE or a heavier Q, so that Q settles in each pulse."""
    # round it, so that the deck prints every time exactly
    return round(_latch_span(slew, load) / _latch_span(LATCH_SLEW, LATCH_LOAD), 3)


def latch_windows(scale=1.0):
    """(start, end) of the capturing pulses that Q rises and falls in."""
    rise, fall = LATCH_PULSES[1], LATCH_PULSES[2]
    return {"rise": (rise[0] * scale, rise[1] * scale), "fall": (fall[0] * scale, fall[1] * scale)}


def latch_latp(subckt=latp.NAME, slew=LATCH_SLEW, load=LATCH_LOAD):
    """ember_latp_1 and the kit latch on the same ideal GATE and D, at the
    nominal point or at another GATE slew and Q load."""
    nominal = (slew, load) == (LATCH_SLEW, LATCH_LOAD)
    scale = latch_scale(slew, load)
    gate = [(moment * scale, level) for start, end in LATCH_PULSES
            for moment, level in ((start, 1), (end, 0))]
    data = [(moment * scale, level) for moment, level in LATCH_DATA]
    stop = LATCH_STOP * scale
    where = "the nominal point" if nominal else \
        f"a GATE slew of {slew * 1e12:g} ps and {load * 1e15:g} fF on Q"

    lines = ["vsupply vdd 0 {vdd}", ""]
    if nominal:
        lines.append("* GATE with the nominal 20-80 % slew, D settled before every rise")
    else:
        lines.append(f"* GATE with a {slew * 1e12:g} ps 20-80 % slew and every time "
                     f"stretched {scale:.4g} times, D settled before every rise")

    # D keeps the nominal slew, as in characterisation
    lines += [f"vgate gate 0 {ramp_pwl(gate, slew / (SLEW_HIGH - SLEW_LOW))}",
              f"vd d 0 {ramp_pwl(data, LATCH_SLEW / (SLEW_HIGH - SLEW_LOW))}", "",
              "* both latches, each Q with the nominal load" if nominal else
              f"* both latches, each Q with {load * 1e15:g} fF",
              f"xlatp d gate q vdd 0 {subckt}",
              f"xkit kit_q d gate vdd 0 {KIT_LATCH}",
              f"cload_q q 0 {load * 1e15:g}f",
              f"cload_kit_q kit_q 0 {load * 1e15:g}f"]
    every = ["v(gate)", "v(d)", "v(q)", "v(kit_q)"]
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {LATCH_STEP * 1e12:g}p {stop * 1e9:g}n 0 {LATCH_STEP * 1e12:g}p",
               f"wrdata {WAVE} {' '.join(every)}",
               f"echo \"{DONE}\""]
    return Deck("latch_latp", f"GATE to Q of ember_latp_1 and sg13g2_dlhq_1 at {where}",
                None, 0.0, [latp.NAME], lines, control, (KIT_LATCH,), every, stop,
                latch_windows(scale))


def decks():
    found = [module1(),
             fa64("fa64_fadb", fadb.NAME, "ember_fadb_1 over every input transition after "
                  "every input state"),
             fa64("fa64_famir", famir.NAME, "ember_famir_1 over every input transition after "
                  "every input state"),
             fa64("fa64_famir_plain", famir_plain.NAME, "the 28-transistor mirror adder "
                  "ember_famir_plain over every input transition after every input state"),
             fa64("fa64_kit", KIT_ADDER, "the kit adder netlist over every input transition "
                  "after every input state", KIT_CELLS),
             fa64("fa64_fadb_walk", fadb.NAME, "ember_fadb_1 over the 64 input-to-input "
                  "transitions, each once", history=False),
             fa64("fa64_kit_walk", KIT_ADDER, "the kit adder netlist over the 64 "
                  "input-to-input transitions, each once", KIT_CELLS, history=False),
             chain4(), cross(), latch_latp()]
    return {deck.name: deck for deck in found}


def text(deck, command=COMMAND):
    """The deck as signoff reads it: no models, cells or temperature of its own."""
    lines = [f"{deck.name}: {deck.title}",
             f"* Written by `{command}` from {SOURCE}; do not edit.", "",
             *deck.body, "", ".control", *deck.control, ".endc", ".end"]
    return "\n".join(lines) + "\n"
