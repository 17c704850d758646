import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, ready_rise, run, trimmed_core
from trim.logic import PERIOD, RESET_CLOCKS, link_counter, logic
from trim.measure import crossings, longest_high
from trim.start import LATCH, latch_settled

LOAD = 3e-3
EN_RISE = (RESET_CLOCKS + 10) * PERIOD
EDGE = 10e-9
# READY must come within this time of EN (the ready_time row)
READY_WITHIN = 1.5e-3
AFTER_CLOCKS = 100
MAX_STEP = 50e-9

# a resistor, so that the load draws nothing while the output is at 0
RESISTIVE = f"""
RLOAD vout 0 {1.8 / LOAD:.6g}
"""

# as in the soft-start bench: the trapezoidal rule flipped the READY latch for one step at EN's edge
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    link_counter(here.workdir)
    os.chdir(here.workdir)

    core = trimmed_core(here, detector=True, load=0.0, log_name="start_trim")
    core.enable_wave = f"pwl(0 0 {EN_RISE:.9g} 0 {EN_RISE + EDGE:.9g} {here.vdd18})"

    ready = ready_rise(core, here, RESISTIVE + INTEGRATION, EN_RISE, READY_WITHIN, 4 * MAX_STEP, "start_probe")
    figure("ready_us", 1e6 * (ready - EN_RISE))

    stop = ready + AFTER_CLOCKS * PERIOD
    core.transient(logic(here.vdd18, RESISTIVE + INTEGRATION), "start", here.temperature,
                   ["v(pwm_en)", "v(ready)", "v(det)", "v(vout)", "i(vsupply)", "v(vin)", LATCH], stop, MAX_STEP)
    wave = evaluate(core, time="time", vout="v(vout)", supply="-1e3 * i(vsupply)", ready="v(ready)",
                    det="v(det)", pwm_en="v(pwm_en)", vin="v(vin)", latched=LATCH)
    time = wave["time"]
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "start"))
    started = time >= EN_RISE
    rises = crossings(time, wave["pwm_en"], here.vdd18 / 2, "rise")
    figure("start_rises", int(np.sum(rises >= EN_RISE)))
    figure("start_det_high_us", 1e6 * longest_high(time[started], wave["det"][started], here.vdd18 / 2))
    figure("start_input_peak_ma", float(np.max(wave["supply"][started])))
    np.savetxt(here.workdir / "start_wave.csv",
               np.column_stack([1e6 * (time - EN_RISE), wave["vout"], wave["supply"], wave["ready"], wave["pwm_en"]]),
               delimiter=",", header="time_us,vout_v,input_ma,ready_v,pwm_en_v", comments="", fmt="%.9g")


run(main)
