import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import linear, metric
from veesample import measure, ngspice, tdc

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
COSIM = ROOT / "build" / "cosim" / "integral_cosim.so"
TDC_BENCH = ROOT / "benches" / "tdc.sp"

TREF = 1 / linear.FREF
EDGE = 20e-12           # reference rise and fall time
PHASE0 = -0.25          # oscillator phase at t = 0 in cycles, output low
FLOP_DELAY = 2e-12      # clock to output of every flip-flop
RESET_DELAY = 40e-12    # PFD reset AND
GATE_DELAY = 1e-12      # bridges and lookup tables

# RUN A
STEP_CYCLE = 20         # reference cycle of the phase step
STEP = 100e-12
LOCK_CYCLES = 100       # after the step
SETTLE_CYCLE = 30       # error counted from this cycle after the step

# RUN B
CAL_CODES = (12, 18, 28)
ENABLE_CYCLE = 16       # TDC enable, half a cycle before this reference edge
MOD_HALF = 32           # reference cycles between mod changes
MOD_PERIODS = 20        # 36 extrema and the detector's lag
SWALLOW = 2

# The calibration datapath starts at stream line 4, primes on the next and averages 64 periods, and raises mod
# after the last of them, so the divider runs the 17-cycle period from the edge after.
DATAPATH_START = 4
MOD_LINE = DATAPATH_START + 1 + metric.MEAN_PERIODS


# DECK

def _pwl(name, node, points):
    pairs = [f"{t:.6e} {v}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def reference_edges(cycles, step_cycle=None, step=0.0):
    """Rising edge times at mid supply, on the fb edges of a loop that starts in lock."""
    start = -PHASE0 / linear.F0 + FLOP_DELAY
    edges = start + TREF * np.arange(cycles)
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


def reference_source(edges):
    points = [(0.0, "0")]
    for edge in edges:
        points += [(edge - EDGE / 2, "0"), (edge + EDGE / 2, "{vdd}"),
                   (edge + TREF / 2 - EDGE / 2, "{vdd}"), (edge + TREF / 2 + EDGE / 2, "0")]
    return _pwl("Vref", "ref_a", points)


def release_source(release):
    """mod_hold, high until release lets the modulation counter start. Without a release it stays high."""
    points = [(0.0, "{vdd}")]
    if release is not None:
        points += [(release - EDGE / 2, "{vdd}"), (release + EDGE / 2, "0")]
    return _pwl("Vmod_hold", "mod_hold_a", points)


def divider_tables():
    """Next-state tables of the divider, inputs c0..c4 modl s0 s1 mod with c0 as the lowest index bit.

    The counter runs 0 to N - 1 with N = 16 + S - modl, and modl takes mod only at the reload, so every period
    is 17 or 18 cycles. fb is high for the first 8 cycles of each period, so it rises at the reload.
    """
    tables = {name: [] for name in ("c0", "c1", "c2", "c3", "c4", "modl", "fb")}
    for index in range(512):
        count, modl, swallow, mod = index & 31, (index >> 5) & 1, (index >> 6) & 3, (index >> 8) & 1
        reload = count >= 16 + swallow - modl - 1
        following = 0 if reload else count + 1
        for bit in range(5):
            tables[f"c{bit}"].append((following >> bit) & 1)
        tables["modl"].append(mod if reload else modl)
        tables["fb"].append(int(following < 8))
    return {name: "".join(str(value) for value in values) for name, values in tables.items()}


def deck(stop, max_step, code, ref_edges, release=None, cosim=True, hold=True):
    inputs = "c0 c1 c2 c3 c4 modl s0 s1 mod"
    luts = "\n".join(f"alut_{name} [{inputs}] {name}_next lut_{name}\n"
                     f".model lut_{name} d_lut(table_values=\"{table}\" rise_delay={GATE_DELAY} "
                     f"fall_delay={GATE_DELAY} input_load=1f)"
                     for name, table in divider_tables().items())
    # The counter starts at N - 1, so the first oscillator edge reloads it and raises fb.
    start = {f"c{bit}": (15 + SWALLOW) >> bit & 1 for bit in range(5)}
    flops = "\n".join(f"aflop_{name} {name}_next clk low low {name} {name}_bar flop{'_set' * start.get(name, 0)}"
                      for name in ("c0", "c1", "c2", "c3", "c4", "modl", "fb"))
    stages = ["fb"] + [f"mod_count{stage}" for stage in range(5)] + ["mod"]
    toggles = "\n".join(f"atoggle{stage} high {clock} low mod_hold {out} {out}_bar toggle"
                         for stage, (clock, out) in enumerate(zip(stages, stages[1:])))
    preset = [(linear.DAC_MID >> bit) & 1 for bit in range(10, -1, -1)]
    ties = "\n".join(f"apreset{10 - index} p{10 - index} {'tie_high' if value else 'tie_low'}"
                     for index, value in enumerate(preset))
    bits = " ".join(f"p{bit}" for bit in range(10, -1, -1))
    code_bits = " ".join(f"d{bit}" for bit in range(10, -1, -1))
    code_nodes = " ".join(f"b{bit}" for bit in range(10, -1, -1))
    initial = " ".join(f"v(b{10 - index})={'{vdd}' if value else 0}" for index, value in enumerate(preset))
    if cosim:
        integral = (f"acos [{bits} acquire hold early ref rst_n] [{code_bits}] integral\n"
                    f".model integral d_cosim simulation=\"{COSIM}\" delay={GATE_DELAY}")
    else:
        integral = "\n".join(f"abuffer{bit} p{bit} d{bit} buffer" for bit in range(11))
    return f"""Behavioural loop of the sampling clock PLL
.include {ngspice.header()}

* REFERENCE AND MODULATION
{reference_source(ref_edges)}
{release_source(release)}
Vreset reset_a 0 pwl(0 0 1n 0 1.02n {{vdd}})
abridge_in [ref_a mod_hold_a reset_a] [ref mod_hold rst_n] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} rise_delay=1e-15
+ fall_delay=1e-15 ic=0 data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model flop_set d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} rise_delay=1e-15
+ fall_delay=1e-15 ic=1 data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model buffer d_buffer(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} input_load=1f)
.model tie_high d_pullup(load=1f)
.model tie_low d_pulldown(load=1f)
ahigh high tie_high
alow low tie_low
as1 s1 {'tie_high' if SWALLOW & 2 else 'tie_low'}
as0 s0 {'tie_high' if SWALLOW & 1 else 'tie_low'}

* OSCILLATOR
Nvco vprop vcm {code_nodes} vco_out oscillator
.model oscillator vco f0={linear.F0} kvp={linear.KVP} kint={linear.KINT} vdd={{vdd}} phase0={PHASE0}
abridge_vco [vco_out] [clk] to_logic

* DIVIDER
{luts}
{flops}

* MODULATION
* A ripple counter of fb edges stands for the calibration datapath, which toggles mod just after an fb edge. Its
* last stage rises at the first fb edge after release and then toggles every 32 edges.
{toggles}
.model toggle d_tff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} rise_delay=1e-15
+ fall_delay=1e-15 ic=0 t_load=1f clk_load=1f set_load=1f reset_load=1f)

* PFD
aup high ref low reset up up_bar flop
adn high fb low reset dn dn_bar flop
areset [up dn] reset reset_and
.model reset_and d_and(rise_delay={RESET_DELAY} fall_delay={RESET_DELAY} input_load=1f)
abridge_pump [up dn] [up_a dn_a] to_analog

* PUMP AND FILTER
* The bias sets the unit current as vref over a resistor of the same kind as R.
Npump up_a dn_a vprop 0 charge_pump
.model charge_pump pump code={code} unit={{{linear.UNIT}/rscale}} vdd={{vdd}}
Rprop vprop vcm {{{linear.RESISTOR}*rscale}}
Crip vprop 0 {{{linear.CRIP}*cscale}}
Vcm vcm 0 0.35

* BBPD
abbpd fb ref low low early early_bar flop

* INTEGRAL PATH
{ties}
aacquire acquire tie_low
ahold hold {'tie_high' if hold else 'tie_low'}
{integral}
abridge_code [{code_bits}] [{code_nodes}] to_analog
.ic v(vprop)=0.35 {initial}

.control
tran 1p {stop:.6e} 0 {max_step:.3e} uic
eprvcd ref fb early up dn mod {code_bits} > events.vcd
.endc
.end
"""


# EVENTS

def read_vcd(path):
    """Every change of each signal in a VCD file as {name: (times, values)}, times in seconds."""
    names, changes, now = {}, {}, 0.0
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("$var"):
            fields = line.split()
            names[fields[3]] = fields[4]
            changes[fields[4]] = ([], [])
        elif line.startswith("#"):
            now = int(line[1:]) * 1e-15
        elif line and line[0] in "01xzXZ" and line[1:] in names:
            times, values = changes[names[line[1:]]]
            times.append(now)
            values.append(line[0])
    if not changes:
        raise ngspice.SimulationError(f"{path} holds no signals")
    return {name: (np.array(times), values) for name, (times, values) in changes.items()}


def rising(events, name):
    times, values = events[name]
    index = [k for k in range(1, len(values)) if values[k] == "1" and values[k - 1] == "0"]
    return times[index]


def dac_codes(events):
    """The DAC code after each change, as (times, codes)."""
    moments = sorted({t for bit in range(11) for t in events[f"d{bit}"][0]})
    codes = []
    for moment in moments:
        code = 0
        for bit in range(11):
            times, values = events[f"d{bit}"]
            last = np.searchsorted(times, moment, side="right") - 1
            code += (values[last] == "1") << bit
        codes.append(code)
    return np.array(moments), np.array(codes)


def simulate(name, text, minutes=15):
    folder = BUILD / name
    started = time.monotonic()
    ngspice.run(text, folder, name, minutes=minutes)
    elapsed = time.monotonic() - started
    return read_vcd(folder / "events.vcd"), elapsed


# RUN A

def lock(cosim=True):
    cycles = STEP_CYCLE + LOCK_CYCLES
    ref_edges = reference_edges(cycles + 1, STEP_CYCLE, STEP)
    stop = ref_edges[-1]
    events, elapsed = simulate("lock", deck(stop, 0.25e-12, linear.CODE, ref_edges, cosim=cosim, hold=not cosim))

    ref, fb = rising(events, "ref"), rising(events, "fb")
    errors = measure.phase_error(ref, fb)
    first = ref[STEP_CYCLE + SETTLE_CYCLE]
    worst = measure.worst_after(ref, errors, first)
    np.savetxt(BUILD / "lock" / "phase_error.txt", np.column_stack([ref, errors]), header="ref_edge_s error_s")
    moments, codes = dac_codes(events)
    print(f"step_error_ps = {errors[STEP_CYCLE] * 1e12:.2f}")
    print(f"dac_steps = {np.count_nonzero(np.diff(codes[moments > 0]))}")
    print(f"phase_error_ps = {worst * 1e12:.3f}")
    print(f"lock_run_s = {elapsed:.1f}")
    return worst


# RUN B

def stage_delay():
    """Stage delay that the transistor TDC bench measures at this corner."""
    if not TDC_BENCH.exists():
        raise ngspice.SimulationError(f"{TDC_BENCH.relative_to(ROOT)} is not there")
    lines = TDC_BENCH.read_text().splitlines()
    given = set(re.findall(r"(?m)^\.param (\w+)=", ngspice.header().read_text()))

    # The bench's own models, cells and defaults of the corner's parameters give way to the corner's.
    def own(line):
        if re.match(r"\s*\.(include|lib)\b", line, re.I):
            return True
        names = re.findall(r"(\w+)\s*=", line) if re.match(r"\s*\.param\b", line, re.I) else []
        return bool(names) and set(names) <= given

    body = [line for line in lines[1:] if not own(line)]
    text = "\n".join([lines[0], f".include {ngspice.header()}", *body, f".include {ngspice.netlist()}", ""])
    log = ngspice.run(text, BUILD / "tdc", "tdc")
    found = ngspice.values(log)
    if "stage_delay_ps" not in found:
        raise ngspice.SimulationError("the TDC bench printed no stage_delay_ps")
    return found["stage_delay_ps"] * 1e-12


def tdc_stream(fb_edges, enable, delay):
    """TDC outputs at each fb rising edge after enable, as lines of the calibration stream."""
    lines, positions = [], []
    for edge in fb_edges[fb_edges > enable]:
        position = int((edge - enable) // delay)
        state, count_a, count_b = tdc.outputs(position)
        bits = "".join(str(bit) for bit in reversed(state))
        lines.append(f"{round(edge * 1e12)} {bits} {count_a} {count_b}")
        positions.append(tdc.position(state, count_a, count_b))
    return lines, tdc.periods(positions)


def rtl_metric(stream):
    done = subprocess.run(["make", "-s", "cal-stream", f"STREAM={stream}"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"make cal-stream failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    found = ngspice.values(done.stdout)
    if "metric" not in found:
        raise ngspice.SimulationError(f"make cal-stream printed no metric: {done.stdout[-400:]}")
    return found["metric"]


def calibrate(cosim=True):
    delay = stage_delay()
    print(f"stage_delay_ps = {delay * 1e12:.3f}")
    mod_start = ENABLE_CYCLE + MOD_LINE
    cycles = mod_start + 2 * MOD_HALF * MOD_PERIODS + 2
    ref_edges = reference_edges(cycles + 1)
    enable = ref_edges[ENABLE_CYCLE] - TREF / 2
    release = ref_edges[mod_start - 1] + TREF / 2

    results = {}
    for code in CAL_CODES:
        name = f"cal_code{code}"
        events, elapsed = simulate(name, deck(ref_edges[-1], 1e-12, code, ref_edges, release, cosim=cosim))
        fb = rising(events, "fb")
        lines, periods = tdc_stream(fb, enable, delay)
        stream = BUILD / name / "stream.txt"
        stream.write_text("\n".join(lines) + "\n")
        python = metric.metric(periods[DATAPATH_START:])
        rtl = rtl_metric(stream)
        print(f"metric_code{code} = {rtl:.4f}")
        print(f"metric_python_code{code} = {python:.4f}")
        print(f"cal_run_code{code}_s = {elapsed:.1f}")
        if abs(rtl - python) > 0.01 * python:
            raise ngspice.SimulationError(f"code {code}: the datapath's metric {rtl} and the reference's {python} "
                                          "differ by more than 1%")
        results[code] = rtl
    falling = all(results[low] > results[high] for low, high in zip(CAL_CODES, CAL_CODES[1:]))
    print(f"metric_falls = {int(falling)}")
    return falling


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=["lock", "cal", "all"])
    parser.add_argument("--no-cosim", action="store_true", help="integral path held at mid scale, no RTL")
    options = parser.parse_args()
    cosim = not options.no_cosim
    if cosim and not COSIM.exists():
        raise ngspice.SimulationError(f"{COSIM.relative_to(ROOT)} is not built (make cosim)")
    if options.run in ("lock", "all"):
        lock(cosim)
    if options.run in ("cal", "all") and not calibrate(cosim):
        print("the metric does not fall as the pump code rises", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
