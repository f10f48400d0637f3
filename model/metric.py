import numpy as np

MEAN_PERIODS = 64       # unmodulated periods before the modulation
HYSTERESIS = 4          # stages
DISCARD = 2             # first values of A, taken while the loop settles
AVERAGED = 32           # values of |A| in the mean, 16 modulation periods


def _periods(periods, name="periods"):
    values = np.asarray(periods, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold NaN or infinite values")
    return values


def accumulate(periods, mean_periods=MEAN_PERIODS):
    """Mean of the first mean_periods periods, and the running sum of each later period minus that mean from 0."""
    values = _periods(periods)
    if values.size <= mean_periods:
        raise ValueError(f"{values.size} periods, more than {mean_periods} are needed")
    mean = values[:mean_periods].mean()
    if mean <= 0:
        raise ValueError(f"the mean period is {mean}, it must be positive")
    return mean, np.concatenate([[0.0], np.cumsum(values[mean_periods:] - mean)])


def extrema(accumulator, hysteresis=HYSTERESIS):
    """Turning points of the accumulator, each taken once the value has left it by more than hysteresis.

    This is the detector of "Design of a Bandwidth Calibration Unit for a PLL", section 4.2.4, as the calibration
    datapath builds it. The search starts for a maximum. A maximum is emitted when a value falls below it by more
    than hysteresis, and the search turns to a minimum, and the other way round.
    """
    samples = []
    looking_for_maximum = True
    held = accumulator[0]
    for value in accumulator[1:]:
        if looking_for_maximum:
            if value > held:
                held = value
            elif value < held - hysteresis:
                samples.append(held)
                looking_for_maximum, held = False, value
        else:
            if value < held:
                held = value
            elif value > held + hysteresis:
                samples.append(held)
                looking_for_maximum, held = True, value
    return np.asarray(samples)


def second_differences(samples):
    """A = 0.5 y3 - y2 + 0.5 y1 for each run of three successive extrema.

    This is the slope-corrected metric of "Design of a Bandwidth Calibration Unit for a PLL", section 4.2.5. A
    straight line under the samples cancels, and alternating extrema of amplitude B give +-2B, signed as the newest.
    """
    samples = _periods(samples, "samples")
    if samples.size < 3:
        raise ValueError(f"{samples.size} extrema, at least 3 are needed")
    return 0.5 * samples[2:] - samples[1:-1] + 0.5 * samples[:-2]


def metric(periods, mean_periods=MEAN_PERIODS, hysteresis=HYSTERESIS, discard=DISCARD, averaged=AVERAGED):
    """Mean |A| over the extrema of the delta-phase accumulator, in mean periods.

    periods are TDC periods in stages, the first mean_periods of them unmodulated. The first discard values of A
    are dropped and the next averaged ones are used.
    """
    mean, accumulator = accumulate(periods, mean_periods)
    values = second_differences(extrema(accumulator, hysteresis))[discard:]
    if values.size < averaged:
        raise ValueError(f"{values.size} values of A after the first {discard}, {averaged} are needed")
    return float(np.mean(np.abs(values[:averaged])) / mean)
