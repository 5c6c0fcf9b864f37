"""Characterisation grid and the time plan of each point"""

from dataclasses import dataclass

from ember.char.measure import SLEW_HIGH, SLEW_LOW

# Input slews in ns and output loads in pF, both holding the nominal point.
# Steps of about two keep bilinear interpolation between points within 5 %
# for an inverter; the kit's wider 7 x 7 range cannot be kept with five points.
SLEWS = (0.04, 0.0966, 0.2, 0.4, 0.8)
LOADS = (0.001, 0.005, 0.012, 0.03, 0.075)
NOMINAL = (0.0966, 0.005)

# a point's window: first edge, then room for the slowest output to settle
FIRST_EDGE = 0.05
SETTLE_BASE = 0.4
SETTLE_PER_PF = 25.0


@dataclass(frozen=True)
class Point:
    slew: float         # ns, 20 % to 80 %
    load: float         # pF
    row: int
    column: int
    base: float = SETTLE_BASE

    @property
    def label(self):
        return f"slew {self.slew:g} ns, load {self.load * 1000:g} fF"

    @property
    def ramp(self):
        """ns, 0 % to 100 % of a straight ramp with this 20 % to 80 % slew"""
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    @property
    def settle(self):
        return self.base + self.ramp + SETTLE_PER_PF * self.load

    @property
    def second_edge(self):
        return FIRST_EDGE + self.ramp + self.settle

    @property
    def stop(self):
        return self.second_edge + self.ramp + self.settle

    @property
    def step(self):
        """ns, largest time step: a hundredth of the ramp, within 0.5 to 5 ps"""
        return min(max(self.ramp / 100, 0.0005), 0.005)

    @property
    def windows(self):
        """(start, end) of the first and second edge, in s"""
        return ((FIRST_EDGE * 1e-9, self.second_edge * 1e-9),
                (self.second_edge * 1e-9, self.stop * 1e-9))


def points(slews=SLEWS, loads=LOADS, base=SETTLE_BASE):
    return [Point(slew, load, row, column, base)
            for row, slew in enumerate(slews) for column, load in enumerate(loads)]
