import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from veesample import cells, mismatch, ngspice  # noqa: E402

SEEDS = (101, 202, 303, 404, 505, 606, 707, 808, 909, 1010)
MATCH_CODES = (10, 14, 18, 24, 31)
LINEAR_CODES = tuple(range(10, 32))
SWING = 0.15      # V either side of vcm
POINTS = 7
UNIT_UA = 5.0
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "build" / "pump_seeds" / ngspice.corner()))


def pump(text, name, code, direction):
    """One pump held in one direction at one code, its output at the sweep through an ammeter."""
    high, low = "vdd", "0"
    up = direction == "up"
    nets = {"vdd": "vdd", "vss": "0", "up": high if up else low, "upb": low if up else high,
            "dn": low if up else high, "dnb": high if up else low, "ibias": f"ibias_{name}", "vcm": "vcm",
            "out": f"out_{name}"}
    nets.update({f"code{bit}": high if code >> bit & 1 else low for bit in range(5)})
    return [f"Ibias_{name} vdd ibias_{name} {{0.35/(35k*rscale)}}",
            cells.instance(f"pump_{name}", "charge_pump", text, nets),
            f"Vmeas_{name} out_{name} sweep 0"]


def deck(netlist_path, text, codes, vdd):
    """Pumps at each code and direction, each fed with vref/Rb; out swept over vcm +- SWING.

    The sweep rides on a copy of the bias block's vcm, so the window follows the port's centre."""
    lines = ["Charge pump up and down currents", f".include {ngspice.header()}", f".include {netlist_path}", "",
             "* As in the bias bench, a 10 GOhm shunt on every node lets every seed's operating point converge.",
             "* KLU orders the matrix of 44 pumps in 0.1 s, where Sparse took 100 s of the nominal run's 160 s",
             "* (tt), with the same currents to 3e-8.",
             ".option rshunt=1e10", ".options klu", "",
             f"Vdd vdd 0 {vdd}", "Vref_source vref_source 0 0.35", "Rref vref_source vref 1k", f"Ven en 0 {vdd}",
             "Xbias vdd 0 vref en spare_cp vcm_spare_dac vcm_spare_reg vcm bias",
             "Rspare_cp spare_cp 0 30k", "Rspare_vcm_dac vcm_spare_dac 0 30k", "Rspare_vcm_reg vcm_spare_reg 0 30k",
             "Ecentre centre 0 vcm 0 1", "Vsweep sweep centre 0", ""]
    names = []
    for code in codes:
        for direction in ("up", "dn"):
            name = f"{direction}{code}"
            lines += pump(text, name, code, direction)
            names.append(name)
    # Start every idle node near vcm. The gate loads on idle, whose drain and source are both on it, otherwise
    # leave some seeds without an operating point at ff.
    lines += ["", ".nodeset " + " ".join(f"v(xpump_{name}.idle)=0.3" for name in names)]
    lines += ["", ".control", f"dc Vsweep {-SWING} {SWING + 1e-6} {2 * SWING / (POINTS - 1)}",
              f"let vcm_v = v(vcm)[{POINTS // 2}]", "print vcm_v"]
    lines += [f"wrdata currents.txt " + " ".join(f"i(vmeas_{name})" for name in names), ".endc", ".end", ""]
    return "\n".join(lines), names


def currents(text, label, codes, vdd):
    """{name: current in uA at each sweep point}, out of the pump positive."""
    path = FOLDER / f"{label}.cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    body, names = deck(path, text, codes, vdd)
    folder = FOLDER / label
    log = ngspice.run(body, folder, label, minutes=10)
    columns = ngspice.wrdata(folder / "currents.txt", len(names))
    vcm = ngspice.values(log).get("vcm_v")
    if vcm is None:
        raise ngspice.SimulationError(f"{label} printed no vcm")
    if len(columns[0]) != POINTS:
        raise ngspice.SimulationError(f"{label}: {len(columns[0])} sweep points, expected {POINTS}")
    return {name: column * 1e6 for name, column in zip(names, columns[1:])}, vcm


def worst_mismatch(found, codes):
    """Largest up/dn mismatch in % over codes and sweep, as 200 |up - dn| / (up + dn)."""
    worst = 0.0
    for code in codes:
        up, dn = found[f"up{code}"], -found[f"dn{code}"]
        if np.any(up <= 0) or np.any(dn <= 0):
            raise ngspice.SimulationError(f"code {code}: a pump current has the wrong sign")
        worst = max(worst, float(np.max(200 * np.abs(up - dn) / (up + dn))))
    return worst


def main():
    text = Path(ngspice.netlist()).read_text()
    vdd = ngspice.supply()
    rscale = float(ngspice.header_value("rscale"))

    # NOMINAL, EVERY CODE
    found, vcm = currents(text, "nominal", LINEAR_CODES, vdd)
    middle = POINTS // 2
    unit = UNIT_UA / rscale
    up = np.array([found[f"up{code}"][middle] for code in LINEAR_CODES])
    dn = np.array([-found[f"dn{code}"][middle] for code in LINEAR_CODES])
    print(f"pump_vcm_v = {vcm:.4f}")
    for code in (10, 18, 31):
        print(f"pump_up{code}_ua = {up[code - 10]:.3f}")
        print(f"pump_dn{code}_ua = {dn[code - 10]:.3f}")
    print(f"pump_unit_err_pct = {100 * abs(np.mean((up + dn) / 2 / np.array(LINEAR_CODES)) / unit - 1):.3f}")
    codes = np.array(LINEAR_CODES, dtype=float)
    slope, offset = np.polyfit(codes, (up + dn) / 2, 1)
    linear = 100 * np.max(np.abs((up + dn) / 2 - (slope * codes + offset)) / (slope * codes))
    print(f"pump_linearity_pct = {linear:.3f}")
    print(f"pump_mismatch_pct = {worst_mismatch(found, LINEAR_CODES):.3f}")

    # SEEDS
    figures = {}
    for seed in SEEDS:
        seeded, _ = mismatch.rewrite(text, seed, cells={"charge_pump"})
        found, _ = currents(seeded, f"seed{seed}", MATCH_CODES, vdd)
        figures[seed] = worst_mismatch(found, MATCH_CODES)
        print(f"seed {seed}: {figures[seed]:.2f}%")
    seed, value = mismatch.worst(figures)
    print(f"pump_seed_worst = {seed}")
    print(f"pump_seed_mismatch_pct = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, cells.CellError, mismatch.MismatchError) as error:
        print(f"pump seeds bench failed: {error}", file=sys.stderr)
        sys.exit(1)
