import re
from pathlib import Path

import pytest

from veesample import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "prescaler.sp"
VDD = 0.7
NS = 1e-9
PS = 1e-12
FAST = 1 / 6e9
SWITCH = 6.5 * NS


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # The deck's last line runs $ROOT/veesample/cpu_time.sh, and ROOT is set only under signoff.
    monkeypatch.setenv("ROOT", str(ROOT))


def square(before, after, cycle):
    """PWL points of an output whose period is before*cycle until SWITCH and after*cycle from then on."""
    points, time = [(0.0, 0.0)], 1 * NS
    while time < 12.8 * NS:
        period = (before if time < SWITCH else after) * cycle
        points += [(time, 0.0), (time + 20 * PS, VDD), (time + period / 2, VDD), (time + period / 2 + 20 * PS, 0.0)]
        time += period
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def fake_cells(fast, load=1e-15):
    """Ideal output in place of the prescaler, and a clock load of exactly load on its ck node."""
    lines = [".subckt prescaler vdd vss clk mc out", "rck clk ck 1", f"cck ck vss {load:g}", "rmc mc vss 1meg",
             "rout out vss 1meg", ".ends prescaler",
             ".subckt divider_counters vdd vss pre s1 s0 mod mc fb fb_count3 fb_count2 fb_count1 fb_count0",
             "rpre pre vss 1meg", ".ends divider_counters"]
    if fast:
        lines.append(f"vprefast prefast 0 pwl({square(*fast, FAST)})")
    return "\n".join(lines)


def bench(tmp_path, fast=(4.25, 4.75), load=1e-15):
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.include .*$", "", text)
    text = text.replace(".control", fake_cells(fast, load) + "\n.control", 1)
    return ngspice.values(ngspice.run(text, tmp_path, "prescaler", minutes=5))


def test_known_ratios_and_load(tmp_path):
    figures = bench(tmp_path)
    assert figures["ratio_mc0_6g"] == pytest.approx(4.25, abs=1e-3)
    assert figures["ratio_mc1_6g"] == pytest.approx(4.75, abs=1e-3)
    assert figures["clk_cin_ff"] == pytest.approx(1.0, rel=0.02)
    assert figures["out_high_6g"] == pytest.approx(VDD, abs=1e-3)
    assert figures["clock_high_6g"] == pytest.approx(0.5, abs=0.01)


def test_ratios_in_both_orders(tmp_path):
    figures = bench(tmp_path, fast=(4.75, 4.25), load=2e-15)
    assert figures["ratio_mc0_6g"] == pytest.approx(4.75, abs=1e-3)
    assert figures["ratio_mc1_6g"] == pytest.approx(4.25, abs=1e-3)
    assert figures["clk_cin_ff"] == pytest.approx(2.0, rel=0.02)


def test_silent_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, fast=None)
