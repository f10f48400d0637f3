import importlib.util

import numpy as np
import pytest

from veesample.ngspice import ROOT, SimulationError

SPEC = importlib.util.spec_from_file_location("pump_settle_bench", ROOT / "benches" / "pump_settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

PERIOD = 4e-9
START = 20e-9
STEP = 1e-12


def waveform(cycles, pulse, idle):
    """A pulse of pulse(cycle) A for 20 ps just after each reference edge on top of idle(cycle) A."""
    time = np.arange(0.0, START + (cycles + 1) * PERIOD, STEP)
    current = np.zeros_like(time)
    for cycle in range(cycles):
        edge = START + cycle * PERIOD
        span = (time >= edge - settle.GUARD) & (time < edge + PERIOD - settle.GUARD)
        current[span] = idle(cycle)
        current[(time >= edge + 50e-12) & (time < edge + 70e-12)] += pulse(cycle)
    return time, current


def test_charge_and_idle_current_per_cycle():
    time, current = waveform(4, lambda cycle: 100e-6, lambda cycle: 1e-6)
    charges, idles = settle.per_cycle(time, current, cycles=4, start=START, period=PERIOD)
    assert charges == pytest.approx([2e-15 + 4e-15] * 4, rel=0.02)
    assert idles == pytest.approx([1e-6] * 4, rel=0.01)


def test_sign_and_alternation_kept():
    time, current = waveform(4, lambda cycle: -100e-6, lambda cycle: 6e-6 if cycle % 2 else -6e-6)
    charges, idles = settle.per_cycle(time, current, cycles=4, start=START, period=PERIOD)
    assert idles == pytest.approx([-6e-6, 6e-6, -6e-6, 6e-6], rel=0.01)
    assert charges[0] == pytest.approx(-2e-15 - 24e-15, rel=0.02)
    assert charges[1] == pytest.approx(-2e-15 + 24e-15, rel=0.02)


def test_pulse_outside_idle_window():
    time, current = waveform(3, lambda cycle: 100e-6, lambda cycle: 0.0)
    _, idles = settle.per_cycle(time, current, cycles=3, start=START, period=PERIOD)
    assert np.abs(idles).max() < 1e-9


def test_settling_worst_either_sign():
    late = [1.5e-15] * 8
    assert settle.settling(np.array([0, 0, 3.5e-15, 1.0e-15] + late)) == pytest.approx(2e-15)
    assert settle.settling(np.array([0, 0, 1.0e-15, 3.5e-15] + late)) == pytest.approx(2e-15)
    assert settle.settling(np.array([0, 0, -0.5e-15, 2.0e-15] + late)) == pytest.approx(2e-15)


def test_settling_ignores_first_cycles():
    assert settle.settling(np.array([9e-15, -9e-15] + [1.5e-15] * 10)) == pytest.approx(0.0)


def test_short_record_fails():
    time, current = waveform(2, lambda cycle: 100e-6, lambda cycle: 0.0)
    with pytest.raises(SimulationError):
        settle.per_cycle(time, current, cycles=5, start=START, period=PERIOD)
