"""Bisection of a pass and fail boundary"""

from dataclasses import dataclass, field

from ember.char import CharError

STEPS = 12


class OutOfRange(CharError):
    pass


@dataclass
class Found:
    value: float                                # smallest value seen to pass
    trials: list = field(default_factory=list)  # (value, passed) in the order run

    @property
    def runs(self):
        return len(self.trials)


def boundary(passes, guess, span, low, high, steps=STEPS):
    """Smallest value in [low, high] at which passes(value) holds, for a
    test that fails below some boundary and passes above it.

    The bracket starts at guess +- span and doubles its step outwards until
    one end fails and the other passes, then bisection runs exactly `steps`
    times. The result is the passing end of the last bracket, so it lies
    within the bracket's width over 2**steps above the boundary."""
    if not low < high or span <= 0:
        raise CharError(f"no search range: [{low:g}, {high:g}], step {span:g}")
    found = Found(high)

    def judge(value):
        passed = bool(passes(value))
        found.trials.append((value, passed))
        return passed

    guess = min(max(guess, low), high)
    lower, upper = max(low, guess - span), min(high, guess + span)

    # widen upwards until the upper end passes
    step, lower_fails = span, False
    while not judge(upper):
        if upper >= high:
            raise OutOfRange(f"fails up to {high:g}, the end of the search range")
        lower, step, lower_fails = upper, step * 2, True
        upper = min(high, upper + step)

    # widen downwards until the lower end fails
    step = span
    while not lower_fails and judge(lower):
        if lower <= low:
            raise OutOfRange(f"passes down to {low:g}, the start of the search range")
        upper, step = lower, step * 2
        lower = max(low, lower - step)

    # bisect
    for _ in range(steps):
        middle = (lower + upper) / 2
        if judge(middle):
            upper = middle
        else:
            lower = middle
    found.value = upper
    return found
