import math

import numpy as np
import pytest

from veesample import vco

OFFSETS = np.linspace(-0.08, 0.08, 9)


# PORT SLOPES

def test_cubic_port_known_slopes():
    slope, bend = 3e9, 4e10
    found = 4.5e9 + slope * OFFSETS + bend * OFFSETS ** 3
    centre, mean, deviation = vco.port_slopes(OFFSETS, found)
    assert centre == pytest.approx(slope + bend * 0.02 ** 2, rel=1e-9)
    assert mean == pytest.approx(slope + bend * 0.08 ** 2, rel=1e-9)
    assert deviation == pytest.approx(100 * (centre - mean) / mean, rel=1e-9)
    assert deviation < -7


def test_straight_port_has_no_deviation():
    centre, mean, deviation = vco.port_slopes(OFFSETS, 4.5e9 + 1.5e9 * OFFSETS)
    assert centre == pytest.approx(1.5e9) and mean == pytest.approx(1.5e9)
    assert abs(deviation) < 1e-6


def test_reversed_port_raises():
    with pytest.raises(ValueError):
        vco.port_slopes(OFFSETS, 4.5e9 - 3e9 * OFFSETS)


@pytest.mark.parametrize("offsets, found", [
    (OFFSETS[::-1], 4.5e9 + 3e9 * OFFSETS),
    (OFFSETS, np.where(OFFSETS > 0.05, math.nan, 4.5e9 + 3e9 * OFFSETS)),
    (OFFSETS[:3], 4.5e9 + 3e9 * OFFSETS[:3]),
    (OFFSETS, (4.5e9 + 3e9 * OFFSETS)[:-1]),
    (OFFSETS[4:], 4.5e9 + 3e9 * OFFSETS[4:]),
])
def test_garbled_port_sweep_raises(offsets, found):
    with pytest.raises(ValueError):
        vco.port_slopes(offsets, found)


# TONE AND PUSHING

def test_tone_on_uneven_samples_with_drift():
    rng = np.random.default_rng(7)
    times = np.sort(rng.uniform(0, 250e-9, 3000))
    values = 0.44 + 2e3 * times + 3e-3 * np.cos(2 * np.pi * 10e6 * times - 0.6)
    amplitude, phase = vco.tone(times, values, 10e6)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)
    assert phase == pytest.approx(-0.6, abs=1e-3)


def test_tone_needs_most_of_a_period():
    times = np.linspace(0, 60e-9, 200)
    with pytest.raises(ValueError):
        vco.tone(times, np.sin(2 * np.pi * 10e6 * times), 10e6)


def synthetic(deviation, ratio, ripple=10e6, amplitude=10e-3, carrier=4.5e9, stop=120e-9):
    time = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * carrier * time - deviation / ripple * np.cos(2 * np.pi * ripple * time)
    out = 0.22 + 0.22 * np.sin(phase)
    vreg = 0.44 + ratio * amplitude * np.sin(2 * np.pi * ripple * time)
    return time, out, vreg


def test_pushing_known_answer():
    time, out, vreg = synthetic(3e6, 0.02)
    hz_per_v, ratio = vco.pushing(time, out, vreg, 10e6, 10e-3, 0.22)
    assert hz_per_v == pytest.approx(0.3e9, rel=0.02)
    assert ratio == pytest.approx(0.02, rel=0.01)


def test_pushing_scales_with_the_ripple_amplitude():
    time, out, vreg = synthetic(3e6, 0.02)
    hz_per_v, _ = vco.pushing(time, out, vreg, 10e6, 20e-3, 0.22)
    assert hz_per_v == pytest.approx(0.15e9, rel=0.02)


def test_pushing_without_edges_raises():
    time = np.arange(0, 120e-9, 1e-12)
    with pytest.raises(ValueError):
        vco.pushing(time, np.zeros_like(time), np.full_like(time, 0.44), 10e6, 10e-3, 0.22)


# JITTER SHARE

def white_share(noise, gain, carrier, bandwidth, start, stop):
    variance = (gain * noise) ** 2 / bandwidth * (math.atan(stop / bandwidth) - math.atan(start / bandwidth))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def test_white_noise_closed_form():
    frequency = np.logspace(3, 9, 61)
    found = vco.jitter_share(frequency, np.full_like(frequency, 3e-9), 12e9, 4.5e9)
    assert found == pytest.approx(white_share(3e-9, 12e9, 4.5e9, 8e6, 1e4, 125e6), rel=0.01)
    assert 0.3e-12 < found < 0.6e-12


def test_wider_loop_leaves_less_jitter():
    frequency = np.logspace(3, 9, 61)
    noise = 3e-9 * np.sqrt(1 + 1e5 / frequency)
    narrow = vco.jitter_share(frequency, noise, 12e9, 4.5e9, bandwidth=4e6)
    wide = vco.jitter_share(frequency, noise, 12e9, 4.5e9, bandwidth=8e6)
    assert wide < narrow


@pytest.mark.parametrize("frequency, noise", [
    (np.logspace(5, 9, 41), np.full(41, 3e-9)),
    (np.logspace(3, 9, 61), np.full(60, 3e-9)),
    (np.logspace(3, 9, 61)[::-1], np.full(61, 3e-9)),
    (np.logspace(3, 9, 61), np.where(np.arange(61) == 30, math.nan, 3e-9)),
])
def test_garbled_spectrum_raises(frequency, noise):
    with pytest.raises(ValueError):
        vco.jitter_share(frequency, noise, 12e9, 4.5e9)


# TONES SHARING ONE RECORD

TONES = (10e6, 30e6, 100e6)


def test_tones_separates_three_tones_on_uneven_samples():
    rng = np.random.default_rng(11)
    times = np.sort(rng.uniform(20e-9, 121e-9, 4000))
    values = 0.44 + 1e3 * times
    for frequency, amplitude, phase in zip(TONES, (3e-3, 1e-3, 0.2e-3), (0.4, -1.1, 2.0)):
        values = values + amplitude * np.cos(2 * np.pi * frequency * times + phase)
    found = vco.tones(times, values, TONES)
    assert [amplitude for amplitude, _ in found] == pytest.approx([3e-3, 1e-3, 0.2e-3], rel=1e-3)
    assert [phase for _, phase in found] == pytest.approx([0.4, -1.1, 2.0], abs=1e-2)


@pytest.mark.parametrize("frequencies", [(10e6, 10e6), (10e6, -30e6), (10e6, math.nan), ()])
def test_tones_garbled_frequencies_raise(frequencies):
    times = np.linspace(0, 200e-9, 500)
    with pytest.raises(ValueError):
        vco.tones(times, np.sin(2 * np.pi * 10e6 * times), frequencies)


def test_tones_need_most_of_a_period_of_the_lowest():
    times = np.linspace(0, 60e-9, 500)
    with pytest.raises(ValueError):
        vco.tones(times, np.sin(2 * np.pi * 30e6 * times), (10e6, 30e6))


def test_tones_on_part_of_the_lowest_period_with_drift():
    rng = np.random.default_rng(5)
    times = np.sort(rng.uniform(10e-9, 81e-9, 3000))
    values = 0.44 - 3e3 * times
    for frequency, amplitude, phase in zip(TONES, (1e-3, 3e-3, 0.5e-3), (2.2, 0.3, -1.4)):
        values = values + amplitude * np.cos(2 * np.pi * frequency * times + phase)
    found = vco.tones(times, values, TONES)
    assert [amplitude for amplitude, _ in found] == pytest.approx([1e-3, 3e-3, 0.5e-3], rel=1e-3)
    assert [phase for _, phase in found] == pytest.approx([2.2, 0.3, -1.4], abs=1e-2)


def modulated(deviations, ratios, amplitude=10e-3, carrier=4.5e9, start=19e-9, stop=121e-9):
    time = np.arange(start, stop, 1e-12)
    phase = 2 * np.pi * carrier * time
    vreg = np.full_like(time, 0.44)
    for frequency, deviation, ratio in zip(TONES, deviations, ratios):
        phase = phase - deviation / frequency * np.cos(2 * np.pi * frequency * time)
        vreg = vreg + ratio * amplitude * np.sin(2 * np.pi * frequency * time)
    return time, 0.22 + 0.22 * np.sin(phase), vreg


def test_pushing_tones_known_answer():
    time, out, vreg = modulated((3e6, 1e6, 0.4e6), (0.02, 0.01, 0.003))
    found = vco.pushing_tones(time, out, vreg, TONES, 10e-3, 0.22)
    assert [hz_per_v for hz_per_v, _ in found] == pytest.approx([0.3e9, 0.1e9, 0.04e9], rel=0.03)
    assert [ratio for _, ratio in found] == pytest.approx([0.02, 0.01, 0.003], rel=0.01)


def test_pushing_tones_follow_the_order_given():
    time, out, vreg = modulated((0.4e6, 1e6, 3e6), (0.003, 0.01, 0.02))
    found = vco.pushing_tones(time, out, vreg, TONES[::-1], 10e-3, 0.22)
    assert [hz_per_v for hz_per_v, _ in found] == pytest.approx([0.3e9, 0.1e9, 0.04e9], rel=0.03)


def test_pushing_tones_without_edges_raise():
    time = np.arange(0, 121e-9, 1e-12)
    with pytest.raises(ValueError):
        vco.pushing_tones(time, np.zeros_like(time), np.full_like(time, 0.44), TONES, 10e-3, 0.22)
