"""Input patterns of the adder benches"""

import itertools

from ember.sizing import SizingError

# states in one word of the history-complete sequence: the state before a
# transition, and the transition's two states
ORDER = 3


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


def de_bruijn(count, order=ORDER):
    """States of a sequence in which every word of order consecutive states
    appears exactly once: 2 ** (count * order) words in as many states plus
    order - 1.

    The cyclic sequence is the least in lexicographic order, built from the
    Lyndon words whose length divides order (Fredricksen, Kessler and
    Maiorana), and is cut open after its first order - 1 states. It starts
    with the all-zero state order times, so the first timed transition
    already has a whole word behind it."""
    every = states(count)
    size = len(every)
    digits = [0] * (order + 1)
    cyclic = []

    def extend(position, period):
        if position > order:
            if order % period == 0:
                cyclic.extend(digits[1:period + 1])
            return
        digits[position] = digits[position - period]
        extend(position + 1, period)
        for digit in range(digits[position - period] + 1, size):
            digits[position] = digit
            extend(position + 1, position)

    extend(1, 1)
    linear = cyclic + cyclic[:order - 1]
    return [every[index] for index in linear]


def words(sequence, order=ORDER):
    """Every run of order consecutive states of a sequence, in its order."""
    return [tuple(sequence[index:index + order]) for index in range(len(sequence) - order + 1)]


def check_complete(sequence, count, order=ORDER):
    """Refuse a sequence in which a word of order states of count inputs is
    missing or appears more than once, or that holds a state of another width."""
    every = set(states(count))
    strange = [state for state in sequence if tuple(state) not in every]
    if strange:
        raise SizingError(f"the sequence holds {strange[0]}, which is no state of {count} "
                          "inputs")
    seen = {}
    for index, word in enumerate(words([tuple(state) for state in sequence], order)):
        if word in seen:
            raise SizingError(f"the word {word_text(word)} appears at states {seen[word]} and "
                              f"{index}")
        seen[word] = index
    expected = len(every) ** order
    if len(seen) != expected:
        missing = next(word for word in itertools.product(sorted(every), repeat=order)
                       if word not in seen)
        raise SizingError(f"the sequence holds {len(seen)} of the {expected} words; "
                          f"{word_text(missing)} is missing")


def word_text(word):
    return " ".join("".join(map(str, state)) for state in word)


def transitions(walk):
    """(before, after) of each step of a walk."""
    return list(zip(walk, walk[1:]))


def changed(before, after):
    """Positions of the inputs that differ between two states."""
    return [index for index, (old, new) in enumerate(zip(before, after)) if old != new]


def history_walk(count, histories):
    """States of a walk in which every transition that changes an input is
    entered from the state that histories gives for it, so that history,
    before and after follow one another.

    histories maps (before, after) to its history state, for every
    transition of count inputs in which an input changes. The walk starts
    with the all-zero state held, then chains the transitions one at a
    time: it takes the pending transition that adds the fewest states (one
    when the walk already ends in its history and before state, two when it
    ends in its history, three otherwise), and a tie goes to the transition
    that sorts first by (before, after) in binary order. A word that the
    walk passes on its way counts as well."""
    every = states(count)
    known = set(every)
    wanted = {(before, after) for before in every for after in every if before != after}

    # refuse a mapping that is short, garbled or of another width
    entries = {}
    for key, history in histories.items():
        try:
            before, after = (tuple(state) for state in key)
            history = tuple(history)
        except (TypeError, ValueError) as error:
            raise SizingError(f"{key!r}: {history!r} is no transition and history "
                              "state") from error
        strange = [state for state in (history, before, after) if state not in known]
        if strange:
            raise SizingError(f"{strange[0]} in {word_text((before, after))} after "
                              f"{word_text((history,))} is no state of {count} inputs")
        if before == after:
            raise SizingError(f"{word_text((before, after))} changes no input")
        entries[(before, after)] = history
    missing = sorted(wanted - set(entries))
    if missing:
        raise SizingError(f"no history for {len(missing)} transitions, the first "
                          f"{word_text(missing[0])}")

    # chain the words, the cheapest first
    pending = {(history, *key) for key, history in entries.items()}
    walk = [every[0], every[0]]

    def overlap(word):
        if tuple(walk[-2:]) == word[:2]:
            return 2
        return 1 if walk[-1] == word[0] else 0

    while pending:
        word = min(sorted(pending, key=lambda word: word[1:]), key=lambda word: -overlap(word))
        for state in word[overlap(word):]:
            walk.append(state)
            pending.discard(tuple(walk[-3:]))
    return walk
