def grid(windows):
    """Sorted times every `spacing` from start to stop of each (start, stop, spacing) window, doubles dropped."""
    times = []
    for start, stop, spacing in windows:
        if not spacing > 0:
            raise ValueError(f"spacing must be positive, not {spacing}")
        if not stop > start:
            raise ValueError(f"the window {start} to {stop} is empty")
        count = int((stop - start) / spacing + 1e-6)
        times += [start + index * spacing for index in range(count + 1)]
    times.sort()
    kept = times[:1]
    for time in times[1:]:
        if time - kept[-1] > 1e-16:
            kept.append(time)
    return kept


def grid_source(windows, name="Igrid"):
    """A PWL source of 0 A with a corner at every time of grid(windows).

    ngspice puts a time point on every corner of a PWL source and starts the next step at a tenth of the gap to
    the corner after, so a step inside a window stays under half its spacing whatever the largest step given to
    tran. The source runs from ground to ground: it adds no node, so the operating point takes the same path as
    without it. A voltage source on a node of its own left the pump's operating point without a solution.
    """
    times = grid(windows)
    if not times or times[0] <= 0:
        raise ValueError("the windows must start after time 0")
    corners = " ".join(f"{time * 1e9:.6f}n 0" for time in [0.0] + times)
    return f"{name} 0 0 pwl({corners})"
