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


# PHASE NOISE

def phase_density(frequency, currents, gamma, nodes):
    """One-sided phase noise in rad^2/Hz of a ring from its nodes' noise currents and their sensitivity.

    currents has one row for each bias point across the cycle, the one-sided noise current density into a
    node in A^2/Hz at each frequency, and gamma the sensitivity in rad/C at those bias points. The white part
    of each row is its value at the highest frequency and goes through the rms of gamma times the noise's
    modulation; the excess at low frequency goes through its mean, as flicker is upconverted by the
    sensitivity's average only. nodes alike and uncorrelated add in power.
    """
    frequency = np.asarray(frequency, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    gamma = np.asarray(gamma, dtype=float)
    if currents.shape != (gamma.size, frequency.size):
        raise ValueError(f"currents must be (bias points, frequencies) = ({gamma.size}, {frequency.size}), "
                         f"got {currents.shape}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(gamma)) and np.all(currents >= 0)):
        raise ValueError("noise currents must be finite and not negative, gamma finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    white = currents[:, -1]
    excess = np.maximum(currents - white[:, None], 0.0)
    thermal = np.mean(gamma ** 2 * white)
    flicker = np.mean(gamma[:, None] * np.sqrt(excess), axis=0) ** 2
    return nodes * (thermal + flicker) / (2 * np.pi * frequency) ** 2


def jitter(frequency, density, carrier, bandwidth=LOOP_BANDWIDTH, band=JITTER_BAND):
    """Integrated jitter in s rms of a phase noise density (rad^2/Hz, one-sided) through a first-order 1 - T."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("need a density at each of at least two frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("the density must be finite and positive")
    start, stop = band
    if frequency[0] > start or frequency[-1] < stop:
        raise ValueError(f"the spectrum does not cover {start:g} to {stop:g} Hz")
    grid = np.logspace(np.log10(start), np.log10(stop), 4000)
    value = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    shaped = value * grid ** 2 / (grid ** 2 + bandwidth ** 2)
    return float(np.sqrt(np.trapezoid(shaped, grid)) / (2 * np.pi * carrier))
