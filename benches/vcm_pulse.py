import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from veesample import cells, ngspice, timestep  # noqa: E402

PERIOD = 4e-9
START = 20e-9          # first reference edge; vcm settles from the operating point before it
LOCK_CYCLES = 10
CAL_CYCLES = 15        # each side of the calibration step
CAL_OFFSET = 0.7e-9    # fb late, then early, as in the 17/18 swing
EDGE = 20e-12
CODE = 31
PULSES_END = 170e-12   # after the later rising edge: the reset of the PFD's pulses at every corner
PULSE_START = 120e-12  # after an earlier rising edge: the rise of its pulse
INPUTS_END = 80e-12    # after a falling edge: the PFD's input stages
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "build" / "vcm_pulse" / ngspice.corner()))


def port_capacitance(text, vdd):
    """The ring's proportional port capacitance in F, from its input admittance at 1 GHz."""
    nets = {"vreg": "vreg", "vss": "0", "vprop": "vprop", "iint": "iint", "out_p": "out_p", "out_n": "out_n"}
    nets.update({f"band{bit}": "0" for bit in range(5)})
    lines = ["Proportional port capacitance", f".include {ngspice.header()}", f".include {FOLDER / 'cells.sp'}",
             f"Vreg vreg 0 {0.65 * vdd:.4f}", "Vprop vprop 0 dc 0.33 ac 1", "Vint iint 0 0",
             cells.instance("ring", "ring_vco", text, nets),
             ".control", "op", "ac lin 1 1e9 1e9", "let port_f = imag(-i(vprop))/(2*pi*frequency)",
             "let port_ff = port_f*1e15", "print port_ff", ".endc", ".end", ""]
    found = ngspice.values(ngspice.run("\n".join(lines), FOLDER, "port", minutes=5))
    if not found.get("port_ff", 0) > 0:
        raise ngspice.SimulationError("the port capacitance run printed no positive port_ff")
    return found["port_ff"] * 1e-15


def offsets():
    """fb against ref, cycle by cycle: aligned for LOCK_CYCLES, then CAL_OFFSET late and CAL_OFFSET early for
    CAL_CYCLES each."""
    return [0.0] * LOCK_CYCLES + [CAL_OFFSET] * CAL_CYCLES + [-CAL_OFFSET] * CAL_CYCLES


# TIME STEPS
# Every edge of ref and fb and the pulses after it run on a grid of PWL corners 5 ps apart, so no step there
# passes 2 ps, the step before, and the quiet spans take up to 50 ps. vcm's movement came out the same to 1 uV
# and vprop's swing to 0.02 mV (tt, against 2 ps steps throughout).
GRID = 5e-12
LARGEST_STEP = 50e-12


def step_windows():
    """(start, stop, spacing) of the time grid over every edge of ref and fb and the pulses after them."""
    windows = []
    for cycle, offset in enumerate(offsets()):
        edge = START + cycle * PERIOD
        earlier, later = sorted((edge, edge + offset))
        if later > earlier:
            windows.append((earlier, earlier + PULSE_START, GRID))
        windows.append((later, later + PULSES_END, GRID))
        for fall in {earlier + PERIOD / 2, later + PERIOD / 2}:
            windows.append((fall, fall + INPUTS_END, GRID))
    return windows


def feedback_pwl(vdd):
    """fb as offsets() gives it."""
    shifts = offsets()
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(shifts):
        rise = START + cycle * PERIOD + offset
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {level:.4f}" for time, level in points) + ")", len(shifts)


def deck(text, vdd, cport):
    fb, cycles = feedback_pwl(vdd)
    stop = START + cycles * PERIOD
    high, low = "vdd", "0"
    pump = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "ibias_cp",
            "vcm": "vcm", "out": "out"}
    pump.update({f"code{bit}": high if CODE >> bit & 1 else low for bit in range(5)})
    lock_end = START + LOCK_CYCLES * PERIOD
    late_end = lock_end + CAL_CYCLES * PERIOD
    lines = [
        "vcm at the pump's pulses", f".include {ngspice.header()}", f".include {FOLDER / 'cells.sp'}", "",
        "* SUPPLY, REFERENCE AND BIAS",
        f"Vdd vdd 0 {vdd}", "Vref_source vref_source 0 0.35", "Rref vref_source vref 1k", f"Ven en 0 {vdd}",
        "Xbias vdd 0 vref en ibias_cp spare_dac spare_reg vcm bias",
        "Rspare_dac spare_dac 0 30k", "Rspare_reg spare_reg 0 30k", "",
        "* CLOCKS THROUGH 500 OHM",
        f"Vref_clock ref_src 0 pulse(0 {vdd} {START * 1e9:.3f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.3f}n)",
        f"Vfb_clock fb_src 0 {fb}",
        "Rref_clock ref_src ref 500", "Rfb_clock fb_src fb 500", "",
        "* PFD, PUMP, FILTER AND PORT",
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        cells.instance("pump", "charge_pump", text, pump),
        "Xfilter out vcm 0 prop_filter",
        f"Cport out 0 {cport:.4e}  $ the ring's port capacitance", "",
        "* TIME STEPS",
        timestep.grid_source(step_windows()), "",
        ".control",
        f"tran 2p {stop * 1e9:.3f}n 0 {LARGEST_STEP * 1e12:.0f}p",
        f"meas tran vcm_quiet avg v(vcm) from={START * 1e9 - 8:.3f}n to={START * 1e9:.3f}n",
        f"meas tran vcm_lock_max max v(vcm) from={START * 1e9:.3f}n to={lock_end * 1e9:.3f}n",
        f"meas tran vcm_lock_min min v(vcm) from={START * 1e9:.3f}n to={lock_end * 1e9:.3f}n",
        f"meas tran vcm_cal_max max v(vcm) from={lock_end * 1e9:.3f}n to={stop * 1e9:.3f}n",
        f"meas tran vcm_cal_min min v(vcm) from={lock_end * 1e9:.3f}n to={stop * 1e9:.3f}n",
        f"meas tran out_late avg v(out) from={late_end * 1e9 - 4:.3f}n to={late_end * 1e9:.3f}n",
        f"meas tran out_early avg v(out) from={stop * 1e9 - 4:.3f}n to={stop * 1e9:.3f}n",
        ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    text = Path(ngspice.netlist()).read_text()
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "cells.sp").write_text(text)
    vdd = ngspice.supply()
    cport = port_capacitance(text, vdd)
    found = ngspice.values(ngspice.run(deck(text, vdd, cport), FOLDER, "pulse", minutes=15))
    wanted = ["vcm_quiet", "vcm_lock_max", "vcm_lock_min", "vcm_cal_max", "vcm_cal_min", "out_late", "out_early"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the pulse run printed no {', '.join(missing)}")
    quiet = found["vcm_quiet"]
    lock = 1e3 * max(found["vcm_lock_max"] - quiet, quiet - found["vcm_lock_min"])
    calibration = 1e3 * max(found["vcm_cal_max"] - quiet, quiet - found["vcm_cal_min"])
    print(f"port_ff = {cport * 1e15:.3f}")
    print(f"vcm_pulse_v = {quiet:.4f}")
    print(f"vprop_late_mv = {1e3 * (found['out_late'] - quiet):.2f}")
    print(f"vprop_early_mv = {1e3 * (found['out_early'] - quiet):.2f}")
    print(f"vcm_lock_mv = {lock:.3f}")
    print(f"vcm_cal_mv = {calibration:.3f}")
    print(f"vcm_pulse_mv = {max(lock, calibration):.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, cells.CellError) as error:
        print(f"vcm pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
