import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import measure, ngspice, vco  # noqa: E402

TARGET = 4.5e9
STEP = "2p"
FORCE_OFFSET = 0.01            # vreg forced either side of its operating value for the gain
SETTLE = 4e-9
WINDOW = 4e-9
POINTS = (1e6, 10e6, 100e6)


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "vreg_noise"
    return ngspice.ROOT / "build" / "vreg_noise" / ngspice.corner()


def controls(tuned, vdd):
    band = vco.bits(tuned["band"], 5)
    code = vco.bits(tuned["dac_code"], 11)
    lines = [f"vband{index} band{index} 0 {level * vdd}" for index, level in zip(reversed(range(5)), band)]
    lines += [f"vcode{index} code{index} 0 {level * vdd}" for index, level in zip(reversed(range(11)), code)]
    return lines + ["voffset prop_source vcm 0"]


def gain(tuned, vdd, work):
    """Hz/V of the ring on vreg at the operating point, with vreg forced by a source in place of the regulator."""
    lines = [line for line in vco.chain(vdd) if not line.startswith(("xreg ", "vring "))]
    lines += ["", "* CONTROLS", f"vforce vreg 0 {tuned['vreg_v']:.5f}"] + controls(tuned, vdd) + ["", ".control"]
    for run, offset in enumerate((-FORCE_OFFSET, FORCE_OFFSET)):
        lines += [f"alter vforce {tuned['vreg_v'] + offset:.5f}",
                  f"tran {STEP} {SETTLE + WINDOW:.4g} {SETTLE:.4g} {STEP}",
                  f"wrdata force{run}.dat v(out_p)", f"echo run {run} done", "destroy all"]
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", work, "force", minutes=20)
    found = []
    for run, offset in enumerate((-FORCE_OFFSET, FORCE_OFFSET)):
        if f"run {run} done" not in log:
            raise ngspice.SimulationError(f"force: run {run} did not finish")
        time, out_p = ngspice.wrdata(work / f"force{run}.dat", 1)
        found.append(measure.frequency(time, out_p, (tuned["vreg_v"] + offset) / 2))
    return (found[1] - found[0]) / (2 * FORCE_OFFSET)


def regulator_deck(vdd, load, analysis):
    """Bias and regulator with the ring as a resistor that draws its mean current at the operating point."""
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
    ] + analysis + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    work = folder()
    vdd = ngspice.supply()
    tuned = vco.tune(TARGET, work / "presets", step=STEP)

    # RING AS A LOAD
    ring = tuned["ring_supply_a"]
    if ring <= 0:
        raise ngspice.SimulationError(f"the ring's current comes out at {ring * 1e3:.3f} mA")
    load = tuned["vreg_v"] / ring
    print(f"ring_current_ma = {ring * 1e3:.4f}")

    # GAIN ON VREG
    kvreg = gain(tuned, vdd, work)
    print(f"kvreg_ghz_per_v = {kvreg / 1e9:.4f}")

    # NOISE
    analysis = ["noise v(vreg) vdd_core dec 20 1k 1G", "setplot noise1", "wrdata spectrum.dat onoise_spectrum",
                "echo noise done"]
    log = ngspice.run(regulator_deck(vdd, load, analysis), work, "noise", minutes=10)
    if "noise done" not in log:
        raise ngspice.SimulationError("noise did not finish")
    frequency, density = ngspice.wrdata(work / "spectrum.dat", 1)
    for point in POINTS:
        value = float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))
        print(f"vreg_noise_{int(point / 1e6)}mhz_nv = {value * 1e9:.3f}")
    share = vco.jitter_share(frequency, density, kvreg, tuned["frequency_hz"])
    print(f"regulator_jitter_ps = {share * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"vreg_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
