import re

import pytest

from veesample.ngspice import CIRCUITS

SWITCH_NETS = ("up", "upb", "dn", "dnb")


def gate_fins(text, cell, net):
    """Fins of NMOS and PMOS gates on net inside cell, as (nmos, pmos)."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text)
    if not body:
        raise ValueError(f"no subcircuit {cell}")
    fins = {"nmos": 0, "pmos": 0}
    for line in body[0].splitlines():
        tokens = line.split("$")[0].split()
        if len(tokens) < 6 or not tokens[0].upper().startswith("N") or tokens[2] != net:
            continue
        kind = re.match(r"(nmos|pmos)_", tokens[5])
        count = re.search(r"\bnfin=(\d+)", line)
        if not kind or not count:
            raise ValueError(f"unparsed device line: {line}")
        fins[kind[1]] += int(count[1])
    return fins["nmos"], fins["pmos"]


SAMPLE = """.subckt pump vdd vss up dn
Na out up s vdd pmos_lvt l=21n nfin=4  $ switch
Nb idle up idle vss nmos_lvt l=21n nfin=4
Nc out dn s vss nmos_lvt l=21n nfin=8
.ends pump
"""


def test_gate_fins_by_kind():
    assert gate_fins(SAMPLE, "pump", "up") == (4, 4)
    assert gate_fins(SAMPLE, "pump", "dn") == (8, 0)
    assert gate_fins(SAMPLE, "pump", "vdd") == (0, 0)


def test_gate_fins_garbled_line_fails():
    with pytest.raises(ValueError):
        gate_fins(SAMPLE.replace("nfin=8", "w=8"), "pump", "dn")
    with pytest.raises(ValueError):
        gate_fins(SAMPLE, "charge_pump", "up")


def test_pump_switch_nets_load_alike():
    text = (CIRCUITS / "charge_pump.sp").read_text()
    loads = {net: gate_fins(text, "charge_pump", net) for net in SWITCH_NETS}
    assert loads["up"][1] > 0
    assert len(set(loads.values())) == 1, loads
    assert loads["up"][0] == loads["up"][1], loads
