import numpy as np
import pytest

from veesample.ngspice import ROOT, SimulationError, run, values

BENCH = ROOT / "benches" / "pfd.sp"
VDD = 0.7
OFFSETS_PS = [-1500, -1000, -500, -100, -10, 0, 10, 100, 500, 1000, 1500]
PER_OFFSET = 2
PERIOD_PS = 4000
FIRST_EDGE_PS = 2000
EDGE_PS = 20
STOP_PS = 88000


def measurement():
    """The bench's offsets and its control section from its first figure on, without the transient and the CPU
    time line."""
    text = BENCH.read_text()
    offsets = [line for line in text.splitlines() if line.startswith("compose offsets ")]
    body = text[text.index("* EDGES"):text.index(".endc")]
    lines = offsets + [line for line in body.splitlines() if not line.startswith("shell ")]
    return "\n".join(lines)


def ideal_pulses(delay_ps=40.0, reset_ps=35.0):
    """Per period, the up and dn pulses of an ideal PFD as (rise, fall) in ps, crossing half the supply."""
    up, dn = [], []
    for period in range(len(OFFSETS_PS) * PER_OFFSET):
        offset = OFFSETS_PS[period // PER_OFFSET]
        edge = FIRST_EDGE_PS + PERIOD_PS * period
        delay = delay_ps(period) if callable(delay_ps) else delay_ps
        reset = reset_ps(period) if callable(reset_ps) else reset_ps
        fall = max(edge, edge + offset) + delay + reset
        up.append([(edge + delay, fall)])
        dn.append([(edge + offset + delay, fall)])
    return up, dn


def corners(periods):
    """Corner points in ps of a piecewise linear output holding these pulses."""
    points = [(0.0, 0.0)]
    for pulses in periods:
        for rise, fall, *height in sorted(pulses):
            level = height[0] if height else VDD
            points += [(rise - EDGE_PS / 2, 0.0), (rise + EDGE_PS / 2, level),
                       (fall - EDGE_PS / 2, level), (fall + EDGE_PS / 2, 0.0)]
    return points + [(STOP_PS, 0.0)]


def reference():
    points = [(0.0, 0.0)]
    for period in range(len(OFFSETS_PS) * PER_OFFSET):
        edge = FIRST_EDGE_PS + PERIOD_PS * period
        points += [(edge - EDGE_PS / 2, 0.0), (edge + EDGE_PS / 2, VDD),
                   (edge + PERIOD_PS / 2 - EDGE_PS / 2, VDD), (edge + PERIOD_PS / 2 + EDGE_PS / 2, 0.0)]
    return points + [(STOP_PS, 0.0)]


def raw_file(path, signals, samples=0):
    """An ASCII rawfile of piecewise linear signals, sampled at the union of their corners and of `samples` evenly
    spaced times.

    Linear interpolation between the samples is then exact, so the figures are those of the waveforms as drawn.
    """
    even = np.linspace(0.0, STOP_PS, samples)
    time = np.unique(np.concatenate([even] + [[when for when, _ in points] for points in signals.values()]))
    columns = [np.interp(time, *np.array(points).T) for points in signals.values()]
    lines = ["Title: PFD bench measurement on set waveforms", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(signals) + 1}", f"No. Points: {time.size}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(signals, 1)]
    lines.append("Values:")
    for index, when in enumerate(time):
        lines.append(f" {index}\t{when * 1e-12:.12e}")
        lines += [f"\t{column[index]:.12e}" for column in columns]
    path.write_text("\n".join(lines) + "\n")


def measure(tmp_path, up, dn, drop=(), samples=0):
    """Runs the bench's own measurement on these output waveforms and returns its figures."""
    up_points, dn_points = corners(up), corners(dn)
    signals = {"vdd": [(0.0, VDD), (STOP_PS, VDD)], "ref": reference(),
               "up": up_points, "upb": [(when, VDD - level) for when, level in up_points],
               "dn": dn_points, "dnb": [(when, VDD - level) for when, level in dn_points]}
    raw_file(tmp_path / "waves.raw", {name: points for name, points in signals.items() if name not in drop}, samples)
    deck = ["PFD bench measurement on set waveforms", ".control", "load waves.raw", measurement(), "quit", ".endc", ".end"]
    return values(run("\n".join(deck) + "\n", tmp_path, "pfd_measure", minutes=1))


# KNOWN ANSWERS

def test_ideal_pfd(tmp_path):
    figures = measure(tmp_path, *ideal_pulses())
    assert figures["up_pulses_extra"] == 0
    assert figures["dn_pulses_extra"] == 0
    assert figures["missing_pulses"] == 0
    assert figures["reset_pulse_ps"] == pytest.approx(35, abs=0.01)
    assert figures["reset_pulse_min_ps"] == pytest.approx(35, abs=0.01)
    assert figures["reset_pulse_max_ps"] == pytest.approx(35, abs=0.01)
    assert figures["delay_ref_up_ps"] == pytest.approx(40, abs=0.01)
    assert figures["net_error_max_ps"] < 0.01
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.001)


def test_counts_stay_whole_over_a_long_record(tmp_path):
    figures = measure(tmp_path, *ideal_pulses(), samples=40000)
    assert figures["missing_pulses"] == 0
    assert figures["up_pulses_extra"] == 0
    assert figures["dn_pulses_extra"] == 0


def test_second_pair_after_each_edge_is_counted(tmp_path):
    up, dn = ideal_pulses()
    for period in range(10, 12):
        edge = FIRST_EDGE_PS + PERIOD_PS * period
        up[period].append((edge + 1570, edge + 1670))
        dn[period].append((edge + 1570, edge + 1640))
    figures = measure(tmp_path, up, dn)
    assert figures["up_pulses_extra"] == 2
    assert figures["dn_pulses_extra"] == 2
    assert figures["missing_pulses"] == 0
    assert figures["net_error_0_ps"] == pytest.approx(30, abs=0.01)


def test_wrong_sign_pulse_cuts_the_net_width(tmp_path):
    up, dn = ideal_pulses()
    for period in range(18, 20):
        edge = FIRST_EDGE_PS + PERIOD_PS * period
        dn[period].append((edge + 1500, edge + 1938))
    figures = measure(tmp_path, up, dn)
    assert figures["dn_pulses_extra"] == 2
    assert figures["up_pulses_extra"] == 0
    assert figures["net_error_p1000_ps"] == pytest.approx(-438, abs=0.01)


def test_runt_is_counted(tmp_path):
    up, dn = ideal_pulses()
    for period in range(20, 22):
        edge = FIRST_EDGE_PS + PERIOD_PS * period
        up[period].append((edge + 1700, edge + 1800, 0.25))
    figures = measure(tmp_path, up, dn)
    assert figures["up_pulses_extra"] == 2
    assert figures["dn_pulses_extra"] == 0
    assert figures["missing_pulses"] == 0
    assert figures["net_error_p1500_ps"] == pytest.approx(0, abs=0.01)


def test_pulse_held_across_a_period_boundary(tmp_path):
    up, dn = ideal_pulses()
    edge = FIRST_EDGE_PS + PERIOD_PS * 7
    up[7] = [(edge + 40, edge + 2400)]
    figures = measure(tmp_path, up, dn)
    assert figures["net_error_m100_ps"] == pytest.approx((2000 - 75) / 2, abs=0.01)
    assert figures["net_error_m10_ps"] == pytest.approx(400 / 2, abs=0.01)


def test_swapped_outputs_turn_the_sign(tmp_path):
    up, dn = ideal_pulses()
    figures = measure(tmp_path, dn, up)
    assert figures["net_error_p1500_ps"] == pytest.approx(-3000, abs=0.01)
    assert figures["net_error_m1500_ps"] == pytest.approx(3000, abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(-200, abs=0.001)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("first, last", [(30, 50), (50, 30)])
def test_reset_pulse_extremes(tmp_path, first, last):
    def reset(period):
        return first if period < 2 else last if period >= 20 else 40
    figures = measure(tmp_path, *ideal_pulses(reset_ps=reset))
    assert figures["reset_pulse_min_ps"] == pytest.approx(30, abs=0.01)
    assert figures["reset_pulse_max_ps"] == pytest.approx(50, abs=0.01)
    assert figures["reset_pulse_ps"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("first, last", [(40, 60), (60, 40)])
def test_delay_worst(tmp_path, first, last):
    def delay(period):
        return first if period < 2 else last if period >= 20 else 45
    figures = measure(tmp_path, *ideal_pulses(delay_ps=delay))
    assert figures["delay_ref_up_ps"] == pytest.approx(60, abs=0.01)


# MISSING AND BROKEN INPUTS

def test_missing_pulses_are_counted(tmp_path):
    up, dn = ideal_pulses()
    dn[5] = []
    up[15] = []
    figures = measure(tmp_path, up, dn)
    assert figures["missing_pulses"] == 2
    assert figures["up_pulses_extra"] == 0
    assert figures["dn_pulses_extra"] == 0


def test_silent_outputs_fail(tmp_path):
    up, dn = ideal_pulses()
    figures = measure(tmp_path, [[] for _ in up], dn)
    assert figures["missing_pulses"] == 22
    assert figures["delay_ref_up_ps"] > 1e9


def test_absent_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        measure(tmp_path, *ideal_pulses(), drop=("dn", "dnb"))
