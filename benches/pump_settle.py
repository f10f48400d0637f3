import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from veesample import cells, ngspice, timestep  # noqa: E402

PERIOD = 4e-9
START = 20e-9          # first reference edge; vcm settles from the operating point before it
CYCLES = 15            # the charge settled by cycle 6 at tt, ss and ff in runs of 30 cycles
EDGE = 20e-12
PULSE_SPAN = 0.6e-9    # after a reference edge, the pulses and their reset are over well inside this
GUARD = 0.2e-9         # idle window ends this far before the next edge
SETTLED_FROM = 2       # cycles after which the charge must sit at its final value
PULSES_END = 170e-12   # after the later rising edge: the PFD's pulses and reset at every corner
INPUTS_END = 80e-12    # after the later falling edge: the PFD's input stages
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "build" / "pump_settle" / ngspice.corner()))
CASES = [(18, 20e-12), (18, 0.0), (31, 20e-12)]


# TIME STEPS
# Every switching edge runs on a grid of PWL corners 5 ps apart, so no step there passes 2 ps, the step before,
# and the quiet spans take up to 50 ps. Over the pulses the corners lie 2.5 ps apart: at 5 ps the pulses' ends
# moved with the steps and a cycle's charge scattered by 0.007 fC, at 2.5 ps by 0.001 fC (tt, c31_lag20,
# against 2 ps steps throughout). Larger steps at an edge stopped ngspice with too small a step.
GRID = 5e-12
PULSE_GRID = 2.5e-12
LARGEST_STEP = 50e-12


def step_windows(lag):
    """(start, stop, spacing) of the time grid of each cycle."""
    windows = []
    for cycle in range(CYCLES):
        edge = START + cycle * PERIOD
        windows += [(edge, edge + EDGE, GRID), (edge + EDGE, edge + lag + PULSES_END, PULSE_GRID),
                    (edge + PERIOD / 2, edge + PERIOD / 2 + lag + INPUTS_END, GRID)]
    return windows


def deck(text, vdd, code, lag, name):
    stop = START + CYCLES * PERIOD
    pump = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "ibias_cp",
            "vcm": "vcm", "out": "pump_out"}
    pump.update({f"code{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(5)})
    clock = f"{(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.3f}n"
    lines = [
        "Pump charge and idle current cycle by cycle", f".include {ngspice.header()}", f".include {FOLDER / 'cells.sp'}",
        ".option rshunt=1e10", "",
        "* SUPPLY, REFERENCE AND BIAS",
        f"Vdd vdd 0 {vdd}", "Vref_source vref_source 0 0.35", "Rref vref_source vref 1k", f"Ven en 0 {vdd}",
        "Xbias vdd 0 vref en ibias_cp spare_dac spare_reg vcm bias",
        "Rspare_dac spare_dac 0 30k", "Rspare_reg spare_reg 0 30k", "",
        "* CLOCKS THROUGH 500 OHM",
        f"Vref_clock ref_src 0 pulse(0 {vdd} {START * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {clock})",
        f"Vfb_clock fb_src 0 pulse(0 {vdd} {(START + lag) * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {clock})",
        "Rref_clock ref_src ref 500", "Rfb_clock fb_src fb 500", "",
        "* PFD, PUMP AND FILTER",
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        cells.instance("pump", "charge_pump", text, pump),
        "Vcharge pump_out out 0",
        "Xfilter out vcm 0 prop_filter", "",
        "* TIME STEPS",
        timestep.grid_source(step_windows(lag)), "",
        ".control",
        f"tran 1p {stop * 1e9:.3f}n 0 {LARGEST_STEP * 1e12:.0f}p",
        f"wrdata {name}.txt i(vcharge) v(out) v(vcm)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def per_cycle(time, current, cycles=CYCLES, start=START, period=PERIOD):
    """Net charge in C and mean idle current in A of each reference cycle.

    A cycle runs from GUARD before its reference edge to GUARD before the next one, and its idle window from
    PULSE_SPAN after the edge to the cycle's end.
    """
    charges, idles = [], []
    for cycle in range(cycles):
        edge = start + cycle * period
        inside = (time >= edge - GUARD) & (time <= edge + period - GUARD)
        quiet = (time >= edge + PULSE_SPAN) & (time <= edge + period - GUARD)
        if inside.sum() < 10 or quiet.sum() < 10:
            raise ngspice.SimulationError(f"cycle {cycle} has too few time points")
        charges.append(np.trapezoid(current[inside], time[inside]))
        idles.append(np.trapezoid(current[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0]))
    return np.array(charges), np.array(idles)


def settling(charges, start=SETTLED_FROM):
    """Largest departure in C of any cycle from `start` on from the mean of the last five."""
    final = charges[-5:].mean()
    return np.abs(charges[start:] - final).max()


def main():
    text = Path(ngspice.netlist()).read_text()
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "cells.sp").write_text(text)
    vdd = ngspice.supply()
    worst_idle, worst_swing = 0.0, 0.0
    for code, lag in CASES:
        name = f"c{code}_lag{lag * 1e12:.0f}"
        ngspice.run(deck(text, vdd, code, lag, name), FOLDER, name, minutes=30)
        time, current, _, _ = ngspice.wrdata(FOLDER / f"{name}.txt", 3)
        charges, idles = per_cycle(time, current)
        for cycle, (charge, idle) in enumerate(zip(charges, idles)):
            print(f"  {name} cycle {cycle:2d}  q {charge * 1e15:8.3f} fC  idle {idle * 1e6:7.3f} uA")
        idle = np.abs(idles[SETTLED_FROM:]).max()
        swing = settling(charges)
        print(f"{name}_idle_ua = {idle * 1e6:.3f}")
        print(f"{name}_charge_swing_fc = {swing * 1e15:.3f}")
        worst_idle, worst_swing = max(worst_idle, idle), max(worst_swing, swing)
    print(f"idle_current_ua = {worst_idle * 1e6:.3f}")
    print(f"charge_swing_fc = {worst_swing * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, cells.CellError) as error:
        print(f"pump settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
