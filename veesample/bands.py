import numpy as np

WINDOW = (4.0, 4.75)           # GHz, the range N = 16 to 19 needs


def table(bands):
    """The band table as an array of (low, high) rows, checked. Raises on a garbled table."""
    rows = np.asarray(bands, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise ValueError(f"a band table is a list of (low, high) pairs, got shape {rows.shape}")
    if rows.shape[0] < 2:
        raise ValueError(f"a band table needs at least two bands, got {rows.shape[0]}")
    if not np.all(np.isfinite(rows)):
        raise ValueError("the band table holds NaN or infinite frequencies")
    if np.any(rows <= 0):
        raise ValueError("the band table holds a frequency at or below zero")
    if np.any(rows[:, 0] >= rows[:, 1]):
        bad = int(np.flatnonzero(rows[:, 0] >= rows[:, 1])[0])
        raise ValueError(f"band {bad} has low {rows[bad, 0]} at or above high {rows[bad, 1]}")
    return rows


def overlaps(bands, window=WINDOW):
    """Overlap of each adjacent pair whose shared edge lies in the window, in percent of frequency.

    Bands are ordered by centre frequency, whatever their order in the table. The overlap of a pair is the
    upper edge of the lower band minus the lower edge of the upper band, over their mean, so a gap is
    negative. Returns a list of (lower band index, upper band index, percent).
    """
    rows = table(bands)
    start, stop = window
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"the window {window} is not a range")

    order = np.argsort(rows.mean(axis=1), kind="stable")
    found = []
    for lower, upper in zip(order[:-1], order[1:]):
        top, bottom = rows[lower, 1], rows[upper, 0]
        if max(top, bottom) < start or min(top, bottom) > stop:
            continue
        found.append((int(lower), int(upper), 100 * (top - bottom) / ((top + bottom) / 2)))
    if not found:
        raise ValueError(f"no adjacent pair of bands meets in the window {window}")
    return found


def least_overlap(bands, window=WINDOW):
    """The least overlap of adjacent bands across the window, in percent (negative for a gap)."""
    return min(percent for _, _, percent in overlaps(bands, window))
