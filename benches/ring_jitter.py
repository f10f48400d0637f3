import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear  # noqa: E402
from veesample import isf, measure, ngspice, vco  # noqa: E402

TARGET = 4.5e9
STEP = "1p"
CHARGE = 0.1e-15               # about 1% of a node's swing charge, well inside the linear response
KICKS = 30
SPACING = 4                    # whole cycles between kicks, so each kick's amplitude disturbance dies out
SETTLE = 6e-9
BIAS_POINTS = 12
NODES = ("out_p", "xring.p1", "xring.p2", "out_n", "xring.n1", "xring.n2")
# Devices that feed every stage alike: the proportional port's input, mirror and ctrl diode, and the integral
# port's diode and mirror.
PORT = ("nin", "rdegen", "nmirror_diode", "nmirror_out", "nctrl_diode")
INTEGRAL = ("niint_diode", "nint_copy", "nint_diode")
SHARED = PORT + INTEGRAL
LISTED = 8
NOISE_CYCLES = 200
NOISE_SAMPLE = 5e-12           # below a thirtieth of a period, so the held samples are white to the third harmonic
NOISE_SEED = 11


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
    lines += ["", "* HOLDS", "* Each ring node is held at its value at the bias point; sense carries the noise current",
              "* that out_p's devices drive into its source."] + isf.holds(NODES, "out_p")
    lines += [".options sparse", ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, values in enumerate(points):
        lines += [f"alter {isf.hold_name(node)} {value:.5f}" for node, value in zip(NODES, values)]
        lines += ["noise v(sense) vvreg dec 10 1e3 1e9 1", "setplot noise1", f"wrdata bias{index}.dat all",
                  f"echo bias {index} done", "setplot const", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def port_deck(tuned, vdd, current, values):
    """The noise that reaches ctrl, referred to vprop through the source at the port's centre."""
    lines = head("port noise referred to vprop", vdd, tuned) + ["", "* RING"] + ring("", current)
    centre = f"vcentre prop_source 0 {vco.PORT_CENTRE[ngspice.corner()]}"
    lines[lines.index(centre)] = centre + " ac 1"
    lines += ["", "* HOLDS"] + isf.holds(NODES, "out_p")
    lines += [".options sparse", ".control", "set wr_vecnames", "set wr_singlescale"]
    lines += [f"alter {isf.hold_name(node)} {value:.5f}" for node, value in zip(NODES, values)]
    lines += ["noise v(xring.ctrl) vcentre dec 10 1e3 1e9 1", "setplot noise1", "wrdata port.dat all",
              "echo port done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain(path):
    """Gain from the input source to the output of a noise1 wrdata file, onoise over inoise at each frequency."""
    names = Path(path).read_text().split("\n", 1)[0].split()
    if "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise ngspice.SimulationError(f"{Path(path).name} has no output or input noise")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    output, referred = table[:, names.index("onoise_spectrum")], table[:, names.index("inoise_spectrum")]
    if np.any(referred <= 0):
        raise ngspice.SimulationError(f"{Path(path).name} has no input-referred noise")
    return output / referred


def suffixed(node, suffix):
    head, dot, tail = node.partition(".")
    return f"{head}{suffix}{dot}{tail}"


def noise_run_deck(tuned, vdd, current, sigma, stop):
    lines = head("two rings, one with white noise at each node", vdd, tuned) + ["", "* RINGS"]
    lines += ring("_noisy", current) + ring("", current)
    lines += ["", "* NOISE", f"* A Gaussian current into each node of the noisy ring, a new sample every "
              f"{NOISE_SAMPLE * 1e12:g} ps."]
    lines += [f"inoise{index} 0 {suffixed(node, '_noisy')} trrandom(2 {NOISE_SAMPLE:.3g} 0 {sigma:.6g} 0)"
              for index, node in enumerate(NODES)]
    lines += ["", ".ic v(out_p)=0 v(xring.p1)=0.4 v(out_n)=0.4 v(xring.n1)=0 "
              "v(out_p_noisy)=0 v(xring_noisy.p1)=0.4 v(out_n_noisy)=0.4 v(xring_noisy.n1)=0",
              ".control", f"setseed {NOISE_SEED}", f"tran {STEP} {stop:.6g} {SETTLE:.6g} {STEP}",
              "wrdata noisy.dat v(out_p_noisy) v(out_p)", "echo noisy done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_shaping(bandwidth=isf.LOOP_BANDWIDTH):
    """|1 - T|^2 of the linear loop at its nominal figures, integral path linearised, pump set for bandwidth."""
    loop = linear.Loop(integral_rate=linear.integral_rate(linear.KINT))
    loop = replace(loop, current=linear.current_for_bandwidth(loop, bandwidth))
    # The sampled loop is defined below half the reference only, which is also the band's top edge.
    top = linear.FREF / 2 * (1 - 1e-6)
    return lambda frequency: np.abs(1 - loop.closed_loop(np.minimum(frequency, top))) ** 2


def shares(names, devices, frequency, offset):
    """Each device's share of the ring's phase noise at offset in percent, largest first."""
    at = np.array([np.interp(np.log(offset), np.log(frequency), row) for row in devices])
    order = np.argsort(at)[::-1]
    return [(names[index], 100 * at[index] / at.sum()) for index in order]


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
    totals, flickers, names = [], [], None
    for index in range(BIAS_POINTS):
        if f"bias {index} done" not in log:
            raise ngspice.SimulationError(f"bias: point {index} did not finish")
        frequency, found, total, flicker = isf.read_devices(work / f"bias{index}.dat", "xring")
        if names is not None and found != names:
            raise ngspice.SimulationError(f"bias: point {index} lists other devices")
        names = found
        totals.append(total)
        flickers.append(flicker)
    missing = [name for name in SHARED if name not in names]
    if missing:
        raise ngspice.SimulationError(f"bias: no noise from shared devices {missing}")

    # PHASE NOISE
    weights = isf.at_phases(phases, gamma, (instants - first) / measured)
    devices = isf.device_phase_noise(frequency, np.array(totals), np.array(flickers), weights,
                                     [name in SHARED for name in names], len(NODES))
    density = devices.sum(axis=0)
    slow = isf.device_phase_noise(frequency, np.array(flickers), np.array(flickers), weights,
                                  [name in SHARED for name in names], len(NODES)).sum(axis=0)
    power = tuned["vreg_v"] * tuned["ring_supply_a"]
    for offset in (1e5, 1e6, 1e7):
        value = float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density))))
        flicker = float(np.interp(np.log(offset), np.log(frequency), slow)) / value
        print(f"ring_phase_noise_{int(offset / 1e3)}khz_dbc = {isf.dbc(value):.2f}")
        print(f"ring_flicker_{int(offset / 1e3)}khz_pct = {100 * flicker:.1f}")
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(density))))
    print(f"ring_power_mw = {power * 1e3:.4f}")
    print(f"ring_fom_dbc = {isf.dbc(at_1mhz) - 20 * np.log10(1 / measured / 1e6) + 10 * np.log10(power / 1e-3):.2f}")
    for name, share in shares(names, devices, frequency, 1e6)[:LISTED]:
        print(f"ring_noise_1mhz_{name}_pct = {share:.1f}")
    port = np.array([name in PORT for name in names])
    integral = np.array([name in INTEGRAL for name in names])
    groups = (("port", port), ("integral", integral), ("stages", ~(port | integral)))
    at_10mhz = float(np.exp(np.interp(np.log(1e7), np.log(frequency), np.log(density))))
    for label, part in groups:
        value = float(np.exp(np.interp(np.log(1e7), np.log(frequency), np.log(devices[part].sum(axis=0)))))
        print(f"ring_{label}_10000khz_pct = {100 * value / at_10mhz:.1f}")

    # PORT THROUGH KVP
    # The port's noise referred to vprop and taken through Kvp, against its share from the ISF.
    log = ngspice.run(port_deck(tuned, vdd, current, points[0]), work, "port", minutes=10)
    if "port done" not in log:
        raise ngspice.SimulationError("port did not finish")
    port_frequency, _, port_total, _ = isf.read_devices(work / "port.dat", "xring")
    referred = port_total.sum(axis=0) / gain(work / "port.dat") ** 2
    port_isf = devices[port].sum(axis=0)
    print(f"ring_kvp_ghz_per_v = {tuned['kvp_hz_per_v'] / 1e9:.4f}")
    for offset in (1e6, 1e7):
        label = int(offset / 1e3)
        value = float(np.exp(np.interp(np.log(offset), np.log(port_frequency), np.log(referred))))
        print(f"ring_port_noise_{label}khz_nv = {np.sqrt(value) * 1e9:.2f}")
        print(f"ring_port_kvp_{label}khz_dbc = {isf.dbc(tuned['kvp_hz_per_v'] ** 2 * value / offset ** 2):.2f}")
        value = float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(port_isf))))
        print(f"ring_port_isf_{label}khz_dbc = {isf.dbc(value):.2f}")

    # JITTER
    carrier = 1 / measured
    shaping = loop_shaping()
    for label, part in groups:
        print(f"ring_jitter_{label}_ps = "
              f"{isf.jitter(frequency, devices[part].sum(axis=0), carrier, shaping=shaping) * 1e12:.4f}")
    print(f"ring_jitter_flicker_ps = {isf.jitter(frequency, slow, carrier, shaping=shaping) * 1e12:.4f}")
    print(f"ring_jitter_free_ps = {isf.jitter(frequency, density, carrier, shaping=lambda grid: 1.0) * 1e12:.4f}")
    print(f"ring_jitter_first_order_ps = {isf.jitter(frequency, density, carrier) * 1e12:.4f}")
    print(f"ring_jitter_ps = {isf.jitter(frequency, density, carrier, shaping=shaping) * 1e12:.4f}")

    # CROSS-CHECK
    # Stationary white noise at each node of a free-running ring, at the cycle's mean of out_p's white level,
    # against the period jitter the sensitivity predicts for it. The quiet twin gives the run's own floor.
    white_level = float(np.mean(np.sum(np.array(totals)[:, :, -1] - np.array(flickers)[:, :, -1], axis=1)))
    sigma = np.sqrt(white_level / (2 * NOISE_SAMPLE))
    stop = SETTLE + (NOISE_CYCLES + 2) * period
    log = ngspice.run(noise_run_deck(tuned, vdd, current, sigma, stop), work, "noisy", minutes=40)
    if "noisy done" not in log:
        raise ngspice.SimulationError("noisy did not finish")
    time, noisy, quiet = ngspice.wrdata(work / "noisy.dat", 2)
    noisy_periods = np.diff(measure.crossings(time, noisy, level, "rise", minimum=NOISE_CYCLES // 2))
    quiet_periods = np.diff(measure.crossings(time, quiet, level, "rise", minimum=NOISE_CYCLES // 2))
    flat = np.full((BIAS_POINTS, 1, frequency.size), white_level)
    predicted = isf.device_phase_noise(frequency, flat, np.zeros_like(flat), weights, [False], len(NODES))[0, -1]
    print(f"ring_white_level_a2hz = {white_level:.4g}")
    print(f"ring_period_jitter_fs = {np.std(noisy_periods) * 1e15:.2f}")
    print(f"ring_period_jitter_quiet_fs = {np.std(quiet_periods) * 1e15:.2f}")
    expected = isf.period_jitter(predicted * (2 * np.pi * frequency[-1]) ** 2, measured)
    print(f"ring_period_jitter_isf_fs = {expected * 1e15:.2f}")
    print(f"ring_period_jitter_ratio = {np.std(noisy_periods) / expected:.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"ring_jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
