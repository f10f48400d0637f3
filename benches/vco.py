import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import bands, measure, ngspice, vco  # noqa: E402

LOW_CODE = 0
HIGH_CODE = vco.CODES - 1
TARGET = 4.5e9
# Frequencies read low by about 380% over the square of the steps a cycle, 0.15% at 50 steps (runs by hand against
# 1 ps at ff, band 0 at the top code, and at tt at 4.5 GHz). Every run after the band table lies within 10% of
# 4.5 GHz, where 4 ps gives 50 steps a cycle at 5 GHz.
STEP = "4p"

# The warm-up holds band 0 at code 0 from the operating point and measures its frequency, which sets each table
# run's step to give 50 steps a cycle, with 2% to spare, at the fastest band it visits. The top code adds at most
# 20% (the DAC spans 15 to 17%). The warm-up's coarse step reads 0.26% low at ff's 6.5 GHz.
# At 5 ps the ff warm-up stopped 131 ps after the start with a time step too small, in the first cycle the
# prescaler's flops clock from the kick; without the prescaler the same deck ran to its end. At 4 ps it runs to its
# end at tt, ss and ff (runs by hand).
WARM_STEP = "4p"
WARM_WINDOW = 0.75e-9          # three periods of band 0 at code 0 at ss
CYCLE_STEPS = 50 * 1.02
TOP_SPAN = 1.2
# The low code's run starts in the band and at the code where the warm-up ended, so only the step changes. That
# alone leaves the ring 6 MHz off 1.5 ns after the start and 2 MHz off after 3 ns (tt and ss, runs by hand).
LOW_HOLD = 3e-9
# Each window holds 2.1 periods of its band, the period taken as linear in the band code from band 0's at code 0
# to 2.24 times it at band 31 (4.39 and 1.96 GHz at ss, the widest ratio of the three corners), and a tenth less
# at the top code. A window so holds two rising crossings, one period, and starts 0.25 ns after its band step.
# Against 3.1 periods and 0.3 ns every band of both tables moved by at most 0.026% at tt and ss (the CI's records
# of 4b50b32, measured again), within the table's 0.05%.
WINDOW_PERIODS = 2.1
WINDOW_CROSSINGS = 2
TABLE_SKIP = 0.25e-9
PERIOD_RATIO = 2.24
TOP_WINDOWS = 1 / 1.1

# The ripple run starts from the tuned state. The record starts late enough that iint's settle after the tones' onset
# has mostly passed. From that restart the 10 MHz tone read 0.1205 GHz/V at tt and 0.1227 at ss with the record from
# 10 ns, against 0.1238 and 0.1246 from 24 ns, and 0.1224 and 0.1233 from 20 ns after the operating point (the CI's
# runs of 4b50b32). The 30 and 100 MHz tones moved by at most 1.5% (runs by hand from the CI's secant states, record
# from 0 to 125 ns).
RIPPLE_START = 10e-9
# The window holds 0.7 of the 10 MHz tone's period, 2.1 of the 30 MHz tone's and 7 of the 100 MHz tone's, and the
# fit's drift term takes up what is left of the settle. Refits of the CI's ripple records of f1362cd from 10 to 81 ns
# in place of 10 to 111 ns moved pushing_max by -0.1% at tt, -0.7% at ss and -1.8% at ff, and each tone by at most
# 1.8% but the 10 MHz tone at tt, which read 6.1% low (0.1130 against 0.1204 GHz/V, where 100 MHz is the worst).
RIPPLE_WINDOW = 70e-9
# 56 steps a cycle at 4.5 GHz. At 4.4 ps every tone lay within 1% of 2 ps at tt, but at ff the run stopped with a time
# step too small 32 ns in, and at 4.3 ps 12 ns in (runs by hand from the ff state), as the prescaler's flops do at
# coarse steps. At 4 ps it ran to its end at ff.
RIPPLE_STEP = "4p"

# The secant runs measure over 1 ns in place of 2 ns, which moved the DAC step by 0.02% at tt and 0.07% at ss (the
# CI's secant records of 4b50b32).
SECANT_WINDOW = 1e-9

# The port sweep's first point follows an 80 mV step of vprop and a code change from the state it starts from. Three
# ns after each later step the ring lies within 0.5 MHz of where it is at 6 ns at ss (0.3 MHz at tt). Against a
# start from the operating point with 4 ns skips and 2 ns windows this moved the port's slope figure by -0.17
# points and Kvp by 0.02% at ss (runs by hand). Two ns after each later step in place of three moved Kvp by 0.01%
# and the slope figure by -0.02 points at tt and -0.06 at ss (the CI's port records of 4b50b32). At tt the first
# point's window from 5 ns lies 0.2 MHz from the one from 8 ns, which moves the slope figure by 0.04 points (run by
# hand from the CI's secant state). One ns after each later step in place of two moved Kvp by at most 0.03% and the
# slope figure by at most 0.09 points at tt, ss and ff (the CI's port records of f1362cd, measured again). Started
# from the secant run nearer the code in place of the lower one, Kvp moved by at most 0.03%, the slope figure by
# 0.02 points and pushing by 0.3% (signoff sim at tt, ss and ff, against the CI of f9c718e).
PORT_SETTLE = 6e-9
PORT_SKIP = 1e-9
PORT_WINDOW = 1e-9

# The forced runs start from the operating point, as a restart from the chain with its regulator left the ring 4 MHz
# off for 5 ns. After the 4 ns settle the first level lies 0.45 MHz off at ss, 0.15% of the gain (runs by hand).
# One ns windows, the second 1.5 ns after its step, against 2 ns windows 2 ns after it moved the gain by -0.01% at tt
# and -0.04% at ss (the CI's forced records of 4b50b32).
FORCE_OFFSET = 0.01            # vreg forced either side of its operating value for the gain
FORCE_SETTLE = 4e-9
FORCE_SKIP = 1.5e-9
FORCE_WINDOW = 1e-9
NOISE_POINTS = (1e6, 10e6, 100e6)


# BAND TABLE TIMING

def step_for(frequency):
    """The table step, in ps and floored to 0.01 ps, that gives CYCLE_STEPS a cycle at frequency."""
    return f"{np.floor(1e14 / (CYCLE_STEPS * frequency)) / 100:g}p"


def windows_for(frequency):
    """Each band's window at code 0, for band 0 at frequency there."""
    return WINDOW_PERIODS / frequency * np.linspace(1, PERIOD_RATIO, vco.BANDS)


# SUPPLY AND REGULATOR

def ripple(tuned, vdd, work):
    """Mean frequency and pushing_tones at the operating point, every tone on both supplies in one run from the
    tuned state."""
    stop = RIPPLE_START + RIPPLE_WINDOW + 1e-9
    deck = vco.ripple_deck(tuned["band"], tuned["dac_code"], vdd, RIPPLE_START, stop, "ripple.dat", RIPPLE_STEP,
                           tuned["start"])
    ngspice.run(deck, work, "ripple", minutes=30)
    time, out_p, vreg = ngspice.wrdata(work / "ripple.dat", 2)
    if time[-1] < stop - 1e-12:
        raise ngspice.SimulationError(f"the ripple record ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    level = float(np.mean(vreg)) / 2
    found = vco.pushing_tones(time, out_p, vreg, vco.RIPPLES, vco.RIPPLE_AMPLITUDE, level)
    return measure.frequency(time, out_p, level), found


def regulator_gain(tuned, vreg, vdd, work):
    """Hz/V of the ring on vreg at the operating point, vreg forced either side of vreg in place of the regulator."""
    levels = (vreg - FORCE_OFFSET, vreg + FORCE_OFFSET)
    deck, windows = vco.forced_deck(tuned["band"], tuned["dac_code"], levels, vdd, FORCE_SETTLE, FORCE_WINDOW,
                                    FORCE_SKIP, "forced.dat", STEP)
    ngspice.run(deck, work, "forced", minutes=20)
    time, out_p, forced = ngspice.wrdata(work / "forced.dat", 2)
    low, high = vco.window_figures(time, out_p, forced, [], windows)[:, 0]
    return (high - low) / (2 * FORCE_OFFSET)


def regulator_noise(vdd, load, work):
    """Spectral density of vreg in V/rtHz from vdd_core's noise, with the ring as a resistor of load Ohm."""
    analysis = ["noise v(vreg) vdd_core dec 20 1k 1G", "setplot noise1", "wrdata spectrum.dat onoise_spectrum",
                "echo noise done"]
    log = ngspice.run(vco.regulator_deck(vdd, load, analysis), work, "noise", minutes=10)
    if "noise done" not in log:
        raise ngspice.SimulationError("noise did not finish")
    return ngspice.wrdata(work / "spectrum.dat", 1)


def main():
    work = vco.folder()
    vdd = ngspice.supply()
    # Runs side by side share one header and one netlist, fixed here so that their threads do not rewrite them.
    os.environ["SIGNOFF_HEADER"] = str(ngspice.header())
    os.environ["SIGNOFF_NETLIST"] = str(ngspice.netlist())

    # BAND TABLE
    # Every run after the warm-up starts where the one before it ended. The top code's run starts in band 31,
    # where the low code's ended, and steps back to band 0.
    nodes = vco.chain_nodes(work)
    every = list(range(vco.BANDS))
    states = []
    warm, settle = vco.sweep_settle([0], [LOW_CODE], work, vco.TABLE_HOLD, WARM_WINDOW + vco.BAND_SKIP, name="warm",
                                    step=WARM_STEP, tolerance=vco.TABLE_HZ, states=states, nodes=nodes)
    low_step = step_for(warm[0, 0])
    low = vco.sweep(every, [LOW_CODE], work, LOW_HOLD, windows_for(warm[0, 0]) + TABLE_SKIP, name="table_low",
                    step=low_step, start=states[-1], states=states, skip=TABLE_SKIP, crossings=WINDOW_CROSSINGS)
    high_step = step_for(TOP_SPAN * low[0, 0])
    high_dwell = TOP_WINDOWS * windows_for(low[0, 0]) + TABLE_SKIP
    high = vco.sweep(every[::-1], [HIGH_CODE], work, vco.RESTART_HOLD, high_dwell[::-1], name="table_high",
                     step=high_step, start=states[-1], states=states, skip=TABLE_SKIP, crossings=WINDOW_CROSSINGS)
    table = np.array([low[0], high[0][::-1]])
    low, high = table / 1e9
    print(f"table_settle_ns = {settle * 1e9:.1f}")
    print(f"table_low_step_ps = {low_step[:-1]}")
    print(f"table_high_step_ps = {high_step[:-1]}")
    for band in every:
        print(f"band{band}_low_ghz = {low[band]:.4f}")
        print(f"band{band}_high_ghz = {high[band]:.4f}")
    print(f"band_reversals = {int(np.sum(np.diff(low) >= 0) + np.sum(np.diff(high) >= 0))}")

    # RANGE AND OVERLAP
    start, stop = bands.WINDOW
    rows = list(zip(low, high))
    pairs = bands.overlaps(rows)
    reaching = [band for band in every if high[band] >= start and low[band] <= stop]
    steps = [100 * (low[lower] / low[lower + 1] - 1) for lower in every[:-1]
             if lower in reaching or lower + 1 in reaching]
    print(f"span_low_ghz = {low.min():.4f}")
    print(f"span_high_ghz = {high.max():.4f}")
    print(f"overlap_min_pct = {min(percent for _, _, percent in pairs):.3f}")
    span = min(100 * (high[band] / low[band] - 1) for band in reaching)
    print(f"dac_span_min_pct = {span:.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"dac_span_margin_pct = {span - max(steps):.3f}")
    print(f"range_low_margin_pct = {100 * (1 - low.min() / start):.3f}")
    print(f"range_high_margin_pct = {100 * (high.max() / stop - 1):.3f}")

    # OPERATING POINT
    # The band table gives the bands tried at mid code. The port sweep's centre is the operating point, and the
    # ripple run starts from the same tuned state beside it.
    tuned = vco.tune(TARGET, work, step=STEP, final=False, table=table, table_settle=settle, start=states[-1],
                     window=SECANT_WINDOW)
    offsets = np.array(vco.PORT_OFFSETS)
    with ThreadPoolExecutor(max_workers=vco.PROCESSES) as pool:
        rippled = pool.submit(ripple, tuned, vdd, work)
        found = vco.port_sweep(tuned["band"], tuned["dac_code"], work, step=STEP, settle=PORT_SETTLE,
                               skip=PORT_SKIP, window=PORT_WINDOW, start=tuned["start"])
        frequency, vreg, chain, core, ring = found[list(offsets).index(0.0)]
        if ring <= 0:
            raise ngspice.SimulationError(f"the ring's current comes out at {ring * 1e3:.3f} mA")
        gain = pool.submit(regulator_gain, tuned, vreg, vdd, work)
        noise = pool.submit(regulator_noise, vdd, vreg / ring, work)
        rippled, gain, noise = rippled.result(), gain.result(), noise.result()
    print(f"kvp_band = {tuned['band']}")
    print(f"kvp_dac_code = {tuned['dac_code']}")
    print(f"kvp_frequency_ghz = {frequency / 1e9:.4f}")
    print(f"dac_step_mhz = {tuned['hz_per_code'] / 1e6:.4f}")
    print(f"vreg_operating_v = {vreg:.4f}")
    print(f"chain_supply_ma = {chain * 1e3:.4f}")
    print(f"ring_supply_ma = {ring * 1e3:.4f}")
    print(f"core_power_mw = {core * ngspice.supply() * 1e3:.4f}")

    # PROPORTIONAL PORT
    centre, mean, deviation = vco.port_slopes(offsets, found[:, 0])
    print(f"kvp_ghz_per_v = {centre / 1e9:.4f}")
    print(f"port_mean_slope_ghz_per_v = {mean / 1e9:.4f}")
    print(f"port_slope_dev_pct = {abs(deviation):.3f}")
    local = np.diff(found[:, 0]) / np.diff(offsets)
    print(f"port_local_dev_max_pct = {100 * np.max(np.abs(local - mean)) / mean:.3f}")

    # SUPPLY PUSHING
    rippled_hz, tones = rippled
    print(f"pushing_frequency_ghz = {rippled_hz / 1e9:.4f}")
    for tone, (hz_per_v, ratio) in zip(vco.RIPPLES, tones):
        label = int(tone / 1e6)
        print(f"pushing_{label}mhz_ghz_per_v = {hz_per_v / 1e9:.4f}")
        print(f"vreg_vdd_{label}mhz_db = {20 * np.log10(ratio):.2f}")
    print(f"pushing_max_ghz_per_v = {max(hz_per_v for hz_per_v, _ in tones) / 1e9:.4f}")

    # REGULATOR NOISE
    print(f"kvreg_ghz_per_v = {gain / 1e9:.4f}")
    spectrum, density = noise
    for point in NOISE_POINTS:
        value = float(np.exp(np.interp(np.log(point), np.log(spectrum), np.log(density))))
        print(f"vreg_noise_{int(point / 1e6)}mhz_nv = {value * 1e9:.3f}")
    print(f"regulator_jitter_ps = {vco.jitter_share(spectrum, density, gain, frequency) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
