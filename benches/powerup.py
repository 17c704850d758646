import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run
from trim.core import VOUT_TARGET, Core
from trim.logic import PERIOD, RESET_CLOCKS, link_counter, logic
from trim.measure import crossings
from trim.procedure import TRIM_SUPPLY, trim
from trim.start import LATCH, latch_settled

IDLE_CLOCKS = 20
RAMP = 100e-6
AFTER_CLOCKS = 40

# 0.1 mA at 1.8 V, as a resistor so that the load draws nothing while VIN is at 0
LOAD = """
RLOAD vout 0 18k
"""


def main():
    here = corner()
    link_counter(here.workdir)
    os.chdir(here.workdir)
    ramp_start = (RESET_CLOCKS + IDLE_CLOCKS) * PERIOD
    ramp_end = ramp_start + RAMP
    stop = ramp_end + AFTER_CLOCKS * PERIOD

    # trimmed without the clock, whose edges would slow every staircase; the core stands first in
    # both decks, so it draws the same mismatch in each
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18, load=0.0, log_name="powerup_trim")
    result = trim(core)
    figure("vout_code", result.vout_code)
    figure("detector_code", result.detector_code)

    # VDD18, the clock and the reset come first, with VIN at 0
    core.vin = 0.0
    core.load = 0.0
    core.supply_wave = f"pwl(0 0 {ramp_start:.9g} 0 {ramp_end:.9g} {here.vin})"
    session = core.transient(logic(here.vdd18, LOAD), "powerup", here.temperature,
                             ["v(clk)", "v(pwm_en)", "v(vout)", "v(det)", "i(vsupply)", "v(vin)", LATCH], stop, 50e-9)
    time = session.vector("time")
    latched = evaluate(core, vin="v(vin)", latched=LATCH)
    figure("latch_rail_v", latch_settled(latched["latched"], latched["vin"], "powerup"))
    enable = session.vector("v(pwm_en)")
    rises = crossings(time, enable, here.vdd18 / 2, "rise")
    idle = time < ramp_start
    figure("idle_rises", int(np.sum(rises < ramp_start)))
    figure("idle_det_max_v", float(np.max(session.vector("v(det)")[idle])))
    figure("ramp_rises", int(np.sum(rises >= ramp_start)))
    figure("input_peak_ma", -1e3 * float(np.min(session.vector("i(vsupply)"))))
    vout = session.vector("v(vout)")
    figure("vout_ramp_end_v", float(np.interp(ramp_end, time, vout)))
    figure("vout_end_v", float(vout[-1]))
    source = np.interp(time, [0.0, ramp_start, ramp_end], [0.0, 0.0, here.vin])
    np.savetxt(here.workdir / "powerup_wave.csv",
               np.column_stack([time * 1e6, source, vout, -1e3 * session.vector("i(vsupply)"), session.vector("v(det)"),
                                enable]),
               delimiter=",", header="time_us,vin_source_v,vout_v,input_ma,det_v,pwm_en_v", comments="", fmt="%.9g")
    reached = crossings(time, vout, 0.97 * VOUT_TARGET, "rise")
    if reached.size:
        figure("vout_97pct_us", (reached[0] - ramp_start) * 1e6)
    else:
        print("note: VOUT stayed below 97 % of its target to the end of the run")


run(main)
