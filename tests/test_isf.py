import math

import numpy as np
import pytest

from veesample import isf

PERIOD = 222e-12


def rings(shifts, phases, spacing=4):
    """Edges of a reference ring and of a kicked ring that each kick delays by its shift for good."""
    count = spacing * (len(shifts) + 2)
    reference = 1e-9 + PERIOD * np.arange(count)
    kicks = np.array([reference[spacing * (index + 1)] + phase * PERIOD for index, phase in enumerate(phases)])
    kicked = reference.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[kicked > kick] += shift
    return kicked, reference, kicks


def test_steps_and_phases_known_answer():
    shifts = [0.5e-12, -0.2e-12, 0.1e-12, 0.3e-12]
    phases = [0.1, 0.35, 0.6, 0.85]
    kicked, reference, kicks = rings(shifts, phases)
    found_phases, found_shifts = isf.phase_steps(kicked, reference, kicks, PERIOD, PERIOD / 2)
    assert found_phases == pytest.approx(phases, abs=0.01)
    assert found_shifts == pytest.approx(shifts, abs=1e-15)


def test_delay_is_negative_sensitivity():
    phases, gamma = isf.sensitivity([0.5, 0.1, 0.3, 0.7], [1e-12, -1e-12, 2e-12, 0.0], PERIOD, 1e-16)
    assert list(phases) == [0.1, 0.3, 0.5, 0.7]
    assert gamma[0] == pytest.approx(2 * math.pi * 1e-12 / PERIOD / 1e-16)
    assert gamma[1] < 0 and gamma[2] < 0 and gamma[3] == 0


def test_periodic_interpolation():
    phases, gamma = np.array([0.1, 0.4, 0.6, 0.9]), np.array([1.0, 2.0, 3.0, 4.0])
    assert isf.at_phases(phases, gamma, [1.0])[0] == pytest.approx(2.5)
    assert isf.at_phases(phases, gamma, [0.5])[0] == pytest.approx(2.5)


def test_drifting_rings_raise():
    reference = PERIOD * np.arange(20)
    with pytest.raises(ValueError):
        isf.phase_steps(reference * 1.1, reference, [reference[5]], PERIOD, PERIOD / 2)


def test_white_noise_goes_through_the_rms():
    frequency = np.logspace(3, 9, 7)
    gamma = np.array([1e15, -3e15])
    currents = np.full((2, 7), 1e-24)
    found = isf.phase_density(frequency, currents, gamma, 6)
    expected = 6 * np.mean(gamma ** 2) * 1e-24 / (2 * np.pi * frequency) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_flicker_goes_through_the_mean():
    frequency = np.array([1e4, 1e6, 1e9])
    gamma = np.array([1e15, -3e15])
    currents = np.array([[1e-22 + 1e-24, 1e-24, 1e-24], [4e-22 + 1e-24, 1e-24, 1e-24]])
    found = isf.phase_density(frequency, currents, gamma, 1)
    flicker = np.mean(gamma * np.sqrt([1e-22, 4e-22])) ** 2
    expected = (np.mean(gamma ** 2) * 1e-24 + flicker) / (2 * np.pi * 1e4) ** 2
    assert found[0] == pytest.approx(expected, rel=1e-9)


def test_jitter_of_white_frequency_noise():
    frequency = np.logspace(3, 9, 61)
    level = 1e4
    density = level / frequency ** 2
    bandwidth, start, stop = 8e6, 1e4, 125e6
    variance = level / bandwidth * (math.atan(stop / bandwidth) - math.atan(start / bandwidth))
    expected = math.sqrt(variance) / (2 * math.pi * 4.5e9)
    assert isf.jitter(frequency, density, 4.5e9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(5, 9, 41), np.full(41, 1e-10)),
    (np.logspace(3, 9, 61), np.full(60, 1e-10)),
    (np.logspace(3, 9, 61), np.where(np.arange(61) == 5, math.nan, 1e-10)),
])
def test_garbled_density_raises(frequency, density):
    with pytest.raises(ValueError):
        isf.jitter(frequency, density, 4.5e9)


def test_mismatched_bias_points_raise():
    with pytest.raises(ValueError):
        isf.phase_density(np.logspace(3, 9, 7), np.ones((3, 7)) * 1e-24, np.ones(2), 6)
