import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import measure, ngspice, vco  # noqa: E402

TARGET = 4.5e9
STEP = "2p"
AMPLITUDE = 10e-3              # supply ripple of each tone, well inside the regulator's linear range
START = 20e-9                  # vreg settles by about 1 mV over 15 ns after the ring starts from its operating point
RIPPLES = (10e6, 30e6, 100e6)
WINDOW = 100e-9                # a whole number of periods of every tone, so the fit keeps them apart


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "pushing"
    return ngspice.ROOT / "build" / "pushing" / ngspice.corner()


def supply(name, node, vdd):
    """A supply made of one sine source a tone, in series, so every tone rides on it at once."""
    nodes = [node] + [f"{node}_tone{index}" for index in range(1, len(RIPPLES))] + ["0"]
    lines = []
    for index, ripple in enumerate(RIPPLES):
        level = vdd if index == 0 else 0
        source = name if index == 0 else f"{name}_tone{index}"
        lines.append(f"{source} {nodes[index]} {nodes[index + 1]} sin({level} {AMPLITUDE} {ripple:g})")
    return lines


def deck(tuned, vdd, name):
    """The vco bench's chain at the operating point with every ripple tone on both supplies."""
    lines = []
    for line in vco.chain(vdd):
        if line.startswith("vdd vdd "):
            lines += supply("vdd", "vdd", vdd)
        elif line.startswith("vdd_core vdd_core "):
            lines += supply("vdd_core", "vdd_core", vdd)
        else:
            lines.append(line)
    band = vco.bits(tuned["band"], 5)
    code = vco.bits(tuned["dac_code"], 11)
    lines += ["", "* CONTROLS"]
    lines += [f"vband{index} band{index} 0 {level * vdd}" for index, level in zip(reversed(range(5)), band)]
    lines += [f"vcode{index} code{index} 0 {level * vdd}" for index, level in zip(reversed(range(11)), code)]
    # A nanosecond past the window, so the cycle-by-cycle samples still span it.
    lines += ["voffset prop_source vcm 0", "", ".control",
              f"tran {STEP} {START + WINDOW + 1e-9:.4g} {START:.4g} {STEP}",
              f"wrdata {name}.dat v(out_p) v(vreg)",
              "echo run done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    work = folder()
    vdd = ngspice.supply()
    tuned = vco.tune(TARGET, work / "presets", step=STEP, final=False)
    print(f"pushing_band = {tuned['band']}")
    print(f"pushing_dac_code = {tuned['dac_code']}")

    name = "ripple"
    log = ngspice.run(deck(tuned, vdd, name), work, name, minutes=30)
    if "run done" not in log:
        raise ngspice.SimulationError(f"{name} did not finish")
    time, out_p, vreg = ngspice.wrdata(work / f"{name}.dat", 2)
    level = float(np.mean(vreg)) / 2
    print(f"pushing_frequency_ghz = {measure.frequency(time, out_p, level) / 1e9:.4f}")

    found = vco.pushing_tones(time, out_p, vreg, RIPPLES, AMPLITUDE, level)
    for ripple, (hz_per_v, ratio) in zip(RIPPLES, found):
        label = int(ripple / 1e6)
        print(f"pushing_{label}mhz_ghz_per_v = {hz_per_v / 1e9:.4f}")
        print(f"vreg_vdd_{label}mhz_db = {20 * np.log10(ratio):.2f}")
    print(f"pushing_max_ghz_per_v = {max(hz_per_v for hz_per_v, _ in found) / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
