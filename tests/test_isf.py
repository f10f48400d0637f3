import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from veesample import isf, ngspice

PERIOD = 222e-12
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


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


# PHASE NOISE

FREQUENCY = np.logspace(3, 9, 61)
POINTS = 12
ANGLE = 2 * np.pi * np.arange(POINTS) / POINTS


def flat(level, devices=1):
    return np.full((POINTS, devices, FREQUENCY.size), level)


def test_sinusoidal_sensitivity_gives_the_textbook_level():
    # 0.1 rad/fC peak and 1e-24 A^2/Hz at one node: L(1 MHz) = A^2 S / (4 (2 pi 1 MHz)^2), -101.98 dBc/Hz
    gamma = 1e14 * np.sin(ANGLE)
    found = isf.device_phase_noise(FREQUENCY, flat(1e-24), flat(0.0), gamma, [False], 1)[0]
    assert isf.dbc(found[30]) == pytest.approx(-101.98, abs=0.05)

    # Hajimiri and Lee's form with the sensitivity normalised to a q_max of 10 fC
    charge = 10e-15
    normalised = np.sqrt(np.mean((gamma * charge) ** 2))
    textbook = 10 * np.log10(normalised ** 2 / charge ** 2 * 1e-24 / (2 * (2 * np.pi * 1e6) ** 2))
    assert isf.dbc(found[30]) == pytest.approx(textbook, abs=0.01)


def test_white_noise_matches_a_simulated_walk():
    rng = np.random.default_rng(7)
    step = 1e-12
    current = rng.normal(0.0, 1e-6, 2 ** 20)
    gamma = 1e14 * (0.3 + np.sin(ANGLE))
    rate = np.tile(gamma, current.size // POINTS + 1)[:current.size] * current
    _, current_density = signal.welch(current, fs=1 / step, nperseg=4096)
    bins, rate_density = signal.welch(rate, fs=1 / step, nperseg=4096)
    low = (bins > 0) & (bins < 0.02 / step)
    level = float(np.mean(current_density[1:-1]))

    found = isf.device_phase_noise(FREQUENCY, flat(level), flat(0.0), gamma, [False], 1)[0]
    assert found[30] * (2 * np.pi * FREQUENCY[30]) ** 2 == pytest.approx(np.mean(rate_density[low]), rel=0.05)


def test_flicker_goes_through_the_mean():
    gamma = 1e14 * (0.2 + np.sin(ANGLE))
    flicker = flat(1e-20) * (1e3 / FREQUENCY)
    found = isf.device_phase_noise(FREQUENCY, flicker, flicker, gamma, [False], 6)[0]
    expected = 6 * (0.2e14) ** 2 * 1e-20 * 1e3 / FREQUENCY / (2 * np.pi * FREQUENCY) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_white_part_is_total_less_flicker_at_the_top():
    gamma = np.full(POINTS, 1e14)
    flicker = flat(1e-20) * (1e3 / FREQUENCY)
    total = flicker + 1e-24
    found = isf.device_phase_noise(FREQUENCY, total, flicker, gamma, [False], 1)[0]
    expected = 1e28 * (1e-24 + 1e-20 * 1e3 / FREQUENCY) / (2 * np.pi * FREQUENCY) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_twins_add_in_power_and_shared_devices_in_amplitude():
    steady = np.full(POINTS, 1e14)
    found = isf.device_phase_noise(FREQUENCY, flat(1e-24, 2), flat(0.0, 2), steady, [False, True], 6)
    assert found[0] == pytest.approx(6 * 1e28 * 1e-24 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)
    assert found[1] == pytest.approx(36 * 1e28 * 1e-24 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)

    # The six nodes' first harmonics cancel for a shared device
    swinging = 1e14 * np.sin(ANGLE)
    found = isf.device_phase_noise(FREQUENCY, flat(1e-24, 2), flat(0.0, 2), swinging, [True, False], 6)
    assert found[0] == pytest.approx(0.0, abs=1e-12 * found[1].max())
    assert found[1] == pytest.approx(6 * 0.5e28 * 1e-24 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)


def test_mean_takes_the_noise_at_the_offset_and_the_swing_the_noise_at_the_top():
    # A pole at 10 MHz on the noise: the steady sensitivity sees it at each offset, the first harmonic at 1 GHz
    filtered = flat(1e-24) / (1 + (FREQUENCY / 1e7) ** 2)
    steady = np.full(POINTS, 1e14)
    found = isf.device_phase_noise(FREQUENCY, filtered, flat(0.0), steady, [True], 6)[0]
    assert found == pytest.approx(36 * 1e28 * filtered[0, 0] / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)

    swinging = 1e14 * np.sin(ANGLE)
    found = isf.device_phase_noise(FREQUENCY, filtered, flat(0.0), swinging, [False], 1)[0]
    expected = 0.5e28 * filtered[0, 0, -1] / (2 * np.pi * FREQUENCY) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("total, gamma, shared, nodes", [
    (flat(1e-24), np.ones(POINTS - 1), [False], 1),
    (flat(1e-24, 2), np.ones(POINTS), [False], 1),
    (flat(1e-24), np.ones(POINTS), [False], 5),
    (-flat(1e-24), np.ones(POINTS), [False], 1),
    (np.where(flat(1e-24) > 0, math.nan, 0.0), np.ones(POINTS), [False], 1),
])
def test_garbled_noise_raises(total, gamma, shared, nodes):
    with pytest.raises(ValueError):
        isf.device_phase_noise(FREQUENCY, total, np.zeros_like(total), gamma, shared, nodes)


def test_free_running_jitter_of_white_frequency_noise():
    density = 1e4 / FREQUENCY ** 2
    expected = math.sqrt(1e4 * (1 / 1e4 - 1 / 125e6)) / (2 * math.pi * 4.5e9)
    assert isf.jitter(FREQUENCY, density, 4.5e9, shaping=lambda grid: 1.0) == pytest.approx(expected, rel=0.01)


# NOISE DECK

def test_held_node_senses_only_its_devices(tmp_path):
    deck = ["* held node", ".temp 25", ".subckt cell x y", "rground x 0 10k", "rbridge x y 40k", ".ends",
            "xcell x y cell", "vin in 0 0 ac 1", "rin in 0 1k"]
    deck += isf.holds(["x", "y"], "x")
    deck += [".options sparse", ".control", "set wr_vecnames", "set wr_singlescale",
             f"alter {isf.hold_name('x')} 0.2", "noise v(sense) vin dec 10 1e3 1e6 1", "setplot noise1",
             "wrdata held.dat all", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", tmp_path, "held", minutes=2)
    frequency, names, total, flicker = isf.read_devices(tmp_path / "held.dat", "xcell")

    thermal = 4 * BOLTZMANN * 298.15
    assert frequency[0] == pytest.approx(1e3)
    assert names == ["rbridge", "rground"]
    assert total[0] == pytest.approx(thermal / 40e3, rel=1e-3)
    assert total[1] == pytest.approx(thermal / 10e3, rel=1e-3)
    assert np.all(flicker == 0)


def test_sensed_node_must_be_held():
    with pytest.raises(ValueError):
        isf.holds(["x", "y"], "z")


def test_missing_or_unnamed_noise_file_raises(tmp_path):
    with pytest.raises(ValueError):
        isf.read_devices(tmp_path / "absent.dat", "xring")
    with pytest.raises(ValueError):
        isf.read_devices(CASES / "isf_noise_unnamed.dat", "xring")



def test_period_jitter_of_a_simulated_walk():
    rng = np.random.default_rng(3)
    step = 1e-12
    rate = rng.normal(0.0, 2e9, 2 ** 21)
    bins, density = signal.welch(rate, fs=1 / step, nperseg=4096)
    white = float(np.mean(density[1:-1]))

    # A ring at 1 / (50 step) whose phase follows the simulated frequency noise
    phase = 2 * np.pi * np.arange(rate.size) / 50 + np.cumsum(rate) * step
    time = step * np.arange(rate.size)
    edges = np.interp(2 * np.pi * np.arange(1, int(phase[-1] / (2 * np.pi))), phase, time)
    found = float(np.std(np.diff(edges)))
    assert found == pytest.approx(isf.period_jitter(white, 50 * step), rel=0.05)


def test_period_jitter_rejects_a_negative_level():
    with pytest.raises(ValueError):
        isf.period_jitter(-1.0, 222e-12)
