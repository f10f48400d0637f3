import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import isf, measure, ngspice, vco  # noqa: E402

TARGET = 4.5e9
STEP = "1p"
CHARGE = 0.1e-15               # about 1% of a node's swing charge, well inside the linear response
KICKS = 30
SPACING = 4                    # whole cycles between kicks, so each kick's amplitude disturbance dies out
SETTLE = 6e-9
BIAS_POINTS = 12
NODES = ("out_p", "xring.p1", "xring.p2", "out_n", "xring.n1", "xring.n2")
HOLDS = ("out_p", "p1", "p2", "out_n", "n1", "n2")


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "ring_jitter"
    return ngspice.ROOT / "build" / "ring_jitter" / ngspice.corner()


def head(title, vdd, tuned):
    band = vco.bits(tuned["band"], 5)
    return [
        f"* {title}",
        f".include {ngspice.header()}",
        f".include {ngspice.netlist()}",
        ".options rshunt=1e10",
        "",
        "* SUPPLIES AND CONTROLS",
        "* vreg is held at the regulator's operating value and vprop at the port's centre, so only the ring's",
        "* own devices move its phase.",
        f"vvreg vreg 0 {tuned['vreg_v']:.5f}",
        f"vcentre prop_source 0 {vco.PORT_CENTRE[ngspice.corner()]}",
        "rprop prop_source vprop 1k",
    ] + [f"vband{index} band{index} 0 {level * vdd}" for index, level in zip(reversed(range(5)), band)]


def dac_current(tuned, vdd, work):
    """The DAC's current into the ring's integral port at the operating code, from an operating point."""
    code = vco.bits(tuned["dac_code"], 11)
    lines = head("integral current at the operating code", vdd, tuned) + [
        f"vdd vdd 0 {vdd}", "vvref vref_source 0 0.35", "rvref vref_source vref 1k", f"ven en 0 {vdd}",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "ncp_diode ibias_cp ibias_cp 0 0 nmos_rvt l=21n nfin=2",
        "nreg_diode ibias_reg ibias_reg 0 0 nmos_rvt l=21n nfin=2",
        "xdac vdd 0 ibias_dac " + " ".join(f"code{index}" for index in reversed(range(11))) + " dac_out integral_dac",
        "vsense dac_out iint 0",
        "xring vreg 0 vprop band4 band3 band2 band1 band0 iint out_p out_n ring_vco",
    ] + [f"vcode{index} code{index} 0 {level * vdd}" for index, level in zip(reversed(range(11)), code)] + [
        ".control", "op", "let found = i(vsense)", "echo dac_current_a = $&found", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", work, "dac", minutes=5)
    found = ngspice.values(log).get("dac_current_a")
    if found is None:
        raise ngspice.SimulationError("dac: no current printed")
    return found


def ring(suffix, current):
    """A ring with its integral current and a next-stage load on each side, nodes suffixed."""
    return [
        f"iint{suffix} 0 iint{suffix} {current:.6g}",
        f"xring{suffix} vreg 0 vprop band4 band3 band2 band1 band0 iint{suffix} out_p{suffix} out_n{suffix} ring_vco",
        f"cload_p{suffix} out_p{suffix} 0 2f",
        f"cload_n{suffix} out_n{suffix} 0 2f",
    ]


def kick_deck(tuned, vdd, current, kicks, stop):
    lines = head("two rings, one kicked", vdd, tuned) + ["", "* RINGS"] + ring("_kicked", current) + ring("", current)
    pulses = [(0.0, 0.0)]
    for kick in kicks:
        pulses += [(kick - 1e-12, 0.0), (kick, CHARGE / 1e-12), (kick + 1e-12, 0.0)]
    lines += ["", "* KICKS", "* Triangles of 2 ps at the base, each carrying CHARGE into out_p of the kicked ring.",
              "ikick 0 out_p_kicked pwl(" + " ".join(f"{when:.6e} {level:.6g}" for when, level in pulses) + ")",
              "", ".ic v(out_p)=0 v(xring.p1)=0.4 v(out_n)=0.4 v(xring.n1)=0 "
              "v(out_p_kicked)=0 v(xring_kicked.p1)=0.4 v(out_n_kicked)=0.4 v(xring_kicked.n1)=0",
              ".control", f"tran {STEP} {stop:.6g} 4n {STEP}",
              "wrdata kicks.dat v(out_p_kicked) " + " ".join(f"v({node})" for node in NODES),
              "echo kicks done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(tuned, vdd, current, points):
    lines = head("ring noise at its bias points", vdd, tuned) + ["", "* RING"] + ring("", current)
    lines[lines.index(f"vvreg vreg 0 {tuned['vreg_v']:.5f}")] = f"vvreg vreg 0 {tuned['vreg_v']:.5f} ac 1"
    lines += ["", "* HOLDS", "* Each ring node is held at its value at the bias point through 1 ohm, so the noise",
              "* voltage across the holder of out_p is its noise current."]
    for node, name in zip(NODES, HOLDS):
        lines += [f"vhold_{name} hold_{name} 0 0", f"rhold_{name} {node} hold_{name} 1"]
    lines += [".options sparse", ".control"]
    for index, values in enumerate(points):
        lines += [f"alter vhold_{name} {value:.5f}" for name, value in zip(HOLDS, values)]
        lines += ["noise v(out_p,hold_out_p) vvreg dec 10 1e3 1e9", "setplot noise1",
                  f"wrdata bias{index}.dat onoise_spectrum", f"echo bias {index} done", "setplot const",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    work = folder()
    vdd = ngspice.supply()
    tuned = vco.tune(TARGET, work / "presets", step="2p")
    current = dac_current(tuned, vdd, work)
    print(f"ring_jitter_band = {tuned['band']}")
    print(f"ring_jitter_dac_code = {tuned['dac_code']}")

    # KICKS
    period = 1 / tuned["frequency_hz"]
    kicks = SETTLE + np.arange(KICKS) * (SPACING + 1 / KICKS) * period + 0.3 * period
    stop = kicks[-1] + (SPACING + 2) * period
    log = ngspice.run(kick_deck(tuned, vdd, current, kicks, stop), work, "kicks", minutes=40)
    if "kicks done" not in log:
        raise ngspice.SimulationError("kicks did not finish")
    time, kicked, *nodes = ngspice.wrdata(work / "kicks.dat", 1 + len(NODES))
    level = tuned["vreg_v"] / 2
    edges_kicked = measure.crossings(time, kicked, level, "rise", minimum=KICKS * SPACING)
    edges = measure.crossings(time, nodes[0], level, "rise", minimum=KICKS * SPACING)
    measured = float(np.mean(np.diff(edges)))
    phases, shifts = isf.phase_steps(edges_kicked, edges, kicks, measured, measured / 2)
    phases, gamma = isf.sensitivity(phases, shifts, measured, CHARGE)
    print(f"ring_frequency_ghz = {1 / measured / 1e9:.4f}")
    print(f"isf_rms_rad_per_fc = {np.sqrt(np.mean(gamma ** 2)) * 1e-15:.5f}")
    print(f"isf_mean_rad_per_fc = {np.mean(gamma) * 1e-15:.5f}")

    # BIAS POINTS
    # Instants evenly spread over one cycle of the unkicked ring before the first kick.
    first = edges[edges < kicks[0] - period][-2]
    instants = first + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [[float(np.interp(instant, time, node)) for node in nodes] for instant in instants]
    log = ngspice.run(noise_deck(tuned, vdd, current, points), work, "bias", minutes=20)
    currents = []
    for index in range(BIAS_POINTS):
        if f"bias {index} done" not in log:
            raise ngspice.SimulationError(f"bias: point {index} did not finish")
        frequency, density = ngspice.wrdata(work / f"bias{index}.dat", 1)
        currents.append(density ** 2)
    weights = isf.at_phases(phases, gamma, (instants - first) / measured)
    density = isf.phase_density(frequency, np.array(currents), weights, len(NODES))
    for offset in (1e5, 1e6, 1e7):
        value = float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density))))
        print(f"ring_phase_noise_{int(offset / 1e3)}khz_dbc = {10 * np.log10(value / 2):.2f}")
    print(f"ring_jitter_ps = {isf.jitter(frequency, density, 1 / measured) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"ring_jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
