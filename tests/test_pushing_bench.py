import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pushing_bench", ROOT / "benches" / "pushing.py")
pushing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pushing)


def test_window_holds_whole_periods_of_every_tone():
    for ripple in pushing.RIPPLES:
        assert pushing.WINDOW * ripple == pytest.approx(round(pushing.WINDOW * ripple), abs=1e-9)


@pytest.mark.parametrize("name", ["vdd", "vdd_core"])
def test_every_tone_rides_on_each_supply(name):
    lines = pushing.supply(name, name, 0.665)
    tones = [re.match(rf"^\S+ (\S+) (\S+) sin\((\S+) (\S+) (\S+)\)$", line).groups() for line in lines]
    assert [float(tone[4]) for tone in tones] == list(pushing.RIPPLES)
    assert [float(tone[2]) for tone in tones] == [0.665, 0, 0]
    assert all(float(tone[3]) == pushing.AMPLITUDE for tone in tones)
    assert tones[0][0] == name and tones[-1][1] == "0"
    assert all(tones[index][1] == tones[index + 1][0] for index in range(len(tones) - 1))
    assert lines[0].startswith(f"{name} ")
