import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from veesample import vco

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NS = 1e-9


def test_ripple_window_holds_enough_of_every_tone():
    assert bench.RIPPLE_WINDOW * min(vco.RIPPLES) >= vco.TONE_PERIODS
    assert bench.RIPPLE_WINDOW * sorted(vco.RIPPLES)[1] >= 2


def test_table_step_known_answer():
    assert bench.step_for(5e9) == "3.92p"
    assert bench.step_for(7.5e9) == "2.61p"
    for frequency in (3.1e9, 4.39e9, 6.5e9, 7.49e9):
        step = float(bench.step_for(frequency)[:-1]) * 1e-12
        assert bench.CYCLE_STEPS <= 1 / (frequency * step) < bench.CYCLE_STEPS * 1.01


def test_table_windows_hold_their_periods():
    windows = bench.windows_for(4.39e9)
    assert windows[0] == pytest.approx(2.1 / 4.39e9)
    assert windows[-1] == pytest.approx(2.1 * 2.24 / 4.39e9)
    assert np.all(np.diff(windows) > 0)
    # ss's ring, band 31 at 1.96 GHz, and a tt ring whose band 31 is 2.07 times slower than band 0
    assert windows[-1] * 1.96e9 >= bench.WINDOW_CROSSINGS
    assert np.all(bench.windows_for(5.3e9) * 5.3e9 / np.linspace(1, 2.07, 32) >= bench.WINDOW_CROSSINGS)


@pytest.mark.parametrize("name", ["vdd", "vdd_core"])
def test_every_tone_rides_on_each_supply(name):
    lines = vco.ripple_supply(name, name, 0.665)
    tones = [re.match(rf"^\S+ (\S+) (\S+) sin\((\S+) (\S+) (\S+)\)$", line).groups() for line in lines]
    assert [float(tone[4]) for tone in tones] == list(vco.RIPPLES)
    assert [float(tone[2]) for tone in tones] == [0.665, 0, 0]
    assert all(float(tone[3]) == vco.RIPPLE_AMPLITUDE for tone in tones)
    assert tones[0][0] == name and tones[-1][1] == "0"
    assert all(tones[index][1] == tones[index + 1][0] for index in range(len(tones) - 1))
    assert lines[0].startswith(f"{name} ")


def test_ripple_deck_puts_the_tones_on_both_supplies():
    text = vco.ripple_deck(9, 1074, 0.7, 20 * NS, 121 * NS, "ripple.dat", "4.4p")
    lines = text.splitlines()
    assert not any(re.match(r"^vdd(_core)? vdd(_core)? 0 ", line) for line in lines)
    assert len([line for line in lines if line.startswith("vdd_tone")]) == len(vco.RIPPLES) - 1
    assert len([line for line in lines if line.startswith("vdd_core_tone")]) == len(vco.RIPPLES) - 1
    assert "tran 4.4p 1.210000e-07 2.000000e-08 4.4p" in lines
    assert "vband0 band0 0 0.7" in lines and "vband1 band1 0 0.0" in lines
    assert "vcode10 code10 0 0.7" in lines and "vcode1 code1 0 0.7" in lines and "vcode0 code0 0 0.0" in lines


def test_forced_deck_replaces_the_regulator():
    text, windows = vco.forced_deck(9, 1074, (0.42, 0.44), 0.7, 4 * NS, 2 * NS, 2 * NS, "forced.dat", "4p")
    lines = text.splitlines()
    assert not any(line.startswith(("xreg ", "vring ")) for line in lines)
    assert windows == pytest.approx(np.array([[4, 6], [8, 10]]) * NS)
    forced = [line for line in lines if line.startswith("vforce vreg 0 pwl(")]
    assert len(forced) == 1
    corners = [float(value) for value in forced[0][forced[0].index("(") + 1:-1].split()]
    assert corners[1::2] == [0.42, 0.42, 0.44]
    assert corners[2] == pytest.approx(6 * NS)
    assert "tran 4p 1.000000e-08 3.950000e-09 4p" in lines


def test_regulator_deck_loads_vreg_and_drives_the_core_supply():
    lines = vco.regulator_deck(0.7, 1700.0, ["noise v(vreg) vdd_core dec 20 1k 1G"]).splitlines()
    assert "rload vreg 0 1700" in lines and "vdd_core vdd_core 0 0.7 ac 1" in lines
    assert lines[lines.index(".control") + 1] == "noise v(vreg) vdd_core dec 20 1k 1G"
