import re
from pathlib import Path

import pytest

from veesample import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"
VDD = 0.7
NS = 1e-9
PS = 1e-12
SEGMENTS = [(206 / 4.5e9, 1 / 4.5e9), (206 / 4.5e9 + 85 / 3.4e9, 1 / 3.4e9), (1.0, 1 / 2e9)]
HELD = ["g0", "g0b", "g1", "g1b", "g2", "g2b", "g3", "g3b", "modb", "modr"]


def cycle_at(time):
    return next(cycle for end, cycle in SEGMENTS if time < end)


def fb_edges(long_period_at=None):
    """Rising fb edges 18 VCO cycles apart, or 19 for the period that starts at long_period_at."""
    edges = [2 * NS]
    while edges[-1] < 100 * NS:
        cycles = 19 if long_period_at is not None and abs(edges[-1] - long_period_at) < 1 * PS else 18
        edges.append(edges[-1] + cycles * cycle_at(edges[-1]))
    return edges


def gray(value):
    return value ^ (value >> 1)


def steps(edges, levels, delay=50 * PS):
    """PWL points of a logic signal that takes levels[k] (0 or 1) delay after edge k."""
    points = [(0.0, levels[0] * VDD)]
    for edge, before, after in zip(edges[1:], levels, levels[1:]):
        if after != before:
            points += [(edge + delay, before * VDD), (edge + delay + 20 * PS, after * VDD)]
    return points


def with_pulse(points, at, level, width=50 * PS):
    """Points with a dip or bump to level for width at time at, the rest unchanged."""
    before = [point for point in points if point[0] < at - 20 * PS]
    after = [point for point in points if point[0] > at + width + 20 * PS]
    held = before[-1][1]
    return before + [(at - 20 * PS, held), (at, level), (at + width, level), (at + width + 20 * PS, held)] + after


def pwl(name, node, points):
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"v{name} {node} vss pwl({body})"


def fake_cells(edges, held, counts):
    """Ideal sources in place of the prescaler and counters, on the node names the deck reads."""
    fb = []
    for rise, fall in zip(edges, edges[1:]):
        high = rise + (fall - rise) / 2
        fb += [(rise, 0.0), (rise + 20 * PS, VDD), (high, VDD), (high + 20 * PS, 0.0)]
    lines = [".subckt prescaler vdd vss clk mc out", "rclk clk vss 1meg", "rout out vss 1k", ".ends prescaler",
             ".subckt divider_counters vdd vss pre s1 s0 mod mc fb fb_count3 fb_count2 fb_count1 fb_count0",
             "rpre pre vss 1meg", "rmc mc vss 1k", pwl("fb", "fb", [(0.0, 0.0)] + fb)]
    lines += [pwl(node, node, points) for node, points in held.items()]
    for bit in range(4):
        lines.append(pwl(f"count{bit}", f"fb_count{bit}", steps(edges, [(code >> bit) & 1 for code in counts])))
    lines.append(".ends divider_counters")
    return "\n".join(lines)


def quiet_nodes(edges):
    """g0 and g0b change at every edge, the rest hold one level each."""
    toggling = [k % 2 for k in range(len(edges))]
    held = {"g0": steps(edges, toggling), "g0b": steps(edges, [1 - level for level in toggling])}
    for index, node in enumerate(HELD[2:]):
        held[node] = [(0.0, (index % 2 == 0) * VDD)]
    return held


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # The deck's last line runs $ROOT/veesample/cpu_time.sh, and ROOT is set only under signoff.
    monkeypatch.setenv("ROOT", str(ROOT))


def bench(tmp_path, held=None, edges=None, counts=None):
    edges = edges or fb_edges()
    held = held or quiet_nodes(edges)
    counts = counts or [gray(k % 16) for k in range(len(edges))]
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.include .*$", "", text)
    text = text.replace(".control", fake_cells(edges, held, counts) + "\n.control", 1)
    return ngspice.values(ngspice.run(text, tmp_path, "divider", minutes=5))


def test_quiet_levels_and_counts(tmp_path):
    figures = bench(tmp_path)
    assert figures["held_level_min_pct"] == pytest.approx(100, abs=0.01)
    assert figures["bad_periods"] == 0
    assert figures["gray_errors"] == 0
    assert figures["period_mod0_cycles"] == pytest.approx(18, abs=0.01)
    assert figures["periods_slow"] >= 3 and figures["periods_floor"] >= 1


@pytest.mark.parametrize("high, low, worst", [(0.6, 0.3, 60), (0.8, 0.4, 60)])
def test_worst_of_high_dip_and_low_bump(tmp_path, high, low, worst):
    edges = fb_edges()
    held = quiet_nodes(edges)
    held["g2"] = with_pulse(held["g2"], 80 * NS, high * VDD)
    held["g2b"] = with_pulse(held["g2b"], 40 * NS, low * VDD)
    figures = bench(tmp_path, held, edges)
    assert figures["held_high_min_pct"] == pytest.approx(100 * high, abs=0.5)
    assert figures["held_low_max_pct"] == pytest.approx(100 * low, abs=0.5)
    assert figures["held_level_min_pct"] == pytest.approx(worst, abs=0.5)


def test_dip_at_an_edge_counts_only_when_held(tmp_path):
    edges = fb_edges()
    held = quiet_nodes(edges)
    held["modr"] = with_pulse(held["modr"], edges[17] + 20 * PS, 0.5 * VDD)
    assert bench(tmp_path, held, edges)["held_level_min_pct"] == pytest.approx(50, abs=0.5)


def test_long_period_and_skipped_code(tmp_path):
    edges = fb_edges(long_period_at=fb_edges()[14])
    counts = [gray(k % 16) for k in range(len(edges))]
    counts[10:] = [gray((k + 1) % 16) for k in range(10, len(edges))]
    figures = bench(tmp_path, edges=edges, counts=counts)
    assert figures["bad_periods"] == 1
    assert figures["gray_errors"] == 1


def test_missing_node_fails(tmp_path):
    edges = fb_edges()
    held = quiet_nodes(edges)
    del held["g3b"]
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, held, edges)
