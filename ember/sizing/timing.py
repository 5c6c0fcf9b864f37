"""Delays and power of a pattern run"""

from dataclasses import dataclass

import numpy as np

from ember.char.measure import DELAY_LEVEL, MeasureError, integral
from ember.sizing import SizingError, pattern
from ember.sizing.bench import STEP_TIME, vectors as bench_vectors

# the waveform may stop this far short of the bench's stop time, in s
END_TOLERANCE = 1e-12


@dataclass
class Step:
    number: int          # 1 for the first transition; step 0 holds the first state
    before: tuple
    after: tuple
    reference: float     # s, 50 % crossing of the last reference driver to switch
    delays: dict         # output: s to its last 50 % crossing, None when it does not count
    moved: set           # probed internal nets that cross 50 % within the step
    history: tuple = None    # state before `before`, None for the pattern's first step
    earlier: tuple = None    # state before `history`, None near the pattern's start

    def label(self, inputs):
        return (f"step {self.number} ({', '.join(inputs)} from "
                f"{', '.join(map(str, self.before))} to {', '.join(map(str, self.after))})")


@dataclass
class Table:
    inputs: list
    outputs: list
    steps: list          # one Step per transition in which an input changes
    power: float         # W, mean over the transitions

    def counted(self, output):
        return [step.delays[output] for step in self.steps if step.delays[output] is not None]

    def largest(self):
        found = [delay for step in self.steps for delay in step.delays.values()
                 if delay is not None]
        if not found:
            raise SizingError("no output crosses 50 % in any transition")
        return max(found)


def crossings(time, values, level, start, end):
    """Every time in (start, end] at which values cross level, either way,
    interpolated linearly between samples."""
    # only the samples around the window can cross inside it
    first = max(int(np.searchsorted(time, start, side="left")) - 1, 0)
    last = int(np.searchsorted(time, end, side="right")) + 1
    time, values = time[first:last], values[first:last]
    above = values >= level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in flips:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start < moment <= end:
            found.append(moment)
    return found


def check_wave(wave, stop):
    """Refuse a waveform that ends before the bench's stop time."""
    end = wave["time"][-1]
    if end < stop - END_TOLERANCE:
        raise MeasureError(f"the waveform ends at {end:.6g} s, before the pattern's end at "
                           f"{stop:.6g} s: the run is truncated")


def check_settled(wave, bench, vdd, step_time):
    """Stop on the first step at whose end an output stands on the wrong side of 50 %."""
    time = wave["time"]
    vectors = bench_vectors(bench)["output"]
    names = ", ".join(bench.inputs)
    for number, state in enumerate(bench.walk):
        end = (number + 1) * step_time
        index = np.searchsorted(time, end, side="right") - 1
        expected = bench.values(state)
        for output in bench.outputs:
            level = wave[vectors[output]][index]
            if (level >= DELAY_LEVEL * vdd) != expected[output]:
                raise SizingError(
                    f"step {number} ({names} = {', '.join(map(str, state))}): {output} ends at "
                    f"{level:.3f} V, which is not {int(expected[output])}; the step is too "
                    f"short or the logic is wrong")


def measure(wave, bench, vdd, step_time=STEP_TIME):
    """The delay table and power of a pattern run."""
    walk = bench.walk
    names = bench_vectors(bench)
    stop = len(walk) * step_time
    check_wave(wave, stop)
    check_settled(wave, bench, vdd, step_time)
    time = wave["time"]
    level = DELAY_LEVEL * vdd

    steps = []
    for number, (before, after) in enumerate(pattern.transitions(walk), start=1):
        if not pattern.changed(before, after):
            continue
        start, end = number * step_time, (number + 1) * step_time
        old, new = bench.values(before), bench.values(after)

        # time reference: the last reference driver to cross
        references = []
        for net in bench.driven:
            if old[net] == new[net]:
                continue
            found = crossings(time, wave[names["reference"][net]], level, start, end)
            if len(found) != 1:
                raise MeasureError(f"step {number}: the reference driver of {net} crosses "
                                   f"50 % {len(found)} times, not once")
            references.append(float(found[0]))
        if not references:
            raise SizingError(f"step {number}: an input changes but no driven net does")
        reference = max(references)

        delays = {}
        for output in bench.outputs:
            found = crossings(time, wave[names["output"][output]], level, reference, end)
            delays[output] = float(found[-1] - reference) if found else None
        moved = {net for net, vector in names["probe"].items()
                 if crossings(time, wave[vector], level, start, end)}
        history = walk[number - 2] if number >= 2 else None
        earlier = walk[number - 3] if number >= 3 else None
        steps.append(Step(number, before, after, reference, delays, moved, history, earlier))

    supply = -wave[names["supply"]]
    power = vdd * integral(time, supply, step_time, stop) / (stop - step_time)
    return Table(list(bench.inputs), list(bench.outputs), steps, power)


def worst(table):
    """(step, output, delay) of the largest delay; the earlier step, then the
    earlier output, wins a tie."""
    found = None
    for step in table.steps:
        for output in table.outputs:
            delay = step.delays[output]
            if delay is not None and (found is None or delay > found[2]):
                found = (step, output, delay)
    if found is None:
        raise SizingError("no output crosses 50 % in any transition")
    return found


@dataclass
class Spread:
    before: tuple
    after: tuple
    output: str
    least: Step          # occurrence with the smallest delay, the earlier on a tie
    most: Step           # occurrence with the largest delay, the earlier on a tie
    counted: int         # occurrences in which the output crosses 50 %

    @property
    def size(self):
        return self.most.delays[self.output] - self.least.delays[self.output]


def spreads(table):
    """History spread of each transition and output over the occurrences in
    which the output crosses 50 %, in the order of first occurrence."""
    found = {}
    for step in table.steps:
        for output in table.outputs:
            delay = step.delays[output]
            if delay is None:
                continue
            key = (step.before, step.after, output)
            if key not in found:
                found[key] = Spread(step.before, step.after, output, step, step, 1)
                continue
            spread = found[key]
            spread.counted += 1
            if delay < spread.least.delays[output]:
                spread.least = step
            if delay > spread.most.delays[output]:
                spread.most = step
    return list(found.values())


def largest_spreads(table, count=None):
    """The largest history spreads, largest first; a tie keeps the order of
    first occurrence."""
    ranked = sorted(spreads(table), key=lambda spread: -spread.size)
    return ranked if count is None else ranked[:count]


@dataclass
class Gap:
    """The one-state bound of one transition: the later output's largest
    delay less the other output's smallest, over the occurrences."""
    before: tuple
    after: tuple
    late: str            # output whose largest delay sets the bound
    early: str
    most: Step           # occurrence of the late output's largest delay, the earlier on a tie
    least: Step          # occurrence of the early output's smallest delay, the earlier on a tie
    seen: Step           # occurrence of the largest gap within one occurrence, or None

    @property
    def size(self):
        return self.most.delays[self.late] - self.least.delays[self.early]

    @property
    def seen_size(self):
        if self.seen is None:
            return None
        return abs(self.seen.delays[self.late] - self.seen.delays[self.early])


def gaps(table, first, second):
    """The one-state bound of each transition in which both outputs cross
    50 %, each in at least one of its occurrences, largest first; a tie keeps
    the order of first occurrence. Either output may be the later one: the
    bound takes the larger of the two ways, the first output on a tie."""
    for output in (first, second):
        lacking = [step.number for step in table.steps if output not in step.delays]
        if output not in table.outputs or lacking:
            where = f", step {lacking[0]} among others" if lacking else ""
            raise SizingError(f"the delay table has no output {output}{where}")
    extremes = {}
    for step in table.steps:
        key = (step.before, step.after)
        entry = extremes.setdefault(key, {"most": {}, "least": {}, "seen": None})
        for output in (first, second):
            delay = step.delays[output]
            if delay is None:
                continue
            most, least = entry["most"].get(output), entry["least"].get(output)
            if most is None or delay > most.delays[output]:
                entry["most"][output] = step
            if least is None or delay < least.delays[output]:
                entry["least"][output] = step
        if step.delays[first] is not None and step.delays[second] is not None:
            seen = entry["seen"]
            size = abs(step.delays[first] - step.delays[second])
            if seen is None or size > abs(seen.delays[first] - seen.delays[second]):
                entry["seen"] = step

    found = []
    for (before, after), entry in extremes.items():
        if len(entry["most"]) < 2:
            continue
        ways = [Gap(before, after, late, early, entry["most"][late], entry["least"][early],
                    entry["seen"])
                for late, early in ((first, second), (second, first))]
        found.append(max(ways, key=lambda way: way.size))
    return sorted(found, key=lambda gap: -gap.size)


@dataclass
class Figures:
    gap: float           # s, the one-state bound over every transition
    bound: Gap           # the transition that sets it, the earlier on a tie
    seen: float          # s, the largest gap within one occurrence
    seen_step: Step      # the occurrence that sets it, the earlier on a tie
    jitter: float        # s, larger of the two outputs' spreads
    maxima: dict         # output: s
    history: float = 0.0     # s, largest history spread of one transition and output


def figures(table, first, second):
    """Gap bound, seen gap, jitter, largest delays and largest history
    spread of a two-output table (S and CO), over every occurrence of every
    transition."""
    bounds = gaps(table, first, second)
    if not bounds:
        raise SizingError(f"{first} and {second} never both count in one transition")
    seen, seen_step = None, None
    for step in table.steps:
        if step.delays[first] is None or step.delays[second] is None:
            continue
        size = abs(step.delays[first] - step.delays[second])
        if seen is None or size > seen:
            seen, seen_step = size, step
    if seen is None:
        raise SizingError(f"{first} and {second} never count in the same occurrence")
    ranges, maxima = [], {}
    for output in (first, second):
        counted = table.counted(output)
        if not counted:
            raise SizingError(f"{output} counts in no transition")
        ranges.append(max(counted) - min(counted))
        maxima[output] = max(counted)
    history = largest_spreads(table, 1)[0].size
    return Figures(bounds[0].size, bounds[0], seen, seen_step, max(ranges), maxima, history)
