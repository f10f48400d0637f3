import re
from pathlib import Path

import numpy as np

from veesample import measure, ngspice, vco

BANDS = 32
CODES = 2048
MID_CODE = 1024
PUMP_CODES = range(10, 32)
SWING = 0.08                    # V either side of vcm, the calibration swing
OFFSETS = (-0.08, -0.04, 0.0, 0.04, 0.08)
# Ring start for the coarse band run. vreg had settled by 3 ns at tt and by 6 ns at ff and fell 0.5 mV a ns at
# ss from 5 ns on (CI coarse runs of the 5 ns start), so a 3 ns start moves a band's place by about 0.1 band.
SETTLE = 3e-9
# The regulator starts from an operating point with the ring stopped and settles with about 5 ns once it runs,
# which moved the frequency by 76 MHz at tt, within 1 MHz after 12 ns.
REGULATOR_SETTLE = 14e-9
DAC_SPAN = 256                  # codes from mid to the second DAC code of the step
PRESET_TOLERANCE = 3e6          # Hz, a target's code is corrected beyond this
PORT_STEP = "2p"
# The model bench's oscillator runs. Against 2 ps at tt, band 9 and code 1076, the port slope moved by -0.26%, the
# frequency at vcm by -0.09% and the port delay by -1 ps. Their port runs take the point at vcm from the settling
# segment, which moved the slope by +0.19 and +0.24% in bands 9 and 10 and the port delay from 137 to 142 ps, and
# took 3 of 21 ns off the run (tt, code 1088).
MODEL_STEP = "4p"
DWELL = 1.5e-9                  # a vprop segment
# A band step within a port run. The slope in band 10 after one from band 9 was 0.06% from that of a run of its
# own, and the frequency at vcm 0.01 MHz (tt, 4 ps, code 1076).
BAND_SETTLE = 2e-9
# Codes over which a curve is moved along the DAC step. From code 1048 to 1076 in band 10 the slope rose by 0.2%
# and the frequency by 0.3 MHz more than the DAC step gives (tt, 4 ps).
SHIFT_LIMIT = 64
BAND_DWELL = 2e-9               # a band segment, three periods of the slowest band at ss after the skip
BAND_SKIP = 0.3e-9              # a band step settles within a few periods
# A later band segment of the band and DAC step runs, whose bands lie near the targets, so the 1 ns after the skip
# holds four periods at 4.1 GHz. Their first segment, and the port runs' settling segment that gives the point at
# vcm, are measured over the same 1 ns from where the regulator has settled, and end there. The odd part of the
# port curve, so the slope at vcm, does not depend on that point.
NEAR_DWELL = 1.3e-9
SETTLED_SKIP = REGULATOR_SETTLE - BAND_DWELL + BAND_SKIP   # a first segment, measured where the regulator has settled
# At ss the regulator's output went on falling by 0.13 mV a ns 13 ns after the ring started from the operating
# point, where the ring draws 80 of its running 240 uA (band 2). The model bench's runs draw the difference from
# the regulator's output at the operating point and release it over the ring's first periods. The port run at
# ss was then within 0.1 MHz of its frequency at 5 ns from 2.5 ns on, and vreg within 0.05 mV. A first band
# measured from 2.3 to 4 ns rather than from 4.3 to 6 ns was 0.36, 0.50 and 0.14 MHz higher at tt, ss and ff, and
# the DAC step, a difference of two such runs, moved by 0.03% (CI runs of the 6 ns bench).
PRELOAD_RAMP = 0.2e-9
LOADED_SETTLE = 4e-9
SKIP = 0.5e-9                   # left out at the start of a segment
EDGE = 20e-12
PORT_EDGE = 5e-12               # vprop steps, fast against the port
PORT_OHMS = 100                 # vprop source, 5 ps into the port's gates
LOGIC_OHMS = 1e3
MAX_STEP = "1p"
PFD_LOAD = "3f"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def _pwl(name, plus, minus, corners, ohms=None):
    text = " ".join(f"{when:.6e} {level:.6g}" for when, level in corners)
    node = f"{plus}_drive" if ohms else plus
    lines = [f"{name} {node} {minus} pwl({text})"]
    if ohms:
        lines.append(f"r{name} {node} {plus} {ohms:g}")
    return lines


def _steps(levels, starts, edge):
    corners = [(0.0, levels[0])]
    for start, level in zip(starts[1:], levels[1:]):
        corners += [(start - edge / 2, corners[-1][1]), (start + edge / 2, level)]
    return corners


# OSCILLATOR CHAIN

def chain_deck(segments, durations, vdd, record, step=MAX_STEP, preload=0.0):
    """One transient through (band, code, offset) segments, each held for its duration, with preload in A drawn
    from the regulator's output at the operating point.

    The transient runs half a step past the last segment. Runs of the loaded ring at 4 ps that stopped on a
    multiple of the step failed there on too small a step.
    """
    starts = np.concatenate([[0.0], np.cumsum(durations)[:-1]])
    stop = float(np.sum(durations))
    lines = vco.chain(vdd, PORT_OHMS) + ["", "* CONTROLS"]
    for index in range(5):
        levels = [bits(band, 5)[4 - index] * vdd for band, _, _ in segments]
        lines += _pwl(f"vband{index}", f"band{index}", "0", _steps(levels, starts, EDGE), LOGIC_OHMS)
    for index in range(11):
        levels = [bits(code, 11)[10 - index] * vdd for _, code, _ in segments]
        lines += _pwl(f"vcode{index}", f"code{index}", "0", _steps(levels, starts, EDGE), LOGIC_OHMS)
    lines += _pwl("voffset", "prop_source", "vcm", _steps([offset for *_, offset in segments], starts, PORT_EDGE))
    if preload:
        lines += [f"ipreload vreg_out 0 pwl(0 {preload:.6e} {PRELOAD_RAMP:.3e} 0)"]
    end = stop + float(step.rstrip("p")) * 0.5e-12
    lines += ["", ".control", f"tran {step} {end:.6e} 0 {step}",
              f"wrdata {record} v(out_p) v(vreg) v(vcm) i(vring)", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, stop


def segment_frequencies(time, out, vreg, starts, stop, skip=SKIP):
    """Mean frequency of out in each segment, leaving out its first skip (one for all or one a segment), at half
    the segment's mean vreg."""
    ends = np.append(starts[1:], stop)
    skips = np.broadcast_to(skip, starts.shape)
    found = []
    for start, end, skip in zip(starts, ends, skips):
        inside = (time >= start + skip) & (time <= end)
        level = float(np.mean(vreg[inside])) / 2
        found.append(measure.frequency(time, out, level, start + skip, end))
    return np.array(found)


def run_chain(segments, durations, work, name, step=MAX_STEP, skip=SKIP, preload=0.0):
    """Frequency of every segment, with the out_p edges after the first segment and the segment starts.

    load_a is the ring's current over each segment's measured part less its current at the operating point.
    """
    for band, code, offset in segments:
        if not (0 <= band < BANDS and 0 <= code < CODES and abs(offset) < 0.3):
            raise ValueError(f"segment {(band, code, offset)} is out of range")
    if len(durations) != len(segments) or np.any(np.asarray(durations) <= skip):
        raise ValueError("every segment needs a duration longer than the part left out")
    # The operating point with the load drawn failed to converge at some loads and not at others 2% away (tt,
    # 225 uA), so a failed run is tried again with the load 2% lower and then 2% higher.
    for factor in (1.0, 0.98, 1.02) if preload else (1.0,):
        text, starts, stop = chain_deck(segments, durations, ngspice.supply(), f"{name}.dat", step, factor * preload)
        try:
            ngspice.run(text, work, name, minutes=20)
            break
        except ngspice.SimulationError as error:
            failed = error
    else:
        raise failed
    time, out, vreg, vcm, ring = ngspice.wrdata(Path(work) / f"{name}.dat", 4)
    # ngspice can write the stop time twice.
    kept = np.concatenate([[True], np.diff(time) > 0])
    time, out, vreg, vcm, ring = time[kept], out[kept], vreg[kept], vcm[kept], ring[kept]
    settled = time > starts[1] if len(starts) > 1 else time > skip
    edges = measure.crossings(time, out, float(np.mean(vreg[settled])) / 2)
    ends = np.append(starts[1:], stop)
    skips = np.broadcast_to(skip, starts.shape)
    load = [float(np.mean(ring[(time >= start + gap) & (time <= end)])) - ring[0]
            for start, end, gap in zip(starts, ends, skips)]
    return {"frequencies": segment_frequencies(time, out, vreg, starts, stop, skip), "starts": starts, "stop": stop,
            "edges": edges, "vcm": float(np.mean(vcm[settled])), "load_a": np.array(load)}


def step_delay(edges, step_time, before, after):
    """Delay of the frequency change after a control step, from the two straight phase lines.

    Edges in before = (start, stop) and after = (start, stop) are fitted with cycle count against time. For a
    first-order lag of time constant tau, the line after the step crosses the extended line before it tau after
    the step, however small tau is against a period.
    """
    edges = np.asarray(edges, dtype=float)
    count = np.arange(edges.size)
    lines = []
    for start, stop in (before, after):
        chosen = (edges >= start) & (edges <= stop)
        if np.count_nonzero(chosen) < 4:
            raise ValueError(f"{np.count_nonzero(chosen)} edges between {start:.3g} and {stop:.3g} s, 4 are needed")
        lines.append(np.polyfit(edges[chosen], count[chosen], 1))
    (slope_before, offset_before), (slope_after, offset_after) = lines
    if abs(slope_after - slope_before) < 1e-4 * slope_before:
        raise ValueError("the frequency does not change across the step")
    crossing = (offset_before - offset_after) / (slope_after - slope_before)
    return crossing - step_time


def port_curve(offsets, frequencies):
    """Slope at vcm in Hz/V from a cubic through the curve, the cubic's coefficients, and its worst residual."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.size != frequencies.size or offsets.size < 4:
        raise ValueError("the port curve needs at least four points, one frequency an offset")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise")
    coefficients = np.polyfit(offsets, frequencies, 3)
    residual = np.max(np.abs(np.polyval(coefficients, offsets) - frequencies))
    return float(np.polyval(np.polyder(coefficients), 0.0)), coefficients, float(residual)


def band_for(target, bands, frequencies):
    """The band whose frequency at mid code is nearest target, from bands measured in either order."""
    bands = np.asarray(bands)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.size != frequencies.size or bands.size == 0:
        raise ValueError("one frequency a band is needed")
    return int(bands[int(np.argmin(np.abs(frequencies - target)))])


def dac_step(at_mid, at_span, span):
    """Hz per DAC code from a band's frequency at mid code and at span codes from it."""
    if span == 0:
        raise ValueError("the two DAC codes are the same")
    step = (at_span - at_mid) / span
    if not np.isfinite(step) or step <= 0:
        raise ngspice.SimulationError(f"the frequency does not rise with the DAC code ({at_mid / 1e6:.1f} MHz at "
                                      f"mid code, {at_span / 1e6:.1f} MHz {span:+d} codes away)")
    return float(step)


def band_places(targets, bands, frequencies):
    """Fractional band of each target from the coarse run's bands at mid code, in 1/f, which is near linear in the
    band code. Past the highest band measured the line through the last two is carried on to the last band, and
    a target outside band 0 to the last band fails."""
    bands = np.asarray(bands, dtype=float)
    inverse = 1 / np.asarray(frequencies, dtype=float)
    if bands.size != inverse.size or bands.size < 2 or np.any(np.diff(bands) <= 0) or np.any(np.diff(inverse) <= 0):
        raise ValueError("the coarse bands need at least two rising bands whose frequency falls")
    last = inverse[-1] + (inverse[-1] - inverse[-2]) / (bands[-1] - bands[-2]) * (BANDS - 1 - bands[-1])
    bands, inverse = np.append(bands, BANDS - 1), np.append(inverse, last)
    for target in targets:
        if not inverse[0] <= 1 / target <= inverse[-1]:
            raise ngspice.SimulationError(f"{target / 1e9:.3f} GHz lies outside {1 / inverse[-1] / 1e9:.3f} to "
                                          f"{1 / inverse[0] / 1e9:.3f} GHz at mid code")
    return [float(np.interp(1 / target, inverse, bands)) for target in targets]


def oscillator(targets, work, pool, step=MODEL_STEP):
    """Band, DAC code, DAC step and port curve of the loaded ring at each target frequency.

    The DAC code puts the ring near its target with vprop at vcm. The curve, its slope at vcm and the delay of
    the port are measured at that code over vcm plus and minus the calibration swing. Runs that do not wait on
    each other go to pool together, each in its own folder.
    """
    work = Path(work)
    # The last band is left out of the coarse run and its frequency carried on from bands 16 and 24, since the
    # targets lay below band 22 at every corner. As the last segment it moved no earlier band's reading, and its
    # line put band 31 0.9% below its measured 2820 MHz (tt, CI coarse run).
    coarse = [0, 8, 16, 24]
    swept = pool.submit(run_chain, [(band, MID_CODE, 0.0) for band in coarse],
                        [SETTLE] + [BAND_DWELL] * (len(coarse) - 1), work / "coarse", "coarse", step,
                        BAND_SKIP).result()

    # NEAR BANDS
    # The bands either side of each target's place hold the nearest. Each later run draws the ring's load that
    # the coarse run found in its first band.
    positions = band_places(targets, coarse, swept["frequencies"])
    centers = [int(round(position)) for position in positions]
    near = sorted({band for position in positions for band in (int(np.floor(position)), int(np.ceil(position)))
                   if 0 <= band < BANDS} | set(centers))
    first = near.index(centers[0])
    order = [near[first]] + near[:first] + near[first + 1:]
    skip = LOADED_SETTLE - BAND_DWELL + BAND_SKIP
    opening = skip + NEAR_DWELL - BAND_SKIP

    def load(band):
        return float(np.interp(band, coarse, swept["load_a"]))

    mid = pool.submit(run_chain, [(band, MID_CODE, 0.0) for band in order],
                      [opening] + [NEAR_DWELL] * (len(near) - 1), work / "bands", "bands", step,
                      [skip] + [BAND_SKIP] * (len(near) - 1), load(centers[0])).result()
    at_mid = np.array([mid["frequencies"][order.index(band)] for band in near])
    chosen = [band_for(target, near, at_mid) for target in targets]

    # DAC STEP
    # The step is taken in each target's own band, from mid code toward the target. At ff the step of band 19
    # below mid code, 0.300 MHz, was 15% above that of the lock band 20 from mid code to its code 1151. The
    # integral port's 5 pF settles over tens of ns after a code change, so each second DAC code gets a run of its
    # own from the operating point, held as long as the first band of the bands run and measured over the same
    # last part of it.
    sides, stepped = step_runs(targets, chosen, dict(zip(near, at_mid)))
    spanned = {}
    for side, bands in stepped.items():
        name = "dac" if side > 0 else "dac_below"
        spanned[side] = bands, pool.submit(run_chain, [(band, MID_CODE + side * DAC_SPAN, 0.0) for band in bands],
                                           [opening] + [NEAR_DWELL] * (len(bands) - 1), work / name, name,
                                           step, [skip] + [BAND_SKIP] * (len(bands) - 1), load(bands[0]))
    steps = {}
    for side, (bands, run) in spanned.items():
        for band, frequency in zip(bands, run.result()["frequencies"]):
            steps[band, side] = dac_step(at_mid[near.index(band)], frequency, side * DAC_SPAN)

    # PORT CURVES
    # Each target's code comes from its own band's DAC step. Targets go into port runs by shared_runs, and a run
    # is made again once when its own target lands more than PRESET_TOLERANCE away.
    used = [steps[band, side] for band, side in zip(chosen, sides)]
    codes = [int(np.clip(round(MID_CODE + (target - at_mid[near.index(band)]) / step_hz), 0, CODES - 1))
             for target, band, step_hz in zip(targets, chosen, used)]
    runs = shared_runs(chosen, codes)

    def submit(number, leader, members, suffix=""):
        return pool.submit(curve_run, [chosen[member] for member in members], codes[leader],
                           work / f"port{number}{suffix}", f"port{number}{suffix}", step, opening,
                           load(chosen[leader]), held_centre=True)

    pending = [submit(number, leader, members) for number, (leader, members) in enumerate(runs)]
    curves = [run.result() for run in pending]
    for number, (leader, members) in enumerate(runs):
        landed = curves[number][0]["frequency_hz"]
        if abs(landed - targets[leader]) > PRESET_TOLERANCE:
            codes[leader] = int(np.clip(round(codes[leader] + (targets[leader] - landed) / used[leader]), 0,
                                        CODES - 1))
            pending[number] = submit(number, leader, members, "_again")
    curves = [run.result() for run in pending]
    results = {}
    for (leader, members), points in zip(runs, curves):
        for member, point in zip(members, points):
            # A target that shares its leader's code takes the code that puts its own curve on target, and the
            # curve is moved along the DAC step to that code.
            if member != leader:
                codes[member] = int(np.clip(codes[leader] + round((targets[member] - point["frequency_hz"]) /
                                                                  used[member]), 0, CODES - 1))
            shift = used[member] * (codes[member] - codes[leader])
            point = dict(point, dac_code=codes[member], run_code=codes[leader],
                         frequency_hz=point["frequency_hz"] + shift, curve_hz=point["curve_hz"] + shift,
                         cubic=point["cubic"] + np.array([0, 0, 0, shift]))
            point["hz_per_code"] = used[member]
            point["step_band"] = chosen[member]
            point["band_mid_code_hz"] = float(at_mid[near.index(chosen[member])])
            results[targets[member]] = point
    return results


def step_runs(targets, bands, at_mid):
    """Each target's side of its band's mid-code frequency, 1 above and -1 below, and the DAC step's runs as
    {side: bands}, the first target's side first. at_mid maps a band to its frequency at mid code."""
    if len(targets) != len(bands) or not set(bands) <= set(at_mid):
        raise ValueError("every target needs a band with its frequency at mid code")
    sides = [1 if target > at_mid[band] else -1 for target, band in zip(targets, bands)]
    runs = {side: list(dict.fromkeys(band for band, own in zip(bands, sides) if own == side))
            for side in dict.fromkeys(sides)}
    return sides, runs


def shared_runs(bands, codes, limit=SHIFT_LIMIT):
    """Port runs as (leader, members) over target indices: a target joins an earlier run at that run's code when
    its band is not yet in the run and its own code is within limit codes, and leads a run of its own otherwise."""
    runs = []
    for number, (band, code) in enumerate(zip(bands, codes)):
        for leader, members in runs:
            if band not in [bands[member] for member in members] and abs(code - codes[leader]) <= limit:
                members.append(number)
                break
        else:
            runs.append((number, [number]))
    return runs


def curve_run(bands, code, work, name, step=PORT_STEP, settle=REGULATOR_SETTLE, preload=0.0, held_centre=False):
    """Port curve, slope at vcm and delay of the port in each band at one code, with vprop stepped about vcm.

    The bands follow one another in one transient, since a band step settles within a few periods. Only the
    first waits settle for the regulator. With held_centre the last DWELL of each band's settling segment, held
    at vcm, gives the curve's point at vcm, and the offsets either side follow it.
    """
    steps = [offset for offset in OFFSETS if not held_centre or offset != 0.0]
    segments, durations, skips = [], [], []
    for number, band in enumerate(bands):
        hold = settle if number == 0 else BAND_SETTLE
        segments += [(band, code, 0.0)] + [(band, code, offset) for offset in steps]
        durations += [hold] + [DWELL] * len(steps)
        skips += [hold - DWELL + SKIP if held_centre else SKIP] + [SKIP] * len(steps)
    result = run_chain(segments, durations, work, name, step=step, skip=np.array(skips), preload=preload)
    starts, edges = result["starts"], result["edges"]
    ends = np.append(starts[1:], result["stop"])
    points = []
    for number, band in enumerate(bands):
        held = number * (len(steps) + 1)
        measured = dict(zip(steps, result["frequencies"][held + 1:held + 1 + len(steps)]))
        if held_centre:
            measured[0.0] = result["frequencies"][held]
        curve = np.array([measured[offset] for offset in OFFSETS])
        slope, coefficients, residual = port_curve(OFFSETS, curve)
        delays = []
        for index in range(held + 1, held + 1 + len(steps)):
            before = (max(starts[index - 1], ends[index - 1] - DWELL) + SKIP, starts[index] - 20e-12)
            after = (starts[index] + DWELL / 3, ends[index])
            delays.append(step_delay(edges, starts[index], before, after))
        points.append({"band": band, "dac_code": code, "frequency_hz": float(coefficients[3]), "curve_hz": curve,
                       "offsets_v": np.array(OFFSETS), "kvp_hz_per_v": slope, "cubic": coefficients,
                       "cubic_residual_hz": residual, "port_delay_s": float(np.median(delays)),
                       "vcm_v": result["vcm"]})
    return points


def port_run(band, code, work, name):
    """Port curve, slope at vcm and delay of the port at one band and code, with vprop stepped about vcm."""
    return curve_run([band], code, work, name)[0]


# PUMP

def pump_deck(vdd, codes, offsets, sweep=False):
    """Operating points of the pump at each code, side and offset, or with sweep one DC sweep over the offsets
    at each code and side.

    A sweep's later points start from the one before, while every op starts afresh and steps gmin, so a sweep
    of three offsets took about a third of the time of three ops (tt), and the currents agreed within 1e-5.
    """
    steps = np.diff(offsets)
    if sweep and (len(offsets) < 2 or not np.allclose(steps, steps[0]) or steps[0] <= 0):
        raise ValueError(f"a pump sweep needs evenly rising offsets, got {offsets}")
    lines = [
        "* charge pump currents",
        f".include {ngspice.header()}",
        f".include {ngspice.netlist()}",
        "",
        f"vdd vdd 0 {vdd}",
        "vvref vref_source 0 0.35",
        "rvref vref_source vref 1k",
        f"ven en 0 {vdd}",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "ndac_diode ibias_dac ibias_dac 0 0 nmos_rvt l=21n nfin=2",
        "nreg_diode ibias_reg ibias_reg 0 0 nmos_rvt l=21n nfin=2",
        "xpump vdd 0 up upb dn dnb code4 code3 code2 code1 code0 ibias_cp vcm out charge_pump",
        "* out is held at vcm plus an offset, and the meter's current is the pump's output",
        "vout out_source vcm 0",
        "vmeter out_source out 0",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
    ]
    lines += [f"vcode{index} code{index} 0 0" for index in range(5)]
    lines += ["", ".control", "let run = 0"]
    sides = (("up", (1, 0)), ("dn", (0, 1)))
    for code in codes:
        lines += [f"alter vcode{index} {level * vdd}" for index, level in zip(reversed(range(5)), bits(code, 5))]
        if sweep:
            for side, (up, dn) in sides:
                lines += [f"alter vup {up * vdd}", f"alter vupb {(1 - up) * vdd}", f"alter vdn {dn * vdd}",
                          f"alter vdnb {(1 - dn) * vdd}", f"dc vout {offsets[0]} {offsets[-1]} {steps[0]:.6g}"]
                for point, offset in enumerate(offsets):
                    lines += [f"let current = i(vmeter)[{point}]", f"echo pump {side} {code} {offset} $&current"]
                lines.append("destroy all")
            continue
        for offset in offsets:
            lines.append(f"alter vout {offset}")
            for side, (up, dn) in sides:
                lines += [f"alter vup {up * vdd}", f"alter vupb {(1 - up) * vdd}", f"alter vdn {dn * vdd}",
                          f"alter vdnb {(1 - dn) * vdd}", "op",
                          "let current = i(vmeter)", f"echo pump {side} {code} {offset} $&current", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_pump(log, codes, offsets):
    """Up and down currents in A, arrays of shape (codes, offsets), from the echo lines of the pump deck."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "pump":
            found[(fields[1], int(fields[2]), round(float(fields[3]), 6))] = float(fields[4])
    currents = {}
    for side in ("up", "dn"):
        table = np.empty((len(codes), len(offsets)))
        for row, code in enumerate(codes):
            for column, offset in enumerate(offsets):
                key = (side, code, round(offset, 6))
                if key not in found:
                    raise ngspice.SimulationError(f"the pump deck printed no {side} current at code {code}, "
                                                  f"offset {offset}")
                table[row, column] = found[key]
        currents[side] = table
    # The meter carries current from vcm into out; up sources into out, so its current through the meter is negative.
    return -currents["up"], currents["dn"]


def pump(work, codes=PUMP_CODES, offsets=(-SWING, 0.0, SWING), sweep=False):
    """Up and down currents at every code with out at vcm and at the ends of the swing."""
    codes, offsets = list(codes), list(offsets)
    log = ngspice.run(pump_deck(ngspice.supply(), codes, offsets, sweep), work, "pump", minutes=10)
    up, down = parse_pump(log, codes, offsets)
    if np.any(up[:, offsets.index(0.0)] <= 0) or np.any(down[:, offsets.index(0.0)] <= 0):
        raise ngspice.SimulationError("the pump sources or sinks no current at some code")
    return {"codes": np.array(codes), "offsets_v": np.array(offsets), "up_a": up, "dn_a": down}


def bit_currents(codes, currents):
    """Current of each of the five code bits by least squares, and the worst relative residual over the codes."""
    codes = np.asarray(codes, dtype=int)
    currents = np.asarray(currents, dtype=float)
    if codes.size != currents.size or codes.size < 5:
        raise ValueError("at least five codes with one current each are needed")
    matrix = np.array([[(code >> bit) & 1 for bit in range(5)] for code in codes], dtype=float)
    weights, *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    residual = np.max(np.abs(matrix @ weights - currents) / currents)
    return weights, float(residual)


# FILTER

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def filter_values(text, rscale, cscale):
    """R and Crip of prop_filter in a netlist's text, scaled to the corner."""
    body = re.search(r"(?ims)^\.subckt\s+prop_filter\b(.*?)^\.ends", text)
    if not body:
        raise ngspice.SimulationError("the netlist has no prop_filter")
    found = {}
    for kind, scale in (("r", rscale), ("c", cscale)):
        match = re.search(rf"(?im)^{kind}\w*\s+out\s+\w+\s+\{{?\s*([0-9.]+)(meg|[fpnumk]?)\s*(\*\s*[rc]scale)?\s*\}}?",
                          body[1])
        if not match:
            raise ngspice.SimulationError(f"prop_filter has no {kind.upper()} from out")
        found[kind] = float(match[1]) * SUFFIX[match[2].lower()] * (scale if match[3] else 1.0)
    return found["r"], found["c"]


# PFD

def pfd_deck(vdd, offset, record, step="0.5p", period=4e-9):
    """PFD with both pump switch loads, ref and fb through 500 ohm, fb late by offset, edges a period apart."""
    stop = period + 1.2e-9
    return "\n".join([
        "* pfd reset pulse and delay",
        f".include {ngspice.header()}",
        f".include {ngspice.netlist()}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})",
        f"vfb fb_source 0 pulse(0 {vdd} {1e-9 + offset:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})",
        "rref ref_source ref 500",
        "rfb fb_source fb 500",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        f"cup up 0 {PFD_LOAD}",
        f"cupb upb 0 {PFD_LOAD}",
        f"cdn dn 0 {PFD_LOAD}",
        f"cdnb dnb 0 {PFD_LOAD}",
        ".options rshunt=1e9",
        ".control",
        f"* The second cycle's pulses end by {(1.1e-9 + period) * 1e9:g} ns.",
        f"tran 0.5p {stop * 1e9:g}n 0 {step}",
        f"wrdata {record} v(ref_source) v(fb_source) v(up) v(dn)",
        ".endc",
        ".end",
    ]) + "\n"


def pfd_timing(time, ref, fb, up, down, vdd):
    """Reset pulse and delay from the second cycle: the overlap of up and dn, and ref's edge to up's rise.

    Returns (reset_s, delay_s) for equal ref and fb, where dn's rise follows fb as up's follows ref.
    """
    level = vdd / 2
    ref_edge = measure.crossings(time, ref, level, "rise", 2)[1]
    fb_edge = measure.crossings(time, fb, level, "rise", 2)[1]

    # The first pulse after each input edge is taken, so a spurious pulse later in the cycle is left out.
    def pulse(signal, edge):
        rises = measure.crossings(time, signal, level, "rise", 1)
        rises = rises[rises > edge]
        if rises.size == 0:
            raise ValueError("no pulse follows the input edge")
        falls = measure.crossings(time, signal, level, "fall", 1)
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise ValueError("the pulse does not end")
        return rises[0], falls[0]

    up_rise, up_fall = pulse(up, ref_edge)
    down_rise, down_fall = pulse(down, fb_edge)
    reset = min(up_fall, down_fall) - max(up_rise, down_rise)
    delay = up_rise - ref_edge
    if reset <= 0 or delay <= 0:
        raise ValueError(f"up and dn do not overlap after the edges (reset {reset:.3g} s, delay {delay:.3g} s)")
    return reset, delay


def pfd(work, step="0.5p", period=4e-9):
    vdd = ngspice.supply()
    ngspice.run(pfd_deck(vdd, 0.0, "pfd.dat", step, period), work, "pfd", minutes=5)
    time, ref, fb, up, down = ngspice.wrdata(Path(work) / "pfd.dat", 4)
    reset, delay = pfd_timing(time, ref, fb, up, down, vdd)
    return {"reset_s": reset, "delay_s": delay}
