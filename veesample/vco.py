import os
from pathlib import Path

import numpy as np

from veesample import measure, ngspice

BANDS = 32
CODES = 2048
MID_CODE = 1024
KVP_OFFSET = 0.02              # vprop steps either side of the port's centre for Kvp
SWING = 0.08                   # calibration swing either side of the port's centre
# vprop at the centre of the proportional port's linear range, from a sweep of the port at each corner
PORT_CENTRE = {"tt": 0.29, "ss": 0.29, "ff": 0.29}
SETTLE = 6e-9                  # regulator and band nodes settle after the ring starts
WINDOW = 4e-9                  # about 18 cycles at 4.5 GHz averaged
MAX_STEP = "1p"
BUFFER_LOAD = "40f"
SLOPE_CODES = 128              # code distance for the local slope in tune
DWELL = 2.5e-9                 # time in each band of a sweep
BAND_SETTLE = 0.5e-9           # left out of the window after a band step
EDGE = 20e-12                  # band bit edges in a sweep


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "vco"
    return ngspice.ROOT / "build" / "vco" / ngspice.corner()


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def _check(band, code):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ValueError(f"band must be an integer in 0..{BANDS - 1}, got {band!r}")
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ValueError(f"dac_code must be an integer in 0..{CODES - 1}, got {code!r}")


# DECK

def chain(vdd):
    """The chain with its supplies and loads; band, code and offset sources are left to the caller."""
    return [
        "* loaded oscillator chain",
        f".include {ngspice.header()}",
        f".include {ngspice.netlist()}",
        "",
        "* The operating point at ff and -40 C ends in NaN on every node without a shunt, because nodes held only",
        "* by off devices barely leak there. 10 Gohm on each node is far below any device's conductance.",
        ".options rshunt=1e10",
        "",
        "* SUPPLIES AND REFERENCE",
        "* The regulator, so ring plus regulator, has a supply of its own for its current.",
        f"vdd vdd 0 {vdd}",
        f"vdd_core vdd_core 0 {vdd}",
        "vvref vref_source 0 0.35",
        "rvref vref_source vref 1k",
        f"ven en 0 {vdd}",
        "vmc mc 0 0",
        "",
        "* CHAIN",
        "* vprop is held at the bias block's vcm, plus an offset, through 1 k, as the loop filter holds it.",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "ncp_diode ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2",
        "xdac vdd 0 ibias_dac " + " ".join(f"code{index}" for index in reversed(range(11))) + " iint integral_dac",
        "xreg vdd_core 0 ibias_reg en vreg_out vco_regulator",
        "vring vreg_out vreg 0",
        "rprop prop_source vprop 1k",
        "xvco vreg 0 vprop band4 band3 band2 band1 band0 iint out_p out_n ring_vco",
        "",
        "* NEXT STAGES",
        "xpre vdd 0 out_p mc pre prescaler",
        "cpre pre 0 1f",
        "xbuffer vdd 0 out_p out_n clk_p clk_n output_buffer",
        f"cclk_p clk_p 0 {BUFFER_LOAD}",
        f"cclk_n clk_n 0 {BUFFER_LOAD}",
        "",
        "* The kick starts the two rings in antiphase rather than at their metastable point.",
        ".ic v(out_p)=0 v(xvco.p1)=0.5 v(out_n)=0.5 v(xvco.n1)=0",
    ]


def deck(points, offsets, vdd, settle, window, prefix, step=MAX_STEP):
    """One deck that runs every (band, code) point at every vprop offset in turn, writing one file a run."""
    lines = chain(vdd) + ["", "* CONTROLS"]
    lines += [f"vband{index} band{index} 0 0" for index in range(5)]
    lines += [f"vcode{index} code{index} 0 0" for index in range(11)]
    lines += ["voffset prop_source vcm 0", "", ".control"]
    run = 0
    for band, code in points:
        for offset in offsets:
            lines += [f"alter vband{index} {level * vdd}" for index, level in zip(reversed(range(5)), bits(band, 5))]
            lines += [f"alter vcode{index} {level * vdd}" for index, level in zip(reversed(range(11)), bits(code, 11))]
            lines += [
                f"alter voffset {offset}",
                f"tran {step} {settle + window:.4g} {settle:.4g} {step}",
                f"wrdata {prefix}{run}.dat v(out_p) v(vreg) i(vdd) i(vdd_core) i(vring)",
                f"echo run {run} done",
                "destroy all",
            ]
            run += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(bands, codes, vdd, settle, dwell, prefix, step=MAX_STEP):
    """One deck that steps the band bits through bands in a single transient, once for each code."""
    lines = chain(vdd) + ["", "* CONTROLS", "* Band bits step every dwell after the first settling time."]
    for index in range(5):
        points = [(0.0, bits(bands[0], 5)[4 - index])]
        for number, band in enumerate(bands[1:], start=1):
            when = settle + (number - 1) * dwell
            points += [(when, points[-1][1]), (when + EDGE, bits(band, 5)[4 - index])]
        text = " ".join(f"{when:.6g} {level * vdd:g}" for when, level in points)
        lines.append(f"vband{index} band{index} 0 pwl({text})")
    lines += [f"vcode{index} code{index} 0 0" for index in range(11)]
    lines += ["voffset prop_source vcm 0", "", ".control"]
    stop = settle + (len(bands) - 1) * dwell
    for run, code in enumerate(codes):
        lines += [f"alter vcode{index} {level * vdd}" for index, level in zip(reversed(range(11)), bits(code, 11))]
        lines += [
            f"tran {step} {stop:.4g} {settle - dwell + BAND_SETTLE:.4g} {step}",
            f"wrdata {prefix}{run}.dat v(out_p) v(vreg) i(vdd)",
            f"echo run {run} done",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(points, work=None, offsets=(0.0,), settle=SETTLE, window=WINDOW, name="chain", step=MAX_STEP):
    """Frequency, mean vreg, chain supply current, ring plus regulator current and the ring's own current of
    each (band, code) point at each vprop offset.

    Returns an array of shape (points, offsets, 5) in Hz, V, A, A and A. One ngspice process runs them all.
    """
    points = [(int(band), int(code)) for band, code in points]
    if not points:
        raise ValueError("no (band, dac_code) points given")
    for band, code in points:
        _check(band, code)
    work = Path(work) if work else folder()
    vdd = ngspice.supply()
    log = ngspice.run(deck(points, offsets, vdd, settle, window, name, step), work, name, minutes=30)
    results = np.empty((len(points), len(offsets), 5))
    run = 0
    for point in range(len(points)):
        for offset in range(len(offsets)):
            if f"run {run} done" not in log:
                raise ngspice.SimulationError(f"{name}: run {run} did not finish")
            time, out_p, vreg, current, core, ring = ngspice.wrdata(work / f"{name}{run}.dat", 5)
            supply = float(np.mean(vreg))
            results[point, offset] = (measure.frequency(time, out_p, supply / 2), supply, -float(np.mean(current)),
                                      -float(np.mean(core)), float(np.mean(ring)))
            run += 1
    return results


def sweep(bands, codes, work=None, settle=SETTLE, dwell=DWELL, name="sweep", step=MAX_STEP):
    """Frequency in Hz of every band at every code, shape (codes, bands), stepping bands within one transient.

    Faster than simulate for a whole band table: the regulator settles once for each code, and the ring
    current, so vreg, hardly moves from band to band.
    """
    bands = [int(band) for band in bands]
    codes = [int(code) for code in codes]
    if not bands or not codes:
        raise ValueError("no bands or no codes given")
    for band in bands:
        for code in codes:
            _check(band, code)
    work = Path(work) if work else folder()
    vdd = ngspice.supply()
    log = ngspice.run(sweep_deck(bands, codes, vdd, settle, dwell, name, step), work, name, minutes=30)
    table = np.empty((len(codes), len(bands)))
    for run in range(len(codes)):
        if f"run {run} done" not in log:
            raise ngspice.SimulationError(f"{name}: run {run} did not finish")
        time, out_p, vreg, _ = ngspice.wrdata(work / f"{name}{run}.dat", 3)
        for position in range(len(bands)):
            start = settle - dwell + position * dwell + BAND_SETTLE
            inside = (time >= start) & (time <= start + dwell - BAND_SETTLE)
            supply = float(np.mean(vreg[inside]))
            table[run, position] = measure.frequency(time, out_p, supply / 2, start, start + dwell - BAND_SETTLE)
    return table


def frequencies(points, work=None, vprop_offset=0.0, **options):
    """Frequency in Hz of each (band, dac_code) pair, with vprop at vcm plus vprop_offset."""
    return simulate(points, work, offsets=(vprop_offset,), **options)[:, 0, 0]


def kvp(band, code, work=None, **options):
    """Proportional gain in Hz/V at (band, code), from vprop at vcm plus and minus 20 mV."""
    result = simulate([(band, code)], work, offsets=(-KVP_OFFSET, KVP_OFFSET), name="kvp", **options)
    return (result[0, 1, 0] - result[0, 0, 0]) / (2 * KVP_OFFSET)


# PRESET SEARCH

def tune(target, work=None, step=MAX_STEP, final=True):
    """Band and DAC code that put the loaded chain nearest target, with Kvp and the local DAC step there.

    Bands are bracketed at mid code from five coarse bands, then the nearest band is picked from three, and
    the code is found by two secant steps on the DAC. Without final, the closing run at the code (frequency,
    Kvp, vreg and currents) is left to the caller.
    """
    work = Path(work) if work else folder()
    coarse = [0, 8, 16, 24, BANDS - 1]
    found = sweep(coarse, [MID_CODE], work, name="coarse", step=step)[0]
    if not (found[-1] <= target <= found[0]):
        raise ngspice.SimulationError(f"{target / 1e9:.3f} GHz lies outside {found[-1] / 1e9:.3f} to "
                                      f"{found[0] / 1e9:.3f} GHz at mid code")

    # Capacitance, so 1/f, is near linear in the band code.
    guess = int(round(np.interp(1 / target, 1 / found, coarse)))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS]
    found = sweep(near, [MID_CODE], work, name="bands", step=step)[0]
    band = near[int(np.argmin(np.abs(found - target)))]
    at_mid = found[near.index(band)]

    points = [(band, MID_CODE - SLOPE_CODES), (band, MID_CODE + SLOPE_CODES)]
    for attempt in range(2):
        low_hz, high_hz = frequencies(points, work, name=f"secant{attempt}", step=step)
        slope = (high_hz - low_hz) / (points[1][1] - points[0][1])
        if slope <= 0:
            raise ngspice.SimulationError(f"frequency does not rise with the DAC code in band {band}")
        code = int(np.clip(round(points[0][1] + (target - low_hz) / slope), 0, CODES - 1))
        lower = int(np.clip(code - SLOPE_CODES // 2, 0, CODES - 2))
        points = [(band, lower), (band, min(lower + SLOPE_CODES, CODES - 1))]

    if not final:
        return {"band": band, "dac_code": code, "band_mid_code_hz": at_mid, "hz_per_code": slope}
    final = simulate([(band, code)], work, offsets=(-KVP_OFFSET, 0.0, KVP_OFFSET), name="final", step=step)[0]
    return {
        "band": band,
        "dac_code": code,
        "frequency_hz": final[1, 0],
        "band_mid_code_hz": at_mid,
        "hz_per_code": slope,
        "kvp_hz_per_v": (final[2, 0] - final[0, 0]) / (2 * KVP_OFFSET),
        "vreg_v": final[1, 1],
        "supply_a": final[1, 2],
        "core_supply_a": final[1, 3],
        "ring_supply_a": final[1, 4],
    }


# PROPORTIONAL PORT

def port_slopes(offsets, frequencies):
    """Slope of frequency against vprop at the centre, its mean over the swing, and their difference.

    offsets are vprop offsets from the port's centre in V, strictly increasing, with points on both sides of 0.
    The centre slope is the secant between the nearest points either side of 0, the mean the secant between the
    ends. Returns (centre, mean, deviation in percent of the mean). Raises when frequency does not rise with vprop.
    """
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.ndim != 1 or offsets.shape != frequencies.shape or offsets.size < 3:
        raise ValueError(f"need at least three offsets with one frequency each, got {offsets.shape} and "
                         f"{frequencies.shape}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(frequencies))):
        raise ValueError("the port sweep holds NaN or infinite values")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets are not strictly increasing")
    below, above = np.flatnonzero(offsets < 0), np.flatnonzero(offsets > 0)
    if below.size == 0 or above.size == 0:
        raise ValueError("the sweep does not straddle the centre")
    low, high = below[-1], above[0]
    centre = (frequencies[high] - frequencies[low]) / (offsets[high] - offsets[low])
    mean = (frequencies[-1] - frequencies[0]) / (offsets[-1] - offsets[0])
    if mean <= 0 or centre <= 0:
        raise ValueError("frequency does not rise with vprop")
    local = np.diff(frequencies) / np.diff(offsets)
    if np.any(local <= 0):
        raise ValueError("frequency falls with vprop within the swing")
    return centre, mean, 100 * (centre - mean) / mean


PORT_OFFSETS = (-SWING, -SWING / 2, -KVP_OFFSET, 0.0, KVP_OFFSET, SWING / 2, SWING)


def port_sweep(band, code, work=None, offsets=PORT_OFFSETS, step=MAX_STEP):
    """simulate's figures at (band, code) over vprop offsets across the port's centre, shape (offsets, 5)."""
    return simulate([(band, code)], work, offsets=tuple(offsets), name="port", step=step)[0]


# SUPPLY

def tones(times, values, frequencies):
    """Amplitude and phase of the component of values at each of frequencies, by one least-squares fit.

    The fit carries an offset and a straight-line drift beside a sine and cosine for each frequency, so a slow
    settling tail does not leak into the tones, and tones that share the record are separated from each other.
    Needs at least one whole period of the lowest frequency, and the samples may be unevenly spaced. Returns a
    list of (amplitude, phase), one for each frequency.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if times.ndim != 1 or times.shape != values.shape or times.size < 4 + 2 * frequencies.size:
        raise ValueError(f"need at least {4 + 2 * frequencies.size} samples with one value each, got {times.shape} "
                         f"and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the samples hold NaN or infinite values")
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise ValueError(f"the frequencies must be positive, got {frequencies}")
    if np.unique(frequencies).size != frequencies.size:
        raise ValueError(f"the frequencies repeat: {frequencies}")
    if (times[-1] - times[0]) * frequencies.min() < 1:
        raise ValueError("the samples cover less than one period of the lowest tone")
    middle = times - times.mean()
    columns = [np.ones_like(times), middle]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    fitted, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    cosine, sine = fitted[2::2], fitted[3::2]
    return [(float(np.hypot(c, s)), float(np.arctan2(-s, c))) for c, s in zip(cosine, sine)]


def tone(times, values, frequency):
    """Amplitude and phase of the component of values at frequency, as tones does for a single frequency."""
    return tones(times, values, [frequency])[0]


def pushing_tones(time, out, vreg, frequencies, amplitude, level):
    """Frequency modulation of out and the ripple on vreg for supply ripples of amplitude at each of frequencies,
    all present in one record.

    Returns a list of (pushing in Hz/V, vreg over vdd as a ratio), one for each frequency. The frequency is taken
    cycle by cycle from the rising crossings of level and placed at the middle of each cycle.
    """
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"the ripple amplitude must be positive, got {amplitude}")
    edges = measure.crossings(time, out, level, "rise", minimum=8)
    middles = (edges[1:] + edges[:-1]) / 2
    cycle = 1 / np.diff(edges)
    deviations = tones(middles, cycle, frequencies)
    ripples = tones(time, vreg, frequencies)
    return [(deviation / amplitude, ripple / amplitude) for (deviation, _), (ripple, _) in zip(deviations, ripples)]


def pushing(time, out, vreg, frequency, amplitude, level):
    """pushing_tones for a single ripple frequency: (pushing in Hz/V, vreg over vdd as a ratio)."""
    return pushing_tones(time, out, vreg, [frequency], amplitude, level)[0]


# REGULATOR NOISE

LOOP_BANDWIDTH = 8e6
JITTER_BAND = (1e4, 125e6)


def jitter_share(frequency, noise, gain, carrier, bandwidth=LOOP_BANDWIDTH, band=JITTER_BAND):
    """Integrated jitter in s rms that supply noise causes through the loop's 1 - T.

    noise is the one-sided spectral density of vreg in V/rtHz at each frequency (Hz, increasing), gain the
    oscillator's Hz/V on vreg, carrier the output frequency. The phase spectrum is (gain noise / f)^2, shaped by
    1 - T of a first-order closed loop with its -3 dB point at bandwidth, and integrated over band on a log grid
    interpolated from the given points.
    """
    frequency = np.asarray(frequency, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != noise.shape or frequency.size < 2:
        raise ValueError(f"need a noise value at each of at least two frequencies, got {frequency.shape} and "
                         f"{noise.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(noise))):
        raise ValueError("the noise spectrum holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or np.any(noise < 0):
        raise ValueError("frequencies must increase and noise must not be negative")
    start, stop = band
    if frequency[0] > start or frequency[-1] < stop:
        raise ValueError(f"the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {start:g} to {stop:g} Hz")
    if not (gain > 0 and carrier > 0 and bandwidth > 0):
        raise ValueError("gain, carrier and bandwidth must be positive")
    grid = np.logspace(np.log10(start), np.log10(stop), 4000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(noise, 1e-30))))
    shaping = grid ** 2 / (grid ** 2 + bandwidth ** 2)
    phase = (gain * density / grid) ** 2 * shaping
    return float(np.sqrt(np.trapezoid(phase, grid)) / (2 * np.pi * carrier))
