import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import measure, ngspice, vco  # noqa: E402

ROOT = ngspice.ROOT
COSIM = ROOT / "build" / "cosim" / "integral_cosim.so"

FREF = 250e6
PERIOD = 1 / FREF
DIVIDE = 18
TARGET = DIVIDE * FREF
STEP = 100e-12                 # initial phase error, fb lagging
CYCLES = 40                    # reference edges simulated
JUDGED_FROM = 30               # row counts from this reference cycle on
POWER_CYCLES = 8               # last cycles averaged for power
PUMP_CODE = 18                 # the register's default: the row holds whether or not calibration ran
PUMP_UNIT = 5e-6
FILTER_R = 2.7e3
STATIC_ERROR = 15e-12          # least static phase error of the DAC preset, proportional path alone
PRESET_ATTEMPTS = 3
EDGE = 20e-12
SOURCE_OHMS = 500
LOGIC_OHMS = 1e3
MAX_STEP = "2p"


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "loop" / ngspice.corner()


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# PRESET CODES

def static_error(tuned, code, work, name):
    """Static phase error in s that the proportional path alone must hold with the DAC at code.

    The chain runs at code with vprop at vcm and 20 mV either side; the vprop offset that brings it to the
    target comes from a quadratic through the three points, so the port's own curve is used and no chord.
    The pump's mean current over a period then has to carry that offset through R.
    """
    offsets = (-vco.KVP_OFFSET, 0.0, vco.KVP_OFFSET)
    found = vco.simulate([(tuned["band"], code)], work / "presets", offsets=offsets, name=name, step=MAX_STEP)[0, :, 0]
    curve = np.polynomial.Polynomial.fit(found - TARGET, offsets, 2)
    needed = float(curve(0.0))
    if abs(needed) > 2 * vco.KVP_OFFSET:
        raise ngspice.SimulationError(f"DAC code {code} needs {needed * 1e3:.1f} mV on vprop, outside the fit")
    return needed / (PUMP_CODE * PUMP_UNIT * FILTER_R * FREF), found[1]


def presets(work):
    """Band and DAC code for 4.5 GHz from a short run of the loaded oscillator, then a DAC preset whose measured
    static error is at least STATIC_ERROR, so that a dead or reversed integral path fails the row."""
    tuned = vco.tune(TARGET, work / "presets", step=MAX_STEP)
    loop_gain = tuned["kvp_hz_per_v"] * PUMP_CODE * PUMP_UNIT * FILTER_R * FREF
    offset = max(1, round(1.2 * STATIC_ERROR * loop_gain / tuned["hz_per_code"]))
    for attempt in range(PRESET_ATTEMPTS):
        preset = int(np.clip(tuned["dac_code"] - offset, 0, 2047))
        error, frequency = static_error(tuned, preset, work, f"static{attempt}")
        if error >= STATIC_ERROR:
            break
        offset = int(np.ceil(offset * 1.1 * STATIC_ERROR / max(error, STATIC_ERROR / 10)))
    else:
        raise ngspice.SimulationError(f"no DAC preset gave {STATIC_ERROR * 1e12:.0f} ps of static error "
                                      f"in {PRESET_ATTEMPTS} attempts (last {error * 1e12:.1f} ps)")
    tuned |= {"dac_preset": preset, "dac_offset": tuned["dac_code"] - preset, "loop_gain": loop_gain,
              "static_error": error, "preset_frequency_hz": frequency}
    return tuned


# DECK

def reference_source(first_edge, vdd, stop):
    """Reference as a PWL of real edges; held low when first_edge is None."""
    if first_edge is None:
        return "vrefclk refsrc 0 0"
    points = [(0.0, 0.0)]
    edge = first_edge
    while edge < stop:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + PERIOD / 2 - EDGE / 2, vdd), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
        edge += PERIOD
    text = " ".join(f"{when:.6e} {level:g}" for when, level in points)
    return f"vrefclk refsrc 0 pwl({text})"


def deck(tuned, vdd, first_edge, stop, record):
    band = bits(tuned["band"], 5)
    pump = bits(PUMP_CODE, 5)
    preset = bits(tuned["dac_preset"], 11)
    lines = [
        "* closed loop on transistors",
        f".include {ngspice.header()}",
        f".include {ngspice.netlist()}",
        "",
        "* SUPPLIES AND REFERENCE",
        f"vdd vdd 0 {vdd}",
        "vvref vrefsrc 0 0.35",
        "rvref vrefsrc vref 1k",
        f"ven en 0 {vdd}",
        reference_source(first_edge, vdd, stop),
        f"rref refsrc ref {SOURCE_OHMS}",
        "",
        "* STATIC CONTROLS",
    ]
    controls = {f"band{4 - index}": level for index, level in enumerate(band)}
    controls |= {f"pcode{4 - index}": level for index, level in enumerate(pump)}
    controls |= {"s1": 1, "s0": 0, "mod": 0, "tdc_en": 0}
    for name, level in controls.items():
        lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} {LOGIC_OHMS:g}"]
    lines += [
        "",
        "* ANALOG BLOCKS",
        "xbias vdd 0 vref en ibias_cp ibias_dac ibias_reg vcm bias",
        "xreg vdd 0 ibias_reg en vreg vco_regulator",
        "xvco vreg 0 vprop band4 band3 band2 band1 band0 iint out_p out_n ring_vco",
        "xbuffer vdd 0 out_p out_n clk_p clk_n output_buffer",
        "cclk_p clk_p 0 40f",
        "cclk_n clk_n 0 40f",
        "xpre vdd 0 out_p mc pre prescaler",
        "xdiv vdd 0 pre s1 s0 mod mc fb fb_count3 fb_count2 fb_count1 fb_count0 divider_counters",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xpump vdd 0 up upb dn dnb pcode4 pcode3 pcode2 pcode1 pcode0 ibias_cp vcm vprop charge_pump",
        "xfilter vprop vcm 0 prop_filter",
        "xbbpd vdd 0 ref fb early bbpd",
        "xdac vdd 0 ibias_dac " + " ".join(f"code{index}" for index in reversed(range(11))) + " iint integral_dac",
        "xtdc vdd 0 tdc_en fb " + " ".join(f"state{index}" for index in reversed(range(9)))
        + " " + " ".join(f"count_a{index}" for index in reversed(range(5)))
        + " " + " ".join(f"count_b{index}" for index in reversed(range(5))) + " tdc",
        "",
        "* LOGIC INPUT LOADS",
    ]
    lines += [f"cload_fb_count{index} fb_count{index} 0 0.5f" for index in range(4)]
    lines += [f"cload_state{index} state{index} 0 0.5f" for index in range(9)]
    lines += [f"cload_count_{side}{index} count_{side}{index} 0 0.5f" for side in "ab" for index in range(5)]
    lines += [
        "",
        "* INTEGRAL PATH LOGIC",
        f"vreset reset_level 0 pwl(0 0 0.5n 0 0.52n {vdd})",
        "areset [reset_level ref early] [rst_n clk_ref early_sampled] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "ahold hold zero",
        "aacquire acquire one",
    ]
    for index, level in zip(reversed(range(11)), preset):
        lines.append(f"apreset{index} preset{index} {'one' if level else 'zero'}")
    lines += [
        ".model one d_pullup(load=1f)",
        ".model zero d_pulldown(load=1f)",
        "alogic [" + " ".join(f"preset{index}" for index in reversed(range(11)))
        + " acquire hold early_sampled clk_ref rst_n] [" + " ".join(f"dac{index}" for index in reversed(range(11)))
        + "] integral",
        f'.model integral d_cosim(simulation="{COSIM}" delay=10p)',
        "aout [" + " ".join(f"dac{index}" for index in reversed(range(11))) + "] ["
        + " ".join(f"code{index}_drive" for index in reversed(range(11))) + "] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)",
    ]
    lines += [f"rcode{index} code{index}_drive code{index} {LOGIC_OHMS:g}" for index in range(11)]
    lines += [
        "",
        "* PRESET VOLTAGES",
        "* The rings start in antiphase and the BBPD's hold latch in one state, not at their metastable points.",
        "* The program counter starts just after its reload and the PFD idle, so the first fb edge comes four",
        "* prescaler cycles later, after the regulator has taken up the ring's current. vprop and vcm are left",
        "* to the operating point.",
        ".ic v(out_p)=0 v(xvco.p1)=0.5 v(out_n)=0.5 v(xvco.n1)=0",
        f".ic v(early)=0 v(xbbpd.early_b)={vdd} v(xdiv.c1)=0 v(xdiv.c0)=0",
        f".ic v(xpfd.up_x)=0 v(xpfd.up_y)={vdd} v(xpfd.dn_x)=0 v(xpfd.dn_y)={vdd}",
        "* The DAC's inputs hold the preset at the operating point too. Left to the bridges' undefined level, the",
        "* regulator's set node came up 5 mV off and took back the step with its 0.47 us time constant.",
        ".ic " + " ".join(f"v(code{index})={level * vdd}" for index, level in zip(reversed(range(11)), preset)),
        "",
        "* XSPICE devices switch ngspice to its older solver, whose operating point fails on this deck. The",
        "* operating point also needs a path to ground on every node, 1 nA/V, well under a DAC step.",
        ".options klu rshunt=1e9",
        "",
        f".tran 1p {stop:.6e} 0 {MAX_STEP}",
        ".control",
        "run",
        f"wrdata {record} v(ref) v(fb) v(vprop) i(vdd) v(vreg) v(early) v(vcm) v(dn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def first_feedback_edge(tuned, vdd, work):
    """Time of the first fb edge with the reference held low, so the step can be placed against it."""
    stop = 7e-9
    ngspice.run(deck(tuned, vdd, None, stop, "start.dat"), work, "start", minutes=20)
    time_axis, _, feedback, *_ = ngspice.wrdata(work / "start.dat", 8)
    edges = measure.crossings(time_axis, feedback, vdd / 2, "rise")
    return edges[0]


def main():
    started = time.time()
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    vdd = ngspice.supply()
    if not COSIM.exists():
        sys.exit(f"{COSIM} is missing: run make cosim")

    tuned = presets(work)
    first_fb = first_feedback_edge(tuned, vdd, work)
    first_edge = first_fb - STEP
    stop = first_edge + CYCLES * PERIOD
    deck_started = time.time()
    ngspice.run(deck(tuned, vdd, first_edge, stop, "loop.dat"), work, "loop", minutes=70)
    deck_minutes = (time.time() - deck_started) / 60

    time_axis, reference, feedback, _, current, *_ = ngspice.wrdata(work / "loop.dat", 8)
    ref_edges = measure.crossings(time_axis, reference, vdd / 2, "rise")
    fb_edges = measure.crossings(time_axis, feedback, vdd / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)
    judged_from = ref_edges[0] + (JUDGED_FROM - 0.5) * PERIOD
    worst = measure.worst_after(ref_edges, errors, judged_from)
    power = measure.supply_power(time_axis, -current, vdd, time_axis[-1] - POWER_CYCLES * PERIOD, time_axis[-1])

    print(f"band = {tuned['band']}")
    print(f"dac_code_for_target = {tuned['dac_code']}")
    print(f"dac_preset = {tuned['dac_preset']}")
    print(f"preset_static_error_ps = {tuned['static_error'] * 1e12:.2f}")
    print(f"pump_code = {PUMP_CODE}")
    print(f"kvp_ghz_per_v = {tuned['kvp_hz_per_v'] / 1e9:.4f}")
    print(f"dac_step_mhz = {tuned['hz_per_code'] / 1e6:.4f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"phase_error_ps = {worst * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"deck_minutes = {deck_minutes:.1f}")
    print(f"loop_minutes = {(time.time() - started) / 60:.1f}")
    np.savetxt(work / "errors.txt", np.column_stack([ref_edges[:len(errors)], errors]), header="ref_edge_s error_s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")
