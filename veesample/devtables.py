import argparse
import contextlib
import csv
import os
from pathlib import Path

import numpy as np

from veesample import measure, ngspice

MODELS = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt"]
CORNERS = ["tt", "ss", "ff"]
SHAPES = [(21, 1), (21, 2), (21, 4), (42, 1), (84, 1)]  # (l in nm, nfin)
DRAIN_STEP = 0.01     # V, drain step for gds
GATE_STEP = 0.005     # V
FLOOR = 1e-9          # A a fin, lowest current kept
TABLES = ngspice.ROOT / "build" / "tables"
COLUMNS = ["corner", "model", "l_nm", "nfin", "vgs", "id", "gm", "gds", "gm_id", "id_per_fin"]


@contextlib.contextmanager
def at_corner(name):
    saved = os.environ.get("SIGNOFF_CORNER")
    os.environ["SIGNOFF_CORNER"] = name
    try:
        yield
    finally:
        if saved is None:
            del os.environ["SIGNOFF_CORNER"]
        else:
            os.environ["SIGNOFF_CORNER"] = saved


def _label(model, length, fins, side):
    return f"{model}_l{length}_f{fins}_{side}"


# DC SWEEP

def sweep_deck(header, vdd, models=MODELS, shapes=SHAPES, step=GATE_STEP):
    """One deck that sweeps every device's gate at Vds = vdd/2 +- DRAIN_STEP/2 and writes one file a polarity.

    PMOS devices sit with source and bulk at ground and gate and drain negative, so one gate sweep of either sign
    serves a whole polarity.
    """
    lines = ["devtables dc sweep", f".include {header}", "",
             "Vgate_n gate_n 0 0", "Vgate_p gate_p 0 0",
             f"Vdrain_n_lo drain_n_lo 0 {vdd / 2 - DRAIN_STEP / 2:.6f}",
             f"Vdrain_n_hi drain_n_hi 0 {vdd / 2 + DRAIN_STEP / 2:.6f}",
             f"Vdrain_p_lo drain_p_lo 0 {-(vdd / 2 - DRAIN_STEP / 2):.6f}",
             f"Vdrain_p_hi drain_p_hi 0 {-(vdd / 2 + DRAIN_STEP / 2):.6f}", ""]
    probes = {"n": [], "p": []}
    for model in models:
        polarity = model[0]
        for length, fins in shapes:
            for side in ("lo", "hi"):
                label = _label(model, length, fins, side)
                lines.append(f"Vprobe_{label} drain_{polarity}_{side} d_{label} 0")
                lines.append(f"N{label} d_{label} gate_{polarity} 0 0 {model} l={length}n nfin={fins}")
                probes[polarity].append(label)

    lines += ["", ".control"]
    for polarity, sign in (("n", 1), ("p", -1)):
        if probes[polarity]:
            lines.append(f"dc Vgate_{polarity} 0 {sign * vdd:.6f} {sign * step:.6f}")
            currents = " ".join(f"i(Vprobe_{label})" for label in probes[polarity])
            lines.append(f"wrdata sweep_{polarity}.txt {currents}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def gm_id_rows(corner, folder, models=MODELS, shapes=SHAPES, step=GATE_STEP):
    """Rows of COLUMNS for every device and gate voltage at one corner. PMOS rows hold magnitudes (Vsg, Isd)."""
    with at_corner(corner):
        header, vdd = ngspice.header(), ngspice.supply()
        deck, probes = sweep_deck(header, vdd, models, shapes, step)
        ngspice.run(deck, folder, f"sweep_{corner}", minutes=10)

    rows = []
    for polarity, sign in (("n", 1), ("p", -1)):
        if not probes[polarity]:
            continue
        gate, *currents = ngspice.wrdata(Path(folder) / f"sweep_{polarity}.txt", len(probes[polarity]))
        vgs = sign * gate
        current = dict(zip(probes[polarity], currents))
        for model in [name for name in models if name[0] == polarity]:
            for length, fins in shapes:
                low = sign * current[_label(model, length, fins, "lo")]
                high = sign * current[_label(model, length, fins, "hi")]
                drain = (low + high) / 2
                gm = np.gradient(drain, vgs)
                gds = (high - low) / DRAIN_STEP

                # Rows below FLOOR are dropped. Near 1 pA the solver's abstol shows in the gradient and gm/Id
                # climbs past the thermal limit (about 39/V at 25 C).
                for index in np.flatnonzero(drain / fins >= FLOOR):
                    rows.append({"corner": corner, "model": model, "l_nm": length, "nfin": fins,
                                 "vgs": vgs[index], "id": drain[index], "gm": gm[index], "gds": gds[index],
                                 "gm_id": gm[index] / drain[index], "id_per_fin": drain[index] / fins})
    return rows


# INVERTER DELAY

def delay_deck(header, vdd, flavours=("rvt", "lvt"), fanouts=(1, 4), fins=2):
    """Chains of four inverters, each output driving the next stage and fanout-1 dummies. Stage 3 is measured."""
    lines = ["devtables inverter delay", f".include {header}", ""]
    for flavour in flavours:
        lines += [f".subckt devtables_inverter_{flavour} in out vdd vss",
                  f"Nn out in vss vss nmos_{flavour} l=21n nfin={fins}",
                  f"Np out in vdd vdd pmos_{flavour} l=21n nfin={fins}",
                  ".ends", ""]
    lines += [f"Vsupply vdd 0 {vdd:.6f}", f"Vinput in 0 pulse(0 {vdd:.6f} 100p 10p 10p 190p 400p)", ""]

    nodes = []
    for flavour in flavours:
        for fanout in fanouts:
            chain = f"{flavour}_fo{fanout}"
            previous = "in"
            for stage in range(1, 5):
                node = f"{chain}_s{stage}"
                lines.append(f"X{chain}_{stage} {previous} {node} vdd 0 devtables_inverter_{flavour}")
                lines.append(f"Cw_{node} {node} 0 {{cwire}}")
                for dummy in range(1, fanout):
                    lines.append(f"X{chain}_{stage}_load{dummy} {node} {node}_load{dummy} vdd 0 "
                                 f"devtables_inverter_{flavour}")
                    lines.append(f"Cw_{node}_load{dummy} {node}_load{dummy} 0 {{cwire}}")
                previous = node
            nodes += [f"{chain}_s2", f"{chain}_s3"]
    lines += ["", ".control", "tran 0.25p 900p",
              "wrdata delay.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end", ""]
    return "\n".join(lines), nodes


def delay_rows(corner, folder, flavours=("rvt", "lvt"), fanouts=(1, 4)):
    """Rise, fall and mean delay of stage 3 of each chain at one corner, from the second input cycle."""
    with at_corner(corner):
        header, vdd = ngspice.header(), ngspice.supply()
        deck, nodes = delay_deck(header, vdd, flavours, fanouts)
        ngspice.run(deck, folder, f"delay_{corner}", minutes=10)

    time, *voltages = ngspice.wrdata(Path(folder) / "delay.txt", len(nodes))
    wave = dict(zip(nodes, voltages))
    rows = []
    for flavour in flavours:
        for fanout in fanouts:
            chain = f"{flavour}_fo{fanout}"
            drive, load = wave[f"{chain}_s2"], wave[f"{chain}_s3"]

            # second cycle, so the chain has settled
            drive_rise = measure.crossings(time, drive, vdd / 2, "rise", minimum=2)[1]
            drive_fall = measure.crossings(time, drive, vdd / 2, "fall", minimum=2)[1]
            load_fall = measure.crossings(time, load, vdd / 2, "fall", minimum=2)[1]
            load_rise = measure.crossings(time, load, vdd / 2, "rise", minimum=2)[1]
            fall, rise = load_fall - drive_rise, load_rise - drive_fall
            if not (0 < fall < 100e-12 and 0 < rise < 100e-12):
                raise ngspice.SimulationError(f"{chain} at {corner}: delays {fall:.3g}, {rise:.3g} s out of range")
            rows.append({"corner": corner, "flavour": flavour, "fanout": fanout, "nfin": 2,
                         "fall_ps": fall * 1e12, "rise_ps": rise * 1e12, "delay_ps": (fall + rise) / 2 * 1e12})
    return rows


# TABLES

def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()}
                         for row in rows)
    return path


def at_current(rows, model, current_per_fin, length=21, fins=1):
    """gm/Id and Vgs of one device where Id/nfin equals current_per_fin, interpolated on log current."""
    chosen = [row for row in rows if row["model"] == model and row["l_nm"] == length and row["nfin"] == fins]
    current = np.array([row["id_per_fin"] for row in chosen])
    ratio = np.array([row["gm_id"] for row in chosen])
    vgs = np.array([row["vgs"] for row in chosen])
    usable = current > 0
    if not np.all(np.diff(current[usable]) > 0):
        raise ValueError(f"{model} current does not rise steadily with Vgs")
    if not current[usable][0] < current_per_fin < current[usable][-1]:
        raise ValueError(f"{model} never carries {current_per_fin:.3g} A a fin")
    where = np.log(current_per_fin)
    return (float(np.interp(where, np.log(current[usable]), ratio[usable])),
            float(np.interp(where, np.log(current[usable]), vgs[usable])))


def summary(gm_rows, delays, currents=(0.3e-6, 1e-6, 3e-6, 10e-6, 20e-6)):
    lines = ["gm/Id (1/V) against Id/fin at l 21n, nfin 1, Vds vdd/2, " + gm_rows[0]["corner"]]
    lines.append(f"{'model':10}" + "".join(f"{current * 1e6:>9.1f} uA" for current in currents))
    for model in MODELS:
        cells = []
        for current in currents:
            try:
                cells.append(f"{at_current(gm_rows, model, current)[0]:>12.1f}")
            except ValueError:
                cells.append(f"{'-':>12}")
        lines.append(f"{model:10}" + "".join(cells))
    lines += ["", "inverter delay (ps), nfin 2, l 21n, cwire on every node",
              f"{'corner':8}{'flavour':9}{'FO1':>8}{'FO4':>8}"]
    for corner in dict.fromkeys(row["corner"] for row in delays):
        for flavour in dict.fromkeys(row["flavour"] for row in delays):
            by_fanout = {row["fanout"]: row["delay_ps"] for row in delays
                         if row["corner"] == corner and row["flavour"] == flavour}
            lines.append(f"{corner:8}{flavour:9}{by_fanout[1]:>8.2f}{by_fanout[4]:>8.2f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=None, help="tt ss ff unless signoff set one header")
    parser.add_argument("--out", type=Path, default=TABLES)
    arguments = parser.parse_args()

    # signoff's header holds one corner only
    corners = arguments.corners or ([ngspice.corner()] if os.environ.get("SIGNOFF_HEADER") else CORNERS)

    delays, first = [], None
    for corner in corners:
        rows = gm_id_rows(corner, arguments.out / "runs" / corner)
        write_csv(arguments.out / f"gm_id_{corner}.csv", rows)
        delays += delay_rows(corner, arguments.out / "runs" / corner)
        first = first or rows
    write_csv(arguments.out / "inverter_delay.csv", delays)
    print(summary(first, delays))


if __name__ == "__main__":
    main()
