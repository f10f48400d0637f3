import argparse
import re
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build" / "logic"
SOURCES = ["rtl/integral_path.sv", "rtl/cal_datapath.sv", "rtl/cal_control.sv", "rtl/pll_ctrl.sv",
           "rtl/tb/logic_bench_top.sv"]


def declared_cases():
    text = (HERE / "logic_bench.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", text, re.M)


def outcomes(results):
    """Case name and whether it passed, from the simulator's results file."""
    found = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found[case.get("name")] = not failed
    return found


def main():
    parser = argparse.ArgumentParser(description="the logic bench: pll_ctrl around the loop model in Icarus")
    parser.add_argument("cases", nargs="*", help="cases to run, all when none is given")
    options = parser.parse_args()
    cases = declared_cases()
    unknown = sorted(set(options.cases) - set(cases))
    if unknown:
        sys.exit(f"no such case: {', '.join(unknown)}")
    chosen = options.cases or cases

    BUILD.mkdir(parents=True, exist_ok=True)
    results = BUILD / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in SOURCES], includes=[ROOT / "rtl" / "tb"],
                 hdl_toplevel="logic_bench_top", build_dir=BUILD, build_args=["-g2012"], always=True,
                 log_file=BUILD / "build.log")
    # The runner hands its own sys.path to the simulator's Python.
    sys.path[:0] = [str(HERE), str(ROOT)]
    runner.test(test_module="logic_bench", hdl_toplevel="logic_bench_top", build_dir=BUILD, test_dir=BUILD,
                testcase=chosen, results_xml=str(results), seed=1,
                log_file=BUILD / "bench.log")

    if not results.exists():
        sys.exit(f"the bench left no results; see {BUILD / 'bench.log'}")
    found = outcomes(results)
    missing = [case for case in chosen if case not in found]
    if missing:
        sys.exit(f"no result for {', '.join(missing)}; see {BUILD / 'bench.log'}")
    failed = [case for case in chosen if not found[case]]
    for case in chosen:
        print(f"case {case}: {'passed' if found[case] else 'FAILED'}")
    print(f"cases = {len(chosen)}")
    print(f"failed_cases = {len(failed)}")
    if failed:
        print(f"failed: {' '.join(failed)}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_seconds = {sum(entry.ru_utime + entry.ru_stime for entry in usage):.1f}")


if __name__ == "__main__":
    main()
