import numpy as np
import pytest

from veesample import tdc


def test_round_trip_over_two_wraps():
    for step in range(2 * tdc.WRAP):
        state, count_a, count_b = tdc.outputs(step)
        assert tdc.position(state, count_a, count_b) == step % tdc.WRAP


def test_counter_not_read_is_ignored():
    # The decode reads one counter per fine state, so the other may be switching when fb samples it.
    generator = np.random.default_rng(7)
    for step in range(tdc.WRAP):
        state, count_a, count_b = tdc.outputs(step)
        fine = tdc.fine(state)
        other = int(generator.integers(2 ** tdc.COUNTER_BITS))
        if tdc.STAGES // 2 <= fine < tdc.STAGES // 2 + tdc.STAGES:
            assert tdc.position(state, count_a, other) == step
        else:
            assert tdc.position(state, other, count_b) == step


@pytest.mark.parametrize("state, expected", [
    ([0, 0, 0, 0, 0, 0, 0, 0, 0], 0),
    ([1, 0, 0, 0, 0, 0, 0, 0, 0], 1),
    ([1, 1, 1, 0, 0, 0, 0, 0, 0], 3),
    ([1, 1, 1, 1, 1, 1, 1, 1, 1], 9),
    ([0, 1, 1, 1, 1, 1, 1, 1, 1], 10),
    ([0, 0, 0, 0, 0, 1, 1, 1, 1], 14),
    ([0, 0, 0, 0, 0, 0, 0, 0, 1], 17),
])
def test_fine_of_known_thermometer(state, expected):
    assert tdc.fine(state) == expected
    assert tdc.outputs(expected)[0] == state


def test_every_output_is_valid():
    assert all(tdc.valid(tdc.outputs(step)[0]) for step in range(tdc.WRAP))


@pytest.mark.parametrize("state", [
    [1, 1, 0, 1, 0, 0, 0, 0, 0],
    [0, 0, 0, 1, 0, 0, 0, 0, 0],
    [1, 0, 0, 0, 0, 0, 0, 0, 1],
    [0, 1, 1, 0, 1, 1, 1, 1, 1],
])
def test_bubble_is_detected(state):
    assert not tdc.valid(state)


def test_periods_unwrap():
    positions = [tdc.WRAP - 10, 423, 10]
    assert list(tdc.periods(positions)) == [433, tdc.WRAP - 413]
