"""Conducting paths by switch-level evaluation"""

from ember.sizing import SizingError

SUPPLY_LEVELS = {"VDD": 1, "VSS": 0}
# simple paths explored from one net before the search gives up
PATH_LIMIT = 100000


def conducts(kind, gate):
    return gate == (1 if kind == "nmos" else 0)


def _groups(devices, values, fixed):
    """Groups of free nets joined by conducting devices, each with the fixed
    nets that it touches."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    touches = {}
    for _, drain, gate, source, kind in devices:
        for end in (drain, source):
            if end not in fixed:
                root(end)
        if not conducts(kind, values.get(gate)):
            continue
        ends = [end for end in (drain, source) if end not in fixed]
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    for _, drain, gate, source, kind in devices:
        if not conducts(kind, values.get(gate)):
            continue
        for end, other in ((drain, source), (source, drain)):
            if end not in fixed and other in fixed:
                touches.setdefault(root(end), set()).add(fixed[other])
    return {node: touches.get(root(node), set()) for node in parent}


def evaluate(devices, inputs):
    """Logic value of every net: 1 or 0, or None for a net that floats or is
    driven both ways. inputs holds the primary inputs' levels; the supplies
    are added."""
    fixed = {**SUPPLY_LEVELS, **{net: int(level) for net, level in inputs.items()}}
    nets = {net for device in devices for net in device[1:4]}
    values = dict(fixed)
    for _ in range(len(nets) + 2):
        found = dict(fixed)
        for net, sources in _groups(devices, values, fixed).items():
            found[net] = next(iter(sources)) if len(sources) == 1 else None
        if found == values:
            return values
        values = found
    raise SizingError("switch-level evaluation finds no steady state")


def _driving(devices, values, fixed, output):
    """Conducting devices on a simple path from output to a fixed net."""
    edges = {}
    for name, drain, gate, source, kind in devices:
        if conducts(kind, values.get(gate)) and drain != source:
            edges.setdefault(drain, []).append((name, source))
            edges.setdefault(source, []).append((name, drain))
    found, explored = set(), 0
    stack = [(output, (output,), ())]
    while stack:
        here, visited, used = stack.pop()
        explored += 1
        if explored > PATH_LIMIT:
            raise SizingError(f"more than {PATH_LIMIT} paths from {output}")
        for name, there in edges.get(here, []):
            if there in visited:
                continue
            if there in fixed:
                found.update(used + (name,))
            else:
                stack.append((there, visited + (there,), used + (name,)))
    return found


def path(devices, before, after, output, moved=()):
    """Names of the devices, in netlist order, that conduct on the path from
    output to its sources in the final state, and on the paths of every gate
    net of those devices that changed in the transition.

    before and after hold the primary inputs' levels; moved names nets that
    are known to have moved although they end where they began (a pulse)."""
    fixed = {**SUPPLY_LEVELS, **after}
    old, new = evaluate(devices, before), evaluate(devices, after)
    changed = {net for net in new if old.get(net) != new[net]} | set(moved)
    gates = {name: gate for name, _, gate, _, _ in devices}

    found, done, waiting = set(), set(), [output]
    while waiting:
        net = waiting.pop()
        if net in done or net in fixed:
            continue
        done.add(net)
        for name in _driving(devices, new, fixed, net) - found:
            found.add(name)
            if gates[name] in changed:
                waiting.append(gates[name])
    return [device[0] for device in devices if device[0] in found]
