import re

import pytest

from veesample.ngspice import ROOT, SimulationError, run, values

BENCH = ROOT / "benches" / "dac.sp"
DAC = ROOT / "circuits" / "integral_dac.sp"
VDD = 0.7
LSB = 10e-9



@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # The control section's last line runs $ROOT/veesample/cpu_time.sh, and ROOT is set only under signoff.
    monkeypatch.setenv("ROOT", str(ROOT))


def control():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def measure(tmp_path, defects, drop=None, shunt=None):
    """The bench's own sweep and figures on an ideal DAC of 10 nA a code into 10 k, with each (code, lsb) in
    defects taking that much off every code from it up."""
    code = " + ".join(f"v(code{bit})*{2 ** bit / VDD:.9g}" for bit in range(11))
    taken = " + ".join(f"{size}*(v(code) > {above - 0.5} ? 1 : 0)" for above, size in defects) or "0"
    lines = ["DAC bench measurement on an ideal DAC", f"Vdd vdd 0 {VDD}"]
    lines += [f"Vc{bit} code{bit} 0 0" for bit in range(11)]
    lines += [f"Bcode code 0 V={code}",
              f"Bdac vdd iint I={LSB}*(v(code) - ({taken}))",
              "Vsense iint load 0",
              "Rload load 0 10k"]
    if shunt:
        lines.append(f".options rshunt={shunt}")
    lines = [line for line in lines if not (drop and line.startswith(drop))]
    return values(run("\n".join(lines + [control(), ".end"]) + "\n", tmp_path, "dac_measure", minutes=10))


# KNOWN ANSWERS
# Each run sweeps all 2048 codes twice, so the cases share runs: the ideal DAC carries the shunts, and the two
# orders of a pair of defects each hold a backward step.

def test_ideal_dac_with_the_shunts_extrapolated_out(tmp_path):
    # At 1 GOhm the shunt on iint takes 0.2 nA at full scale, 1e-5 of it.
    figures = measure(tmp_path, [], shunt="1e9")
    assert figures["lsb_na"] == pytest.approx(10.0, rel=1e-5)
    assert figures["iint_full_ua"] == pytest.approx(20.47, rel=1e-5)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert figures["port_mid_v"] == pytest.approx(0.1024, rel=1e-3)
    assert figures["port_full_v"] == pytest.approx(0.2047, rel=1e-3)


@pytest.mark.parametrize("first, second", [((512, 1.5), (1536, 0.3)), ((512, 0.3), (1536, 1.5))])
def test_smallest_step_in_either_order_and_backward(tmp_path, first, second):
    figures = measure(tmp_path, [first, second])
    worst = max(first, second, key=lambda defect: defect[1])
    lsb = (2047 - 1.8) / 2047
    assert figures["lsb_na"] == pytest.approx(10 * lsb, rel=1e-4)
    assert figures["step_min_code"] == worst[0]
    assert figures["step_min_lsb"] == pytest.approx(-0.5 / lsb, abs=1e-3)
    taken = sum(size for code, size in (first, second) if code <= worst[0])
    assert figures["step_min_port_v"] == pytest.approx((worst[0] - taken) * LSB * 1e4, rel=1e-3)
    assert figures["step_max_lsb"] == pytest.approx(1 / lsb, abs=1e-3)


# GARBLED INPUT

def test_missing_sense_fails(tmp_path):
    with pytest.raises(SimulationError):
        measure(tmp_path, [], drop="Vsense")


def test_missing_code_bit_fails(tmp_path):
    with pytest.raises(SimulationError):
        measure(tmp_path, [], drop="Vc7 ")


# HELD START

def nets(text):
    return {net for line in text.splitlines() if line[:1] in "NRVXC" for net in line.split()[1:5]}


def test_held_start_names_real_nets():
    deck = BENCH.read_text()
    held = re.findall(r"v\(([\w.]+)\)=", "".join(re.findall(r"(?m)^\.nodeset.*$", deck)))
    assert sorted(held) == ["ibias", "xdac.bias_p"]
    for net in held:
        inside, _, local = net.rpartition(".")
        assert local in nets(DAC.read_text() if inside == "xdac" else deck)
