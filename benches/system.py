import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run
from trim.core import ROOT, VOUT_TARGET, Core
from trim.measure import MeasurementError, clock_of, crossings
from trim.procedure import TRIM_SUPPLY, trim

PERIOD = 1 / 1.8e6
RIPPLE = 0.1
LIGHT = 3e-3
HEAVY = 8e-3
EDGE = 10e-9
FIRST_CLOCK = 3
RIPPLE_CLOCKS = 100
HOLD_CLOCKS = 16
# the first step lands 20 ns before a rising edge, the second 20 ns after one
STEP_LEAD = 20e-9

LOGIC = """
* clock, reset and the counter's input and output cells on VDD18, each an inverter pair
VCLOCK clock_source 0 pulse(0 {vdd18} 0 5n 5n {half} {period})
XCLOCKIN clock_source 0 0 vdd18 vdd18 clock_b sky130_fd_sc_hd__inv_1
XCLOCKBUF clock_b 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__inv_1
VRESET reset_source 0 pwl(0 0 {release} 0 {release_end} {vdd18})
XRESETIN reset_source 0 0 vdd18 vdd18 reset_b sky130_fd_sc_hd__inv_1
XRESETBUF reset_b 0 0 vdd18 vdd18 rst_n sky130_fd_sc_hd__inv_1
XDETIN det 0 0 vdd18 vdd18 det_b sky130_fd_sc_hd__inv_1
XDETIN2 det_b 0 0 vdd18 vdd18 det_in sky130_fd_sc_hd__inv_1

{counter}
XPWMOUT pwm_en 0 0 vdd18 vdd18 pwm_en_n sky130_fd_sc_hd__inv_1
CPWMLOAD pwm_en_n 0 50f
"""

# counter, with bridges that switch at mid-rail so the kit cells set the timing
COUNTER = """
.model counter_in adc_bridge(in_low = {mid} in_high = {mid} rise_delay = 10p fall_delay = 10p)
.model counter_out dac_bridge(out_low = 0 out_high = {vdd18} out_undef = {mid} input_load = 1f t_rise = 100p t_fall = 100p)
.model counter_rtl d_cosim simulation = "ivlng" sim_args = ["./umbrid_counter.vvp"] delay = 0.4n
ACOUNTERIN [clk rst_n det_in] [clk_d rst_n_d det_d] counter_in
ACOUNTER [clk_d rst_n_d det_d] [pwm_en_d] counter_rtl
ACOUNTEROUT [pwm_en_d] [pwm_en] counter_out
"""

# an Icarus image runs once, so the trim's many analyses see the same cells with pwm_en held low;
# none of the counter's elements draws mismatch, so the draw repeats in the run that has it
COUNTER_HELD = """
RPWMHELD pwm_en 0 1k
"""


def timeline():
    first_step = (FIRST_CLOCK + RIPPLE_CLOCKS) * PERIOD - STEP_LEAD
    release = first_step + HOLD_CLOCKS * PERIOD
    second_step = (FIRST_CLOCK + RIPPLE_CLOCKS + 2 * HOLD_CLOCKS) * PERIOD + STEP_LEAD
    stop = second_step + HOLD_CLOCKS * PERIOD
    points = [(0, LIGHT)]
    for instant, before, after in ((first_step, LIGHT, HEAVY), (release, HEAVY, LIGHT), (second_step, LIGHT, HEAVY)):
        points += [(instant - EDGE / 2, before), (instant + EDGE / 2, after)]
    return first_step, release, second_step, stop, points


def main():
    here = corner()
    vvp = ROOT / "build" / "counter" / "umbrid_counter.vvp"
    if not vvp.is_file():
        raise MeasurementError(f"{vvp} is missing; run make counter")
    os.chdir(here.workdir)
    link = Path("umbrid_counter.vvp")
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    first_step, release, second_step, stop, points = timeline()
    settings = dict(vdd18=here.vdd18, mid=here.vdd18 / 2, half=PERIOD / 2 - 5e-9, period=PERIOD,
                    release=2.3 * PERIOD, release_end=2.3 * PERIOD + 5e-9)
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18, load=LIGHT,
                load_wave="pwl(" + " ".join(f"{time:.12g} {amps:.6g}" for time, amps in points) + ")",
                logic=LOGIC.format(counter=COUNTER_HELD, **settings), log_name="system_trim")
    result = trim(core)
    figure("vout_code", result.vout_code)
    figure("detector_code", result.detector_code)

    core.set_temperature(here.temperature)
    core.set_supply(here.vin)
    core.set_load(LIGHT)
    reference = core.operating_point("v(vout)")["v(vout)"]
    core.supply_wave = f"sin({here.vin} {RIPPLE} 1.8meg 0 0)"
    core.reload(LOGIC.format(counter=COUNTER.format(**settings), **settings), "system")
    core.set_temperature(here.temperature)
    core.command("save v(clk) v(pwm_en) v(vout) v(vin) v(det) v(xdut.xcore.sense)")
    core.command(f"tran 5n {stop:.9g} 0 20n")
    session = core.session
    time = session.vector("time")
    clock = session.vector("v(clk)")
    enable = session.vector("v(pwm_en)")
    vout = session.vector("v(vout)")
    vin = session.vector("v(vin)")
    det = session.vector("v(det)")
    sense = session.vector("v(xdut.xcore.sense)")
    if abs(vout[0] - reference) > 20e-6:
        raise MeasurementError(f"Vout at the start, {vout[0]:.6f} V, differs from the trimmed core's "
                               f"{reference:.6f} V, so the mismatch draw did not repeat")

    edges = crossings(time, clock, here.vdd18 / 2, "rise")
    det_rises = crossings(time, det, here.vdd18 / 2, "rise")
    rises = crossings(time, enable, here.vdd18 / 2, "rise")
    falls = crossings(time, enable, here.vdd18 / 2, "fall")
    figure("false_trips", int(np.sum(rises < first_step)))
    for step, end in ((first_step, release), (second_step, stop)):
        after = rises[(rises > step) & (rises < end)]
        if after.size == 0:
            raise MeasurementError(f"PWM_EN did not rise after the step at {step * 1e6:.3f} us")
        figure("rise_clock", clock_of(edges, step, after[0]))
        if np.interp(step, time, det) > here.vdd18 / 2:
            raise MeasurementError(f"DET is already high at the step at {step * 1e6:.3f} us")
        detected = det_rises[(det_rises > step) & (det_rises < end)]
        if detected.size == 0:
            raise MeasurementError(f"DET did not rise after the step at {step * 1e6:.3f} us")
        figure("det_delay_us", 1e6 * (detected[0] - step))
    if not np.any((falls > release) & (falls < second_step)):
        raise MeasurementError("PWM_EN did not fall before the second step")
    settled = time >= FIRST_CLOCK * PERIOD
    rippling = settled & (time < first_step)
    figure("sense_min_v", float(np.min(sense[rippling])))
    figure("vout_dev_mv", 1e3 * float(np.max(np.abs(vout[settled] - VOUT_TARGET))))
    figure("vin_peak_v", float(np.max(vin)))


run(main)
