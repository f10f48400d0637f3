import os
from pathlib import Path

import numpy as np

from veesample import measure, ngspice

BANDS = 32
CODES = 2048
MID_CODE = 1024
KVP_OFFSET = 0.02              # vprop steps either side of vcm for Kvp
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
        f"vdd vdd 0 {vdd}",
        "vvref vref_source 0 0.35",
        "rvref vref_source vref 1k",
        f"ven en 0 {vdd}",
        "vmc mc 0 0",
        "",
        "* CHAIN",
        "* vprop is held at vcm, plus an offset for Kvp, through 1 k.",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "ncp_diode ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2",
        "xdac vdd 0 ibias_dac " + " ".join(f"code{index}" for index in reversed(range(11))) + " iint integral_dac",
        "xreg vdd 0 ibias_reg iint en vreg vco_regulator",
        "rprop prop_source vprop 1k",
        "xvco vreg 0 vprop band4 band3 band2 band1 band0 out_p out_n ring_vco",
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
                f"wrdata {prefix}{run}.dat v(out_p) v(vreg) i(vdd)",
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
    """Frequency, mean vreg and supply current of each (band, code) point at each vprop offset.

    Returns an array of shape (points, offsets, 3) in Hz, V and A. One ngspice process runs them all.
    """
    points = [(int(band), int(code)) for band, code in points]
    if not points:
        raise ValueError("no (band, dac_code) points given")
    for band, code in points:
        _check(band, code)
    work = Path(work) if work else folder()
    vdd = ngspice.supply()
    log = ngspice.run(deck(points, offsets, vdd, settle, window, name, step), work, name, minutes=30)
    results = np.empty((len(points), len(offsets), 3))
    run = 0
    for point in range(len(points)):
        for offset in range(len(offsets)):
            if f"run {run} done" not in log:
                raise ngspice.SimulationError(f"{name}: run {run} did not finish")
            time, out_p, vreg, current = ngspice.wrdata(work / f"{name}{run}.dat", 3)
            supply = float(np.mean(vreg))
            results[point, offset] = (measure.frequency(time, out_p, supply / 2), supply, -float(np.mean(current)))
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

def tune(target, work=None, step=MAX_STEP):
    """Band and DAC code that put the loaded chain nearest target, with Kvp and the local DAC step there.

    Bands are bracketed at mid code from five coarse bands, then the nearest band is picked from three, and
    the code is found by two secant steps on the DAC.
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
    }
