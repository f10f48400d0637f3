import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PERIOD = 4e-9
JUDGED_FROM = 30
LIMIT = 10


def main(source, target, model=None):
    table = np.loadtxt(source, ndmin=2)
    if table.shape[0] < JUDGED_FROM + 1 or table.shape[1] != 2:
        sys.exit(f"{source} holds {table.shape}, not a loop bench run")
    cycles = np.round((table[:, 0] - table[0, 0]) / PERIOD)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(cycles, table[:, 1] * 1e12, "o-", markersize=3, label="settling run")
    if model is not None:
        errors = np.loadtxt(model, ndmin=1)
        if errors.ndim != 1 or errors.size < JUDGED_FROM:
            sys.exit(f"{model} holds {errors.shape}, not the model's step")
        axes.plot(np.arange(errors.size), errors * 1e12, "s--", markersize=2, label="fitted model")
        axes.legend()
    axes.axvspan(JUDGED_FROM - 0.5, cycles[-1] + 0.5, color="0.9")
    for level in (-LIMIT, LIMIT):
        axes.axhline(level, color="r", linewidth=0.8)
    axes.set_ylim(-20, 110)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error, ps (fb - ref)")
    axes.set_title("Lock from a 100 ps step at tt, behavioural ring and divider")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]) if len(sys.argv) > 3 else None)
