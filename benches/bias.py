import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from veesample import cells, mismatch, ngspice  # noqa: E402

SEEDS = (101, 202, 303, 404, 505, 606, 707, 808, 909, 1010)
VREF = 0.35
CONSUMERS = {"cp": "charge_pump", "dac": "integral_dac", "reg": "vco_regulator"}
MATCHED = {"bias", "charge_pump", "integral_dac", "vco_regulator"}
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ngspice.ROOT / "build" / "bias" / ngspice.corner()))


def deck(netlist_path, text, vdd, supply_step):
    """The bias block into its three real consumers at rest: pump idle at code 18, DAC at mid code, regulator
    enabled into a ring-sized load. With supply_step, vdd steps by 10 mV for vcm's supply sensitivity."""
    low, high = "0", "vdd"
    pump = {"vdd": "vdd", "vss": "0", "up": low, "upb": high, "dn": low, "dnb": high, "code4": high,
            "code3": low, "code2": low, "code1": high, "code0": low, "ibias": "cp_in", "vcm": "vcm", "out": "out"}
    dac = {"vdd": "vdd", "vss": "0", "ibias": "dac_in", "code10": high, "iint": "iint"}
    dac.update({f"code{bit}": low for bit in range(10)})
    regulator = {"vdd": "vdd", "vss": "0", "ibias": "reg_in", "en": "en", "vreg": "vreg", "iint": "iint"}
    lines = [
        "Bias currents into their consumers",
        f".include {ngspice.header()}",
        f".include {netlist_path}",
        "",
        "* The operating point at ff fails on some seeds without a shunt on every node, and seed 404 failed with",
        "* 10 GOhm. 3 GOhm moves a copy by under 0.002%. KLU took a run from 4.4 s to 1.8 s with the currents",
        "* the same to 1e-8 (tt).",
        ".option rshunt=3e9",
        ".options klu",
        "",
        "* SUPPLY, REFERENCE AND ENABLE",
        f"Vdd vdd 0 {vdd}",
        "Vsense_bias vdd vdd_bias 0",
        f"Vref_source vref_source 0 {VREF}",
        "Rref vref_source vref 1k",
        "Ven en 0 {vdd}",
        "",
        "* BIAS AND ITS CONSUMERS",
        "Xbias vdd_bias 0 vref en cp_out dac_out reg_out vcm bias",
        "Vsense_cp cp_out cp_in 0",
        "Vsense_dac dac_out dac_in 0",
        "Vsense_reg reg_out reg_in 0",
        cells.instance("pump", "charge_pump", text, pump),
        "Xfilter out vcm 0 prop_filter",
        cells.instance("dac", "integral_dac", text, dac),
        cells.instance("regulator", "vco_regulator", text, regulator),
        "Rring vreg 0 470  $ the ring's 1 mA at 0.47 V",
    ]
    # The integral port moves to the ring. Without a regulator input, the DAC drives the port's 27 mV.
    if "iint" not in cells.ports(text, "vco_regulator"):
        lines.append("Vport iint 0 0.027")
    lines += [
        "",
        ".control",
        "op",
        "let ibias_cp_ua = i(vsense_cp)*1e6",
        "let ibias_dac_ua = i(vsense_dac)*1e6",
        "let ibias_reg_ua = i(vsense_reg)*1e6",
        "let vcm_v = v(vcm)",
        "let cp_in_v = v(cp_in)",
        "let dac_in_v = v(dac_in)",
        "let reg_in_v = v(reg_in)",
        "let bias_supply_ua = i(vsense_bias)*1e6",
        "print ibias_cp_ua ibias_dac_ua ibias_reg_ua vcm_v cp_in_v dac_in_v reg_in_v bias_supply_ua",
    ]
    if supply_step:
        lines += [
            f"dc Vdd {vdd} {vdd + 0.01:.4f} 0.01",
            "let vcm_vdd_mv_per_mv = (v(vcm)[1]-v(vcm)[0])/0.01",
            "print vcm_vdd_mv_per_mv",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(text, name, vdd, ideal_ua, supply_step=False):
    path = FOLDER / f"{name}.cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    found = ngspice.values(ngspice.run(deck(path, text, vdd, supply_step), FOLDER, name, minutes=5))
    wanted = [f"ibias_{key}_ua" for key in CONSUMERS] + ["vcm_v", "bias_supply_ua"]
    wanted += ["vcm_vdd_mv_per_mv"] if supply_step else []
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ngspice.SimulationError(f"{name} printed no {', '.join(missing)}")
    errors = {key: 100 * (found[f"ibias_{key}_ua"] / ideal_ua - 1) for key in CONSUMERS}
    return found, errors


def main():
    text = Path(ngspice.netlist()).read_text()
    vdd = ngspice.supply()
    rscale = float(ngspice.header_value("rscale"))
    ideal_ua = VREF / (cells.resistor(text, "bias", "Rb") * rscale) * 1e6

    # NOMINAL
    found, errors = measure(text, "nominal", vdd, ideal_ua, supply_step=True)
    print(f"ibias_ideal_ua = {ideal_ua:.4f}")
    for key, error in errors.items():
        print(f"ibias_{key}_ua = {found[f'ibias_{key}_ua']:.4f}")
        print(f"ibias_{key}_in_v = {found[f'{key}_in_v']:.4f}")
        print(f"ibias_{key}_err_pct = {abs(error):.3f}")
    print(f"ibias_err_pct = {max(abs(error) for error in errors.values()):.3f}")
    print(f"vcm_v = {found['vcm_v']:.4f}")
    print(f"vcm_vdd_mv_per_mv = {abs(found['vcm_vdd_mv_per_mv']):.6f}")
    print(f"bias_power_uw = {found['bias_supply_ua'] * vdd:.2f}")

    # SEEDS
    worst = {}
    for seed in SEEDS:
        seeded, _ = mismatch.rewrite(text, seed, cells=MATCHED)
        _, errors = measure(seeded, f"seed{seed}", vdd, ideal_ua)
        key = max(errors, key=lambda name: abs(errors[name]))
        worst[seed] = errors[key]
        print(f"seed {seed}: " + ", ".join(f"{name} {value:+.2f}%" for name, value in errors.items()))
    seed, error = mismatch.worst(worst)
    print(f"ibias_seed_worst = {seed}")
    print(f"ibias_seed_err_pct = {abs(error):.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, cells.CellError, mismatch.MismatchError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
