"""History-complete input sequences"""

from collections import Counter

import pytest

from ember.sizing import SizingError, pattern


@pytest.mark.parametrize("count, length", [(1, 10), (2, 66), (3, 514)])
def test_every_word_of_three_states_appears_exactly_once(count, length):
    sequence = pattern.de_bruijn(count)
    found = Counter(pattern.words(sequence))
    print(f"{count} inputs: {len(sequence)} states, {len(found)} words")
    assert len(sequence) == length
    assert len(found) == 2 ** (3 * count)
    assert set(found.values()) == {1}
    pattern.check_complete(sequence, count)


def test_every_transition_follows_every_state():
    sequence = pattern.de_bruijn(3)
    histories = {}
    for history, before, after in pattern.words(sequence):
        histories.setdefault((before, after), set()).add(history)
    every = set(pattern.states(3))
    assert len(histories) == 64
    assert all(found == every for found in histories.values())


def test_the_sequence_starts_with_the_zero_state_held_and_never_changes():
    sequence = pattern.de_bruijn(3)
    print(f"first states {sequence[:5]}")
    assert sequence[:3] == [(0, 0, 0)] * 3 and sequence[3] == (0, 0, 1)
    assert pattern.de_bruijn(3) == sequence


def test_a_sequence_with_a_word_missing_is_refused():
    sequence = pattern.de_bruijn(2)
    with pytest.raises(SizingError, match="missing") as error:
        pattern.check_complete(sequence[:-1], 2)
    print(error.value)


def test_a_sequence_with_a_word_repeated_is_refused():
    sequence = pattern.de_bruijn(2)
    repeated = sequence + sequence[1:3]
    with pytest.raises(SizingError, match="appears at states") as error:
        pattern.check_complete(repeated, 2)
    print(error.value)


def test_a_sequence_of_the_wrong_width_is_refused():
    with pytest.raises(SizingError, match="no state of 3 inputs"):
        pattern.check_complete(pattern.de_bruijn(2), 3)
    with pytest.raises(SizingError, match="no state of 2 inputs"):
        pattern.check_complete([(0, 2)] + pattern.de_bruijn(2)[1:], 2)


# the order-4 sequence of make history

def test_every_word_of_four_states_appears_exactly_once():
    sequence = pattern.de_bruijn(3, 4)
    found = Counter(pattern.words(sequence, 4))
    print(f"3 inputs, order 4: {len(sequence)} states, {len(found)} words")
    assert len(sequence) == 4099
    assert len(found) == 8 ** 4
    assert set(found.values()) == {1}
    pattern.check_complete(sequence, 3, 4)


def test_every_transition_follows_every_two_states():
    sequence = pattern.de_bruijn(3, 4)
    histories = {}
    for earlier, history, before, after in pattern.words(sequence, 4):
        histories.setdefault((before, after), set()).add((earlier, history))
    assert len(histories) == 64
    assert all(len(found) == 64 for found in histories.values())


def test_an_order_four_sequence_with_a_word_missing_or_repeated_is_refused():
    sequence = pattern.de_bruijn(3, 4)
    with pytest.raises(SizingError, match="missing") as error:
        pattern.check_complete(sequence[:-1], 3, 4)
    print(error.value)
    with pytest.raises(SizingError, match="appears at states") as error:
        pattern.check_complete(sequence + sequence[1:4], 3, 4)
    print(error.value)

    # the order-3 sequence lacks most words of four states
    with pytest.raises(SizingError, match="missing"):
        pattern.check_complete(pattern.de_bruijn(3), 3, 4)
