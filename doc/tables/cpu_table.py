import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
VALUE = re.compile(r"^\s*cpu_seconds\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def cpu_seconds(root):
    """{(bench, corner): s} from the last cpu_seconds line of each bench's log in a signoff run folder."""
    found = {}
    for log in sorted(Path(root).glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        values = VALUE.findall(log.read_text(errors="replace"))
        if not values:
            raise SystemExit(f"{log} holds no cpu_seconds line")
        found[(log.parts[-3], log.parts[-2])] = float(values[-1])
    if not found:
        raise SystemExit(f"no bench logs under {root}")
    return found


def main():
    found = cpu_seconds(sys.argv[1])
    benches = sorted({bench for bench, _ in found}, key=lambda bench: -sum(
        found.get((bench, corner), 0) for corner in CORNERS))
    print("| Bench | tt | ss | ff | All corners |")
    print("|---|---|---|---|---|")
    for bench in benches:
        cells = [f"{found[(bench, corner)]:.0f}" if (bench, corner) in found else "" for corner in CORNERS]
        total = sum(found.get((bench, corner), 0) for corner in CORNERS)
        print(f"| {bench} | " + " | ".join(cells) + f" | {total:.0f} |")
    sums = [sum(value for (_, where), value in found.items() if where == corner) for corner in CORNERS]
    print("| all benches | " + " | ".join(f"{value:.0f}" for value in sums) + f" | {sum(sums):.0f} |")


if __name__ == "__main__":
    main()
