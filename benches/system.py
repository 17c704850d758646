import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run
from trim.core import VOUT_TARGET, Core
from trim.logic import PERIOD, link_counter, logic
from trim.measure import MeasurementError, clock_of, crossings
from trim.procedure import TRIM_SUPPLY, trim

RIPPLE = 0.1
LIGHT = 3e-3
HEAVY = 8e-3
EDGE = 10e-9
FIRST_CLOCK = 3
RIPPLE_CLOCKS = 100
HOLD_CLOCKS = 16
# the first step lands 20 ns before a rising edge, the second 20 ns after one
STEP_LEAD = 20e-9
# Vout at the run's start against the trimmed core's, which shows that the mismatch draw repeated
DRAW_REPEATS = 0.2e-3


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
    link_counter(here.workdir)
    os.chdir(here.workdir)

    first_step, release, second_step, stop, points = timeline()
    # trimmed without the clock, whose edges would slow every staircase; the core stands first in
    # both decks, so it draws the same mismatch in each, which the start of the run checks
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18, load=LIGHT,
                load_wave="pwl(" + " ".join(f"{time:.12g} {amps:.6g}" for time, amps in points) + ")",
                log_name="system_trim")
    result = trim(core)
    figure("vout_code", result.vout_code)
    figure("detector_code", result.detector_code)

    core.set_temperature(here.temperature)
    core.set_supply(here.vin)
    core.set_load(LIGHT)
    reference = core.operating_point("v(vout)")["v(vout)"]
    core.supply_wave = f"sin({here.vin} {RIPPLE} 1.8meg 0 0)"
    session = core.transient(logic(here.vdd18), "system", here.temperature,
                             ["v(clk)", "v(pwm_en)", "v(vout)", "v(vin)", "v(det)", "v(xdut.xcore.sense)"], stop, 20e-9)
    time = session.vector("time")
    clock = session.vector("v(clk)")
    enable = session.vector("v(pwm_en)")
    vout = session.vector("v(vout)")
    vin = session.vector("v(vin)")
    det = session.vector("v(det)")
    sense = session.vector("v(xdut.xcore.sense)")
    # Where this deck's operating point falls back to ngspice's transient operating point, its end
    # sat 66 uV from the trimmed core's operating point (ss_cold, in a CI run), while another mismatch
    # draw moves the trimmed Vout by about 2 mV (the trim rows' sigma after trim)
    if abs(vout[0] - reference) > DRAW_REPEATS:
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
