import pytest

from veesample.cells import CellError, instance, ports, resistor

NETLIST = """.subckt bias vdd vss vref en ibias_cp vcm
Rb force vss {35k*rscale}
Rs vdd s {5k*rscale}
.ends bias
.subckt vco_regulator vdd vss ibias en vreg  $ replica-biased
Rload vreg vss {470*rscale}
.ends vco_regulator
"""


def test_ports_in_order():
    assert ports(NETLIST, "vco_regulator") == ["vdd", "vss", "ibias", "en", "vreg"]


def test_instance_ties_ports_by_name_in_the_cell_order():
    nets = {"vreg": "vreg", "en": "en", "ibias": "reg_in", "vss": "0", "vdd": "vdd", "extra": "x"}
    assert instance("reg", "vco_regulator", NETLIST, nets) == "Xreg vdd 0 reg_in en vreg vco_regulator"


def test_a_port_without_a_net_fails():
    with pytest.raises(CellError):
        instance("reg", "vco_regulator", NETLIST, {"vdd": "vdd", "vss": "0", "ibias": "i", "en": "en"})


def test_a_missing_or_doubled_cell_fails():
    with pytest.raises(CellError):
        ports(NETLIST, "integral_dac")
    with pytest.raises(CellError):
        ports(NETLIST + NETLIST, "bias")


def test_resistor_values_in_ohms():
    assert resistor(NETLIST, "bias", "Rb") == 35e3
    assert resistor(NETLIST, "bias", "Rs") == 5e3
    assert resistor(NETLIST, "vco_regulator", "Rload") == 470


def test_a_resistor_not_found_fails():
    with pytest.raises(CellError):
        resistor(NETLIST, "bias", "Rload")
    with pytest.raises(CellError):
        resistor(NETLIST.replace("{35k*rscale}", "35k"), "bias", "Rb")
