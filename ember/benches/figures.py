"""Figures of the adder benches from their waveforms"""

from pathlib import Path

import numpy as np

from ember.benches import BenchError
from ember.char import CharError
from ember.char.measure import DELAY_LEVEL, SETTLED, crossing, integral, read_wrdata
from ember.sizing import pattern, timing

# Pin currents are averaged over the end of each step, because a current
# through a voltage source rings from one time point to the next where the
# transient takes long steps.
CURRENT_WINDOW = 1e-9


def wave_of(path, deck):
    try:
        wave = read_wrdata(path, deck.columns)
        timing.check_wave(wave, deck.stop)
    except CharError as error:
        raise BenchError(f"{deck.name}: {error}") from error
    return wave


def table(wave, deck, vdd):
    """Per-transition delays and the power of a timed pattern run."""
    try:
        return timing.measure(wave, deck.bench, vdd, deck.step)
    except CharError as error:
        raise BenchError(f"{deck.name}: {error}") from error


def fa64(wave, deck, vdd):
    """Figures over every occurrence of every transition in the pattern."""
    try:
        if deck.bench.sequence is not None:
            pattern.check_complete(deck.bench.walk, len(deck.bench.inputs), deck.order)
        found = table(wave, deck, vdd)
        result = timing.figures(found, "S", "CO")
    except CharError as error:
        raise BenchError(f"{deck.name}: {error}") from error
    return {"sum_max_ps": result.maxima["S"] * 1e12,
            "co_max_ps": result.maxima["CO"] * 1e12,
            "gap_ps": result.gap * 1e12,
            "gap_seen_ps": result.seen * 1e12,
            "jitter_ps": result.jitter * 1e12,
            "history_ps": result.history * 1e12,
            "power_uw": found.power * 1e6}, found


def state_text(state):
    return "-" if state is None else "".join(map(str, state))


def past_text(step, depth=1):
    """The states before a step's transition, the oldest first: one state,
    or two where depth is 2."""
    states = [step.history] if depth == 1 else [step.earlier, step.history]
    return " ".join(state_text(state) for state in states)


# benches whose output lists each transition's history spread and gap, and their files
HISTORY_BENCHES = ("fa64_fadb", "fa64_famir", "fa64_famir_plain", "fa64_kit", "fa64_fadb_walk",
                   "fa64_kit_walk")
HISTORY = "history.csv"
HISTORY_COLUMNS = ["before", "after", "output", "occurrences", "least_ps", "least_history",
                   "most_ps", "most_history", "spread_ps"]
GAPS = "gaps.csv"
GAP_COLUMNS = ["before", "after", "bound_ps", "late", "late_ps", "late_step", "late_history",
               "early", "early_ps", "early_step", "early_history", "seen_ps", "seen_step",
               "seen_history"]


def history_rows(found, depth=1):
    """Per transition and output, the smallest and largest delay over its
    occurrences and the states before each, largest spread first."""
    rows = []
    for spread in timing.largest_spreads(found):
        output = spread.output
        rows.append({"before": state_text(spread.before), "after": state_text(spread.after),
                     "output": output, "occurrences": spread.counted,
                     "least_ps": spread.least.delays[output] * 1e12,
                     "least_history": past_text(spread.least, depth),
                     "most_ps": spread.most.delays[output] * 1e12,
                     "most_history": past_text(spread.most, depth),
                     "spread_ps": spread.size * 1e12})
    return rows


def gap_rows(found, depth=1):
    """Per transition, the one-state bound of S and CO with the occurrences
    that set it, and the largest gap seen within one occurrence, largest
    bound first."""
    rows = []
    for gap in timing.gaps(found, "S", "CO"):
        seen = gap.seen
        rows.append({"before": state_text(gap.before), "after": state_text(gap.after),
                     "bound_ps": gap.size * 1e12,
                     "late": gap.late, "late_ps": gap.most.delays[gap.late] * 1e12,
                     "late_step": gap.most.number, "late_history": past_text(gap.most, depth),
                     "early": gap.early, "early_ps": gap.least.delays[gap.early] * 1e12,
                     "early_step": gap.least.number,
                     "early_history": past_text(gap.least, depth),
                     "seen_ps": None if seen is None else gap.seen_size * 1e12,
                     "seen_step": None if seen is None else seen.number,
                     "seen_history": "" if seen is None else past_text(seen, depth)})
    return rows


def occurrence(step, output):
    """One occurrence of a transition and the delay of one output in it."""
    return {"step": step.number, "before": state_text(step.before),
            "after": state_text(step.after), "history": state_text(step.history),
            "output": output, "ps": step.delays[output] * 1e12}


def extreme(found, output, largest):
    """The occurrence of an output's largest or smallest delay over every
    transition; the earlier step wins a tie."""
    chosen = None
    for step in found.steps:
        delay = step.delays.get(output)
        if delay is None:
            continue
        if chosen is None or (delay > chosen.delays[output] if largest
                              else delay < chosen.delays[output]):
            chosen = step
    if chosen is None:
        raise BenchError(f"{output} counts in no transition")
    return chosen


def worst_cases(found, first="S", second="CO"):
    """The occurrences that set the largest delays, the gap bound and the
    jitter of a two-output table. The jitter names the output with the
    larger spread, the first output on a tie, and its slowest and fastest
    occurrences."""
    try:
        bound = timing.gaps(found, first, second)
    except CharError as error:
        raise BenchError(str(error)) from error
    if not bound:
        raise BenchError(f"{first} and {second} never both count in one transition")
    top = bound[0]
    spreads = []
    for output in (first, second):
        slowest, fastest = extreme(found, output, True), extreme(found, output, False)
        spreads.append((slowest.delays[output] - fastest.delays[output], output, slowest,
                        fastest))
    size, output, slowest, fastest = max(spreads, key=lambda spread: spread[0])
    return {"sum_max": occurrence(spreads[0][2], first),
            "co_max": occurrence(spreads[1][2], second),
            "gap": {"before": state_text(top.before), "after": state_text(top.after),
                    "ps": top.size * 1e12, "late": occurrence(top.most, top.late),
                    "early": occurrence(top.least, top.early)},
            "jitter": {"output": output, "ps": size * 1e12,
                       "slowest": occurrence(slowest, output),
                       "fastest": occurrence(fastest, output)}}


def csv_text(rows, columns):
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join("" if row[name] is None else f"{row[name]:.2f}"
                              if isinstance(row[name], float) else str(row[name])
                              for name in columns))
    return "\n".join(lines) + "\n"


def write_history(path, rows):
    """The history table as CSV."""
    Path(path).write_text(csv_text(rows, HISTORY_COLUMNS))


def write_gaps(path, rows):
    """The gap table as CSV."""
    Path(path).write_text(csv_text(rows, GAP_COLUMNS))


def chain(wave, deck, vdd):
    """Settled levels of the last sum at the end of every step, and its
    largest delay from the time reference."""
    found = table(wave, deck, vdd)
    output = next(iter(deck.bench.outputs))
    vector = f"v({output.lower()})"
    highs, lows = [], []
    for number, state in enumerate(deck.bench.walk):
        level = settled(wave, vector, (number + 1) * deck.step)
        (highs if deck.bench.values(state)[output] else lows).append(level)
    if not highs or not lows:
        raise BenchError(f"{deck.name}: {output} is never both high and low")
    counted = found.counted(output)
    if not counted:
        raise BenchError(f"{deck.name}: {output} crosses 50 % in no transition")
    return {"s4_high_pct": min(highs) / vdd * 100, "s4_low_pct": max(lows) / vdd * 100,
            "chain_ps": max(counted) * 1e12}, found


def module1(wave, deck, vdd):
    """Highest settled H with A and B low and lowest settled HB with both high."""
    table(wave, deck, vdd)
    lows, highs = [], []
    for number, state in enumerate(deck.bench.walk):
        given = dict(zip(deck.bench.inputs, state))
        moment = (number + 1) * deck.step
        if given["A"] == given["B"] == 0:
            lows.append(settled(wave, deck.bench.probes["H"], moment))
        elif given["A"] == given["B"] == 1:
            highs.append(settled(wave, deck.bench.probes["HB"], moment))
    if not lows or not highs:
        raise BenchError(f"{deck.name}: the pattern never holds A and B equal")
    return {"h_low_pct": max(lows) / vdd * 100, "hb_high_pct": min(highs) / vdd * 100}, None


def settled(wave, vector, moment):
    """Level of a vector at the last sample at or before a moment."""
    time = wave["time"]
    index = np.searchsorted(time, moment, side="right") - 1
    if index < 0:
        raise BenchError(f"no sample of {vector} before {moment:.4g} s")
    return float(wave[vector.lower()][index])


def average(wave, vector, start, end):
    """Mean of a vector over [start, end]."""
    try:
        return integral(wave["time"], wave[vector.lower()], start, end) / (end - start)
    except CharError as error:
        raise BenchError(f"{vector}: {error}") from error


def cross(wave, deck, vdd):
    """Pin currents (positive into the cell) and the cell's own supply
    current over the last nanosecond of every step, and for each input
    state the entry with the largest current between the drivers."""
    pins = [f"i(vpin_{pin.lower()})" for pin in deck.bench.inputs]
    names = deck.bench.inputs
    walk = deck.bench.walk
    entries = []
    for number, state in enumerate(walk[1:], start=1):
        moment = (number + 1) * deck.step
        currents = [average(wave, vector, moment - CURRENT_WINDOW, moment) for vector in pins]
        entries.append({"state": "".join(map(str, state)),
                        "from": "".join(map(str, walk[number - 1])),
                        **{f"pin_{pin.lower()}_ua": value * 1e6
                           for pin, value in zip(names, currents)},
                        "cross_ua": between(currents) * 1e6,
                        "cell_ua": -average(wave, "i(vcell)", moment - CURRENT_WINDOW,
                                            moment) * 1e6,
                        **{f"{net.lower()}_pct": settled(wave, vector, moment) / vdd * 100
                           for net, vector in deck.bench.probes.items()},
                        **{f"{pin.lower()}_pct": settled(wave, f"v({pin.lower()})", moment)
                           / vdd * 100 for pin in names}})
    states = []
    for state in pattern.states(len(names)):
        label = "".join(map(str, state))
        found = [entry for entry in entries if entry["state"] == label]
        if not found:
            raise BenchError(f"{deck.name}: the pattern never reaches {label}")
        states.append(max(found, key=lambda entry: (entry["cross_ua"], entry["from"])))
    return {"states": states, "entries": entries}, None


def between(pins):
    """Current from one input driver to another through the cell: the
    smaller of what enters by the pins and what leaves by them, because the
    rest comes from or goes to the cell's own rails."""
    entering = sum(value for value in pins if value > 0)
    leaving = -sum(value for value in pins if value < 0)
    return min(entering, leaving)


def clock_to_q(wave, vector, window, rising, vdd):
    """GATE 50 % to the last 50 % crossing of Q inside one capturing pulse;
    Q must start the pulse at the other rail and end it settled."""
    start, end = window
    time, out = wave["time"], wave[vector]
    before = out[time <= start][-1]
    after = out[time <= end][-1]
    origin, target = (0.0, vdd) if rising else (vdd, 0.0)
    sense = "rise" if rising else "fall"
    if abs(before - origin) > SETTLED * vdd:
        raise BenchError(f"{vector} stands at {before:.4g} V when GATE rises at {start:.4g} s, "
                         f"so it cannot {sense}")
    if abs(after - target) > SETTLED * vdd:
        raise BenchError(f"{vector} ends the pulse at {after:.4g} V, not within {SETTLED:.0%} "
                         f"of {target:g} V")
    try:
        clock = crossing(time, wave["v(gate)"], DELAY_LEVEL * vdd, True, start, end)
        data = crossing(time, out, DELAY_LEVEL * vdd, rising, start, end)
    except CharError as error:
        raise BenchError(f"{vector}: {error}") from error
    return data - clock


def mismatch(rise, fall):
    """Magnitude of the rise and fall difference."""
    return abs(rise - fall)


def latch(wave, deck, vdd):
    """Clock to Q of both latches for rising and falling data, in ps."""
    windows = deck.windows
    found = {}
    for prefix, vector in (("", "v(q)"), ("kit_", "v(kit_q)")):
        rise = clock_to_q(wave, vector, windows["rise"], True, vdd) * 1e12
        fall = clock_to_q(wave, vector, windows["fall"], False, vdd) * 1e12
        found.update({f"{prefix}cq_rise_ps": rise, f"{prefix}cq_fall_ps": fall,
                      f"{prefix}cq_mismatch_ps": mismatch(rise, fall)})
    return found, None


MEASURES = {"fa64_fadb": fa64, "fa64_famir": fa64, "fa64_famir_plain": fa64, "fa64_kit": fa64,
            "fa64_fadb_walk": fa64, "fa64_kit_walk": fa64, "chain4_fadb": chain,
            "module1": module1,
            "cross_fadb": cross, "latch_latp": latch}
