import subprocess
import sys

from veesample import ngspice

ROOT = ngspice.ROOT
BUSY = "import time\ntotal = 0\nfor index in range(3_000_000):\n    total += index * index\nprint(time.process_time())"
DECK = """cpu time probe
r1 in 0 1k
c1 in 0 1p
v1 in 0 sin(0 1 1g)
.control
tran 10p 100n
shell sh {script}
.endc
.end
"""


def test_children_counted():
    before = ngspice.cpu_seconds()
    child = float(subprocess.run([sys.executable, "-c", BUSY], capture_output=True, text=True, check=True).stdout)
    assert ngspice.cpu_seconds() - before >= 0.9 * child > 0


def test_deck_prints_its_time(tmp_path):
    (tmp_path / "probe.sp").write_text(DECK.format(script=ROOT / "veesample" / "cpu_time.sh"))
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = ngspice.values(done.stdout)
    assert done.returncode == 0 and "cpu_seconds" in found and found["cpu_seconds"] >= 0


def test_script_refuses_without_ngspice():
    done = subprocess.run(["sh", str(ROOT / "veesample" / "cpu_time.sh")], capture_output=True, text=True)
    assert done.returncode != 0 and "no ngspice process" in done.stderr and "cpu_seconds" not in done.stdout
