import re

import numpy as np
import pytest

from model import linear, loop
from veesample import reference

PULSE = re.compile(r"^Vref ref_a 0 pulse\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+)\)$")


def pulse_corners(line, count):
    delay, rise, fall, width, period = (float(value) for value in PULSE.match(line).groups())
    return [(delay + k * period + offset, level) for k in range(count)
            for offset, level in ((0, "0"), (rise, "1"), (rise + width, "1"), (rise + width + fall, "0"))]


def search_deck(rising, a_target=0.31, window=0.0155, delay=10.6e-12):
    return loop.deck(loop.Fit(), rising[-1], "10p", linear.CODE, rising,
                     search=("cal_cosim.so", 1e-9, a_target, window, delay), cosim=False)


def test_pulse_has_the_corners_of_the_pwl_reference():
    rising = reference.edges(1.3e-9, 5)
    corners = pulse_corners(loop.reference_pulse("Vref", "ref_a", rising, "1"), 5)
    expected = reference.points(rising, "1")[1:]
    assert [level for _, level in corners] == [level for _, level in expected]
    assert [time for time, _ in corners] == pytest.approx([time for time, _ in expected], abs=1e-17)


def test_pulse_starts_at_a_late_first_edge():
    line = loop.reference_pulse("Vref", "ref_a", reference.edges(40e-9, 3), "1")
    assert float(PULSE.match(line)[1]) == pytest.approx(40e-9 - 10e-12, abs=1e-17)


@pytest.mark.parametrize("rising", [reference.edges(1e-9, 4, step_cycle=2, step=5e-12),
                                    reference.edges(1e-9, 4, period=3.9e-9), np.array([1e-9]),
                                    reference.edges(5e-12, 4), np.array([[1e-9, 5e-9]])])
def test_pulse_refuses_edges_it_cannot_carry(rising):
    with pytest.raises(ValueError):
        loop.reference_pulse("Vref", "ref_a", rising, "1")


def test_search_deck_stops_when_done_rises():
    text = search_deck(reference.edges(1e-9, 40))
    control = text[text.index(".control"):]
    assert "abridge_done [done] [done_a] to_analog" in text
    assert re.search(r"^save done_a\nstop when v\(done_a\) > 0\.5250\ntran ", control, re.M)
    assert re.search(r"^Vref ref_a 0 pulse\(", text, re.M)


def test_search_deck_refuses_a_stepped_reference():
    with pytest.raises(ValueError):
        search_deck(reference.edges(1e-9, 40, step_cycle=20, step=100e-12))


def test_other_decks_keep_the_pwl_reference_and_run_to_the_end():
    rising = reference.edges(1e-9, 40)
    text = loop.deck(loop.Fit(), rising[-1], "5p", linear.CODE, rising)
    assert re.search(r"^Vref ref_a 0 pwl\(", text, re.M)
    assert "stop when" not in text and "done_a" not in text and "save" not in text


def test_pulse_reference_runs_to_the_end_without_the_search():
    rising = reference.edges(1e-9, 40)
    text = loop.deck(loop.Fit(), rising[-1], "5p", linear.CODE, rising, pulse=True)
    assert re.search(r"^Vref ref_a 0 pulse\(", text, re.M) and not re.search(r"^Vref ref_a 0 pwl\(", text, re.M)
    assert "stop when" not in text and "done_a" not in text


def test_swing_and_default_lock_runs_take_the_pulse_reference(monkeypatch):
    decks = []

    def simulate(name, text, folder=None, minutes=15):
        decks.append(text)
        return {}, {"vprop_high": 0.4, "vprop_low": 0.3}, 1.0

    monkeypatch.setattr(loop, "simulate", simulate)
    loop.swing_run(loop.Fit(f0=loop.CAL_FREQUENCY), 14)
    with pytest.raises(KeyError):
        loop.step_response(loop.Fit(), linear.F0, linear.CODE, cycles=10, pulse=True)
    assert len(decks) == 2
    assert all(re.search(r"^Vref ref_a 0 pulse\(", text, re.M) for text in decks)


def test_search_run_reaches_either_end_code_with_one_to_spare():
    assert loop.SEARCH_MEASUREMENTS == loop.CODE_HIGH - linear.CODE + 2
    assert loop.SEARCH_MEASUREMENTS >= linear.CODE - loop.CODE_LOW + 2


def test_search_inputs_carry_target_window_and_delay():
    # 0.31 and 0.0155 in UQ1.15 are 10158 and 508; 10.6 ps is 10600 fs.
    line = next(line for line in search_deck(reference.edges(1e-9, 40)).splitlines() if line.startswith("asearch"))
    inputs = line[line.index("[") + 1:line.index("]")].split()
    assert inputs[:4] == ["ref", "fb", "rst_n", "tdc_en"] and len(inputs) == 52
    words = [int("".join("1" if node == "high" else "0" for node in inputs[4 + 16 * k:20 + 16 * k]), 2)
             for k in range(3)]
    assert words == [10158, 508, 10600]
    assert loop.search_words(0.31, 0.0155, 10.6e-12) == (10158, 508, 10600)


@pytest.mark.parametrize("a_target, window, delay", [(2.0, 0.01, 10e-12), (0.3, 0.0, 10e-12), (0.3, 0.01, 70e-12)])
def test_search_inputs_out_of_range_fail(a_target, window, delay):
    with pytest.raises(ValueError):
        loop.search_words(a_target, window, delay)
