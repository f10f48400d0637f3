import numpy as np
import pytest

from veesample import devtables

MODELS = ["nmos_rvt", "pmos_rvt"]
SHAPES = [(21, 1), (21, 2), (21, 4), (84, 1)]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return devtables.gm_id_rows("tt", tmp_path_factory.mktemp("sweep"), MODELS, SHAPES, step=0.01)


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    return devtables.delay_rows("tt", tmp_path_factory.mktemp("delay"))


def column(rows, name, model, length=21, fins=1):
    return np.array([row[name] for row in rows if row["model"] == model and row["l_nm"] == length
                     and row["nfin"] == fins])


def test_every_device_is_in_the_table(rows):
    for model in MODELS:
        for length, fins in SHAPES:
            assert column(rows, "vgs", model, length, fins).size > 30


def test_table_has_no_nan(rows):
    for name in devtables.COLUMNS[4:]:
        assert np.all(np.isfinite([row[name] for row in rows])), name


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("length", [21, 84])
def test_gm_id_falls_as_gate_rises(rows, model, length):
    vgs = column(rows, "vgs", model, length)
    ratio = column(rows, "gm_id", model, length)
    assert np.all(np.diff(vgs) > 0)
    assert np.all(np.diff(ratio) < 0.01 * ratio[:-1])  # flat in weak inversion, never rising
    assert 25 < ratio[0] < 40                              # near ln(10)/60 mV a decade at 25 C
    assert ratio[-1] < ratio[0] / 5


@pytest.mark.parametrize("model", MODELS)
def test_current_scales_with_fins(rows, model):
    single = column(rows, "id", model)[column(rows, "vgs", model) >= 0.3]
    for fins in (2, 4):
        ratio = column(rows, "id", model, fins=fins)[column(rows, "vgs", model, fins=fins) >= 0.3] / single
        assert ratio == pytest.approx(np.full(ratio.size, fins), rel=0.05)


@pytest.mark.parametrize("model", MODELS)
def test_strong_inversion_values(rows, model):
    current = column(rows, "id", model)
    assert np.all(np.diff(current) > 0)
    assert 10e-6 < current[-1] < 100e-6                    # Id a fin at Vgs = vdd, Vds = vdd/2
    assert np.all(column(rows, "gm", model) > 0)
    assert np.all(column(rows, "gds", model) > 0)


def test_longer_device_carries_less(rows):
    for model in MODELS:
        assert column(rows, "id", model, 84)[-1] < 0.8 * column(rows, "id", model, 21)[-1]


def test_inverter_delays(delays):
    delay = {(row["flavour"], row["fanout"]): row["delay_ps"] for row in delays}
    for flavour in ("rvt", "lvt"):
        assert 1 < delay[flavour, 1] < delay[flavour, 4] < 40
        assert 2 < delay[flavour, 4] / delay[flavour, 1] < 4
    assert delay["lvt", 4] < delay["rvt", 4]
