import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run
from trim.core import DETECTOR_LOAD, VOUT_TARGET, Core
from trim.measure import MeasurementError, crossings, longest_high
from trim.procedure import TRIM_SUPPLY, trim, window_trips
from trim.start import LATCH, latch_settled

ENABLE_AT = 10e-6
EDGE = 10e-9
# past the READY limit of 1.5 ms, so that a READY still low at the end fails the run
STOP = ENABLE_AT + 1.6e-3
MAX_STEP = 100e-9

# as in the soft-start bench: the trapezoidal rule flipped the READY latch for one step at EN's edge
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18, load=0.0, log_name="start_band_trim")
    result = trim(core)
    figure("vout_code", result.vout_code)
    figure("detector_code", result.detector_code)

    # trimmed trips at the corner
    core.set_temperature(here.temperature)
    core.set_supply(here.vin)
    asserted, released = window_trips(core, *result.trips[result.detector_code])
    figure("assert_ma", 1e3 * asserted)
    figure("release_ma", 1e3 * released)
    middle = (asserted + released) / 2
    figure("load_ma", 1e3 * middle)

    # a resistor, so that the load draws nothing while the output is at 0
    load = f"\nRLOAD vout 0 {VOUT_TARGET / middle:.6g}\n"
    core.load = 0.0
    core.load_wave = "pwl(0 0 1 0)"
    core.enable_wave = f"pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + EDGE:.9g} {here.vdd18})"
    core.transient(DETECTOR_LOAD + INTEGRATION + load, "start_band", here.temperature,
                   ["v(ready)", "v(det)", "v(vin)", LATCH], STOP, MAX_STEP)
    wave = evaluate(core, time="time", ready="v(ready)", det="v(det)", vin="v(vin)", latched=LATCH)
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "start_band"))
    time = wave["time"]
    np.savetxt(here.workdir / "start_band.csv", np.column_stack([1e6 * (time - ENABLE_AT), wave["ready"], wave["det"]]),
               delimiter=",", header="time_us,ready_v,det_v", comments="", fmt="%.9g")

    rises = crossings(time, wave["ready"], here.vdd18 / 2, "rise")
    rises = rises[rises > ENABLE_AT]
    if rises.size == 0:
        raise MeasurementError("READY did not rise after EN")
    figure("ready_us", 1e6 * (rises[0] - ENABLE_AT))
    after = time >= rises[0]
    figure("start_band_us", 1e6 * longest_high(time[after], wave["det"][after], here.vdd18 / 2))


run(main)
