import importlib.util
from functools import partial

import numpy as np
import pytest

from veesample import isf
from veesample.ngspice import ROOT, SimulationError

SPEC = importlib.util.spec_from_file_location("ring_jitter_bench", ROOT / "benches" / "ring_jitter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
TUNED = {"band": 9, "dac_code": 1074, "vreg_v": 0.43}
POINT = [0.0, 0.4, 0.2, 0.4, 0.0, 0.2]


def test_port_gain_is_output_over_input():
    assert bench.gain(CASES / "ring_port_noise.dat") == pytest.approx([0.5, 0.3])


def test_noise_file_without_input_noise_fails():
    with pytest.raises(SimulationError):
        bench.gain(CASES / "isf_noise_unnamed.dat")


def test_port_file_devices_and_flicker():
    frequency, names, total, flicker = isf.read_devices(CASES / "ring_port_noise.dat", "xring")
    assert list(frequency) == [1e3, 1e6]
    assert names == ["nin"]
    assert total[0] == pytest.approx([1e-24, 1e-24])
    assert flicker[0] == pytest.approx([2.5e-25, 1e-30])


@pytest.mark.parametrize("devices, first", [([[1.0, 1.0], [3.0, 3.0]], "b"), ([[3.0, 3.0], [1.0, 1.0]], "a")])
def test_shares_largest_first(devices, first):
    found = bench.shares(["a", "b"], np.array(devices), np.array([1e5, 1e7]), 1e6)
    assert found[0][0] == first
    assert [share for _, share in found] == pytest.approx([75.0, 25.0])


def test_loop_shaping_follows_the_bandwidth(monkeypatch):
    # The pump current is found on one grid point in eight of the bandwidth's own.
    coarse = partial(bench.linear.current_for_bandwidth, frequencies=bench.linear.FREQUENCIES[::8])
    monkeypatch.setattr(bench.linear, "current_for_bandwidth", coarse)
    narrow, wide = bench.loop_shaping(4e6), bench.loop_shaping(8e6)
    assert narrow(np.array([2e6]))[0] > wide(np.array([2e6]))[0]
    assert wide(np.array([1e5]))[0] < 1e-3
    assert wide(np.array([125e6]))[0] == pytest.approx(1.0, abs=0.2)
    assert wide(np.array([1e4]))[0] < isf.first_order(8e6)(1e4)


def test_noisy_ring_nodes_carry_the_suffix():
    assert bench.suffixed("out_p", "_noisy") == "out_p_noisy"
    assert bench.suffixed("xring.p1", "_noisy") == "xring_noisy.p1"


def test_noise_deck_holds_every_node_without_a_resistor(monkeypatch):
    monkeypatch.setattr(bench.ngspice, "header", lambda: "header.spice")
    monkeypatch.setattr(bench.ngspice, "netlist", lambda: "cells.spice")
    deck = bench.noise_deck(TUNED, 0.7, 15e-6, [POINT, POINT]).splitlines()
    for node in bench.NODES:
        assert f"{isf.hold_name(node)} {node} 0 0" in deck
    assert not [line for line in deck if line.lower().startswith("r") and "hold" in line]
    assert sum(line.startswith("noise v(sense) vvreg") for line in deck) == 2
    assert [line for line in deck if " ac 1" in line] == ["vvreg vreg 0 0.43000 ac 1"]


def test_port_deck_refers_to_the_port_alone(monkeypatch):
    monkeypatch.setattr(bench.ngspice, "header", lambda: "header.spice")
    monkeypatch.setattr(bench.ngspice, "netlist", lambda: "cells.spice")
    deck = bench.port_deck(TUNED, 0.7, 15e-6, POINT).splitlines()
    assert [line for line in deck if " ac 1" in line] == [f"vcentre prop_source 0 {bench.vco.PORT_CENTRE['tt']} ac 1"]
