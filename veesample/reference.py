import numpy as np

FREF = 250e6
PERIOD = 1 / FREF
EDGE = 20e-12           # rise and fall time, 0 to vdd
POINTS_A_LINE = 6


def edges(first, count, step_cycle=None, step=0.0, period=PERIOD):
    """Rising edge times at mid supply: count edges a period apart from first, later by step from step_cycle on."""
    if count < 1:
        raise ValueError(f"at least one edge is needed, got {count}")
    if not np.isfinite(first):
        raise ValueError(f"the first edge must be a finite time, got {first}")
    times = first + period * np.arange(count)
    if step_cycle is not None:
        times[step_cycle:] += step
    return times


def points(rising, high, period=PERIOD, edge=EDGE):
    """PWL corners of a 50% clock whose rising edges cross mid supply at the given times."""
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or rising.size == 0:
        raise ValueError("the rising edges must be a non-empty list of times")
    if np.any(np.diff(rising) < period / 2 + edge):
        raise ValueError("rising edges are closer than half a period plus an edge")
    if rising[0] < edge / 2:
        raise ValueError(f"the first edge at {rising[0]:.3g} s starts before time zero")
    corners = [(0.0, "0")]
    for time in rising:
        corners += [(time - edge / 2, "0"), (time + edge / 2, high),
                    (time + period / 2 - edge / 2, high), (time + period / 2 + edge / 2, "0")]
    return corners


def source(name, node, rising, high, period=PERIOD, edge=EDGE):
    """One voltage source from node to ground carrying the clock, on continuation lines.

    high is a number or a parameter expression such as {vdd}. Both the transistor loop and its model take the
    reference from here, so the two see the same edges.
    """
    text = [f"{time:.6e} {level}" for time, level in points(rising, high, period, edge)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(text), POINTS_A_LINE):
        lines.append("+ " + " ".join(text[start:start + POINTS_A_LINE]))
    lines.append("+ )")
    return "\n".join(lines)
