"""Waveform measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ember.char import CharError

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# an output must end this close to its rail before the window closes
SETTLED = 0.02


class MeasureError(CharError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by vector name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path.name}: no waveform ({error.strerror})") from error
    if not lines:
        raise MeasureError(f"{path.name}: the waveform file is empty")
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != wanted:
        raise MeasureError(f"{path.name}: columns {header}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path.name}, line {number}: {len(words)} values, "
                               f"expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path.name}, line {number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(wanted)}


def crossing(time, values, level, rising, start, end):
    """Last time in [start, end] at which values cross level in the given
    direction, interpolated linearly between samples."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    first, last = inside[0], inside[-1]
    before, after = values[first:last], values[first + 1:last + 1]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    if len(hits) == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between "
                           f"{start:.4g} and {end:.4g} s")
    index = first + hits[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, values, start, end):
    """Trapezoidal integral over the samples in [start, end]."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(values[inside], time[inside]))


@dataclass
class Edge:
    delay: float        # s, input 50 % to the output's last 50 % crossing
    transition: float   # s, between 20 % and 80 % of the supply
    energy: float       # J, from the supply, less static power and the load's CV^2
    charge: float       # C, taken by the input pin over the window


def edge(wave, names, window, input_rising, output_rising, vdd, load):
    """Figures of one input edge inside its window (start, end).

    names maps 'input', 'output', 'supply' and 'source' to vector names;
    supply and source are the currents of the VDD and input sources."""
    start, end = window
    time = wave["time"]
    pin, out = wave[names["input"]], wave[names["output"]]

    target = vdd if output_rising else 0.0
    if abs(out[time <= end][-1] - target) > SETTLED * vdd:
        raise MeasureError(f"the output ends at {out[time <= end][-1]:.4g} V, not within "
                           f"{SETTLED:.0%} of {target:g} V: the window is too short")

    t_in = crossing(time, pin, DELAY_LEVEL * vdd, input_rising, start, end)
    t_out = crossing(time, out, DELAY_LEVEL * vdd, output_rising, start, end)
    t_low = crossing(time, out, SLEW_LOW * vdd, output_rising, start, end)
    t_high = crossing(time, out, SLEW_HIGH * vdd, output_rising, start, end)
    transition = t_high - t_low if output_rising else t_low - t_high
    if transition <= 0:
        raise MeasureError(f"the output's 20 % and 80 % crossings are out of order "
                           f"({t_low:.4g} and {t_high:.4g} s)")

    # the supply's ngspice current is negative while it delivers
    supply = -wave[names["supply"]]
    static = supply[time <= end][-1]
    energy = vdd * (integral(time, supply, start, end) - static * (end - start))
    if output_rising:
        energy -= load * vdd * vdd

    source = -wave[names["source"]]
    static_source = source[time <= end][-1]
    charge = integral(time, source, start, end) - static_source * (end - start)
    return Edge(t_out - t_in, transition, energy, charge)


def quiet(wave, names, window, vdd):
    """Supply energy and input charge of an input edge that leaves the
    output where it is, as (J, C)."""
    start, end = window
    time = wave["time"]
    supply = -wave[names["supply"]]
    energy = vdd * (integral(time, supply, start, end) - supply[time <= end][-1] * (end - start))
    source = -wave[names["source"]]
    charge = integral(time, source, start, end) - source[time <= end][-1] * (end - start)
    return energy, charge


def pick_slowest(tables):
    """Point by point, the largest of several equal-sized tables."""
    if not tables:
        raise CharError("no table to pick the slowest from")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise CharError(f"tables of different shapes {sorted(shapes)}")
    return np.max(np.array(tables), axis=0).tolist()
