import numpy as np


# INPUT CHECKS

def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(time, signal):
    time = _increasing(time, "time")
    signal = _vector(signal, "signal")
    if signal.size != time.size:
        raise ValueError(f"time has {time.size} samples and signal {signal.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    return time, signal


def _number(value, name):
    if value is None or not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")
    return float(value)


# EDGES

def crossings(time, signal, level, direction="rise", minimum=1):
    """Times at which signal passes level, linearly interpolated between samples.

    A rising crossing goes from below level to at or above it, a falling one from above to at or below it.
    Raises when fewer than `minimum` crossings are found. Pass minimum=0 to accept none.
    """
    time, signal = _waveform(time, signal)
    level = _number(level, "level")
    if direction == "rise":
        before, after = signal[:-1] < level, signal[1:] >= level
    elif direction == "fall":
        before, after = signal[:-1] > level, signal[1:] <= level
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")

    index = np.flatnonzero(before & after)
    if index.size < minimum:
        raise ValueError(f"{index.size} {direction} crossings of {level}, expected at least {minimum}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop], first to last crossing."""
    edges = crossings(time, signal, level, "rise", minimum=0)
    start = -np.inf if start is None else _number(start, "start")
    stop = np.inf if stop is None else _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"the window {start} to {stop} is empty")

    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in the window, at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE

def phase_error(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus the reference edge (positive when fb lags).

    Raises on a cycle slip (no feedback edge within half a reference period), on a count of feedback edges inside
    the reference span that differs from the count of reference edges, and on reference intervals far from their
    median.
    """
    ref = _increasing(ref_edges, "ref_edges")
    fb = _increasing(fb_edges, "fb_edges")
    if ref.size < 2:
        raise ValueError("at least two reference edges are needed to know the reference period")

    period = np.median(np.diff(ref))
    if np.any(np.abs(np.diff(ref) / period - 1) > 0.25):
        raise ValueError("reference intervals differ from their median by more than 25%")

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    slipped = np.flatnonzero(np.abs(errors) >= period / 2)
    if slipped.size:
        first = slipped[0]
        raise ValueError(f"cycle slip: reference edge {first} at {ref[first]:.6g} has no feedback edge within half "
                         f"a period ({errors[first]:.3g})")
    inside = np.count_nonzero((fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2))
    if inside != ref.size:
        raise ValueError(f"{inside} feedback edges within the reference span, expected {ref.size}")
    return errors


def worst_after(edge_times, errors, start):
    """Largest |error| among the edges at or after start."""
    edge_times = _increasing(edge_times, "edge_times")
    errors = _vector(errors, "errors")
    if errors.size != edge_times.size:
        raise ValueError(f"{edge_times.size} edge times and {errors.size} errors")
    start = _number(start, "start")
    chosen = errors[edge_times >= start]
    if chosen.size == 0:
        raise ValueError(f"no edge at or after {start}")
    return float(np.max(np.abs(chosen)))


# POWER

def time_average(time, values, start, stop):
    """Average of values over [start, stop] by the trapezoid rule, ends interpolated.

    The window must lie inside the waveform and hold at least two samples.
    """
    time, values = _waveform(time, values)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"the window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start} to {stop} leaves the waveform ({time[0]} to {time[-1]})")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the window {start} to {stop} holds fewer than two samples")
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def supply_power(time, current, volts, start, stop):
    """Average of volts * current over [start, stop], as time_average takes it.

    current is the current drawn from the supply, positive into the circuit (ngspice's i(vdd) negated).
    volts is a number or a waveform on the same time points.
    """
    time, current = _waveform(time, current)
    volts = np.asarray(volts, dtype=float)
    volts = _vector(np.full(time.shape, volts) if volts.ndim == 0 else volts, "volts")
    if volts.size != time.size:
        raise ValueError(f"time has {time.size} samples and volts {volts.size}")
    return time_average(time, volts * current, start, stop)
