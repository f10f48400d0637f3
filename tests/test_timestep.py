import re

import pytest

from veesample.timestep import grid, grid_source

PS = 1e-12


def test_grid_every_spacing_to_the_window_end():
    times = grid([(10 * PS, 30 * PS, 5 * PS)])
    assert times == pytest.approx([10 * PS, 15 * PS, 20 * PS, 25 * PS, 30 * PS], abs=1e-6 * PS)


def test_grid_joins_windows_in_time_order():
    times = grid([(100 * PS, 110 * PS, 5 * PS), (10 * PS, 20 * PS, 5 * PS)])
    assert times == pytest.approx([10 * PS, 15 * PS, 20 * PS, 100 * PS, 105 * PS, 110 * PS], abs=1e-6 * PS)


def test_grid_drops_a_time_that_two_windows_share():
    times = grid([(0.5 * PS, 20 * PS, 2.5 * PS), (20 * PS, 30 * PS, 5 * PS)])
    assert len(times) == len(set(round(time / PS, 6) for time in times))
    assert times[-3:] == pytest.approx([20 * PS, 25 * PS, 30 * PS], abs=1e-6 * PS)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_grid_bad_window_fails():
    with pytest.raises(ValueError):
        grid([(10 * PS, 30 * PS, 0.0)])
    with pytest.raises(ValueError):
        grid([(30 * PS, 10 * PS, 5 * PS)])


def test_source_runs_from_ground_to_ground_through_every_corner():
    line = grid_source([(1e-9, 1.02e-9, 5 * PS)])
    assert line.startswith("Igrid 0 0 pwl(")
    corners = re.findall(r"([0-9.]+)n 0", line)
    assert [float(corner) for corner in corners] == pytest.approx([0, 1.0, 1.005, 1.01, 1.015, 1.02], abs=1e-9)


def test_source_window_at_time_zero_fails():
    with pytest.raises(ValueError):
        grid_source([(0.0, 20 * PS, 5 * PS)])
    with pytest.raises(ValueError):
        grid_source([])
