import os
import re
from concurrent.futures import ThreadPoolExecutor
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
PORT_OHMS = 1e3                # vprop from vcm as the loop filter holds it
# After the start the regulator takes 10 ns at tt, 13 ns at ff and 27 ns at ss to bring the ring within a quarter
# MHz, a DAC step's worth, of where it settles. tune holds its first band at mid code, up to HOLD, to measure that
# settle, and later runs from the operating point wait for it.
HOLD = 28e-9
SETTLED_HZ = 0.25e6
SETTLE = 28e-9                 # for runs without a measured settle
# The band table's figures need 0.05% (2.5 MHz at 5 GHz), which the start reaches in 18 ns at ss.
TABLE_HOLD = 20e-9
TABLE_HZ = 2.5e6
# From 2.5 MHz to a quarter MHz the start takes at most as long again as it took to reach 2.5 MHz (5 and 10 ns at
# tt, 8 and 13 ns at ff, 18 and 27 ns at ss), so tune holds twice the table's settle and a margin, up to HOLD.
HOLD_MARGIN = 4e-9
# Four ns after a 20 or 40 mV vprop step the ring lies within 0.4 or 0.75 MHz of where it settles at ss, and within
# 0.02 MHz at tt and ff. Neighbouring points carry nearly the same residual, so Kvp moves by well under 1%.
STEP_SETTLE = 4e-9
SETTLE_WINDOW = 1e-9
WINDOW = 2e-9                  # about 9 cycles at 4.5 GHz averaged
OFFSET_EDGE = 20e-12
LEAD = 50e-12
MAX_STEP = "1p"
BUFFER_LOAD = "40f"
# After a restart from the end of an earlier run (see end_state) the ring lies within 0.6 MHz of where it settles
# 3 ns on when band and code both change, within 0.1 MHz 4 ns on when only the code moves by 200 and within 0.1 MHz
# 7 ns on when the band moves by one (ss, the slowest corner, runs by hand). A restart at band 31 from code 0 to the
# top code leaves 2 MHz after 4 ns.
RESTART_HOLD = 4e-9
RESTART_SETTLE = 4e-9
RESTART_BAND_SETTLE = 7e-9
SLOPE_CODES = 128              # code distance for the local slope in tune
# Mid code puts a band 64 to 66% of the way up its span from code 0 to the top code (tt and ss, runs by hand).
MID_SHARE = 0.65
DWELL = 1.8e-9                 # time in each band of a sweep
NEAR_PERIODS = 3.3             # periods, of a band 10% below target, in each window of tune's run at mid code
BAND_SKIP = 0.3e-9             # left out after a band step
EDGE = 20e-12                  # band bit edges in a sweep
PROCESSES = 2                  # ngspice runs of one call at once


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

def chain(vdd, port_ohms=PORT_OHMS, start=None):
    """The chain with its supplies and loads; band, code and offset sources are left to the caller. start, a state
    from end_state, replaces the kick that starts the rings."""
    lines = [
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
        "* vprop is held at the bias block's vcm, plus an offset, through port_ohms.",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "ncp_diode ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2",
        "xdac vdd 0 ibias_dac " + " ".join(f"code{index}" for index in reversed(range(11))) + " iint integral_dac",
        "xreg vdd_core 0 ibias_reg en vreg_out vco_regulator",
        "vring vreg_out vreg 0",
        f"rprop prop_source vprop {port_ohms:g}",
        "xvco vreg 0 vprop band4 band3 band2 band1 band0 iint out_p out_n ring_vco",
        "",
        "* NEXT STAGES",
        "xpre vdd 0 out_p mc pre prescaler",
        "cpre pre 0 1f",
        "xbuffer vdd 0 out_p out_n clk_p clk_n output_buffer",
        f"cclk_p clk_p 0 {BUFFER_LOAD}",
        f"cclk_n clk_n 0 {BUFFER_LOAD}",
        "",
    ]
    if start is None:
        return lines + ["* The kick starts the two rings in antiphase rather than at their metastable point.",
                        ".ic v(out_p)=0 v(xvco.p1)=0.5 v(out_n)=0.5 v(xvco.n1)=0"]
    return lines + ["* The nodes start where an earlier run of the chain ended."] + start_lines(start)


# RESTARTS
# A restart sets every node to its voltage at the end of an earlier run, except the DAC and iint, the band switches'
# inner nodes and the nodes that sources drive, which come from the operating point. A new code so takes effect at
# once rather than over the DAC's 23 ns settle.

LEFT_OUT = ("xdac.", "xvco.bank")
LEFT_OUT_NODES = {"iint", "vdd", "vdd_core", "vref_source", "en", "mc", "prop_source", "vprop"} | \
    {f"band{index}" for index in range(5)} | {f"code{index}" for index in range(11)}


def carried(node):
    return node not in LEFT_OUT_NODES and not node.startswith(LEFT_OUT)


def chain_nodes(work):
    """Names of the chain's nodes that a restart carries, device-internal ones left out, from an operating point."""
    vdd = ngspice.supply()
    lines = chain(vdd) + band_lines(0, vdd) + code_lines(0, vdd) + ["voffset prop_source vcm 0", "", ".control",
                                                                      "op", "display", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", work, "nodes", minutes=5)
    names = [name for name in re.findall(r"^\s*(\S+)\s+: voltage", log, re.M) if "#" not in name]
    if not names:
        raise ngspice.SimulationError("the operating point listed no node voltages")
    return [name for name in names if carried(name)]


def end_lines(nodes):
    """Control lines that print each node's voltage at the last time point, for end_state."""
    lines = ["let last = length(time) - 1"]
    for first in range(0, len(nodes), 16):
        lines.append("print " + " ".join(f"v({node})[last]" for node in nodes[first:first + 16]))
    return lines


def end_state(log, nodes):
    """{node: volts} at the last time point of a run with end_lines. Raises when a node is missing."""
    found = {name: float(value) for name, value in re.findall(r"^v\((\S+?)\)\[last\]\s*=\s*(\S+)", log, re.M)}
    missing = [node for node in nodes if node not in found]
    if missing:
        raise ngspice.SimulationError(f"the run printed no end voltage for {len(missing)} nodes, {missing[0]} first")
    return {node: found[node] for node in nodes}


def start_lines(state):
    return [f".ic v({node})={value:.9g}" for node, value in state.items() if carried(node)]


def schedule(count, settle, dwell, skip):
    """Start of each of count segments in one transient and the window measured in it.

    The first segment is held for settle plus its dwell and the others for their dwell (one for all or one a
    segment); each window leaves out skip after its segment starts, after settle for the first. Returns (starts,
    windows) with windows of shape (count, 2), in s.
    """
    dwell = np.broadcast_to(np.asarray(dwell, dtype=float), (count,))
    if count < 1 or not np.all(np.isfinite(dwell)) or np.any(dwell <= skip) or not (settle >= 0 and skip >= 0):
        raise ValueError(f"need at least one segment, each dwell longer than the skip of {skip:g} s and no "
                         f"negative settle, got {count}, {dwell} and {settle:g}")
    ends = settle + np.cumsum(dwell)
    starts = np.concatenate([[0.0], ends[:-1]])
    return starts, np.column_stack([ends - dwell + skip, ends])


def stepped(name, plus, minus, levels, starts, edge=EDGE):
    """A PWL source that holds each level from its start, with edge-long steps between them."""
    corners = [(0.0, levels[0])]
    for start, level in zip(starts[1:], levels[1:]):
        corners += [(start, corners[-1][1]), (start + edge, level)]
    return f"{name} {plus} {minus} pwl(" + " ".join(f"{when:.6e} {level:.6g}" for when, level in corners) + ")"


def band_lines(band, vdd):
    return [f"vband{index} band{index} 0 {level * vdd}" for index, level in zip(reversed(range(5)), bits(band, 5))]


def code_lines(code, vdd):
    return [f"vcode{index} code{index} 0 {level * vdd}" for index, level in zip(reversed(range(11)), bits(code, 11))]


def point_deck(band, code, offsets, vdd, settle, window, skip, record, step=MAX_STEP, start=None, probe=()):
    """The chain at (band, code) with vprop stepped through offsets in one transient, the first measured after
    settle from the start and each further one skip after its step. start is a state to start from in place of
    the operating point, and probe the nodes whose end voltages the log gets. Returns the deck and the windows."""
    starts, windows = schedule(len(offsets), max(settle - skip, 0.0), skip + window, skip)
    lines = chain(vdd, start=start) + ["", "* CONTROLS"] + band_lines(band, vdd) + code_lines(code, vdd)
    lines.append(stepped("voffset", "prop_source", "vcm", list(offsets), starts, OFFSET_EDGE))
    # The record starts a little ahead of the first window, as its first point may fall a step after the start.
    lines += ["", ".control", f"tran {step} {windows[-1, 1]:.6e} {windows[0, 0] - LEAD:.6e} {step}",
              f"wrdata {record} v(out_p) v(vreg) i(vdd) i(vdd_core) i(vring)"] + (end_lines(probe) if probe else [])
    return "\n".join(lines + [".endc", ".end"]) + "\n", windows


def sweep_deck(bands, code, vdd, settle, dwell, record, step=MAX_STEP, skip=BAND_SKIP, start=None, probe=()):
    """The chain at code with the band bits stepped through bands in one transient, the first band held for settle
    beyond its dwell and recorded from the start; start and probe as for point_deck. Returns the deck and the
    windows measured."""
    starts, windows = schedule(len(bands), settle, dwell, skip)
    lines = chain(vdd, start=start) + ["", "* CONTROLS"]
    for index in range(5):
        levels = [bits(band, 5)[4 - index] * vdd for band in bands]
        lines.append(stepped(f"vband{index}", f"band{index}", "0", levels, starts))
    lines += code_lines(code, vdd)
    lines += ["voffset prop_source vcm 0", "", ".control", f"tran {step} {windows[-1, 1]:.6e} 0 {step}",
              f"wrdata {record} v(out_p) v(vreg)"] + (end_lines(probe) if probe else [])
    return "\n".join(lines + [".endc", ".end"]) + "\n", windows


# RUNS

def run_decks(decks, work, minutes=30):
    """Run each (name, deck) as its own ngspice process, at most PROCESSES at once. Returns the logs in order."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        return list(pool.map(lambda item: ngspice.run(item[1], work, item[0], minutes), decks))


def window_figures(time, out, vreg, currents, windows, crossings=3):
    """Frequency of out, and the mean of vreg and of each current over whole cycles, in each (start, stop) window.

    The frequency is taken at half the window's mean vreg, first to last rising crossing, from at least crossings
    of them. Returns an array of shape (windows, 2 + currents).
    """
    found = []
    for start, stop in windows:
        # Times are written to the deck to 7 digits, so the record may start or end a few fs inside a window.
        start = max(start, time[0]) if time[0] - start < 1e-13 else start
        stop = min(stop, time[-1]) if stop - time[-1] < 1e-13 else stop
        if not (time[0] <= start < stop <= time[-1]):
            raise ValueError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s does not hold {start:.4g} to "
                             f"{stop:.4g} s")
        level = measure.time_average(time, vreg, start, stop) / 2
        edges = measure.crossings(time, out, level, "rise", minimum=0)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < max(crossings, 2):
            raise ValueError(f"{edges.size} rising crossings in {start:.4g} to {stop:.4g} s, at least "
                             f"{max(crossings, 2)} are needed")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        found.append([frequency] + [measure.time_average(time, values, edges[0], edges[-1]) for values in [vreg, *currents]])
    return np.array(found)


def settle_time(time, out, vreg, hold, tolerance=SETTLED_HZ, window=SETTLE_WINDOW):
    """Time from the operating point after which the ring stays within tolerance of its frequency at hold.

    The frequency is taken in back-to-back windows that end at hold, the last one the reference. Returns the end
    of the last window outside tolerance, or of the first window when none is. Raises when the last two windows
    differ by more than half the tolerance, as the ring is then still moving at hold.
    """
    count = int(hold // window)
    if count < 3:
        raise ValueError(f"a hold of {hold:g} s holds fewer than three windows of {window:g} s")
    ends = hold - window * np.arange(count)[::-1]
    found = window_figures(time, out, vreg, [], np.column_stack([ends - window, ends]))[:, 0]
    if abs(found[-1] - found[-2]) > tolerance / 2:
        raise ngspice.SimulationError(f"the ring still moves {(found[-1] - found[-2]) / 1e6:.3f} MHz in the last "
                                      f"{window * 1e9:g} ns of a {hold * 1e9:g} ns hold")
    outside = np.flatnonzero(np.abs(found - found[-1]) > tolerance)
    return float(ends[outside[-1]] if outside.size else ends[0])


def simulate(points, work=None, offsets=(0.0,), settle=SETTLE, window=WINDOW, name="chain", step=MAX_STEP,
             skip=STEP_SETTLE, start=None, states=None):
    """Frequency, mean vreg, chain supply current, ring plus regulator current and the ring's own current of
    each (band, code) point at each vprop offset.

    Returns an array of shape (points, offsets, 5) in Hz, V, A, A and A. Each point is one transient from the
    operating point, or from the state start, in its own ngspice process: the first offset is measured over
    window after settle, once the regulator has taken up the running ring's current, and each further one after
    skip from its step. Currents are averaged over whole cycles. A list given as states gets each point's end
    state, which needs start.
    """
    points = [(int(band), int(code)) for band, code in points]
    if not points:
        raise ValueError("no (band, dac_code) points given")
    for band, code in points:
        _check(band, code)
    work = Path(work) if work else folder()
    vdd = ngspice.supply()
    probe = probed(start, states)
    decks = [(f"{name}{number}", point_deck(band, code, offsets, vdd, settle, window, skip, f"{name}{number}.dat",
                                            step, start, probe))
             for number, (band, code) in enumerate(points)]
    logs = run_decks([(deck_name, text) for deck_name, (text, _) in decks], work)
    results = np.empty((len(points), len(offsets), 5))
    for number, (deck_name, (_, windows)) in enumerate(decks):
        time, out_p, vreg, current, core, ring = ngspice.wrdata(work / f"{deck_name}.dat", 5)
        results[number] = window_figures(time, out_p, vreg, [-current, -core, ring], windows)
    if states is not None:
        states += [end_state(log, probe) for log in logs]
    return results


def probed(start, states, nodes=None):
    """The nodes whose end voltages a run prints: start's when given, else nodes, and none without states."""
    if states is None:
        return ()
    probe = list(start) if start is not None else nodes
    if not probe:
        raise ValueError("end states need a start state or the chain's nodes")
    return probe


def sweep(bands, codes, work=None, settle=SETTLE, dwell=DWELL, name="sweep", step=MAX_STEP, records=None,
          start=None, states=None, nodes=None, skip=BAND_SKIP, crossings=3):
    """Frequency in Hz of every band at every code, shape (codes, bands), stepping bands within one transient.

    Each code is one transient in its own ngspice process: the regulator settles once, while the first band is
    held for settle, and the ring current, so vreg, hardly moves from band to band. dwell is one for all bands or
    one a band, and each band's window leaves out skip after its step and holds at least crossings rising
    crossings. A list given as records gets each code's (time, out_p, vreg). start and states are as for simulate;
    without start, states needs the chain's nodes.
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
    probe = probed(start, states, nodes)
    decks = [(f"{name}{run}", sweep_deck(bands, code, vdd, settle, dwell, f"{name}{run}.dat", step, skip, start,
                                         probe))
             for run, code in enumerate(codes)]
    logs = run_decks([(deck_name, text) for deck_name, (text, _) in decks], work)
    table = np.empty((len(codes), len(bands)))
    for run, (deck_name, (_, windows)) in enumerate(decks):
        record = ngspice.wrdata(work / f"{deck_name}.dat", 2)
        table[run] = window_figures(*record, [], windows, crossings)[:, 0]
        if records is not None:
            records.append(record)
    if states is not None:
        states += [end_state(log, probe) for log in logs]
    return table


def sweep_settle(bands, codes, work=None, hold=HOLD, dwell=DWELL, name="sweep", step=MAX_STEP,
                 tolerance=SETTLED_HZ, **options):
    """sweep with the first band held for hold, and the time after the start that hold shows the ring to take to
    come within tolerance, the longest over the codes. options go to sweep."""
    records = []
    table = sweep(bands, codes, work, hold, dwell, name, step, records, **options)
    return table, max(settle_time(*record, hold, tolerance) for record in records)


def frequencies(points, work=None, vprop_offset=0.0, **options):
    """Frequency in Hz of each (band, dac_code) pair, with vprop at vcm plus vprop_offset."""
    return simulate(points, work, offsets=(vprop_offset,), **options)[:, 0, 0]


def kvp(band, code, work=None, **options):
    """Proportional gain in Hz/V at (band, code), from vprop at vcm plus and minus 20 mV."""
    result = simulate([(band, code)], work, offsets=(-KVP_OFFSET, KVP_OFFSET), name="kvp", **options)
    return (result[0, 1, 0] - result[0, 0, 0]) / (2 * KVP_OFFSET)


# PRESET SEARCH

def near_bands(target, table):
    """Three bands around the one whose span, in a band table at codes 0 and CODES - 1 of shape (2, BANDS) in Hz,
    has its middle nearest target, that one first."""
    table = np.asarray(table, dtype=float)
    if table.shape != (2, BANDS) or not np.all(np.isfinite(table)):
        raise ValueError(f"a band table of shape (2, {BANDS}) without NaN is needed, got shape {table.shape}")
    low, high = table
    if np.any(high <= low):
        raise ValueError("the frequency does not rise from code 0 to the top code in every band")
    if not np.any((low <= target) & (target <= high)):
        raise ngspice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz")
    guess = int(np.argmin(np.abs((low + high) / 2 - target)))
    return [guess] + [band for band in (guess - 1, guess + 1) if 0 <= band < BANDS]


def secant(target, lower, low_hz, high_hz, span=SLOPE_CODES):
    """DAC code for target on the line through the frequencies at codes lower and lower + span, and the line's
    slope in Hz per code. Raises when the frequency does not rise with the code."""
    slope = (high_hz - low_hz) / span
    if not (np.isfinite(slope) and slope > 0):
        raise ngspice.SimulationError(f"the frequency does not rise with the DAC code ({low_hz / 1e6:.1f} MHz at "
                                      f"{lower}, {high_hz / 1e6:.1f} MHz at {lower + span})")
    return int(np.clip(round(lower + (target - low_hz) / slope), 0, CODES - 1)), float(slope)


def tune(target, work=None, step=MAX_STEP, final=True, table=None, skip=STEP_SETTLE, table_settle=HOLD, start=None,
         window=WINDOW, restart=False):
    """Band and DAC code that put the loaded chain nearest target, with Kvp and the local DAC step there.

    The band is the one whose frequency at mid code is nearest target, of three measured at mid code around a
    guess in one run that holds the first and so measures the settle of the later runs. The guess comes from a
    band table at codes 0 and CODES - 1 (shape (2, BANDS), with the settle to TABLE_HZ that sweep_settle gave
    with it) when one is given, and otherwise from five coarse bands at mid code. Two runs SLOPE_CODES apart then
    find the code on their secant, and two more across that code when it lies outside them, each measured over
    window. Without final, the closing run at the code (frequency, Kvp, vreg and currents) is left to the caller.

    With start, the end state of an earlier run, and a table, every run starts from the end of the one before
    rather than from the operating point. With restart and no table, so does every run after the coarse one, which
    holds its first band for TABLE_HOLD from the operating point. The three bands are held for RESTART_HOLD and end
    on the one nearest target, at MID_SHARE of its span by the table or the guess without one. The secant runs wait
    RESTART_SETTLE when they start in the band of the state they start from and RESTART_BAND_SETTLE when not, and
    tuned gains "start", the end state of the secant run nearer the code, from which later runs wait settle_s.
    """
    work = Path(work) if work else folder()
    if start is not None and table is None:
        raise ValueError("a tune from an end state needs the band table")
    states = [] if restart or start is not None else None
    if table is None:
        coarse = [0, 8, 16, 24, BANDS - 1]
        if restart:
            found = sweep(coarse, [MID_CODE], work, TABLE_HOLD, name="coarse", step=step, states=states,
                          nodes=chain_nodes(work))[0]
            start = states[-1]
        else:
            found, table_settle = sweep_settle(coarse, [MID_CODE], work, TABLE_HOLD, name="coarse", step=step,
                                               tolerance=TABLE_HZ)
            found = found[0]
        if not (found[-1] <= target <= found[0]):
            raise ngspice.SimulationError(f"{target / 1e9:.3f} GHz lies outside {found[-1] / 1e9:.3f} to "
                                          f"{found[0] / 1e9:.3f} GHz at mid code")
        # Capacitance, so 1/f, is near linear in the band code.
        guess = int(round(np.interp(1 / target, 1 / found, coarse)))
        near = [guess] + [band for band in (guess - 1, guess + 1) if 0 <= band < BANDS]
    else:
        near = near_bands(target, table)
    dwell = BAND_SKIP + NEAR_PERIODS / (0.9 * target)
    if start is None:
        hold = min(HOLD, 2 * table_settle + HOLD_MARGIN)
        at_mid, settle = sweep_settle(near, [MID_CODE], work, hold, dwell=dwell, name="bands", step=step)
    else:
        # The band nearest target at mid code goes last, so the secant runs most often start in the band of the
        # state they start from.
        if table is None:
            near = near[1:] + near[:1]
        else:
            low, high = np.asarray(table, dtype=float)[:, near]
            near = [near[index] for index in np.argsort(-np.abs(low + MID_SHARE * (high - low) - target),
                                                        kind="stable")]
        at_mid = sweep(near, [MID_CODE], work, RESTART_HOLD, dwell=dwell, name="bands", step=step, start=start,
                       states=states)
    nearest = int(np.argmin(np.abs(at_mid[0] - target)))
    band, at_mid = near[nearest], float(at_mid[0, nearest])
    if states is not None:
        start, settle = states[-1], RESTART_SETTLE if band == near[-1] else RESTART_BAND_SETTLE

    # The secant runs start SLOPE_CODES across the code that the band table's straight line puts target at, or
    # across mid code without a table.
    centre = MID_CODE
    if table is not None:
        low, high = np.asarray(table, dtype=float)[:, band]
        centre = int(np.clip(round(MID_CODE + (target - at_mid) * (CODES - 1) / (high - low)), 0, CODES - 1))
    for attempt in range(2):
        lower = int(np.clip(centre - SLOPE_CODES // 2, 0, CODES - 1 - SLOPE_CODES))
        ends = None if states is None else []
        low_hz, high_hz = frequencies([(band, lower), (band, lower + SLOPE_CODES)], work, settle=settle,
                                      window=window, name=f"secant{attempt}_", step=step, start=start, states=ends)
        code, slope = secant(target, lower, low_hz, high_hz)
        if ends is not None:
            start, settle = ends[int(code - lower > SLOPE_CODES // 2)], RESTART_SETTLE
        if lower <= code <= lower + SLOPE_CODES:
            break
        centre = code

    tuned = {"band": band, "dac_code": code, "band_mid_code_hz": at_mid, "hz_per_code": slope, "settle_s": settle,
             "step_settle_s": skip}
    if states is not None:
        tuned["start"] = start
    if not final:
        return tuned
    final = simulate([(band, code)], work, offsets=(-KVP_OFFSET, 0.0, KVP_OFFSET), settle=settle, window=window,
                     name="final", step=step, skip=skip, start=start)[0]
    return tuned | {
        "frequency_hz": final[1, 0],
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


def port_sweep(band, code, work=None, offsets=PORT_OFFSETS, step=MAX_STEP, settle=SETTLE, skip=STEP_SETTLE,
               **options):
    """simulate's figures at (band, code) over vprop offsets across the port's centre, shape (offsets, 5).
    options go to simulate."""
    return simulate([(band, code)], work, offsets=tuple(offsets), settle=settle, name="port", step=step,
                    skip=skip, **options)[0]


# SUPPLY

# The fit's drift takes up part of a tone of which the record holds little. Over half the 10 MHz tone's period the
# refits of the CI's ripple records of f1362cd moved that tone by up to 10%, over 0.7 of it by up to 6%.
TONE_PERIODS = 0.65


def tones(times, values, frequencies):
    """Amplitude and phase of the component of values at each of frequencies, by one least-squares fit.

    The fit carries an offset and a straight-line drift beside a sine and cosine for each frequency, so a slow
    settling tail does not leak into the tones, and tones that share the record are separated from each other.
    Needs TONE_PERIODS of a period of the lowest frequency, and the samples may be unevenly spaced. Returns a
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
    if (times[-1] - times[0]) * frequencies.min() < TONE_PERIODS:
        raise ValueError(f"the samples cover less than {TONE_PERIODS:g} of a period of the lowest tone")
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


RIPPLES = (10e6, 30e6, 100e6)
RIPPLE_AMPLITUDE = 10e-3       # supply ripple of each tone, well inside the regulator's linear range


def ripple_supply(name, node, vdd, ripples=RIPPLES, amplitude=RIPPLE_AMPLITUDE):
    """A supply made of one sine source a tone, in series, so every tone rides on it at once."""
    nodes = [node] + [f"{node}_tone{index}" for index in range(1, len(ripples))] + ["0"]
    lines = []
    for index, ripple in enumerate(ripples):
        level = vdd if index == 0 else 0
        source = name if index == 0 else f"{name}_tone{index}"
        lines.append(f"{source} {nodes[index]} {nodes[index + 1]} sin({level} {amplitude} {ripple:g})")
    return lines


def ripple_deck(band, code, vdd, begin, stop, record, step=MAX_STEP, start=None):
    """The chain at (band, code) with every ripple tone on both supplies, recorded from begin to stop, from the
    operating point or from the state start."""
    lines = []
    for line in chain(vdd, start=start):
        if line.startswith("vdd vdd "):
            lines += ripple_supply("vdd", "vdd", vdd)
        elif line.startswith("vdd_core vdd_core "):
            lines += ripple_supply("vdd_core", "vdd_core", vdd)
        else:
            lines.append(line)
    lines += ["", "* CONTROLS"] + band_lines(band, vdd) + code_lines(code, vdd) + ["voffset prop_source vcm 0"]
    lines += ["", ".control", f"tran {step} {stop:.6e} {begin:.6e} {step}", f"wrdata {record} v(out_p) v(vreg)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# REGULATOR NOISE

LOOP_BANDWIDTH = 8e6
JITTER_BAND = (1e4, 125e6)


def forced_deck(band, code, levels, vdd, settle, window, skip, record, step=MAX_STEP, start=None):
    """The chain at (band, code) with vreg forced by a source in place of the regulator and stepped through
    levels in one transient, the first measured after settle from the operating point or from the state start,
    and each further one skip after its step. Returns the deck and the windows."""
    starts, windows = schedule(len(levels), max(settle - skip, 0.0), skip + window, skip)
    if start is not None:
        start = {node: value for node, value in start.items()
                 if not (node.startswith("xreg.") or node in ("vreg", "vreg_out"))}
    lines = [line for line in chain(vdd, start=start) if not line.startswith(("xreg ", "vring "))]
    lines += ["", "* CONTROLS"] + band_lines(band, vdd) + code_lines(code, vdd) + ["voffset prop_source vcm 0"]
    lines.append(stepped("vforce", "vreg", "0", list(levels), starts))
    lines += ["", ".control", f"tran {step} {windows[-1, 1]:.6e} {windows[0, 0] - LEAD:.6e} {step}",
              f"wrdata {record} v(out_p) v(vreg)", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def regulator_deck(vdd, load, analysis):
    """Bias and regulator with the ring as a resistor of load Ohm, and the analysis lines of a control block."""
    lines = [
        "* regulator with bias and a resistive ring load",
        f".include {ngspice.header()}",
        f".include {ngspice.netlist()}",
        ".options sparse",
        "",
        "* SUPPLIES AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        f"vdd_core vdd_core 0 {vdd} ac 1",
        "vvref vref_source 0 0.35",
        "rvref vref_source vref 1k",
        f"ven en 0 {vdd}",
        "",
        "* CHAIN",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "ncp_diode ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2",
        "ndac_diode ibias_dac ibias_dac 0 0 nmos_rvt l=21n nfin=2",
        "xreg vdd_core 0 ibias_reg en vreg vco_regulator",
        f"rload vreg 0 {load:.6g}",
        "",
        ".control",
    ] + list(analysis) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
