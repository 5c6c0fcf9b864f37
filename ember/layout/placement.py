"""Order and flip of a cell's device groups, searched for short nets

A cell describes its two device rows as groups: aligned pieces of the NMOS
and PMOS rows (the token form of ember.layout.channel) that stay together,
such as the two inverters of an output stage or one module of an adder. An
order names each group once, left to right, and whether each of its two
rows is mirrored.
Between two groups the diffusion breaks in both rows, unless the facing end
nodes carry one net: in both rows the two groups then share that node
column, and in one row that row's diffusion runs on and one of the two
nodes loses its contact. Groups of different parts never share diffusion, and the
groups of a part that is drawn as a subcell stay side by side.

The objective is the Metal2 span of the nets, from the x of their columns
as channel.place gives them: first the sum over the weak internal nets,
then over the inputs, then over every routed net. Spans are compared to
the 0.005 um grid. Of two orders with equal objectives, the one whose key
sorts first is kept, so an order and its mirror image, which tie unless
their pins move differently onto the Metal2 tracks, always give the same
choice. The search is a steepest descent from random starts, with a fixed
seed and a limit on the number of looks at an order. It runs
only on request (make place) and writes its order into a generated module
that the cell reads, so that drawing a cell never searches."""

import random
from dataclasses import dataclass
from pathlib import Path

from ember.layout import channel

SEED = 1
EVALUATIONS = 20000
GRID = 0.005


class PlacementError(ValueError):
    pass


class _Spent(Exception):
    """The search has used its evaluations."""


@dataclass(frozen=True)
class Group:
    name: str
    nmos: tuple
    pmos: tuple
    part: str = ""

    @classmethod
    def of(cls, name, nmos, pmos, part=""):
        nmos, pmos = tuple(nmos.split()), tuple(pmos.split())
        if len(nmos) != len(pmos):
            raise PlacementError(f"group {name}: its NMOS and PMOS rows have different "
                                 f"lengths")
        for row in (nmos, pmos):
            if row[0] in "|=" or row[-1] in "|=":
                raise PlacementError(f"group {name}: a row starts or ends on a break")
        return cls(name, nmos, pmos, part)

    def tokens(self, nmos_flipped, pmos_flipped):
        """Both rows of the group, each mirrored or not."""
        return (tuple(reversed(self.nmos)) if nmos_flipped else self.nmos,
                tuple(reversed(self.pmos)) if pmos_flipped else self.pmos)


def _node_net(token):
    """Net of an end token, None for an uncontacted node."""
    return None if token == "-" else channel.net_of(token)


def arrange(groups, order):
    """The NMOS and PMOS row strings of an order, a list of (group name,
    NMOS row mirrored, PMOS row mirrored), with the joins between
    neighbouring groups, and the group that owns each slot (a shared node
    column belongs to the left group)."""
    by_name = {group.name: group for group in groups}
    names = [name for name, _, _ in order]
    if sorted(names) != sorted(by_name):
        raise PlacementError(f"the order names {sorted(names)}, the groups are "
                             f"{sorted(by_name)}")
    nmos, pmos, owners = [], [], []
    previous = None
    for name, nmos_flipped, pmos_flipped in order:
        group = by_name[name]
        low, high = (list(tokens) for tokens in group.tokens(nmos_flipped, pmos_flipped))
        if previous is not None:
            same = [_node_net(left[-1]) is not None
                    and _node_net(left[-1]) == _node_net(right[0])
                    for left, right in ((nmos, low), (pmos, high))]
            if previous.part != group.part or not any(same):
                nmos.append("|")
                pmos.append("|")
            elif all(same):
                # one shared node column
                low, high = low[1:], high[1:]
            else:
                # one row runs on; the contact stays on the column that
                # holds the net in both rows, else on the right one
                row = same.index(True)
                left, right = (nmos, pmos)[row], (low, high)[row]
                other_left = (pmos, nmos)[row]
                if _node_net(other_left[-1]) == _node_net(left[-1]):
                    right[0] = "-"
                else:
                    left[-1] = "-"
                nmos.append("=" if row == 0 else "|")
                pmos.append("=" if row == 1 else "|")
        nmos.extend(low)
        pmos.extend(high)
        owners.extend(name for token in low if token not in "|=")
        previous = group
    return " ".join(nmos), " ".join(pmos), owners


@dataclass
class Spec:
    """What the search needs of a cell."""
    cell: str
    groups: list
    devices: dict             # name to a device with .gate and .width
    weak: tuple               # weak internal nets, kept short first
    inputs: tuple             # input pins, kept short after the weak nets
    width: float              # the cell's width in um, a hard bound
    row_end: float            # Activ keeps this far inside each side
    together: tuple = ()      # parts whose groups stay side by side
    refuse: object = None     # slots to the reason the cell cannot draw them, or None


@dataclass
class Result:
    order: list
    objective: tuple
    nmos: str
    pmos: str
    right: float              # the right Activ edge plus the row end
    spans: dict               # net to its Metal2 span in um
    slots: list               # the placed slots
    owners: list              # the group of each slot


def key(order):
    """The tie rule: of two orders with equal objectives, the one whose
    list of (group name, NMOS mirrored, PMOS mirrored) sorts first."""
    return [(name, bool(low), bool(high)) for name, low, high in order]


def mirror(order):
    """The order seen from the other side."""
    return [(name, not low, not high) for name, low, high in reversed(order)]


def _contiguous(spec, order):
    parts = {group.name: group.part for group in spec.groups}
    for part in spec.together:
        places = [index for index, (name, _, _) in enumerate(order) if parts[name] == part]
        if places and places[-1] - places[0] != len(places) - 1:
            return False
    return True


def pin_slots(slots, devices, nets):
    """The slot of each pin: the first node column that holds the net in
    both rows, or, for a net on no such column, the first gate column whose
    two gates are on it."""
    found = {}
    for net in nets:
        nodes = [index for index, slot in enumerate(slots)
                 if slot.kind == "node" and slot.bottom == net and slot.top == net]
        gates = [index for index, slot in enumerate(slots)
                 if slot.kind == "gate" and channel.gate_nets(slot, devices) == (net, net)]
        if not nodes + gates:
            raise PlacementError(f"no column holds pin {net} in both rows")
        found[net] = (nodes + gates)[0]
    return found


def spans_of(slots, devices):
    """Metal2 span of each net with columns in more than one place, the sum
    over its tracks."""
    xs = {}
    for slot in slots:
        for track in channel.tracks_of(slot, devices):
            if track and channel.net_of(track) not in channel.SUPPLIES:
                xs.setdefault(track, set()).add(slot.x)
    found = {}
    for track, places in xs.items():
        if len(places) > 1:
            net = channel.net_of(track)
            found[net] = round(found.get(net, 0.0) + max(places) - min(places), 6)
    return found


def _grid(value):
    return round(value / GRID)


def objective(spans, weak, inputs):
    """Weak nets first, then the inputs, then every net, on the grid."""
    return (_grid(sum(spans.get(net, 0.0) for net in weak)),
            _grid(sum(spans.get(net, 0.0) for net in inputs)),
            _grid(sum(spans.values())))


def _slots(spec, nmos, pmos):
    """Placed slots of two row strings, and the right edge of the rows."""
    slots = channel.parse_rows(nmos, pmos)
    for slot in slots:
        slot.kind = "gate" if slot.bottom in spec.devices or slot.top in spec.devices else "node"
    pins = pin_slots(slots, spec.devices, spec.inputs)
    right = channel.place(slots, spec.devices, list(pins.values()), left=spec.row_end)
    return slots, right + spec.row_end


def evaluate(spec, order):
    """The plan of one order, or a PlacementError saying why it cannot be
    drawn in the cell."""
    if not _contiguous(spec, order):
        raise PlacementError(f"{spec.cell}: the groups of {', '.join(spec.together)} are "
                             f"not side by side")
    nmos, pmos, owners = arrange(spec.groups, order)
    slots, need = _slots(spec, nmos, pmos)
    if need > spec.width + 1e-9:
        raise PlacementError(f"{spec.cell}: the rows need {need:.3f} um, the cell is "
                             f"{spec.width:.3f} um wide")
    said = spec.refuse(slots) if spec.refuse else None
    if said:
        raise PlacementError(f"{spec.cell}: {said}")
    spans = spans_of(slots, spec.devices)
    return Result(list(order), objective(spans, spec.weak, spec.inputs), nmos, pmos, need,
                  spans, slots, owners)


def routable(spec, result):
    """Whether the channel router finds a track height for every net."""
    measured = channel.draw_rows(channel.Plan(), result.slots, spec.devices)
    try:
        channel.assign(channel.columns(result.slots, spec.devices, measured), channel.heights())
    except channel.ChannelError:
        return False
    return True


def better(first, second):
    """Whether result first is kept over result second."""
    if first.objective != second.objective:
        return first.objective < second.objective
    return key(first.order) < key(second.order)


def _neighbours(order):
    """Every order one move away, in a fixed sequence: each group with one
    or both of its rows mirrored, each pair swapped, each group moved two or
    more places (a move of one place is a swap)."""
    count = len(order)
    for index in range(count):
        name, low, high = order[index]
        for flips in ((not low, not high), (not low, high), (low, not high)):
            changed = list(order)
            changed[index] = (name, *flips)
            yield changed
    for first in range(count):
        for second in range(first + 1, count):
            changed = list(order)
            changed[first], changed[second] = changed[second], changed[first]
            yield changed
    for source in range(count):
        for target in range(count):
            if abs(target - source) > 1:
                changed = list(order)
                changed.insert(target, changed.pop(source))
                yield changed


@dataclass
class Search:
    best: Result | None
    evaluations: int          # orders looked at, each time
    found_at: int             # the evaluation that found the best
    refused: int              # orders that did not fit, had no pin column,
                              # split a part or could not be routed


def search(spec, start=None, seed=SEED, evaluations=EVALUATIONS):
    """The best order found within a number of evaluations: steepest
    descent from the start order, if given, then from random orders."""
    if evaluations < 1:
        raise PlacementError("the search needs at least one evaluation")
    rng = random.Random(seed)
    names = sorted(group.name for group in spec.groups)
    seen = {}
    state = Search(None, 0, 0, 0)

    def score(order):
        # every look counts, also at an order seen before, so that the
        # search ends when the orders are fewer than the limit
        if state.evaluations >= evaluations:
            raise _Spent
        state.evaluations += 1
        token = tuple(order)
        if token in seen:
            return seen[token]
        try:
            result = evaluate(spec, order)
        except PlacementError:
            result = None
        if result is not None and (state.best is None or better(result, state.best)):
            if routable(spec, result):
                state.best, state.found_at = result, state.evaluations
            else:
                result = None
        if result is None:
            state.refused += 1
        seen[token] = result
        return result

    parts = {group.name: group.part for group in spec.groups}

    def random_order():
        # the groups of a part that stays together are shuffled as one block
        blocks = [[name for name in names if parts[name] == part] for part in spec.together]
        blocks = [block for block in blocks if block]
        blocks += [[name] for name in names if parts[name] not in spec.together]
        for block in blocks:
            rng.shuffle(block)
        rng.shuffle(blocks)
        return [(name, rng.random() < 0.5, rng.random() < 0.5)
                for block in blocks for name in block]

    current = list(start) if start else random_order()
    try:
        while True:
            here = score(current)
            while here is not None:
                moved = None
                for candidate in _neighbours(current):
                    result = score(candidate)
                    if result is not None and better(result, moved or here):
                        moved = result
                if moved is None:
                    break
                current, here = moved.order, moved
            current = random_order()
    except _Spent:
        pass
    if state.best is None:
        raise PlacementError(f"{spec.cell}: no order of {len(names)} groups fits and routes "
                             f"in {state.evaluations} evaluations")
    return state


HEADER = "# Written by `python -m ember.place {cell}` (make place); do not edit."


def order_text(cell, header, title, notes, result):
    """A generated order module: its header line, title and notes, the
    Metal2 spans of the result and its order."""
    weak, inputs, every = (value * GRID for value in result.objective)
    lines = [header, f'"""{title}"""', "", *[f"# {note}" for note in notes],
             f"# Metal2 spans: weak nets {weak:.3f} um, inputs {inputs:.3f} um, "
             f"every net {every:.3f} um",
             "ORDER = ["]
    lines += [f'    ("{name}", {low}, {high}),' for name, low, high in result.order]
    lines += ["]", ""]
    return "\n".join(lines)


def module_text(spec, found):
    return order_text(spec.cell, HEADER.format(cell=spec.cell),
                      f"Device-group order of {spec.cell}, from the placement search",
                      [f"seed {SEED}, {found.evaluations} looks at an order, the best found at "
                       f"look {found.found_at}, {found.refused} orders refused"], found.best)


def write(spec, found, path):
    Path(path).write_text(module_text(spec, found))


def order_path(cell):
    """The generated module that holds a cell's order, beside its source."""
    module = cell.__name__.rsplit(".", 1)[1]
    return Path(cell.__file__).with_name(f"{module}_order.py")
