import numpy as np
import pytest

from model import linear, loop, step
from veesample import ngspice

PRESETS = step.Presets(preset_frequency_hz=4.4976e9, kvp_samples_hz=(4.4376e9, 4.4976e9, 4.5576e9),
                       dac_step_hz=0.3e6, dac_preset=1016, dac_code=1024, vcm=0.29)


def test_port_slopes_of_a_parabola():
    offsets = np.array([-0.02, 0.0, 0.02])
    samples = 4.5e9 + 3e9 * offsets + 5e9 * offsets ** 2
    kvp, kvp2 = step.port_slopes(samples)
    assert kvp == pytest.approx(3e9, rel=1e-9)
    assert kvp2 == pytest.approx(5e9, rel=1e-6)


@pytest.mark.parametrize("samples", [(4.5e9, 4.4e9, 4.6e9), (4.6e9, 4.5e9, 4.4e9), (4.4e9, 4.5e9),
                                     (4.4e9, float("nan"), 4.6e9)])
def test_port_slopes_garbled_input_fails(samples):
    with pytest.raises(ValueError):
        step.port_slopes(samples)


def test_fit_carries_the_presets():
    fit = step.fit_for(PRESETS)
    assert fit.f0 == PRESETS.preset_frequency_hz
    assert fit.kvp == pytest.approx(3e9, rel=1e-9)
    assert fit.kint == 0.3e6
    assert fit.vcm == 0.29
    assert fit.current(18) == pytest.approx(90e-6, rel=1e-9)


@pytest.mark.parametrize("codes", [(1032, 1024), (1016, 1060)])
def test_fit_refuses_a_preset_frequency_that_the_codes_do_not_give(codes):
    presets = step.Presets(preset_frequency_hz=4.4976e9, kvp_samples_hz=(4.4376e9, 4.4976e9, 4.5576e9),
                           dac_step_hz=0.3e6, dac_preset=codes[0], dac_code=codes[1], vcm=0.29)
    with pytest.raises(ValueError):
        step.fit_for(presets)


def test_step_from_the_presets_starts_at_the_step_and_settles(tmp_path):
    if not loop.COSIM.exists():
        pytest.fail(f"{loop.COSIM} is not built (make cosim)")
    errors = step.step_errors(PRESETS, folder=tmp_path, cycles=60)
    assert errors[0] == pytest.approx(100e-12, abs=5e-12)
    assert np.max(np.abs(errors[-10:])) < 10e-12
    assert np.all(np.isfinite(errors))


def test_search_library_that_does_not_load_fails(tmp_path):
    missing = tmp_path / "none" / "cal_cosim.so"
    text = loop.deck(loop.Fit(), 3e-9, "5p", linear.CODE, np.array([1e-9, 5e-9]),
                     search=(missing, 1e-9, 10e-12), cosim=False)
    with pytest.raises(ngspice.SimulationError):
        loop.simulate("missing_library", text, tmp_path)


def test_negative_port_lag_fails():
    presets = step.Presets(preset_frequency_hz=4.4976e9, kvp_samples_hz=(4.4376e9, 4.4976e9, 4.5576e9),
                           dac_step_hz=0.3e6, dac_preset=1016, dac_code=1024, vcm=0.29, integral_tau=-1e-9)
    with pytest.raises(ValueError):
        step.fit_for(presets)


def test_port_lag_filters_the_bits_and_keeps_the_code_scale():
    fit = loop.Fit(kint=0.3e6, integral_tau=20e-9)
    text = loop.deck(fit, 3e-9, "5p", linear.CODE, np.array([1e-9]), preset=1016)
    assert "Rlag0 b0_step b0 1meg" in text and "Clag10 b10 0 2.000000e-14" in text
    fields = dict(word.split("=") for word in text.split(".model oscillator vco")[1].split("\n+")[1].split("\n")[0].split())
    gain = np.tanh(ngspice.supply() / 20)
    assert float(fields["kint"]) * gain == pytest.approx(0.3e6, rel=1e-6)
    assert float(fields["preset"]) == pytest.approx(1023.5 * (1 - gain) + gain * 1016, abs=1e-6)
    assert "Rlag" not in loop.deck(loop.Fit(), 3e-9, "5p", linear.CODE, np.array([1e-9]))


def test_port_lag_slows_the_step(tmp_path):
    if not loop.COSIM.exists():
        pytest.fail(f"{loop.COSIM} is not built (make cosim)")
    lagging = step.Presets(**{**PRESETS.__dict__, "integral_tau": 25e-9})
    quick = step.step_errors(PRESETS, folder=tmp_path / "quick", cycles=24)
    slow = step.step_errors(lagging, folder=tmp_path / "slow", cycles=24)
    assert slow[0] == pytest.approx(quick[0], abs=1e-12)
    assert np.mean(slow[8:20] - quick[8:20]) > 1e-12


def test_pump_offset_delays_the_up_flop():
    text = loop.deck(loop.Fit(pfd_delay=2e-12, pfd_skew=7e-12), 3e-9, "5p", linear.CODE, np.array([1e-9]))
    assert ".model pfd_flop_up d_dff(clk_delay=9.0000e-12" in text
    assert ".model pfd_flop_dn d_dff(clk_delay=2.0000e-12" in text
    text = loop.deck(loop.Fit(pfd_delay=2e-12, pfd_skew=-3e-12), 3e-9, "5p", linear.CODE, np.array([1e-9]))
    assert ".model pfd_flop_up d_dff(clk_delay=2.0000e-12" in text
    assert ".model pfd_flop_dn d_dff(clk_delay=5.0000e-12" in text
