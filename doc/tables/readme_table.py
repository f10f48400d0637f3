import re
import sys
from pathlib import Path
root = Path(sys.argv[1])
figs = {}
for log in root.glob("*/*/*.log"):
    if log.name not in ("command.log", "run.log"):
        continue
    bench, corner = log.parts[-3], log.parts[-2]
    for line in log.read_text(errors="replace").splitlines():
        m = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            figs[(bench + "." + m.group(1), corner)] = float(m.group(2))

def f(key, corner, digits, low=None, high=None):
    if (key, corner) not in figs:
        return "not run"
    v = figs[(key, corner)]
    text = f"{v:.{digits}f}"
    if (high is not None and v > high) or (low is not None and v < low):
        text += " (missed)"
    return text

def row(label, parts, limit, source, corners=("tt", "ss", "ff")):
    cells = []
    for c in ("tt", "ss", "ff"):
        if c not in corners:
            cells.append("")
            continue
        cells.append(", ".join(f(*p[:1], c, *p[1:]) if False else f(p[0], c, *p[1:]) for p in parts))
    return f"| {label} | " + " | ".join(cells) + f" | {limit} | {source} |"

rows = [
 row("Lowest and highest frequency, GHz", [("vco.span_low_ghz", 3, None, 4.0), ("vco.span_high_ghz", 3, 4.75)], "at most 4.0, at least 4.75", "schematic, vco bench"),
 row("Range margin below 4.0 and above 4.75 GHz, %", [("vco.range_low_margin_pct", 1, 5), ("vco.range_high_margin_pct", 1, 5)], "at least 5", "schematic, vco bench"),
 row("Least band overlap in 4.0 to 4.75 GHz, %", [("vco.overlap_min_pct", 2, 3)], "at least 3", "schematic, vco bench"),
 row("DAC span less the largest band step, points", [("vco.dac_span_margin_pct", 1, 5)], "at least 5", "schematic, vco bench"),
 row("DAC step at 4.5 GHz, MHz", [("vco.dac_step_mhz", 3, None, 0.5)], "at most 0.5", "schematic, vco bench"),
 row("Kvp at vcm, GHz/V", [("vco.kvp_ghz_per_v", 2, 2.17, 5.0)], "2.17 to 5.0", "schematic, vco bench"),
 row("Port slope at vcm against its mean over +/-80 mV, %", [("vco.port_slope_dev_pct", 1, None, 10)], "at most 10", "schematic, vco bench"),
 row("Ring and regulator power, mW", [("vco.core_power_mw", 2)], "", "schematic, vco bench"),
 row("Pushing, worst of 10, 30 and 100 MHz, GHz/V", [("vco.pushing_max_ghz_per_v", 3, None, 0.3)], "at most 0.3", "schematic, vco bench"),
 row("Regulator's share of jitter, ps", [("vco.regulator_jitter_ps", 2, None, 0.7)], "at most 0.7", "schematic noise and model transfer, vco bench", ("tt",)),
 row("Regulator loop gain, dB, and phase margin, degrees", [("regulator.regulator_loop_gain_db", 1, 30), ("regulator.regulator_phase_margin_deg", 0, 45)], "at least 30 and 45", "schematic, regulator bench"),
 row("Regulator start-up to 1% from en, supply settled, us", [("regulator_startup.startup_us", 2, None, 1.0)], "at most 1.0", "schematic, regulator_startup bench"),
 row("Phase error from cycle 30 to its first turn after the hand-over, ps", [("loop.phase_error_ps", 2, None, 10)], "at most 10", "settling run of the loop bench (behavioural ring and divider, other blocks schematic)"),
 row("Static error of the DAC preset with the pump's offset, ps", [("loop.preset_static_error_ps", 1, 15)], "at least 15", "schematic, loop bench presets"),
 row("PFD and pump offset in the preset, ps", [("loop.pump_offset_ps", 1)], "", "schematic, loop bench presets"),
 row("fb count and Gray errors in ten locked cycles", [("loop.fb_count_errors", 0, None, 0), ("loop.fb_gray_errors", 0, None, 0)], "0", "schematic, loop bench transistor run"),
 row("Transistor run from 20 ps behind lock, first and last error, ps", [("loop.transistor_error_start_ps", 1), ("loop.transistor_error_end_ps", 1)], "toward zero", "schematic, loop bench transistor run"),
 row("First four decisions of the transistor run call for the correcting step", [("loop.transistor_early_sign", 0, 1)], "1", "schematic, loop bench transistor run"),
 row("Power in lock, TDC off, mW", [("loop.power_mw", 2, None, 20)], "at most 20 at tt", "schematic, loop bench transistor run"),
 row("Fitted model's worst error from cycle 30 to 200, ps", [("loop.model_worst_from_30_ps", 2, None, 10)], "at most 10", "model, loop bench"),
 row("Tracking gear's limit cycle after the hand-over, rms, low and high end of the lock window, ps", [("loop.handover_low_track_rms_ps", 2, None, 1.4), ("loop.handover_high_track_rms_ps", 2, None, 1.4)], "at most 1.4", "model with pll_ctrl, loop bench"),
 row("Cycle at which locked rises, low and high end", [("loop.handover_low_lock_cycle", 0), ("loop.handover_high_lock_cycle", 0)], "", "model with pll_ctrl, loop bench"),
 row("Model against the settling run, %", [("loop.step_mismatch_pct", 1, None, 20)], "at most 20", "model and settling run, loop bench"),
 row("Calibrated pump code", [("model.cal_code", 0)], "", "model, model bench with the RTL search"),
 row("Calibrated bandwidth, MHz, and peaking, dB", [("model.bw_cal_mhz", 2, 6.8, 9.2), ("model.peak_cal_db", 2, None, 2)], "6.8 to 9.2, at most 2", "model, model bench"),
 row("Integral path's move of calibrated bandwidth, %, and peaking, dB, at half to twice the detector error", [("model.track_bw_share_pct", 2, None, 5), ("model.track_peak_share_db", 3, None, 0.5)], "at most 5 and 0.5", "model, model bench"),
 row("Behavioural tones' bandwidth, MHz, and peaking, dB, tracking with seeded wander", [("model.check_bw_tones_mhz", 2), ("model.check_peak_tones_db", 3)], "", "model, model bench"),
 row("Behavioural against linear bandwidth, %, and peaking, dB", [("model.check_bw_difference_pct", 2, None, 10), ("model.check_peak_difference_db", 3, None, 0.5)], "at most 10 and 0.5", "model, model bench"),
 row("Default-code bandwidth, MHz, and peaking, dB", [("model.bw_default_mhz", 2), ("model.peak_default_db", 2, None, 3)], "locks, at most 3", "model, model bench"),
 row("vprop swing either side of vcm during calibration, mV", [("model.vprop_swing_mv", 1)], "", "model, model bench"),
 row("PFD reset pulse, shortest and longest, ps", [("pfd.reset_pulse_min_ps", 1, 30), ("pfd.reset_pulse_max_ps", 1, None, 60)], "30 to 60", "schematic, pfd bench"),
 row("PFD net width error against the offset, and at zero offset, ps", [("pfd.net_error_max_ps", 2, None, 5), ("pfd.net_error_0_ps", 2, -1, 1)], "at most 5, within 1", "schematic, pfd bench into the real pump"),
 row("PFD pulses beyond one a period, up and dn, or missing", [("pfd.up_pulses_extra", 0, None, 0), ("pfd.dn_pulses_extra", 0, None, 0), ("pfd.missing_pulses", 0, None, 0)], "0", "schematic, pfd bench over offsets to +/-1.5 ns"),
 row("Pump mismatch, nominal and worst of 10 seeds, %", [("pump_seeds.pump_mismatch_pct", 2, None, 5), ("pump_seeds.pump_seed_mismatch_pct", 2, None, 5)], "at most 5", "schematic, pump_seeds bench"),
 row("Pump current between pulses, uA, and charge swing a cycle, fC", [("pump_settle.idle_current_ua", 3, None, 0.5), ("pump_settle.charge_swing_fc", 3, None, 0.1)], "at most 0.5 and 0.1", "schematic, pump_settle bench"),
 row("Pump follower's phase margin, degrees", [("pump_follower.follower_phase_margin_deg", 0, 45)], "at least 45", "schematic, pump_follower bench"),
 row("vcm, V, and its movement at a pump pulse, mV", [("bias.vcm_v", 3), ("vcm_pulse.vcm_pulse_mv", 2, None, 2)], "at most 2 mV", "schematic, bias and vcm_pulse benches"),
 row("Bias copy error, nominal and worst of 10 seeds, %", [("bias.ibias_err_pct", 2, None, 2), ("bias.ibias_seed_err_pct", 2, None, 5)], "2 and 5", "schematic, bias bench"),
 row("BBPD offset, ps, and slowest decision, ps", [("bbpd.offset_ps", 3, -1, 1), ("bbpd.decision_ps_lead_0p01", 0, None, 1000)], "1, 1000", "schematic, bbpd bench"),
 row("TDC stage delay, ps", [("tdc.stage_delay_ps", 2, 8, 15)], "8 to 15", "schematic, tdc bench"),
 row("TDC capture errors over 81 captures", [("tdc_capture.capture_errors", 0, None, 0)], "0", "schematic, tdc_capture bench"),
 row("Divider held level, % of vdd", [("divider.held_level_min_pct", 1, 90)], "at least 90", "schematic, divider bench at 4.5, 3.4 and 2 GHz"),
 row("Divider periods other than 17 or 18 with mod toggled", [("divider.bad_periods", 0, None, 0)], "0", "schematic, divider bench"),
 row("Output buffer duty cycle, %", [("buffer.duty_pct", 1, 47, 53)], "47 to 53", "schematic, buffer bench"),
]
print("| Quantity | tt | ss | ff | Limit | Source |")
print("|---|---|---|---|---|---|")
print("\n".join(rows))
