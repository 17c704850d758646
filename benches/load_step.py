import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError, crossings

LIGHT = 0.1e-3
HEAVY = 20e-3
EDGE = 1e-6
STEP_UP = 20e-6
STEP_DOWN = 220e-6
STOP = 420e-6
MAX_STEP = 100e-9
BAND = 0.1e-3


def settle_time(time, vout, start, end):
    """Time from the step to the last point outside the band around the level at the end of the hold."""
    window = (time >= start) & (time < end)
    held = vout[window]
    outside = np.nonzero(np.abs(held - held[-1]) > BAND)[0]
    if outside.size == 0:
        return 0.0
    settled = float(time[window][outside[-1]] - start)
    if settled > 0.9 * (time[window][-1] - start):
        raise MeasurementError(f"Vout still moves at the end of the hold from {start * 1e6:.0f} us")
    return settled


def main():
    here = corner()
    points = [(0, LIGHT), (STEP_UP, LIGHT), (STEP_UP + EDGE, HEAVY), (STEP_DOWN, HEAVY), (STEP_DOWN + EDGE, LIGHT)]
    core = trimmed_core(here, load=LIGHT, log_name="load_step_trim",
                        load_wave="pwl(" + " ".join(f"{time:.9g} {amps:.6g}" for time, amps in points) + ")")

    # the detector stays at its nominal code, so DET shows the untrimmed trip
    core.load = LIGHT
    session = core.transient(DETECTOR_LOAD, "load_step", here.temperature, ["v(vout)", "v(det)"], STOP, MAX_STEP)
    time = session.vector("time")
    vout = session.vector("v(vout)")
    det = session.vector("v(det)")
    np.savetxt(here.workdir / "load_step.csv", np.column_stack([time * 1e6, vout, det]), delimiter=",",
               header="time_us,vout_v,det_v", comments="", fmt="%.9g")

    light = float(np.interp(STEP_UP, time, vout))
    heavy = float(np.interp(STEP_DOWN, time, vout))
    loaded = (time >= STEP_UP) & (time < STEP_DOWN)
    unloaded = time >= STEP_DOWN
    figure("vout_light_v", light)
    figure("vout_heavy_v", heavy)
    figure("step_up_mv", 1e3 * (light - float(np.min(vout[loaded]))))
    figure("step_down_mv", 1e3 * (float(np.max(vout[unloaded])) - heavy))
    figure("undershoot_mv", 1e3 * (heavy - float(np.min(vout[loaded]))))
    figure("overshoot_mv", 1e3 * (float(np.max(vout[unloaded])) - float(vout[-1])))
    figure("settle_up_us", 1e6 * settle_time(time, vout, STEP_UP, STEP_DOWN))
    figure("settle_down_us", 1e6 * settle_time(time, vout, STEP_DOWN, STOP + 1))

    half = here.vdd18 / 2
    if np.interp(STEP_UP, time, det) > half:
        raise MeasurementError("DET is high before the load step")
    rises = crossings(time, det, half, "rise")
    falls = crossings(time, det, half, "fall")
    rises = rises[(rises > STEP_UP) & (rises < STEP_DOWN)]
    falls = falls[falls > STEP_DOWN]
    if rises.size == 0:
        raise MeasurementError("DET did not rise after the step to 20 mA")
    if falls.size == 0:
        raise MeasurementError("DET did not fall after the step back to 0.1 mA")
    figure("det_rise_us", 1e6 * (rises[0] - STEP_UP))
    figure("det_fall_us", 1e6 * (falls[0] - STEP_DOWN))


run(main)
