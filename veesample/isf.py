from pathlib import Path

import numpy as np

LOOP_BANDWIDTH = 8e6
JITTER_BAND = (1e4, 125e6)


def _edges(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 4:
        raise ValueError(f"{name} needs at least four edges, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be finite and strictly increasing")
    return array


# IMPULSE SENSITIVITY

def phase_steps(kicked, reference, kicks, period, settle):
    """Phase of each charge kick within the kicked ring's cycle, and the lasting time shift it leaves.

    kicked and reference are the rising edge times of two identical rings in one transient, the first of
    which receives a kick at each of kicks. The shift is the mean edge offset between the rings over the
    two cycles after settle from the kick, less the mean over the two cycles before it, so a positive shift
    means the kick delayed the ring. Returns (phases in [0, 1), shifts in s).
    """
    kicked = _edges(kicked, "kicked")
    reference = _edges(reference, "reference")
    kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
    if kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise ValueError("kicks must be finite and at least one")
    if not (period > 0 and settle >= 0):
        raise ValueError("period must be positive and settle not negative")
    count = min(kicked.size, reference.size)
    kicked, reference = kicked[:count], reference[:count]
    offset = kicked - reference
    if np.any(np.abs(offset) > period / 4):
        raise ValueError("the two rings' edges drift apart by more than a quarter period")

    phases, shifts = [], []
    for kick in kicks:
        before = (kicked > kick - 2 * period) & (kicked < kick)
        after = (kicked > kick + settle) & (kicked < kick + settle + 2 * period)
        if before.sum() < 1 or after.sum() < 1:
            raise ValueError(f"no edges around the kick at {kick:.4g} s")
        last = kicked[kicked < kick][-1]
        phases.append(((kick - last) / period) % 1.0)
        shifts.append(offset[after].mean() - offset[before].mean())
    return np.asarray(phases), np.asarray(shifts)


def sensitivity(phases, shifts, period, charge):
    """The impulse sensitivity in rad per coulomb at each phase, sorted by phase.

    A kick that delays the ring retards its phase, so the sensitivity is -2 pi shift / period / charge.
    """
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.ndim != 1 or phases.size < 4:
        raise ValueError("need at least four phases, each with a shift")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise ValueError("phases and shifts must be finite")
    if not (charge != 0 and period > 0):
        raise ValueError("charge must be non-zero and period positive")
    order = np.argsort(phases)
    return phases[order], -2 * np.pi * shifts[order] / period / charge


def at_phases(phases, gamma, points):
    """The sensitivity interpolated at points, treating phase as periodic."""
    phases = np.asarray(phases, dtype=float)
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(points, dtype=float) % 1.0, extended, np.tile(gamma, 3))


# NOISE DECK

def holds(nodes, sensed):
    """Sources that hold each of nodes at its bias point, and a sense node whose voltage is the current the
    held node sensed takes from its source. Each source is named hold_ and the node with dots as underscores.

    The current is read by a current-controlled source, which is noiseless. A resistor in the holding path
    adds its own 4kT/R, and at 1 ohm that is hundreds of times a ring node's device noise.
    """
    nodes = list(nodes)
    if sensed not in nodes:
        raise ValueError(f"{sensed} is not among the held nodes")
    names = [hold_name(node) for node in nodes]
    return [f"{name} {node} 0 0" for name, node in zip(names, nodes)] + [f"hsense sense 0 {hold_name(sensed)} 1"]


def hold_name(node):
    return "vhold_" + node.replace(".", "_")


def read_devices(path, within):
    """Total and flicker noise current that each device of the instance within puts into the sensed node.

    path is a wrdata file of a noise1 plot written with wr_vecnames and pts_per_summary, so it holds onoise_
    and onoise_..._1overf for every device. Returns (frequency in Hz, device names, total and flicker in A^2/Hz
    with shape (devices, frequencies)).
    """
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path.name} was not written")
    with path.open() as file:
        names = file.readline().split()
    if not names or names[0] != "frequency":
        raise ValueError(f"{path.name} has no vector names")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 2:
        raise ValueError(f"{path.name} has {table.shape} entries for {len(names)} names")
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, index)

    devices = sorted(name[len("onoise_"):] for name in column
                     if name.startswith("onoise_") and f".{within}." in name and f"{name}_1overf" in column)
    if not devices:
        raise ValueError(f"{path.name} has no device noise of {within}")
    total = np.array([table[:, column[f"onoise_{device}"]] for device in devices]) ** 2
    flicker = np.array([table[:, column[f"onoise_{device}_1overf"]] for device in devices]) ** 2
    frequency = table[:, 0]
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
        raise ValueError(f"{path.name} holds NaN or infinite noise")
    short = [device.rsplit(".", 1)[-1] for device in devices]
    return frequency, short, total, flicker


# PHASE NOISE

def device_phase_noise(frequency, total, flicker, gamma, shared, nodes):
    """One-sided phase noise in rad^2/Hz that each device puts on the ring, shape (devices, frequencies).

    total and flicker are the devices' noise currents into one node in A^2/Hz, shape (bias points, devices,
    frequencies), at bias points evenly spread over one cycle, and gamma that node's sensitivity in rad/C at
    them. Each device's noise is split into flicker and the rest, and its modulation by the cycle into a mean
    and a swing. The mean of gamma times the noise turns the noise at the offset into phase; the swing turns
    the noise near the harmonics into phase, for which the highest frequency stands in. Flicker goes through
    the mean only.

    Each device of the node has a twin at each of the ring's nodes, node k lagging by k / nodes of a cycle,
    all uncorrelated, so the twins add in power. A shared device (shared is a flag for each) feeds the same
    noise into every node, so its nodes' terms add as waveforms before squaring.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    shared = np.asarray(shared, dtype=bool)
    points = gamma.size
    if gamma.ndim != 1 or points < 4:
        raise ValueError("need the sensitivity at four or more bias points")
    if total.shape != (points, shared.size, frequency.size) or flicker.shape != total.shape:
        raise ValueError(f"total and flicker must be (bias points, devices, frequencies) = "
                         f"({points}, {shared.size}, {frequency.size}), got {total.shape} and {flicker.shape}")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker)) and np.all(np.isfinite(gamma))):
        raise ValueError("noise and gamma must be finite")
    if np.any(total < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not (isinstance(nodes, int) and nodes >= 1 and points % nodes == 0):
        raise ValueError(f"{points} bias points do not divide among {nodes} nodes")

    # Modulated amplitudes, one waveform a device and frequency
    white = gamma[:, None, None] * np.sqrt(np.maximum(total - flicker, 0.0))
    slow = gamma[:, None, None] * np.sqrt(flicker)
    top = white[:, :, -1]

    # Twins in power
    swing = np.mean(top ** 2, axis=0) - np.mean(top, axis=0) ** 2
    terms = nodes * (swing[:, None] + np.mean(white, axis=0) ** 2 + np.mean(slow, axis=0) ** 2)

    # Shared devices as one waveform over the ring
    lag = points // nodes
    ring_top = sum(np.roll(top, k * lag, axis=0) for k in range(nodes))
    swing = np.mean(ring_top ** 2, axis=0) - np.mean(ring_top, axis=0) ** 2
    ring = swing[:, None] + nodes ** 2 * (np.mean(white, axis=0) ** 2 + np.mean(slow, axis=0) ** 2)
    terms[shared] = ring[shared]
    return terms / (2 * np.pi * frequency) ** 2


def first_order(bandwidth=LOOP_BANDWIDTH):
    """|1 - T|^2 of a first-order loop with its -3 dB point at bandwidth."""
    return lambda frequency: frequency ** 2 / (frequency ** 2 + bandwidth ** 2)


def jitter(frequency, density, carrier, shaping=None, band=JITTER_BAND):
    """Integrated jitter in s rms of a phase noise density (rad^2/Hz, one-sided) through |1 - T|^2 given by
    shaping, a first-order loop at LOOP_BANDWIDTH unless given."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("need a density at each of at least two frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("the density must be finite and positive")
    start, stop = band
    if frequency[0] > start or frequency[-1] < stop:
        raise ValueError(f"the spectrum does not cover {start:g} to {stop:g} Hz")
    shaping = shaping or first_order()
    grid = np.logspace(np.log10(start), np.log10(stop), 4000)
    value = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.sqrt(np.trapezoid(value * shaping(grid), grid)) / (2 * np.pi * carrier))


def dbc(density):
    """Single-sideband L in dBc/Hz of a one-sided phase noise density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def period_jitter(white, period):
    """Period jitter in s rms of a ring whose phase noise is white in frequency, white being S_phi(f) (2 pi f)^2
    in rad^2/s from a one-sided density. The phase then spreads by white / 2 rad^2 each second."""
    if not (np.isfinite(white) and white >= 0 and period > 0):
        raise ValueError("white must be finite and not negative, and the period positive")
    return float(np.sqrt(white / 2 * period) * period / (2 * np.pi))
