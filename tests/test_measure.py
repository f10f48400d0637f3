import numpy as np
import pytest

from veesample.measure import crossings, frequency, phase_error, supply_power, worst_after

NS = 1e-9
PS = 1e-12


def triangle(periods=5, period=1 * NS, points=101):
    """Rises 0 to 1 over the first half period and falls back over the second. Linear, so interpolation is exact."""
    time = np.linspace(0, periods * period, periods * (points - 1) + 1)
    phase = (time / period) % 1
    return time, np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def sine(freq, stop, step=1 * PS):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time)


# CROSSINGS

def test_crossings_rise_of_triangle():
    time, signal = triangle()
    expected = (np.arange(5) + 0.125) * NS
    assert crossings(time, signal, 0.25, "rise") == pytest.approx(expected, abs=1e-6 * PS)


def test_crossings_fall_of_triangle():
    time, signal = triangle()
    expected = (np.arange(5) + 0.875) * NS
    assert crossings(time, signal, 0.25, "fall") == pytest.approx(expected, abs=1e-6 * PS)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossings(time, signal, 0.6, "rise") == pytest.approx([1.5])
    assert crossings(time, signal, 0.6, "fall") == pytest.approx([2.4])


def test_crossings_sample_on_level_counts_once():
    time = np.arange(5.0)
    signal = np.array([0.0, 0.5, 0.5, 1.0, 0.0])
    assert crossings(time, signal, 0.5, "rise") == pytest.approx([1.0])


def test_crossings_none_raises_unless_allowed():
    time = np.arange(10.0)
    flat = np.full(10, 0.2)
    with pytest.raises(ValueError, match="crossings"):
        crossings(time, flat, 0.5)
    assert crossings(time, flat, 0.5, minimum=0).size == 0


BAD_WAVEFORMS = {
    "nan": (np.arange(4.0), np.array([0.0, np.nan, 1.0, 0.0])),
    "empty": (np.array([]), np.array([])),
    "reversed time": (np.arange(4.0)[::-1], np.array([0.0, 1.0, 0.0, 1.0])),
    "repeated time": (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    "wrong length": (np.arange(5.0), np.array([0.0, 1.0, 0.0, 1.0])),
    "two dimensional": (np.arange(4.0), np.array([[0.0, 1.0], [0.0, 1.0]])),
}


@pytest.mark.parametrize("case", BAD_WAVEFORMS)
def test_crossings_garbled_input_raises(case):
    time, signal = BAD_WAVEFORMS[case]
    with pytest.raises(ValueError):
        crossings(time, signal, 0.5)


def test_crossings_unknown_direction_raises():
    time, signal = triangle()
    with pytest.raises(ValueError, match="direction"):
        crossings(time, signal, 0.5, "both")


# FREQUENCY

def test_frequency_of_sine():
    time, signal = sine(4.5e9, 10 * NS)
    assert frequency(time, signal, 0.0) == pytest.approx(4.5e9, rel=1e-5)


def test_frequency_window_picks_its_half():
    # 1 GHz for 10 ns, then 2 GHz
    time = np.arange(0, 20 * NS, 1 * PS)
    phase = 2 * np.pi * np.where(time < 10 * NS, 1e9 * time, 10 + 2e9 * (time - 10 * NS))
    signal = np.sin(phase)
    assert frequency(time, signal, 0.0, stop=9.9 * NS) == pytest.approx(1e9, rel=1e-5)
    assert frequency(time, signal, 0.0, start=10.1 * NS) == pytest.approx(2e9, rel=1e-5)
    assert frequency(time, signal, 0.0, start=10.1 * NS, stop=15.1 * NS) == pytest.approx(2e9, rel=1e-5)


def test_frequency_of_offset_square_wave():
    time, signal = triangle(periods=8, period=250 * PS)
    assert frequency(time, 0.45 * (signal > 0.5), 0.225) == pytest.approx(4e9, rel=1e-6)


def test_frequency_needs_three_crossings():
    time, signal = sine(1e9, 2.5 * NS)
    with pytest.raises(ValueError, match="at least 3"):
        frequency(time, signal, 0.0)
    time, signal = sine(1e9, 10 * NS)
    with pytest.raises(ValueError, match="at least 3"):
        frequency(time, signal, 0.0, start=3.5 * NS, stop=5.5 * NS)


def test_frequency_empty_window_raises():
    time, signal = sine(1e9, 10 * NS)
    with pytest.raises(ValueError, match="empty"):
        frequency(time, signal, 0.0, start=5 * NS, stop=4 * NS)


@pytest.mark.parametrize("case", BAD_WAVEFORMS)
def test_frequency_garbled_input_raises(case):
    time, signal = BAD_WAVEFORMS[case]
    with pytest.raises(ValueError):
        frequency(time, signal, 0.5)


# PHASE ERROR

REF = np.arange(20) * 4 * NS


def test_phase_error_positive_when_feedback_lags():
    assert phase_error(REF, REF + 10 * PS) == pytest.approx(np.full(20, 10 * PS), abs=1e-6 * PS)


def test_phase_error_negative_when_feedback_leads():
    assert phase_error(REF, REF - 20 * PS) == pytest.approx(np.full(20, -20 * PS), abs=1e-6 * PS)


def test_phase_error_follows_each_edge():
    offsets = np.linspace(-1.5 * NS, 1.5 * NS, 20)
    assert phase_error(REF, REF + offsets) == pytest.approx(offsets, abs=1e-6 * PS)


def test_phase_error_ignores_feedback_outside_reference_span():
    feedback = np.concatenate(([-8 * NS, -4 * NS], REF + 5 * PS, [REF[-1] + 4 * NS]))
    assert phase_error(REF, feedback) == pytest.approx(np.full(20, 5 * PS), abs=1e-6 * PS)


def test_phase_error_cycle_slip_raises():
    with pytest.raises(ValueError, match="cycle slip"):
        phase_error(REF, REF + 2.1 * NS)
    with pytest.raises(ValueError, match="cycle slip"):
        phase_error(REF, np.delete(REF + 10 * PS, [7, 8]))


def test_phase_error_missing_single_feedback_edge_raises():
    with pytest.raises(ValueError):
        phase_error(REF, np.delete(REF + 10 * PS, 7))


def test_phase_error_double_rate_feedback_raises():
    with pytest.raises(ValueError, match="feedback edges"):
        phase_error(REF, np.arange(40) * 2 * NS + 10 * PS)


def test_phase_error_glitch_in_reference_raises():
    with pytest.raises(ValueError, match="reference intervals"):
        phase_error(np.sort(np.append(REF, 10 * NS)), REF)


@pytest.mark.parametrize("ref, feedback", [
    (REF, np.array([])),
    (np.array([]), REF),
    (REF[:1], REF[:1]),
    (REF[::-1], REF),
    (REF, REF[::-1]),
    (np.where(np.arange(20) == 3, np.nan, REF), REF),
    (REF, np.where(np.arange(20) == 3, np.nan, REF)),
])
def test_phase_error_garbled_input_raises(ref, feedback):
    with pytest.raises(ValueError):
        phase_error(ref, feedback)


# WORST AFTER

TIMES = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


def test_worst_after_skips_early_edges():
    assert worst_after(TIMES, [9.0, 1.0, -3.0, 2.0, 0.5], 1.0) == 3.0
    assert worst_after(TIMES, [9.0, 0.5, 2.0, -3.0, 1.0], 1.0) == 3.0


def test_worst_after_either_order():
    assert worst_after(TIMES, [0.0, 1.0, 5.0, 2.0, 0.0], 0.5) == 5.0
    assert worst_after(TIMES, [0.0, 0.0, 2.0, 5.0, 1.0], 0.5) == 5.0


def test_worst_after_counts_negative_by_size():
    assert worst_after(TIMES, [0.0, 0.0, -4.0, 3.0, 0.0], 1.5) == 4.0


def test_worst_after_includes_edge_at_start():
    assert worst_after(TIMES, [7.0, 7.0, 3.0, -2.0, 0.0], 2.0) == 3.0
    assert worst_after(TIMES, [7.0, 7.0, 3.0, -2.0, 0.0], 2.5) == 2.0


@pytest.mark.parametrize("times, errors, start", [
    (TIMES, [1.0, 2.0, 3.0, 4.0, 5.0], 4.5),
    (TIMES, [1.0, 2.0, 3.0], 0.0),
    (TIMES, [1.0, np.nan, 3.0, 4.0, 5.0], 0.0),
    (TIMES[::-1], [1.0, 2.0, 3.0, 4.0, 5.0], 0.0),
    (np.array([]), [], 0.0),
    (TIMES, [1.0, 2.0, 3.0, 4.0, 5.0], np.nan),
])
def test_worst_after_garbled_input_raises(times, errors, start):
    with pytest.raises(ValueError):
        worst_after(times, errors, start)


# SUPPLY POWER

RAMP_TIME = np.linspace(0, 10 * NS, 11)
RAMP_CURRENT = np.linspace(0, 2e-3, 11)


def test_supply_power_of_constant_current():
    assert supply_power(RAMP_TIME, np.full(11, 1e-3), 0.7, 0, 10 * NS) == pytest.approx(0.7e-3, rel=1e-12)


def test_supply_power_uses_its_window():
    assert supply_power(RAMP_TIME, RAMP_CURRENT, 0.7, 2.5 * NS, 7.5 * NS) == pytest.approx(0.7e-3, rel=1e-12)
    assert supply_power(RAMP_TIME, RAMP_CURRENT, 0.7, 0, 5 * NS) == pytest.approx(0.35e-3, rel=1e-12)
    assert supply_power(RAMP_TIME, RAMP_CURRENT, 0.7, 5 * NS, 10 * NS) == pytest.approx(1.05e-3, rel=1e-12)


def test_supply_power_multiplies_voltage_waveform():
    volts = np.where(RAMP_TIME < 5 * NS, 0.7, 0.6)
    assert supply_power(RAMP_TIME, np.full(11, 1e-3), volts, 6 * NS, 10 * NS) == pytest.approx(0.6e-3, rel=1e-12)


def test_supply_power_keeps_sign_of_current():
    assert supply_power(RAMP_TIME, -RAMP_CURRENT, 0.7, 0, 10 * NS) == pytest.approx(-0.7e-3, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(5 * NS, 5 * NS), (6 * NS, 5 * NS), (5.1 * NS, 5.9 * NS),
                                         (4.5 * NS, 5.5 * NS), (-1 * NS, 5 * NS), (5 * NS, 11 * NS)])
def test_supply_power_short_window_raises(start, stop):
    with pytest.raises(ValueError):
        supply_power(RAMP_TIME, RAMP_CURRENT, 0.7, start, stop)


@pytest.mark.parametrize("time, current, volts", [
    (RAMP_TIME, np.where(RAMP_TIME > 3 * NS, np.nan, RAMP_CURRENT), 0.7),
    (RAMP_TIME, RAMP_CURRENT[:-1], 0.7),
    (RAMP_TIME, RAMP_CURRENT, np.full(10, 0.7)),
    (RAMP_TIME, RAMP_CURRENT, np.nan),
    (RAMP_TIME[::-1], RAMP_CURRENT, 0.7),
    (np.array([]), np.array([]), 0.7),
])
def test_supply_power_garbled_input_raises(time, current, volts):
    with pytest.raises(ValueError):
        supply_power(time, current, volts, 0, 10 * NS)
