import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import bands, ngspice, vco  # noqa: E402

LOW_CODE = 0
HIGH_CODE = vco.CODES - 1
TARGET = 4.5e9
STEP = "2p"                    # 0.02% from a 1 ps run at 4.3 GHz, half the time
# Each window holds three periods of its band at code 0 at ss, where the ring falls from 4.39 GHz at band 0 to
# 1.96 GHz at band 31 with its period near linear in the band code.
WINDOWS = np.linspace(0.75e-9, 1.55e-9, vco.BANDS)


def main():
    work = vco.folder()

    # BAND TABLE
    every = list(range(vco.BANDS))
    table, settle = vco.sweep_settle(every, [LOW_CODE, HIGH_CODE], work, vco.TABLE_HOLD, WINDOWS + vco.BAND_SKIP,
                                     step=STEP, tolerance=vco.TABLE_HZ)
    low, high = table / 1e9
    print(f"table_settle_ns = {settle * 1e9:.1f}")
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
    # The band table gives the bands tried at mid code. The port sweep's centre is the operating point.
    tuned = vco.tune(TARGET, work, step=STEP, final=False, table=table, table_settle=settle)
    offsets = np.array(vco.PORT_OFFSETS)
    found = vco.port_sweep(tuned["band"], tuned["dac_code"], work, step=STEP, settle=tuned["settle_s"])
    print(f"settle_ns = {tuned['settle_s'] * 1e9:.1f}")
    frequency, vreg, chain, core, ring = found[list(offsets).index(0.0)]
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


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")
    except (ngspice.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
