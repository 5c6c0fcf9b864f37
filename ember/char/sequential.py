"""Latch arcs, constraints and leakage"""

import re
from dataclasses import dataclass

from ember.char import CharError, grid, logic, measure, search, spice

# constraint tables: constrained pin slew by related pin slew, in ns,
# spanning the whole input range so that no timer extrapolates
CONSTRAINT_SLEWS = (0.04, 0.2, 0.8)
# Q carries the nominal load while a constraint is searched
CONSTRAINT_LOAD = grid.NOMINAL[1]
# D moves with the nominal slew where it only sets up a GATE arc
DATA_SLEW = grid.NOMINAL[0]

# constraint runs: first edge, room after the last edge, the tail in which
# Q must hold its value, the band around a rail that counts as held, and
# the largest time step, all in ns
START = 0.1
SETTLE_AFTER = 0.6
TAIL = 0.3
BAND = 0.1
TRIAL_STEP = 0.002

# a pulse run first stores the old value: GATE falls, then D moves
PRE_GATE = 0.1
PRE_DATA = 0.4
PULSE_START = 0.9

# search ranges and first steps in ns, per kind of constraint
RANGES = {"setup": (-2.0, 2.0), "hold": (-2.0, 2.0), "pulse": (0.001, 3.0)}
FIRST_GUESS = {"setup": 0.0, "hold": 0.0, "pulse": 0.1}
FIRST_SPAN = 0.1
NEIGHBOUR_SPAN = 0.025

# leakage runs: Gear steps and the end at which every node has settled
LEAKAGE_STEP = "1u"
LEAKAGE_STOP = "50u"

TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}
GATE_POINTS = 8
DATA_POINTS = 4

_JUDGED = re.compile(r"^judged (\S+) (\S+) (\S+) (\S+)$", re.M)


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    output: str
    state: str
    inverted: str

    @classmethod
    def of(cls, name, group, functions):
        """From a latch description {state, inverted, enable, data_in} and
        the output functions, one of which must be the state."""
        try:
            state, enable, data = group["state"], group["enable"], group["data_in"]
        except KeyError as error:
            raise CharError(f"{name}: the latch lacks {error}") from error
        outputs = [output for output, function in functions.items() if function == state]
        if len(outputs) != 1:
            raise CharError(f"{name}: {len(outputs)} outputs have the function {state!r}, "
                            "not one")
        if enable == data:
            raise CharError(f"{name}: the latch's enable and data are both {enable}")
        return cls(enable, data, outputs[0], state, group.get("inverted", ""))


def data_arc(latch):
    """D to Q while the latch is open."""
    return logic.Arc(latch.data, latch.output, ((latch.enable, True),), "positive_unate")


def leakage_states(latch):
    """Every static state as ((pin, level), ...) over D, GATE and Q."""
    found = []
    for data in (False, True):
        for enable in (False, True):
            for stored in (False, True):
                if enable and stored != data:
                    continue
                found.append(((latch.data, data), (latch.enable, enable),
                              (latch.output, stored)))
    return found


# the GATE arc: D moves while the latch is closed, then GATE opens it

def gate_times(point):
    """ns: GATE falls (w0), D rises, GATE rises (w1, Q rises), GATE falls
    (w2), D falls, GATE rises (w3, Q falls)."""
    data_ramp = DATA_SLEW / (measure.SLEW_HIGH - measure.SLEW_LOW)
    gate = point.ramp + point.settle
    data = data_ramp + point.base
    times = {"tw0": grid.FIRST_EDGE}
    times["td1"] = times["tw0"] + gate
    times["tw1"] = times["td1"] + data
    times["tw2"] = times["tw1"] + gate
    times["td2"] = times["tw2"] + gate
    times["tw3"] = times["td2"] + data
    times["stop"] = times["tw3"] + gate
    times["dramp"] = data_ramp
    return times


def gate_windows(point):
    """(start, end) in s of the Q rise, the quiet GATE fall and the Q fall."""
    times = gate_times(point)
    gate = point.ramp + point.settle
    return [(times[name] * 1e-9, (times[name] + gate) * 1e-9) for name in ("tw1", "tw2", "tw3")]


def gate_vectors(latch):
    return {"input": f"v({spice.net(latch.enable)})", "output": f"v({spice.net(latch.output)})",
            "supply": "i(vsupply)", "source": "i(vgate)"}


def gate_deck(target, latch, corner, points):
    enable, data, output = (spice.net(pin) for pin in (latch.enable, latch.data, latch.output))
    first = gate_times(points[0])
    lines = [f"{target.name} {latch.enable} to {latch.output} at {corner.name}"]
    lines += spice.header(f"{target.name}, arc {latch.enable} to {latch.output}, "
                          f"corner {corner.name}", corner, target.netlist, corner.vdd)
    lines += [".param " + " ".join(f"{name}={first[name]:.6g}n" for name in sorted(first)
                                   if name != "stop")
              + f" ramp={points[0].ramp:.6g}n load={points[0].load:g}p",
              "vsupply vdd 0 {vdd}",
              f"vgate {enable} 0 pwl(0 {{vdd}} {{tw0}} {{vdd}} {{tw0+ramp}} 0 {{tw1}} 0 "
              "{tw1+ramp} {vdd} {tw2} {vdd} {tw2+ramp} 0 {tw3} 0 {tw3+ramp} {vdd})",
              f"vdata {data} 0 pwl(0 0 {{td1}} 0 {{td1+dramp}} {{vdd}} {{td2}} {{vdd}} "
              "{td2+dramp} 0)",
              spice.instance(target),
              f"cload {output} 0 {{load}}",
              ".control"]
    for number, point in enumerate(points):
        times = gate_times(point)
        lines += [f"alterparam {name}={times[name]:.6g}n" for name in sorted(times)
                  if name != "stop"]
        lines += [f"alterparam ramp={point.ramp:.6g}n",
                  f"alterparam load={point.load:g}p",
                  "reset",
                  f"tran {point.step:.6g}n {times['stop']:.6g}n",
                  f"wrdata {spice.data_name(number)} v({enable}) v({output}) "
                  "i(vsupply) i(vgate)",
                  f"echo \"point {number} done\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_gate(folder, where, latch, points, vdd):
    """(point, Q rise, Q fall, (energy, charge) of the quiet GATE fall) of
    every point, from the waveforms in folder."""
    vectors = gate_vectors(latch)
    names = [vectors[key] for key in ("input", "output", "supply", "source")]
    found = []
    for number, point in enumerate(points):
        try:
            wave = measure.read_wrdata(folder / spice.data_name(number), names)
            stop = gate_times(point)["stop"]
            if abs(wave["time"][-1] - stop * 1e-9) > 1e-12:
                raise CharError(f"the waveform ends at {wave['time'][-1]:.4g} s, "
                                f"not at {stop:.4g} ns")
            rise_window, quiet_window, fall_window = gate_windows(point)
            load = point.load * 1e-12
            rising = measure.edge(wave, vectors, rise_window, True, True, vdd, load)
            falling = measure.edge(wave, vectors, fall_window, True, False, vdd, load)
            quiet = measure.quiet(wave, vectors, quiet_window, vdd)
        except CharError as error:
            raise CharError(f"{where}, {point.label}: {error}") from error
        found.append((point, rising, falling, quiet))
    return found


# constraints: one ngspice session per table, each point bisected

@dataclass(frozen=True)
class Constraint:
    kind: str           # setup, hold or pulse
    rising: bool        # D rises (setup and hold), or the stored value rises (pulse)

    @property
    def label(self):
        edge = "rising" if self.rising else "falling"
        if self.kind == "pulse":
            return f"pulse width of GATE high, D {edge}"
        return f"{self.kind} of D {edge} to GATE falling"

    @property
    def table(self):
        return "rise_constraint" if self.rising else "fall_constraint"


CONSTRAINTS = [Constraint(kind, rising) for kind in ("setup", "hold", "pulse")
               for rising in (True, False)]


def constraint_points(kind):
    """(constrained slew, related slew, row, column) of a table, in search
    order. A pulse width depends on the GATE slew alone."""
    if kind == "pulse":
        return [(slew, slew, 0, column) for column, slew in enumerate(CONSTRAINT_SLEWS)]
    return [(data, gate, row, column) for row, data in enumerate(CONSTRAINT_SLEWS)
            for column, gate in enumerate(CONSTRAINT_SLEWS)]


def _ramp(slew):
    return slew / (measure.SLEW_HIGH - measure.SLEW_LOW)


def waveforms(constraint, value, data_slew, gate_slew, vdd):
    """GATE and D breakpoints [(ns, V), ...], the run's end and the start of
    the window in which Q is judged, for one trial value in ns."""
    old, new = (0.0, vdd) if constraint.rising else (vdd, 0.0)
    data_ramp, gate_ramp = _ramp(data_slew), _ramp(gate_slew)
    if constraint.kind == "pulse":
        pre = _ramp(DATA_SLEW)
        gate = [(0.0, vdd), (PRE_GATE, vdd), (PRE_GATE + pre, 0.0), (PULSE_START, 0.0)]
        if value >= gate_ramp:
            gate += [(PULSE_START + gate_ramp, vdd), (PULSE_START + value, vdd)]
        else:
            # a pulse shorter than its ramps peaks below the rail, with the same 50 % width
            peak = PULSE_START + (gate_ramp + value) / 2
            level = vdd * (gate_ramp + value) / (2 * gate_ramp)
            gate += [(peak, level), (peak + 1e-4, level - vdd * 1e-4 / gate_ramp)]
        last = PULSE_START + value + gate_ramp
        gate += [(last, 0.0)]
        data = [(0.0, old), (PRE_DATA, old), (PRE_DATA + pre, new)]
    else:
        # the data edge's 50 % point sits the trial value before (setup)
        # or after (hold) that of GATE
        offset = -value if constraint.kind == "setup" else value
        gate_mid = START + max(gate_ramp / 2, data_ramp / 2 - offset)
        data_mid = gate_mid + offset
        gate = [(0.0, vdd), (gate_mid - gate_ramp / 2, vdd), (gate_mid + gate_ramp / 2, 0.0)]
        data = [(0.0, old), (data_mid - data_ramp / 2, old), (data_mid + data_ramp / 2, new)]
        last = max(gate_mid + gate_ramp / 2, data_mid + data_ramp / 2)
    stop = last + SETTLE_AFTER
    gate += [(gate[-1][0] + 1e-3 * (number + 1), gate[-1][1])
             for number in range(GATE_POINTS - len(gate))]
    data += [(data[-1][0] + 1e-3 * (number + 1), data[-1][1])
             for number in range(DATA_POINTS - len(data))]
    if any(later[0] <= earlier[0] for earlier, later in zip(gate, gate[1:])) or \
            any(later[0] <= earlier[0] for earlier, later in zip(data, data[1:])):
        raise CharError(f"{constraint.label}: breakpoints out of order at {value:g} ns")
    return gate, data, stop, stop - TAIL


def constraint_deck(target, latch, corner, constraint):
    enable, data, output = (spice.net(pin) for pin in (latch.enable, latch.data, latch.output))
    gate_points, data_points = waveforms(constraint, 0.2, 0.2, 0.2, corner.vdd)[:2]
    lines = [f"{target.name} {constraint.label} at {corner.name}"]
    lines += spice.header(f"{target.name}, {constraint.label}, corner {corner.name}", corner,
                          target.netlist, corner.vdd)
    lines.append(".param " + " ".join(
        f"tg{number}={time:.6g}n vg{number}={level:.6g}"
        for number, (time, level) in enumerate(gate_points)))
    lines.append(".param " + " ".join(
        f"td{number}={time:.6g}n vd{number}={level:.6g}"
        for number, (time, level) in enumerate(data_points)))
    lines += ["vsupply vdd 0 {vdd}",
              f"vgate {enable} 0 pwl(" + " ".join(
                  f"{{tg{number}}} {{vg{number}}}" for number in range(GATE_POINTS)) + ")",
              f"vdata {data} 0 pwl(" + " ".join(
                  f"{{td{number}}} {{vd{number}}}" for number in range(DATA_POINTS)) + ")",
              spice.instance(target),
              f"cload {output} 0 {CONSTRAINT_LOAD:g}p"]
    return "\n".join(lines) + "\n.end\n"


def trial_commands(latch, gate, data, stop, tail, step):
    output = spice.net(latch.output)
    lines = [f"alterparam tg{number}={time:.6g}n" for number, (time, _) in enumerate(gate)]
    lines += [f"alterparam vg{number}={level:.6g}" for number, (_, level) in enumerate(gate)]
    lines += [f"alterparam td{number}={time:.6g}n" for number, (time, _) in enumerate(data)]
    lines += [f"alterparam vd{number}={level:.6g}" for number, (_, level) in enumerate(data)]
    lines += ["reset",
              f"tran {step:.6g}n {stop:.6g}n",
              f"meas tran tail_low min v({output}) from={tail:.6g}n to={stop:.6g}n",
              f"meas tran tail_high max v({output}) from={tail:.6g}n to={stop:.6g}n",
              f"meas tran all_low min v({output}) from=0 to={stop:.6g}n",
              f"meas tran all_high max v({output}) from=0 to={stop:.6g}n",
              "echo \"judged $&tail_low $&tail_high $&all_low $&all_high\""]
    return lines


def judge(constraint, levels, vdd):
    """Pass or fail of one trial from Q's lowest and highest level in the
    tail and over the whole run. Setup and pulse width pass when Q has
    settled to the new value and stays there through the tail; hold passes
    when Q never leaves the old value."""
    tail_low, tail_high, all_low, all_high = levels
    new_high = constraint.rising
    if constraint.kind == "hold":
        low, high, old_high = all_low, all_high, not new_high
        return (low >= (1 - BAND) * vdd) if old_high else (high <= BAND * vdd)
    return (tail_low >= (1 - BAND) * vdd) if new_high else (tail_high <= BAND * vdd)


def read_judged(text):
    found = _JUDGED.findall(text)
    if len(found) != 1:
        raise CharError(f"{len(found)} judged lines in the run's output, not one")
    try:
        return [float(value) for value in found[0]]
    except ValueError as error:
        raise CharError(f"cannot read the judged line {' '.join(found[0])!r}") from error


def search_point(session, latch, constraint, corner, data_slew, gate_slew, guess, span,
                 steps=search.STEPS):
    """The boundary of one constraint at one pair of slews, in ns."""
    def passes(value):
        gate, data, stop, tail = waveforms(constraint, value, data_slew, gate_slew, corner.vdd)
        text = session.command(trial_commands(latch, gate, data, stop, tail, TRIAL_STEP))
        return judge(constraint, read_judged(text), corner.vdd)

    low, high = RANGES[constraint.kind]
    return search.boundary(passes, guess, span, low, high, steps)


def search_table(session, latch, constraint, corner, where, steps=search.STEPS):
    """Rows of a constraint table in ns and the number of runs. Each point
    starts from its left neighbour's result, or the one above it."""
    points = constraint_points(constraint.kind)
    rows = max(row for _, _, row, _ in points) + 1
    columns = max(column for _, _, _, column in points) + 1
    table = [[None] * columns for _ in range(rows)]
    runs = 0
    for data_slew, gate_slew, row, column in points:
        if column > 0:
            guess, span = table[row][column - 1], NEIGHBOUR_SPAN
        elif row > 0:
            guess, span = table[row - 1][column], NEIGHBOUR_SPAN
        else:
            guess, span = FIRST_GUESS[constraint.kind], FIRST_SPAN
        if constraint.kind == "pulse":
            place = f"GATE slew {gate_slew:g} ns"
        else:
            place = f"D slew {data_slew:g} ns, GATE slew {gate_slew:g} ns"
        try:
            found = search_point(session, latch, constraint, corner, data_slew, gate_slew, guess,
                                 span, steps)
        except CharError as error:
            raise CharError(f"{where}, {place}: {error}") from error
        table[row][column] = found.value
        runs += found.runs
    return table, runs


def leakage_deck(target, latch, corner, states):
    """One process for every static state: D and GATE first store Q, then
    take their own levels, and the supply current is read once every node,
    the floating stack nodes included, has settled."""
    enable, data = spice.net(latch.enable), spice.net(latch.data)
    lines = [f"{target.name} leakage at {corner.name}"]
    lines += spice.header(f"{target.name}, leakage, corner {corner.name}", corner,
                          target.netlist, corner.vdd)
    lines += [".options method=gear", ".param stored=0 enable=1 level=0",
              "vsupply vdd 0 {vdd}",
              f"vgate {enable} 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.3n {{enable*vdd}})",
              f"vdata {data} 0 pwl(0 {{stored*vdd}} 0.5n {{stored*vdd}} 0.6n {{level*vdd}})",
              spice.instance(target), ".control"]
    for number, state in enumerate(states):
        levels = dict(state)
        lines += [f"alterparam stored={int(levels[latch.output])}",
                  f"alterparam enable={int(levels[latch.enable])}",
                  f"alterparam level={int(levels[latch.data])}",
                  "reset",
                  f"tran {LEAKAGE_STEP} {LEAKAGE_STOP} 0 {LEAKAGE_STEP}",
                  "let last = length(i(vsupply)) - 1",
                  "let leakage = -i(vsupply)[last] * v(vdd)[last]",
                  f"echo \"state {number} = $&leakage\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
