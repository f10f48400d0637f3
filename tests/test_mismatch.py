import re

import numpy as np
import pytest

from veesample.mismatch import MismatchError, offset, rewrite, sigma, worst

CELL = """.subckt pair vdd vss a b
Nleft a a vss vss nmos_lvt l=252n nfin=16  $ 16 fins: mirror
Nright b a vss vss nmos_lvt l=252n nfin=16
Rload vdd a {1k*rscale}  ; not a device
.ends pair
"""


def many(nfin, count=4000):
    lines = [".subckt many d g s"] + [f"N{index} d g s s pmos_rvt l=21n nfin={nfin}" for index in range(count)]
    return "\n".join(lines + [".ends many", ""])


def drawn(text):
    return np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", text)])


# SIGMA

def test_sigma_of_one_fin_is_ten_millivolts():
    assert sigma(1) == pytest.approx(0.010)


@pytest.mark.parametrize("nfin, expected", [(1, 0.010), (4, 0.005), (16, 0.0025)])
def test_drawn_spread_scales_with_fins(nfin, expected):
    values = drawn(rewrite(many(nfin), seed=7)[0])
    assert len(values) == 4000
    assert np.std(values) == pytest.approx(expected, rel=0.05)
    assert abs(np.mean(values)) < 4 * expected / np.sqrt(4000)


def test_zero_fins_fails():
    with pytest.raises(MismatchError):
        sigma(0)


# REWRITE

def test_every_device_gets_its_own_offset_and_the_rest_is_kept():
    text, offsets = rewrite(CELL, seed=3)
    lines = text.splitlines()
    assert lines[1] == f"Nleft a a vss vss nmos_lvt l=252n nfin=16 delvtrand={offsets['pair.Nleft']:.6e}  $ 16 fins: mirror"
    assert lines[2].endswith(f"delvtrand={offsets['pair.Nright']:.6e}")
    assert lines[3] == "Rload vdd a {1k*rscale}  ; not a device"
    assert offsets["pair.Nleft"] != offsets["pair.Nright"]
    assert offsets["pair.Nleft"] == pytest.approx(offset(3, "pair", "Nleft", 16))


def test_only_the_named_cells_are_rewritten():
    text, offsets = rewrite(CELL + many(1, 3), seed=3, cells={"many"})
    assert set(offsets) == {"many.N0", "many.N1", "many.N2"}
    assert "Nleft a a vss vss nmos_lvt l=252n nfin=16  $ 16 fins: mirror" in text


def test_a_draw_does_not_move_when_another_device_is_added():
    before = rewrite(CELL, seed=5)[1]["pair.Nright"]
    after = rewrite(CELL.replace("Nright", "Nextra d a vss vss nmos_lvt l=21n nfin=2\nNright"), seed=5)[1]["pair.Nright"]
    assert after == before


# SEEDS

def test_a_fixed_seed_repeats():
    assert rewrite(CELL, seed=11)[0] == rewrite(CELL, seed=11)[0]


def test_seeds_differ():
    assert rewrite(CELL, seed=11)[1] != rewrite(CELL, seed=12)[1]


# GARBLED NETLISTS

@pytest.mark.parametrize("bad", [
    CELL.replace(" nfin=16  $", "  $"),                       # no nfin
    CELL.replace("nfin=16  $", "nfin=sixteen  $"),            # nfin not a number
    CELL.replace("nfin=16  $", "nfin=16 nfin=8  $"),           # nfin twice
    CELL.replace(".ends pair\n", ""),                          # no .ends
    CELL.replace("nmos_lvt l=252n nfin=16  $", "l=252n nfin=16  $"),   # no model
    CELL.replace("nfin=16  $", "nfin=16 delvtrand=0.01  $"),   # offset already there
    CELL.replace("Nright b a vss vss nmos_lvt l=252n nfin=16", "Nright b a vss vss nmos_lvt\n+ l=252n nfin=16"),
    ".ends pair\n",
])
def test_a_garbled_netlist_fails(bad):
    with pytest.raises(MismatchError):
        rewrite(bad, seed=1)


def test_cells_with_no_device_fail():
    with pytest.raises(MismatchError):
        rewrite(CELL, seed=1, cells={"nocell"})


# WORST SEED

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst({1: 2.0, 2: -3.5, 3: 1.0}) == (2, -3.5)
    assert worst({3: 1.0, 2: -3.5, 1: 2.0}) == (2, -3.5)
    assert worst({1: 4.0, 2: -3.5}) == (1, 4.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MismatchError):
        worst({})
