import math

import pytest

from veesample import bands

# Overlaps: 0.05/4.025, 0.10/4.35 and 0.10/4.65; the pair above 5.2 GHz is outside the window.
TABLE = [(4.30, 4.70), (4.00, 4.40), (3.70, 4.05), (4.60, 5.00), (5.20, 5.60), (5.59, 6.00)]
LEAST = 100 * 0.05 / 4.025


def test_known_table():
    assert bands.least_overlap(TABLE) == pytest.approx(LEAST, rel=1e-9)
    found = {(low, high): percent for low, high, percent in bands.overlaps(TABLE)}
    assert found == {(2, 1): pytest.approx(100 * 0.05 / 4.025), (1, 0): pytest.approx(100 * 0.10 / 4.35),
                     (0, 3): pytest.approx(100 * 0.10 / 4.65)}


def test_both_orders_pick_the_same_worst():
    assert bands.least_overlap(TABLE[::-1]) == pytest.approx(LEAST, rel=1e-9)
    assert bands.least_overlap(sorted(TABLE)) == pytest.approx(LEAST, rel=1e-9)


def test_worst_pair_moved_up_the_window():
    shifted = [(3.70, 4.10), (4.00, 4.40), (4.37, 4.70), (4.60, 5.00)]
    assert bands.least_overlap(shifted) == pytest.approx(100 * 0.03 / 4.385, rel=1e-9)
    assert bands.least_overlap(shifted[::-1]) == pytest.approx(100 * 0.03 / 4.385, rel=1e-9)


def test_gap_is_negative():
    gapped = [(3.70, 4.05), (4.00, 4.40), (4.45, 4.70), (4.60, 5.00)]
    assert bands.least_overlap(gapped) == pytest.approx(-100 * 0.05 / 4.425, rel=1e-9)


def test_pairs_outside_the_window_are_ignored():
    assert bands.least_overlap(TABLE + [(6.00, 6.40), (6.39, 6.60)]) == pytest.approx(LEAST, rel=1e-9)


@pytest.mark.parametrize("garbled", [
    [],
    [(4.0, 4.4)],
    [(4.0, 4.4), (4.3, math.nan)],
    [(4.0, 4.4), (4.7, 4.3)],
    [(4.0, 4.4), (4.3, 4.3)],
    [(4.0, 4.4), (4.3,)],
    [(4.0, 4.4, 4.8), (4.3, 4.7, 5.0)],
    [(-4.0, 4.4), (4.3, 4.7)],
])
def test_garbled_tables_raise(garbled):
    with pytest.raises(ValueError):
        bands.least_overlap(garbled)


def test_table_missing_the_window_raises():
    with pytest.raises(ValueError):
        bands.least_overlap([(2.0, 2.5), (2.4, 2.9)])


def test_garbled_window_raises():
    with pytest.raises(ValueError):
        bands.least_overlap(TABLE, (4.75, 4.0))
    with pytest.raises(ValueError):
        bands.least_overlap(TABLE, (math.nan, 4.75))
