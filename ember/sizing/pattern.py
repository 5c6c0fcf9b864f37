"""Input patterns that hold every transition once"""

import itertools


def states(count):
    """Every input state of count inputs, as tuples of 0 and 1, in binary order."""
    return list(itertools.product((0, 1), repeat=count))


def circuit(count):
    """States of a walk that starts and ends in the all-zero state and takes
    each transition between states, self-loops included, exactly once.

    The walk is an Eulerian circuit of the complete directed graph with
    self-loops, found by Hierholzer's method with the edges of each state
    taken in binary order, so that it never changes."""
    every = states(count)
    unused = {state: list(reversed(every)) for state in every}
    stack, walk = [every[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def transitions(walk):
    """(before, after) of each step of a walk."""
    return list(zip(walk, walk[1:]))


def changed(before, after):
    """Positions of the inputs that differ between two states."""
    return [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
