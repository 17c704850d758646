import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run, trimmed_core
from trim.logic import PERIOD, RESET_CLOCKS, link_counter, logic
from trim.measure import crossings, longest_high

LOAD = 3e-3
STEP = 0.5
EDGE = 1e-6
START_CLOCKS = 12
HOLD_CLOCKS = 30
SUPPLY_RANGE = (3.6, 5.5)
# With the trapezoidal rule the soft-start block rang through each supply step and the run took
# ten times as long; Gear's method does not ring there.
INTEGRATION = """
.options method=gear
"""


def line_wave(vin):
    """VIN stepped 0.5 V in 1 us toward the far end of the supply range, held, and stepped back."""
    target = vin + STEP if vin + STEP <= SUPPLY_RANGE[1] else vin - STEP
    start = START_CLOCKS * PERIOD
    hold = HOLD_CLOCKS * PERIOD
    points = [(0, vin), (start, vin), (start + EDGE, target), (start + hold, target), (start + hold + EDGE, vin)]
    stop = start + 2 * hold
    return target, start, stop, "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def main():
    here = corner()
    link_counter(here.workdir)
    os.chdir(here.workdir)

    # trimmed without the clock; an Icarus image runs once in a process, so this bench holds
    # the one transient with the counter
    core = trimmed_core(here, detector=True, load=LOAD, load_wave=f"pwl(0 {LOAD} 1 {LOAD})", log_name="line_trim")
    target, start, stop, wave = line_wave(here.vin)
    figure("line_target_v", target)
    core.supply_wave = wave
    session = core.transient(logic(here.vdd18, INTEGRATION), "line", here.temperature,
                             ["v(pwm_en)", "v(det)", "v(vout)"], stop, 20e-9)
    time = session.vector("time")
    stepped = time >= start
    rises = crossings(time, session.vector("v(pwm_en)"), here.vdd18 / 2, "rise")
    figure("line_rises", int(np.sum(rises >= RESET_CLOCKS * PERIOD)))
    figure("line_det_high_us", 1e6 * longest_high(time[stepped], session.vector("v(det)")[stepped], here.vdd18 / 2))
    vout = session.vector("v(vout)")[stepped]
    figure("line_vout_dev_mv", 1e3 * float(np.max(np.abs(vout - vout[0]))))


run(main)
