import numpy as np
import pytest

from veesample import blocks, ngspice, reference

PS = 1e-12
NS = 1e-9


def lagged_edges(before_hz, after_hz, step_time, tau, stop=12 * NS):
    """Rising edges of a clock whose frequency moves from before_hz to after_hz with a first-order lag."""
    time = np.arange(0, stop, 0.05 * PS)
    late = np.clip(time - step_time, 0, None)
    phase = before_hz * time + (after_hz - before_hz) * (late - tau * (1 - np.exp(-late / tau)))
    whole = np.floor(phase)
    index = np.flatnonzero(np.diff(whole) > 0)
    fraction = (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# PORT DELAY

@pytest.mark.parametrize("before, after", [(4.4e9, 4.6e9), (4.6e9, 4.4e9)])
def test_step_delay_finds_the_lag(before, after):
    edges = lagged_edges(before, after, 5 * NS, 30 * PS)
    delay = blocks.step_delay(edges, 5 * NS, (2 * NS, 5 * NS), (6 * NS, 12 * NS))
    assert delay == pytest.approx(30 * PS, abs=1 * PS)


def test_step_delay_of_an_instant_step_is_zero():
    edges = lagged_edges(4.4e9, 4.6e9, 5 * NS, 0.01 * PS)
    assert blocks.step_delay(edges, 5 * NS, (2 * NS, 5 * NS), (6 * NS, 12 * NS)) == pytest.approx(0, abs=0.5 * PS)


def test_step_delay_needs_edges_and_a_change():
    edges = lagged_edges(4.4e9, 4.4e9, 5 * NS, 30 * PS)
    with pytest.raises(ValueError, match="does not change"):
        blocks.step_delay(edges, 5 * NS, (2 * NS, 5 * NS), (6 * NS, 12 * NS))
    with pytest.raises(ValueError, match="edges between"):
        blocks.step_delay(edges, 5 * NS, (2 * NS, 2.5 * NS), (6 * NS, 12 * NS))


# PORT CURVE

def test_port_curve_slope_at_vcm():
    offsets = np.array(blocks.OFFSETS)
    frequencies = 4.4e9 + 2.8e9 * offsets - 8e9 * offsets ** 2 + 20e9 * offsets ** 3
    slope, coefficients, residual = blocks.port_curve(offsets, frequencies)
    assert slope == pytest.approx(2.8e9, rel=1e-6)
    assert coefficients == pytest.approx([20e9, -8e9, 2.8e9, 4.4e9], rel=1e-6)
    assert residual < 1.0


def test_port_curve_rejects_garbled_input():
    with pytest.raises(ValueError, match="rise"):
        blocks.port_curve([0.08, 0.04, 0.0, -0.04, -0.08], np.arange(5.0))
    with pytest.raises(ValueError, match="four points"):
        blocks.port_curve([0.0, 0.04, 0.08], [1.0, 2.0, 3.0])


# BAND PICK

def test_band_for_picks_the_nearest_in_either_order():
    bands, found = [11, 12, 13], [4.62e9, 4.49e9, 4.36e9]
    assert blocks.band_for(4.5e9, bands, found) == 12
    assert blocks.band_for(4.5e9, bands[::-1], found[::-1]) == 12
    assert blocks.band_for(4.4e9, bands, found) == 13
    with pytest.raises(ValueError):
        blocks.band_for(4.5e9, bands, found[:2])


# PORT RUNS

def test_band_places_interpolate_in_one_over_f():
    # 1/f straight in the band code, 1/(5 GHz) at band 0 and 1/(2.5 GHz) at band 31
    bands = np.array([0, 8, 16, 24])
    inverse = 1 / 5e9 + bands * (1 / 2.5e9 - 1 / 5e9) / 31
    targets = [1 / (1 / 5e9 + 9.5 * (1 / 2.5e9 - 1 / 5e9) / 31), 1 / (1 / 5e9 + 28 * (1 / 2.5e9 - 1 / 5e9) / 31)]
    assert blocks.band_places(targets, bands, 1 / inverse) == pytest.approx([9.5, 28], abs=1e-9)
    assert blocks.band_places([4.9999e9, 2.5001e9], bands, 1 / inverse) == pytest.approx([0, 31], abs=0.01)


@pytest.mark.parametrize("target", [5.1e9, 2.45e9])
def test_band_places_refuse_a_target_past_either_end(target):
    bands = np.array([0, 8, 16, 24])
    inverse = 1 / 5e9 + bands * (1 / 2.5e9 - 1 / 5e9) / 31
    with pytest.raises(ngspice.SimulationError, match="lies outside"):
        blocks.band_places([target], bands, 1 / inverse)


def test_band_places_refuse_garbled_bands():
    with pytest.raises(ValueError):
        blocks.band_places([4.5e9], [0, 8], [4e9, 5e9])
    with pytest.raises(ValueError):
        blocks.band_places([4.5e9], [0], [5e9])


def test_shared_runs_put_a_second_band_into_the_first_run():
    assert blocks.shared_runs([9, 10], [1076, 1048]) == [(0, [0, 1])]


@pytest.mark.parametrize("bands, codes", [([9, 9], [1076, 1060]), ([9, 10], [1076, 1076 + blocks.SHIFT_LIMIT + 1]),
                                          ([9, 10], [1076, 1076 - blocks.SHIFT_LIMIT - 1])])
def test_shared_runs_give_a_run_of_its_own_to_a_band_taken_or_a_code_far_off(bands, codes):
    assert blocks.shared_runs(bands, codes) == [(0, [0]), (1, [1])]


def test_shared_runs_join_the_first_run_with_room():
    assert blocks.shared_runs([9, 9, 10], [1000, 1010, 1020]) == [(0, [0, 2]), (1, [1])]


# PORT RUN
# run_chain stands in for the transient: a clock whose frequency follows the port curve through a first-order lag
# gives the edges, and each segment's frequency is the curve at its offset, the held segment's 1 MHz apart.

def chain_of_curve(captured, kvp=3.5e9, f0=4.5e9, tau=40 * PS):
    def run_chain(segments, durations, work, name, step, skip, preload):
        captured.update(segments=segments, durations=list(durations), skip=list(skip))
        starts = np.concatenate([[0.0], np.cumsum(durations)[:-1]])
        stop = float(np.sum(durations))
        time = np.arange(0, stop, 0.05 * PS)
        level = np.array([f0 + kvp * offset for *_, offset in segments])
        frequency = level[0] + np.zeros_like(time)
        for start, before, after in zip(starts[1:], level[:-1], level[1:]):
            late = time >= start
            frequency[late] += (after - before) * (1 - np.exp(-(time[late] - start) / tau))
        phase = np.cumsum(frequency) * 0.05 * PS
        index = np.flatnonzero(np.diff(np.floor(phase)) > 0)
        found = level.copy()
        found[[number for number, segment in enumerate(segments) if number == 0 or segments[number - 1][0] !=
               segment[0]]] += 1e6
        return {"frequencies": found, "starts": starts, "stop": stop, "edges": time[index + 1], "vcm": 0.27}
    return run_chain


@pytest.mark.parametrize("held", [False, True])
def test_port_run_takes_its_centre_from_the_held_segment_when_asked(monkeypatch, held):
    captured = {}
    monkeypatch.setattr(blocks, "run_chain", chain_of_curve(captured))
    points = blocks.curve_run([9, 10], 1088, "unused", "port", "4p", 4 * NS, 0.0, held_centre=held)
    steps = [offset for offset in blocks.OFFSETS if not held or offset != 0.0]
    assert [offset for *_, offset in captured["segments"]] == ([0.0] + steps) * 2
    assert captured["durations"] == [4 * NS] + [blocks.DWELL] * len(steps) + [blocks.BAND_SETTLE] + \
        [blocks.DWELL] * len(steps)
    first = 4 * NS - blocks.DWELL + blocks.SKIP if held else blocks.SKIP
    assert captured["skip"][0] == pytest.approx(first)
    for point, band in zip(points, [9, 10]):
        assert point["band"] == band
        assert point["curve_hz"] == pytest.approx(4.5e9 + 3.5e9 * np.array(blocks.OFFSETS) +
                                                 (1e6 * (np.array(blocks.OFFSETS) == 0) if held else 0))
        assert point["kvp_hz_per_v"] == pytest.approx(3.5e9, rel=1e-6)
        assert point["port_delay_s"] == pytest.approx(40 * PS, abs=2 * PS)


# DAC STEP RUNS
# The lock target above its band's mid code and the calibration target below its own, as at ff, and both above.

def test_step_runs_take_each_target_toward_its_own_side():
    at_mid = {20: 4466e6, 21: 4403e6}
    assert blocks.step_runs([4.5e9, 4.375e9], [20, 21], at_mid) == ([1, -1], {1: [20], -1: [21]})
    assert blocks.step_runs([4.375e9, 4.5e9], [21, 20], at_mid) == ([-1, 1], {-1: [21], 1: [20]})


def test_step_runs_share_a_side():
    at_mid = {9: 4482e6, 10: 4360e6}
    assert blocks.step_runs([4.5e9, 4.375e9], [9, 10], at_mid) == ([1, 1], {1: [9, 10]})
    assert blocks.step_runs([4.46e9, 4.375e9], [9, 10], at_mid) == ([-1, 1], {-1: [9], 1: [10]})


def test_step_runs_keep_one_band_on_both_sides():
    assert blocks.step_runs([4.5e9, 4.4e9], [9, 9], {9: 4.45e9}) == ([1, -1], {1: [9], -1: [9]})


def test_step_runs_refuse_a_band_without_its_frequency():
    with pytest.raises(ValueError):
        blocks.step_runs([4.5e9, 4.375e9], [9, 10], {9: 4482e6})
    with pytest.raises(ValueError):
        blocks.step_runs([4.5e9], [9, 10], {9: 4482e6, 10: 4360e6})


# SEGMENTS

def test_segment_frequencies_of_a_stepped_clock():
    time = np.arange(0, 6 * NS, 0.5 * PS)
    frequency = np.where(time < 3 * NS, 4e9, 5e9)
    phase = np.cumsum(frequency) * 0.5 * PS
    out = 0.25 * (1 + np.sign(np.sin(2 * np.pi * phase)))
    found = blocks.segment_frequencies(time, out, np.full(time.size, 0.5), np.array([0.0, 3 * NS]), 6 * NS)
    assert found == pytest.approx([4e9, 5e9], rel=2e-3)


def test_segment_frequencies_leave_out_each_segments_own_start():
    time = np.arange(0, 6 * NS, 0.5 * PS)
    frequency = np.select([time < 2 * NS, time < 3 * NS], [4.5e9, 4e9], 5e9)
    phase = np.cumsum(frequency) * 0.5 * PS
    out = 0.25 * (1 + np.sign(np.sin(2 * np.pi * phase)))
    starts = np.array([0.0, 3 * NS])
    vreg = np.full(time.size, 0.5)
    found = blocks.segment_frequencies(time, out, vreg, starts, 6 * NS, [2 * NS, 0.3 * NS])
    assert found == pytest.approx([4e9, 5e9], rel=2e-3)
    assert blocks.segment_frequencies(time, out, vreg, starts, 6 * NS, 0.3 * NS)[0] > 4.2e9


# PUMP

def pump_log(codes, offsets, drop=None):
    lines = []
    for code in codes:
        for offset in offsets:
            if (code, offset) != drop:
                lines.append(f"pump up {code} {offset} {-5e-6 * code:.6e}")
                lines.append(f"pump dn {code} {offset} {5.1e-6 * code:.6e}")
    return "\n".join(lines)


def test_parse_pump_signs_and_order():
    up, down = blocks.parse_pump(pump_log([10, 31], [-0.08, 0.0]), [10, 31], [-0.08, 0.0])
    assert up == pytest.approx(np.array([[50e-6, 50e-6], [155e-6, 155e-6]]))
    assert down == pytest.approx(np.array([[51e-6, 51e-6], [158.1e-6, 158.1e-6]]))


def test_parse_pump_missing_line_fails():
    with pytest.raises(ngspice.SimulationError, match="code 31"):
        blocks.parse_pump(pump_log([10, 31], [0.0], drop=(31, 0.0)), [10, 31], [0.0])


def test_pump_sweep_reads_each_offset_of_its_own_sweep():
    # One sweep a code and side, each offset's echo taken from its own point, in the lines that parse_pump reads.
    control = blocks.pump_deck(0.7, [10, 31], [-0.08, 0.0, 0.08], sweep=True).split(".control")[1].splitlines()
    sweeps = [number for number, line in enumerate(control) if line.startswith("dc ")]
    assert [control[number] for number in sweeps] == ["dc vout -0.08 0.08 0.08"] * 4
    assert not [line for line in control if line in ("op",) or line.startswith("alter vout")]
    for number, (side, code) in zip(sweeps, [("up", 10), ("dn", 10), ("up", 31), ("dn", 31)]):
        for point, offset in enumerate([-0.08, 0.0, 0.08]):
            assert control[number + 1 + 2 * point] == f"let current = i(vmeter)[{point}]"
            assert control[number + 2 + 2 * point] == f"echo pump {side} {code} {offset} $&current"
    for number, (up, down) in zip(sweeps, [(0.7, 0.0), (0.0, 0.7)] * 2):
        assert [line for line in control[number - 4:number] if line.startswith(("alter vup ", "alter vdn "))] == \
            [f"alter vup {up}", f"alter vdn {down}"]


@pytest.mark.parametrize("offsets", [[0.0], [-0.08, 0.0, 0.04], [0.08, 0.0, -0.08]])
def test_pump_sweep_refuses_offsets_it_cannot_step(offsets):
    with pytest.raises(ValueError):
        blocks.pump_deck(0.7, [10], offsets, sweep=True)


def test_bit_currents_recover_the_units():
    codes = np.arange(10, 32)
    weights = np.array([5e-6, 10.2e-6, 19.8e-6, 40e-6, 81e-6])
    currents = np.array([sum(weights[bit] for bit in range(5) if code >> bit & 1) for code in codes])
    found, residual = blocks.bit_currents(codes, currents)
    assert found == pytest.approx(weights, rel=1e-9)
    assert residual < 1e-9
    bent = currents.copy()
    bent[5] *= 1.1
    assert blocks.bit_currents(codes, bent)[1] > 0.02


# PFD

def trapezoid(time, rise, fall, vdd=0.7, edge=20 * PS):
    return vdd * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def test_pfd_timing_reads_overlap_and_delay():
    time = np.arange(0, 9 * NS, 0.5 * PS)
    ref = sum(trapezoid(time, start, start + 2 * NS) for start in (1 * NS, 5 * NS))
    up = sum(trapezoid(time, start + 40 * PS, start + 95 * PS) for start in (1 * NS, 5 * NS))
    down = sum(trapezoid(time, start + 42 * PS, start + 96 * PS) for start in (1 * NS, 5 * NS))
    reset, delay = blocks.pfd_timing(time, ref, ref, up, down, 0.7)
    assert reset == pytest.approx(53 * PS, abs=0.1 * PS)
    assert delay == pytest.approx(40 * PS, abs=0.1 * PS)


def test_pfd_deck_spaces_its_edges_a_period_apart():
    def lines(*period):
        return blocks.pfd_deck(0.7, 0.0, "pfd.dat", "1p", *period).splitlines()

    short = lines(1e-9)
    assert "vref ref_source 0 pulse(0 0.7 1n 2e-11 2e-11 4.8e-10 1e-09)" in short
    assert "vfb fb_source 0 pulse(0 0.7 1.000000e-09 2e-11 2e-11 4.8e-10 1e-09)" in short
    assert "tran 0.5p 2.2n 0 1p" in short
    default = lines()
    assert "vref ref_source 0 pulse(0 0.7 1n 2e-11 2e-11 1.98e-09 4e-09)" in default
    assert "tran 0.5p 5.2n 0 1p" in default


def test_pfd_timing_without_overlap_fails():
    time = np.arange(0, 9 * NS, 0.5 * PS)
    ref = sum(trapezoid(time, start, start + 2 * NS) for start in (1 * NS, 5 * NS))
    up = sum(trapezoid(time, start + 40 * PS, start + 95 * PS) for start in (1 * NS, 5 * NS))
    down = sum(trapezoid(time, start + 200 * PS, start + 300 * PS) for start in (1 * NS, 5 * NS))
    with pytest.raises(ValueError, match="overlap"):
        blocks.pfd_timing(time, ref, ref, up, down, 0.7)


# FILTER

def test_filter_values_scale_with_the_corner():
    text = ".subckt prop_filter out vcm vss\nRprop out vcm {2.7k*rscale}\nCripple out vss {1.5p*cscale}\n.ends"
    assert blocks.filter_values(text, 1.15, 0.85) == pytest.approx((2.7e3 * 1.15, 1.5e-12 * 0.85))
    with pytest.raises(ngspice.SimulationError):
        blocks.filter_values(text.replace("Cripple", "* Cripple"), 1.0, 1.0)


# REFERENCE

def test_reference_edges_and_step():
    rising = reference.edges(1 * NS, 10, step_cycle=4, step=100 * PS)
    assert np.diff(rising) == pytest.approx([4 * NS] * 3 + [4.1 * NS] + [4 * NS] * 5)


def test_reference_source_crosses_mid_supply_at_the_edges():
    rising = reference.edges(1 * NS, 3)
    corners = reference.points(rising, "0.7")
    times = np.array([when for when, _ in corners])
    levels = np.array([float(level) for _, level in corners])
    grid = np.arange(0, 12 * NS, 0.1 * PS)
    wave = np.interp(grid, times, levels)
    found = [edge for edge in np.flatnonzero((wave[:-1] < 0.35) & (wave[1:] >= 0.35))]
    assert grid[found] == pytest.approx(rising, abs=0.2 * PS)
    text = reference.source("vref", "ref", rising, "{vdd}")
    assert text.startswith("vref ref 0 pwl(") and text.endswith("+ )") and "{vdd}" in text


def test_reference_rejects_crowded_or_early_edges():
    with pytest.raises(ValueError, match="closer"):
        reference.points([1 * NS, 2 * NS], "0.7")
    with pytest.raises(ValueError, match="before time zero"):
        reference.points([0.0, 4 * NS], "0.7")
    with pytest.raises(ValueError):
        reference.edges(1 * NS, 0)


# DAC STEP

@pytest.mark.parametrize("span", [256, -256])
def test_dac_step_from_either_side_of_mid(span):
    assert blocks.dac_step(4.50e9, 4.50e9 + span * 0.3e6, span) == pytest.approx(0.3e6, rel=1e-9)


def test_dac_step_that_falls_or_is_garbled_fails():
    with pytest.raises(ngspice.SimulationError, match="does not rise"):
        blocks.dac_step(4.50e9, 4.42e9, 256)
    with pytest.raises(ngspice.SimulationError, match="does not rise"):
        blocks.dac_step(4.50e9, float("nan"), 256)
    with pytest.raises(ValueError, match="same"):
        blocks.dac_step(4.50e9, 4.50e9, 0)
