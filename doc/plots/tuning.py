import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND = re.compile(r"^band(\d+)_(low|high)_ghz = ([-+0-9.eE]+)$", re.M)


def table(log):
    found = BAND.findall(Path(log).read_text())
    bands = sorted({int(band) for band, _, _ in found})
    values = {(int(band), end): float(number) for band, end, number in found}
    if not bands or any((band, end) not in values for band in bands for end in ("low", "high")):
        sys.exit(f"{log} holds no complete band table")
    return bands, [values[band, "low"] for band in bands], [values[band, "high"] for band in bands]


def main(target, logs):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, log in logs:
        bands, low, high = table(log)
        axes.vlines(bands, low, high, linewidth=3, label=corner,
                    color={"tt": "C0", "ss": "C1", "ff": "C2"}.get(corner, "C3"), alpha=0.7)
    axes.axhspan(4.0, 4.75, color="0.85", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency, GHz (DAC code 0 to 2047)")
    axes.set_title("Band table of the loaded oscillator, transistors")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(Path(sys.argv[1]), [argument.split("=", 1) for argument in sys.argv[2:]])
