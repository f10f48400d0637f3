from pathlib import Path

import numpy as np

from model import linear, loop
from veesample import blocks, ngspice

LOCK_FREQUENCY = linear.F0
# Codes of the pump at vcm: every bit alone over code 16, and the ends. The mean current that the bit currents of
# these give at every code agreed with that of all 22 codes within 0.02% at tt. The swing's figure is taken at the
# ends, since the up current moved by 0.65 to 0.67% over it at every code (tt).
PUMP_CODES = (10, 16, 17, 18, 20, 24, 31)
SWING_CODES = (10, 31)
# A 1 ps step moved the PFD's delay and reset by 0.02 and 0.05 ps against 0.5 ps (tt).
PFD_STEP = "1p"
# Edges 1 ns apart rather than 4 ns, since the PFD is idle between its pulses. The delay moved by -0.05 ps and the
# reset by -0.02 ps, and the run took 3.9 s for 7.6 s (tt, 1 ps).
PFD_PERIOD = 1e-9


def pump_and_pfd(work):
    """The pump at every code over the swing, in one DC sweep a code and side, and the PFD."""
    pump = blocks.pump(work / "pump", PUMP_CODES, (-blocks.SWING, 0.0, blocks.SWING), sweep=True)
    return pump, blocks.pfd(work / "pfd", PFD_STEP, PFD_PERIOD)


def from_blocks(work, pool):
    """The model's figures at this corner from its block runs, at the lock point (18 fref) and at the calibration
    preset (17.5 fref), with the measured figures by name for printing.

    The pump and PFD run one after the other beside the oscillator's runs, each in a folder of its own.
    """
    side = pool.submit(pump_and_pfd, Path(work))
    oscillator = blocks.oscillator([LOCK_FREQUENCY, loop.CAL_FREQUENCY], work, pool)
    pump, pfd = side.result()
    resistor, crip = blocks.filter_values(ngspice.netlist().read_text(), float(ngspice.header_value("rscale")),
                                          float(ngspice.header_value("cscale")))
    at_vcm = list(pump["offsets_v"]).index(0.0)
    up, up_residual = blocks.bit_currents(pump["codes"], pump["up_a"][:, at_vcm])
    down, down_residual = blocks.bit_currents(pump["codes"], pump["dn_a"][:, at_vcm])

    # The cubic's constant is the frequency at vcm and its first coefficient the slope there.
    fits = {}
    for target, point in oscillator.items():
        cubic = point["cubic"]
        fits[target] = loop.Fit(
            f0=float(cubic[3]), kvp=float(cubic[2]), kvp2=float(cubic[1]), kvp3=float(cubic[0]), swing=blocks.SWING,
            port_tau=max(point["port_delay_s"], 1e-13), kint=point["hz_per_code"], up=tuple(up), down=tuple(down),
            pfd_delay=pfd["delay_s"], reset=pfd["reset_s"], resistor=resistor, crip=crip, vcm=point["vcm_v"])

    lock, cal = oscillator[LOCK_FREQUENCY], oscillator[loop.CAL_FREQUENCY]
    figures = {"band": lock["band"], "dac_code": lock["dac_code"], "cal_band": cal["band"],
               "cal_dac_code": cal["dac_code"], "cal_port_run_code": cal["run_code"],
               "cal_preset_mhz": fits[loop.CAL_FREQUENCY].f0 / 1e6}
    for name, point in (("port", lock), ("cal_port", cal)):
        figures[f"{name}_kvp_ghz_per_v"] = point["kvp_hz_per_v"] / 1e9
        for offset, frequency in zip(point["offsets_v"], point["curve_hz"]):
            label = f"{abs(round(offset * 1e3))}mv"
            figures[f"{name}_mhz_at_{'m' if offset < 0 else 'p'}{label}"] = frequency / 1e6
        secant = (point["curve_hz"][-1] - point["curve_hz"][0]) / (point["offsets_v"][-1] - point["offsets_v"][0])
        figures[f"{name}_slope_over_secant"] = point["kvp_hz_per_v"] / secant
        figures[f"{name}_cubic_residual_mhz"] = point["cubic_residual_hz"] / 1e6
        figures[f"{name}_delay_ps"] = point["port_delay_s"] * 1e12
    figures["dac_step_mhz"] = lock["hz_per_code"] / 1e6
    figures["dac_step_measured"] = 1
    figures["dac_step_band"] = lock["step_band"]
    figures["cal_dac_step_mhz"] = cal["hz_per_code"] / 1e6
    figures["cal_dac_step_band"] = cal["step_band"]
    figures["vcm_v"] = lock["vcm_v"]
    for code in (10, 18, 31):
        row = list(pump["codes"]).index(code)
        figures[f"pump_up_ua_code{code}"] = pump["up_a"][row, at_vcm] * 1e6
        figures[f"pump_dn_ua_code{code}"] = pump["dn_a"][row, at_vcm] * 1e6
    ends = [list(pump["codes"]).index(code) for code in SWING_CODES]
    swing = pump["up_a"][ends]
    figures["pump_change_over_swing_pct"] = 100 * np.max(np.abs(swing / swing[:, [at_vcm]] - 1))
    figures["pump_bit_residual_pct"] = 100 * max(up_residual, down_residual)
    figures["pfd_delay_ps"] = pfd["delay_s"] * 1e12
    figures["pfd_reset_ps"] = pfd["reset_s"] * 1e12
    figures["resistor_ohm"] = resistor
    figures["crip_pf"] = crip * 1e12
    return fits[LOCK_FREQUENCY], fits[loop.CAL_FREQUENCY], figures
