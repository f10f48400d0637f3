import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from veesample import bands, ngspice, vco  # noqa: E402

LOW_CODE = 0
HIGH_CODE = vco.CODES - 1
TARGET = 4.5e9
STEP = "2p"                    # 0.02% from a 1 ps run at 4.3 GHz, half the time
DWELL = 2.5e-9                 # two periods of the lowest band at ss in each window


def main():
    work = vco.folder()

    # BAND TABLE
    every = list(range(vco.BANDS))
    table = vco.sweep(every, [LOW_CODE, HIGH_CODE], work, dwell=DWELL, step=STEP)
    low, high = table / 1e9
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
    print(f"dac_span_min_pct = {min(100 * (high[band] / low[band] - 1) for band in reaching):.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")

    # PROPORTIONAL GAIN
    # Kvp is taken at mid code in the band whose mid-code frequency is nearest 4.5 GHz.
    middle = np.sqrt(low * high)
    band = int(np.argmin(np.abs(middle - TARGET / 1e9)))
    result = vco.simulate([(band, vco.MID_CODE)], work, offsets=(-vco.KVP_OFFSET, 0.0, vco.KVP_OFFSET), name="kvp")
    frequency, vreg, current = result[0, 1]
    print(f"kvp_band = {band}")
    print(f"kvp_frequency_ghz = {frequency / 1e9:.4f}")
    print(f"kvp_ghz_per_v = {(result[0, 2, 0] - result[0, 0, 0]) / (2 * vco.KVP_OFFSET) / 1e9:.4f}")
    print(f"vreg_mid_code_v = {vreg:.4f}")
    print(f"chain_supply_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
