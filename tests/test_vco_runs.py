import math

import numpy as np
import pytest

from veesample import measure, ngspice, vco

NS = 1e-9


def ring(frequency, stop, step=1e-12):
    """out_p for a ring whose frequency follows frequency(time), and a flat vreg."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * np.cumsum(frequency(time)) * step
    return time, 0.21 + 0.2 * np.sin(phase), np.full(time.size, 0.42)


# SCHEDULE

def test_schedule_known_windows():
    starts, windows = vco.schedule(3, 10 * NS, 2 * NS, 0.5 * NS)
    assert starts == pytest.approx([0, 12 * NS, 14 * NS])
    assert windows == pytest.approx(np.array([[10.5, 12], [12.5, 14], [14.5, 16]]) * NS)


def test_schedule_dwell_a_segment():
    starts, windows = vco.schedule(3, 30 * NS, [1 * NS, 2 * NS, 3 * NS], 0.3 * NS)
    assert starts == pytest.approx([0, 31 * NS, 33 * NS])
    assert windows[:, 1] == pytest.approx([31 * NS, 33 * NS, 36 * NS])
    assert windows[:, 1] - windows[:, 0] == pytest.approx([0.7 * NS, 1.7 * NS, 2.7 * NS])


@pytest.mark.parametrize("count, settle, dwell, skip", [
    (0, 10 * NS, 2 * NS, 0.5 * NS),
    (3, 10 * NS, 0.5 * NS, 0.5 * NS),
    (3, -1 * NS, 2 * NS, 0.5 * NS),
    (3, 10 * NS, [2 * NS, math.nan, 2 * NS], 0.5 * NS),
    (3, 10 * NS, [2 * NS, 2 * NS], 0.5 * NS),
])
def test_garbled_schedule_raises(count, settle, dwell, skip):
    with pytest.raises(ValueError):
        vco.schedule(count, settle, dwell, skip)


def test_stepped_source_holds_each_level_from_its_start():
    line = vco.stepped("voffset", "prop_source", "vcm", [-0.08, 0.0, 0.08], [0.0, 10 * NS, 12 * NS], 20e-12)
    corners = [float(value) for value in line[line.index("(") + 1:-1].split()]
    assert line.startswith("voffset prop_source vcm pwl(")
    assert corners == pytest.approx([0, -0.08, 10e-9, -0.08, 10.02e-9, 0.0, 12e-9, 0.0, 12.02e-9, 0.08])


# WINDOWS

def test_time_average_uneven_samples():
    time = np.array([0.0, 1.0, 1.5, 2.5, 4.0, 10.0])
    assert measure.time_average(time, 2 * time, 1.0, 4.0) == pytest.approx(5.0)
    assert measure.time_average(time, 2 * time, 0.5, 9.0) == pytest.approx(9.5)


def test_window_figures_known_segments():
    time, out, vreg = ring(lambda t: np.where(t < 5 * NS, 4.0e9, 4.5e9), 10 * NS)
    current = np.where(time < 5 * NS, 1e-3, 2e-3)
    found = vco.window_figures(time, out, vreg, [current], [(1 * NS, 5 * NS), (6 * NS, 9.9 * NS)])
    assert found[:, 0] == pytest.approx([4.0e9, 4.5e9], rel=1e-4)
    assert found[:, 1] == pytest.approx([0.42, 0.42])
    assert found[:, 2] == pytest.approx([1e-3, 2e-3], rel=1e-6)
    swapped = vco.window_figures(time, out, vreg, [current], [(6 * NS, 9.9 * NS), (1 * NS, 5 * NS)])
    assert swapped == pytest.approx(found[::-1])


def test_window_figures_average_whole_cycles():
    # A current that follows the ring's phase averages to its offset over whole cycles only.
    time, out, vreg = ring(lambda t: np.full(t.size, 4.5e9), 5 * NS)
    current = 1e-3 + 0.5e-3 * (out - 0.21) / 0.2
    found = vco.window_figures(time, out, vreg, [current], [(0.1 * NS, 4.9 * NS)])
    assert found[0, 2] == pytest.approx(1e-3, rel=1e-3)


def test_window_figures_from_one_period():
    # 4.0 GHz before 5 ns and 4.5 GHz after, each window a tenth of a period wider than one period
    time, out, vreg = ring(lambda t: np.where(t < 5 * NS, 4.0e9, 4.5e9), 10 * NS)
    edges = measure.crossings(time, out, 0.21)
    first, second = edges[edges > 2 * NS][0], edges[edges > 7 * NS][0]
    windows = [(first - 0.05 / 4.0e9, first + 1.05 / 4.0e9), (second - 0.05 / 4.5e9, second + 1.05 / 4.5e9)]
    found = vco.window_figures(time, out, vreg, [], windows, crossings=2)
    assert found[:, 0] == pytest.approx([4.0e9, 4.5e9], rel=1e-3)
    with pytest.raises(ValueError):
        vco.window_figures(time, out, vreg, [], windows)
    with pytest.raises(ValueError):
        vco.window_figures(time, out, vreg, [], [(2 * NS, 2 * NS + 0.9 / 4.0e9)], crossings=2)
    with pytest.raises(ValueError):
        vco.window_figures(time, out, vreg, [], [(2 * NS, 2 * NS + 0.9 / 4.0e9)], crossings=1)


def test_sweep_deck_leaves_out_its_skip():
    text, windows = vco.sweep_deck([0, 1], 0, 0.7, 3 * NS, 0.6 * NS, "sweep0.dat", "3p", skip=0.25 * NS)
    assert windows == pytest.approx(np.array([[3.25, 3.6], [3.85, 4.2]]) * NS)


def test_window_figures_garbled_raise():
    time, out, vreg = ring(lambda t: np.full(t.size, 4.5e9), 5 * NS)
    with pytest.raises(ValueError):
        vco.window_figures(time, out, vreg, [], [(4 * NS, 6 * NS)])
    with pytest.raises(ValueError):
        vco.window_figures(time, np.full(time.size, 0.1), vreg, [], [(1 * NS, 4 * NS)])


# SETTLING

def settling(tau, start=60e6, final=4.18e9, stop=32 * NS):
    return ring(lambda t: final + start * np.exp(-t / tau), stop)


def test_settle_time_known_answer():
    # A 1 ns window ending at t sits 60 MHz tau (exp(1 ns / tau) - 1) exp(-t / tau) above the settled ring, and the
    # window ending at the hold (0.055 MHz above it for 4.5 ns) is the reference. The last window more than 0.1 MHz
    # off ends at 27 ns for 4.5 ns (0.111 MHz, then 0.079) and at 13 ns for 2 ns (0.117 MHz, then 0.071).
    assert vco.settle_time(*settling(4.5 * NS), 32 * NS, 0.1e6) == pytest.approx(27 * NS, abs=0.01 * NS)
    assert vco.settle_time(*settling(2 * NS), 32 * NS, 0.1e6) == pytest.approx(13 * NS, abs=0.01 * NS)


def test_settle_time_with_a_wider_tolerance():
    # 2.94 MHz off in the window ending at 14 ns, 2.34 MHz in the next.
    assert vco.settle_time(*settling(4.5 * NS), 32 * NS, 2.5e6) == pytest.approx(14 * NS, abs=0.01 * NS)


def test_settled_ring_needs_one_window():
    assert vco.settle_time(*settling(4.5 * NS, start=0.0), 32 * NS) == pytest.approx(1 * NS)


def test_ring_still_moving_at_the_hold_raises():
    with pytest.raises(ngspice.SimulationError):
        vco.settle_time(*settling(20 * NS), 32 * NS)


def test_short_hold_raises():
    with pytest.raises(ValueError):
        vco.settle_time(*settling(1 * NS, stop=3 * NS), 2.5 * NS)


# BAND GUESS

TABLE = np.array([np.linspace(5.3e9, 2.6e9, vco.BANDS), np.linspace(6.1e9, 3.0e9, vco.BANDS)])


def test_near_bands_known_answer():
    middles = TABLE.mean(axis=0)
    guess = int(np.argmin(np.abs(middles - 4.5e9)))
    assert vco.near_bands(4.5e9, TABLE) == [guess, guess - 1, guess + 1]
    assert guess == 13


def test_near_bands_at_the_edge_of_the_table():
    assert vco.near_bands(5.7e9, TABLE) == [0, 1]
    assert vco.near_bands(2.8e9, TABLE) == [31, 30]


def test_near_bands_out_of_reach_raises():
    with pytest.raises(ngspice.SimulationError):
        vco.near_bands(7.0e9, TABLE)


@pytest.mark.parametrize("table", [
    TABLE[:, :-1],
    TABLE[::-1],
    np.where(np.arange(vco.BANDS) == 4, math.nan, TABLE),
    TABLE.T,
])
def test_garbled_table_raises(table):
    with pytest.raises(ValueError):
        vco.near_bands(4.5e9, table)


# SECANT

def test_secant_known_answer():
    code, slope = vco.secant(4.5e9, 1024, 4.48e9, 4.48e9 + 128 * 0.3e6)
    assert slope == pytest.approx(0.3e6)
    assert code == 1024 + 67
    assert vco.secant(4.47e9, 1024, 4.48e9, 4.48e9 + 128 * 0.3e6)[0] == 1024 - 33


def test_secant_clips_to_the_dac_range():
    assert vco.secant(5.0e9, 1024, 4.48e9, 4.48e9 + 128 * 0.3e6)[0] == vco.CODES - 1
    assert vco.secant(4.0e9, 1024, 4.48e9, 4.48e9 + 128 * 0.3e6)[0] == 0


@pytest.mark.parametrize("low, high", [(4.50e9, 4.48e9), (4.50e9, 4.50e9), (4.50e9, math.nan)])
def test_secant_without_a_rising_dac_raises(low, high):
    with pytest.raises(ngspice.SimulationError):
        vco.secant(4.5e9, 1024, low, high)


def test_window_may_reach_a_rounding_past_the_record():
    time, out, vreg = ring(lambda t: np.full(t.size, 4.5e9), 5 * NS)
    found = vco.window_figures(time, out, vreg, [], [(1 * NS, time[-1] + 2e-15), (time[0] - 2e-15, 4 * NS)])
    assert found[:, 0] == pytest.approx([4.5e9, 4.5e9], rel=1e-4)
    with pytest.raises(ValueError):
        vco.window_figures(time, out, vreg, [], [(1 * NS, time[-1] + 1e-12)])
    with pytest.raises(ValueError):
        vco.window_figures(time, out, vreg, [], [(time[0] - 1e-12, 4 * NS)])


def test_point_deck_windows_follow_settle_and_skip():
    text, windows = vco.point_deck(9, 1074, (-0.02, 0.0, 0.02), 0.7, 15 * NS, 2 * NS, 4 * NS, "port0.dat", "2p")
    assert windows == pytest.approx(np.array([[15, 17], [21, 23], [27, 29]]) * NS)
    assert "tran 2p 2.900000e-08 1.495000e-08 2p" in text
    assert "vcode10 code10 0 0.7" in text and "vcode0 code0 0 0.0" in text and "vband0 band0 0 0.7" in text
    _, windows = vco.point_deck(9, 1074, (-0.02, 0.0), 0.7, 3 * NS, 2 * NS, 4 * NS, "port0.dat", "2p")
    assert windows == pytest.approx(np.array([[4, 6], [10, 12]]) * NS)


def tune_on(curve, monkeypatch):
    """tune with TABLE on a chain whose frequency at band 13 follows curve(code), and the codes of each secant
    round."""
    rounds = []

    def sweep_settle(bands, codes, work, hold=vco.HOLD, **options):
        assert bands == [13, 12, 14] and codes == [vco.MID_CODE] and hold == pytest.approx(14 * NS)
        return np.array([[curve(vco.MID_CODE), curve(vco.MID_CODE) + 300e6, curve(vco.MID_CODE) - 300e6]]), 11 * NS

    def frequencies(points, work, settle, **options):
        assert settle == 11 * NS and all(band == 13 for band, _ in points)
        rounds.append([code for _, code in points])
        return np.array([curve(code) for _, code in points])
    monkeypatch.setattr(vco, "sweep_settle", sweep_settle)
    monkeypatch.setattr(vco, "frequencies", frequencies)
    return vco.tune(4.5e9, "unused", final=False, table=TABLE, table_settle=5 * NS), rounds


def test_tune_holds_twice_the_table_settle_and_a_margin_up_to_hold(monkeypatch):
    holds = []

    def sweep_settle(bands, codes, work, hold=vco.HOLD, **options):
        holds.append(hold)
        return np.array([[4.48e9, 4.7e9, 4.3e9]]), 11 * NS
    monkeypatch.setattr(vco, "sweep_settle", sweep_settle)
    monkeypatch.setattr(vco, "frequencies", lambda points, work, **options: np.array([4.48e9, 4.52e9]))
    for table_settle in (5 * NS, 20 * NS):
        vco.tune(4.5e9, "unused", final=False, table=TABLE, table_settle=table_settle)
    vco.tune(4.5e9, "unused", final=False, table=TABLE)
    assert holds == pytest.approx([14 * NS, vco.HOLD, vco.HOLD])


def test_tune_from_a_table_takes_one_secant_round(monkeypatch):
    low, high = TABLE[:, 13]
    # A DAC that runs 60 MHz below its line at mid code puts 4.5 GHz at code 1258. The measured mid code moves
    # the secant there, where the table's straight line alone would put it at 1076.
    tuned, rounds = tune_on(lambda code: low + (high - low) * code / (vco.CODES - 1)
                            - 60e6 * np.sin(np.pi * code / (vco.CODES - 1)), monkeypatch)
    assert len(rounds) == 1 and rounds[0][1] - rounds[0][0] == vco.SLOPE_CODES
    assert rounds[0][0] <= tuned["dac_code"] <= rounds[0][1]
    assert abs(tuned["dac_code"] - 1258) <= 2
    assert tuned["band"] == 13
    assert tuned["settle_s"] == 11 * NS and tuned["step_settle_s"] == vco.STEP_SETTLE


def test_tune_runs_a_second_secant_round_when_the_code_lies_outside(monkeypatch):
    # Half the table's slope from 4.4 GHz at mid code: the first round lies across code 1348 and finds 1671.
    tuned, rounds = tune_on(lambda code: 4.4e9 + 0.1545e6 * (code - vco.MID_CODE), monkeypatch)
    assert rounds == [[1284, 1412], [1607, 1735]]
    assert tuned["dac_code"] == 1671


def test_sweep_deck_steps_the_band_bits():
    text, windows = vco.sweep_deck([0, 1, 16], 2047, 0.7, 32 * NS, [1.0 * NS, 1.2 * NS, 1.5 * NS], "sweep0.dat",
                                   "2p")
    assert windows == pytest.approx(np.array([[32.3, 33], [33.3, 34.2], [34.5, 35.7]]) * NS)
    assert "tran 2p 3.570000e-08 0 2p" in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vband")}
    levels = {name: [float(value) for value in line[line.index("(") + 1:-1].split()][1::2]
              for name, line in lines.items()}
    assert levels["vband0"] == [0, 0, 0.7, 0.7, 0]
    assert levels["vband4"] == [0, 0, 0, 0, 0.7]
    assert levels["vband1"] == levels["vband2"] == levels["vband3"] == [0, 0, 0, 0, 0]
    assert "vcode0 code0 0 0.7" in text and "vcode10 code10 0 0.7" in text



# RESTARTS

def test_end_state_reads_each_node():
    log = "noise\nv(out_p)[last] = 4.25e-01\nv(xreg.set)[last] = 4.3010e-01\nv(xvco.p1)[last] = -1.5e-03\n"
    state = vco.end_state(log, ["out_p", "xvco.p1", "xreg.set"])
    assert state == {"out_p": 0.425, "xvco.p1": -1.5e-3, "xreg.set": 0.4301}
    assert list(state) == ["out_p", "xvco.p1", "xreg.set"]


def test_end_state_without_a_node_raises():
    with pytest.raises(ngspice.SimulationError):
        vco.end_state("v(out_p)[last] = 4.25e-01\n", ["out_p", "xvco.p1"])


def test_end_lines_print_every_node_once():
    nodes = [f"xvco.n{index}" for index in range(20)]
    lines = vco.end_lines(nodes)
    assert lines[0] == "let last = length(time) - 1"
    printed = [word for line in lines[1:] for word in line.split()[1:]]
    assert printed == [f"v({node})[last]" for node in nodes]
    assert all(line.startswith("print ") for line in lines[1:])


def test_start_lines_leave_the_dac_and_driven_nodes_to_the_operating_point():
    state = {"out_p": 0.1, "xreg.set": 0.43, "iint": 0.28, "xdac.tail": 0.2, "vprop": 0.27, "band3": 0.7,
             "code10": 0.0, "xvco.bank2_p1": 0.01, "vdd": 0.7, "vcm": 0.274}
    assert vco.start_lines(state) == [".ic v(out_p)=0.1", ".ic v(xreg.set)=0.43", ".ic v(vcm)=0.274"]


def test_chain_from_a_state_has_no_kick(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "header", lambda: tmp_path / "header.spice")
    monkeypatch.setattr(ngspice, "netlist", lambda: tmp_path / "cells.spice")
    kicked = vco.chain(0.7)
    started = vco.chain(0.7, start={"out_p": 0.2, "xvco.p1": 0.1})
    assert ".ic v(out_p)=0 v(xvco.p1)=0.5 v(out_n)=0.5 v(xvco.n1)=0" in kicked
    assert [line for line in started if line.startswith(".ic")] == [".ic v(out_p)=0.2", ".ic v(xvco.p1)=0.1"]


def test_forced_deck_leaves_the_regulator_out_of_the_state(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "header", lambda: tmp_path / "header.spice")
    monkeypatch.setattr(ngspice, "netlist", lambda: tmp_path / "cells.spice")
    state = {"out_p": 0.2, "vreg": 0.43, "vreg_out": 0.43, "xreg.set": 0.43}
    text, _ = vco.forced_deck(9, 1074, (0.42, 0.44), 0.7, 4 * NS, 2 * NS, 2 * NS, "forced.dat", "4p", start=state)
    assert [line for line in text.splitlines() if line.startswith(".ic")] == [".ic v(out_p)=0.2"]


def test_point_deck_prints_the_end_state_when_probed(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "header", lambda: tmp_path / "header.spice")
    monkeypatch.setattr(ngspice, "netlist", lambda: tmp_path / "cells.spice")
    text, _ = vco.point_deck(9, 1074, (0.0,), 0.7, 4 * NS, 2 * NS, 4 * NS, "port0.dat", "4p", probe=["out_p"])
    lines = text.splitlines()
    record = "wrdata port0.dat v(out_p) v(vreg) i(vdd) i(vdd_core) i(vring)"
    assert lines.index("print v(out_p)[last]") > lines.index(record)
    plain, _ = vco.point_deck(9, 1074, (0.0,), 0.7, 4 * NS, 2 * NS, 4 * NS, "port0.dat", "4p")
    assert not any(line.startswith("print") for line in plain.splitlines())


def test_end_states_need_nodes_to_probe():
    with pytest.raises(ValueError):
        vco.probed(None, [])
    assert vco.probed({"out_p": 0.1}, []) == ["out_p"]
    assert vco.probed(None, None, ["out_p"]) == ()


def restarted_tune(monkeypatch, mid):
    """tune from a state on TABLE with the three bands at mid code giving mid (in the order 12, 13, 14), and the
    calls it made."""
    calls = []

    def sweep(bands, codes, work, settle, dwell, name, step, start, states):
        assert dwell == pytest.approx(vco.BAND_SKIP + vco.NEAR_PERIODS / 4.05e9)
        calls.append(("bands", bands, settle, start))
        states.append({"out_p": 0.3})
        return np.array([mid])

    def frequencies(points, work, settle, window, name, step, start, states):
        assert window == 1 * NS
        calls.append(("secant", [code for _, code in points], settle, start))
        states += [{"out_p": 0.4}, {"out_p": 0.5}]
        return np.array([4.49e9, 4.49e9 + 128 * 0.3e6])
    monkeypatch.setattr(vco, "sweep", sweep)
    monkeypatch.setattr(vco, "frequencies", frequencies)
    tuned = vco.tune(4.5e9, "unused", final=False, table=TABLE, table_settle=5 * NS, start={"out_p": 0.2},
                     window=1 * NS)
    return tuned, calls


def test_tune_from_a_state_ends_the_bands_on_the_guess(monkeypatch):
    # At 65% of their spans TABLE puts bands 12, 13 and 14 at 4.674, 4.579 and 4.483 GHz at mid code.
    tuned, calls = restarted_tune(monkeypatch, [4.7e9, 4.6e9, 4.49e9])
    assert calls[0] == ("bands", [12, 13, 14], vco.RESTART_HOLD, {"out_p": 0.2})
    assert calls[1][0] == "secant" and calls[1][2] == vco.RESTART_SETTLE and calls[1][3] == {"out_p": 0.3}
    assert tuned["band"] == 14 and tuned["start"] == {"out_p": 0.4} and tuned["settle_s"] == vco.RESTART_SETTLE


def test_tune_from_a_state_waits_longer_in_another_band(monkeypatch):
    tuned, calls = restarted_tune(monkeypatch, [4.7e9, 4.51e9, 4.3e9])
    assert tuned["band"] == 13
    assert calls[1][2] == vco.RESTART_BAND_SETTLE
    assert tuned["settle_s"] == vco.RESTART_SETTLE


def restarted_coarse_tune(monkeypatch, at_mid, secant_hz, target=4.5e9):
    """tune with restart and no table, the coarse bands at 4.9 to 4.1 GHz, at_mid {band: Hz} for the bands run and
    secant_hz [(low, high)] for the secant runs. Returns tuned and each run's (name, bands or points, settle,
    start)."""
    runs = []
    monkeypatch.setattr(vco, "chain_nodes", lambda work: ["vreg", "out_p"])

    def sweep(bands, codes, work, settle, dwell=None, name="", step=None, start=None, states=None, nodes=None):
        runs.append((name, list(bands), settle, start))
        states.append({"after": name})
        if name == "coarse":
            assert nodes == ["vreg", "out_p"]
            return np.array([np.linspace(4.9e9, 4.1e9, len(bands))])
        return np.array([[at_mid[band] for band in bands]])

    def frequencies(points, work, settle=None, window=None, name="", step=None, start=None, states=None):
        runs.append((name, points, settle, start))
        states += [{"after": f"{name}{number}"} for number in range(len(points))]
        return np.array(secant_hz[len(runs) - 3])
    monkeypatch.setattr(vco, "sweep", sweep)
    monkeypatch.setattr(vco, "frequencies", frequencies)
    return vco.tune(target, "unused", final=False, restart=True), runs


def test_restarted_tune_starts_every_run_after_the_coarse_one_where_the_last_ended(monkeypatch):
    # 4.5 GHz lies halfway down the coarse bands, so the guess is band 16, run last among its neighbours.
    at_mid = {15: 4.55e9, 16: 4.49e9, 17: 4.43e9}
    tuned, runs = restarted_coarse_tune(monkeypatch, at_mid, [(4.48e9, 4.52e9)])
    assert [run[0] for run in runs] == ["coarse", "bands", "secant0_"]
    assert runs[0][3] is None and runs[0][2] == vco.TABLE_HOLD
    assert runs[1][1] == [15, 17, 16] and runs[1][3] == {"after": "coarse"}
    assert runs[2][1] == [(16, 960), (16, 1088)]
    assert runs[2][2] == vco.RESTART_SETTLE and runs[2][3] == {"after": "bands"}
    assert tuned["band"] == 16 and tuned["dac_code"] == 960 + 64
    assert tuned["hz_per_code"] == pytest.approx(0.04e9 / 128)
    assert tuned["start"] == {"after": "secant0_0"} and tuned["settle_s"] == vco.RESTART_SETTLE


def test_restarted_tune_starts_later_runs_from_the_secant_run_nearer_the_code(monkeypatch):
    at_mid = {15: 4.55e9, 16: 4.49e9, 17: 4.43e9}
    tuned, runs = restarted_coarse_tune(monkeypatch, at_mid, [(4.47e9, 4.51e9)])
    assert tuned["dac_code"] == 960 + 96
    assert tuned["start"] == {"after": "secant0_1"}


def test_restarted_tune_waits_longer_after_a_band_change_and_re_runs_a_missed_secant(monkeypatch):
    at_mid = {15: 4.505e9, 16: 4.48e9, 17: 4.43e9}
    secant_hz = [(4.42e9, 4.46e9), (4.49e9, 4.53e9)]
    tuned, runs = restarted_coarse_tune(monkeypatch, at_mid, secant_hz)
    assert [run[0] for run in runs] == ["coarse", "bands", "secant0_", "secant1_"]
    assert runs[2][1][0][0] == 15 and runs[2][2] == vco.RESTART_BAND_SETTLE
    assert runs[3][2] == vco.RESTART_SETTLE and runs[3][3] == {"after": "secant0_1"}
    assert tuned["start"] == {"after": "secant1_0"}


def test_restarted_tune_fails_when_the_target_lies_outside_the_coarse_bands(monkeypatch):
    with pytest.raises(vco.ngspice.SimulationError):
        restarted_coarse_tune(monkeypatch, {}, [], target=5.2e9)


def test_tune_from_a_state_needs_a_table():
    with pytest.raises(ValueError):
        vco.tune(4.5e9, "unused", final=False, start={"out_p": 0.2})
