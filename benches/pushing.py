import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import ngspice, vco  # noqa: E402

TARGET = 4.5e9
STEP = "2p"
AMPLITUDE = 10e-3              # supply ripple, well inside the regulator's linear range
START = 20e-9                  # vreg settles by about 1 mV over 15 ns after the ring starts from its operating point
RIPPLES = {10e6: 1, 30e6: 2, 100e6: 4}   # ripple frequency and whole periods fitted


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "pushing"
    return ngspice.ROOT / "build" / "pushing" / ngspice.corner()


def deck(tuned, vdd, ripple, stop, name):
    """The vco bench's chain at the operating point with a sine on every supply."""
    lines = vco.chain(vdd)
    wave = f"sin({vdd} {AMPLITUDE} {ripple:g})"
    lines = [f"vdd vdd 0 {wave}" if line.startswith("vdd vdd ") else
             f"vdd_core vdd_core 0 {wave}" if line.startswith("vdd_core ") else line for line in lines]
    band = vco.bits(tuned["band"], 5)
    code = vco.bits(tuned["dac_code"], 11)
    lines += ["", "* CONTROLS"]
    lines += [f"vband{index} band{index} 0 {level * vdd}" for index, level in zip(reversed(range(5)), band)]
    lines += [f"vcode{index} code{index} 0 {level * vdd}" for index, level in zip(reversed(range(11)), code)]
    lines += ["voffset prop_source centre 0", "", ".control",
              f"tran {STEP} {stop:.4g} {START:.4g} {STEP}",
              f"wrdata {name}.dat v(out_p) v(vreg)",
              "echo run done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    work = folder()
    vdd = ngspice.supply()
    tuned = vco.tune(TARGET, work / "presets", step=STEP)
    print(f"pushing_band = {tuned['band']}")
    print(f"pushing_dac_code = {tuned['dac_code']}")
    print(f"pushing_frequency_ghz = {tuned['frequency_hz'] / 1e9:.4f}")

    worst = 0.0
    for ripple, periods in RIPPLES.items():
        name = f"ripple{int(ripple / 1e6)}"
        # A nanosecond past the whole periods, so the cycle-by-cycle samples still span them.
        log = ngspice.run(deck(tuned, vdd, ripple, START + periods / ripple + 1e-9, name), work, name, minutes=30)
        if "run done" not in log:
            raise ngspice.SimulationError(f"{name} did not finish")
        time, out_p, vreg = ngspice.wrdata(work / f"{name}.dat", 2)
        hz_per_v, ratio = vco.pushing(time, out_p, vreg, ripple, AMPLITUDE, float(np.mean(vreg)) / 2)
        label = int(ripple / 1e6)
        print(f"pushing_{label}mhz_ghz_per_v = {hz_per_v / 1e9:.4f}")
        print(f"vreg_vdd_{label}mhz_db = {20 * np.log10(ratio):.2f}")
        worst = max(worst, hz_per_v)
    print(f"pushing_max_ghz_per_v = {worst / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
