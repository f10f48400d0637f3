import numpy as np
import pytest

from model import linear, loop, metric

MEAN = 400.0            # stages a period
CYCLE = 64              # periods a modulation cycle
AMPLITUDE = 50.0        # stages


def stream(amplitude=AMPLITUDE, slope=0.0, cycles=20):
    """Periods whose delta-phase accumulator is a sine riding a line, after 64 unmodulated periods."""
    steps = np.arange(cycles * CYCLE + 1)
    phase = amplitude * np.sin(2 * np.pi * steps / CYCLE) + slope * steps
    return np.concatenate([np.full(metric.MEAN_PERIODS, MEAN), MEAN + np.diff(phase)])


# METRIC

def test_sine_gives_twice_its_amplitude():
    assert metric.metric(stream()) == pytest.approx(2 * AMPLITUDE / MEAN, rel=0.005)


def test_slope_is_removed():
    # 0.4 stages a period moves each half cycle's swing by 12.8 stages, an eighth of it, up one way and down the other.
    sloped = stream(slope=0.4)
    assert metric.metric(sloped) == pytest.approx(2 * AMPLITUDE / MEAN, rel=0.01)
    samples = metric.extrema(metric.accumulate(sloped)[1], metric.HYSTERESIS)
    assert np.abs(metric.second_differences(samples)) == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert np.max(np.abs(np.abs(np.diff(samples)) - 2 * AMPLITUDE)) > 0.1 * 2 * AMPLITUDE


def test_swapped_sign_gives_the_same_metric():
    assert metric.metric(stream(-AMPLITUDE, slope=0.4)) == pytest.approx(metric.metric(stream(slope=0.4)), rel=0.01)


def test_twice_the_amplitude_doubles_the_metric():
    assert metric.metric(stream(2 * AMPLITUDE)) == pytest.approx(2 * metric.metric(stream()), rel=0.01)


def test_wrong_mean_is_a_slope():
    periods = stream()
    periods[: metric.MEAN_PERIODS] += 0.3
    assert metric.metric(periods) == pytest.approx(2 * AMPLITUDE / (MEAN + 0.3), rel=0.01)


# GARBLED INPUT

def test_nan_raises():
    periods = stream()
    periods[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        metric.metric(periods)


def test_too_few_periods_raise():
    with pytest.raises(ValueError, match="periods"):
        metric.metric(np.full(metric.MEAN_PERIODS, MEAN))


def test_too_few_extrema_raise():
    with pytest.raises(ValueError, match="values of A"):
        metric.metric(stream(cycles=4))


def test_flat_stream_raises():
    with pytest.raises(ValueError, match="extrema"):
        metric.metric(np.full(1000, MEAN))


def test_two_dimensional_input_raises():
    with pytest.raises(ValueError, match="one-dimensional"):
        metric.metric(stream().reshape(2, -1))


# LOOP

def test_closed_loop_of_first_order_loop_with_pole_at_five_times_crossover():
    crossover = linear.crossover_hz()
    crip = 1 / (2 * np.pi * 5 * crossover * linear.RESISTOR)
    bandwidth = linear.bandwidth_hz(linear.open_loop(crip=crip))
    assert bandwidth / crossover == pytest.approx(np.sqrt((np.sqrt(325) - 15) / 2), rel=0.002)
    assert bandwidth / crossover == pytest.approx(1.23, abs=0.005)


def test_nominal_crossover():
    assert linear.crossover_hz() == pytest.approx(6.45e6, rel=0.002)


@pytest.mark.parametrize("swallow", [0, 1, 2, 3])
def test_divider_periods_follow_mod_at_the_reload(swallow):
    tables = loop.divider_tables()
    count, modl, lengths, since = 15 + swallow, 0, [], 0
    for cycle in range(400):
        mod = (cycle // 37) % 2
        index = count | modl << 5 | swallow << 6 | mod << 8
        fb = int(tables["fb"][index])
        count = sum(int(tables[f"c{bit}"][index]) << bit for bit in range(5))
        modl = int(tables["modl"][index])
        since += 1
        if fb and count == 0:
            lengths.append(since)
            since = 0
    assert set(lengths[1:]) == {16 + swallow, 15 + swallow}
