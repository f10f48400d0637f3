import numpy as np
import pytest

from model import linear, loop

CODES = (12, 18, 28)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not loop.COSIM.exists():
        pytest.fail(f"{loop.COSIM} is not built (make cosim)")
    return tmp_path_factory.mktemp("model")


@pytest.mark.parametrize("code", CODES)
def test_metric_of_the_model_against_the_closed_form(folder, code):
    fit = loop.Fit(f0=loop.CAL_FREQUENCY)
    found = loop.calibration_run(fit, code, 10.6e-12, folder)
    closed = linear.metric_closed_form(fit.kvp, fit.current(code), fit.resistor)
    assert found["metric"] == pytest.approx(closed, rel=0.03)
    assert found["vprop_low_mv"] < 0 < found["vprop_high_mv"]


def test_linear_loop_against_reference_modulation(folder):
    fit = loop.Fit()
    tones, transfer, _, _ = loop.small_signal(fit, linear.CODE, folder)
    expected = fit.loop(linear.CODE).closed_loop(tones)
    assert 20 * np.log10(np.abs(transfer)) == pytest.approx(20 * np.log10(np.abs(expected)), abs=0.35)
    measured = loop.bandwidth_from_tones(tones, 20 * np.log10(np.abs(transfer)))
    bandwidth, peaking = linear.bandwidth_and_peaking(fit.loop(linear.CODE))
    assert measured == pytest.approx(bandwidth, rel=0.03)
    assert np.max(20 * np.log10(np.abs(transfer))) == pytest.approx(peaking, abs=0.3)


def test_rtl_search_in_the_loop_stops_at_the_nearest_code(folder):
    # Nominal figures put the closed form at 0.3391, 0.3222, 0.3067 and 0.2926 for codes 18 to 21.
    fit = loop.Fit(f0=loop.CAL_FREQUENCY)
    found = loop.rtl_search(fit, 10.6e-12, 0.31, 0.0155, folder, measurements=4)
    assert (found["code"], found["fail"]) == (20, 0)
    closed = [linear.metric_closed_form(fit.kvp, fit.current(code), fit.resistor) for code in (18, 19, 20, 21)]
    assert found["metrics"] == pytest.approx(closed, rel=0.03)
