import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError, crossings
from trim.start import LATCH, PASS_RUN, at_first_rise, latch_settled, peak_after

DIP_AT = 20e-6
EDGE = 10e-6
LOW = 1.0
HOLD = 1e-3
RETURN_AT = DIP_AT + EDGE + HOLD
STOP = RETURN_AT + EDGE + 1.1e-3
MAX_STEP = 100e-9

# 3 mA at 1.8 V as a resistor, so that the load cannot pull VOUT below ground during the dip
LOAD = """
RLOAD vout 0 600
"""

# the READY latch needs Gear's method, as in the soft-start bench
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=0.0, log_name="brownout_trim")
    core.supply_wave = (f"pwl(0 {here.vin} {DIP_AT:.9g} {here.vin} {DIP_AT + EDGE:.9g} {LOW} "
                        f"{RETURN_AT:.9g} {LOW} {RETURN_AT + EDGE:.9g} {here.vin})")
    core.transient(DETECTOR_LOAD + LOAD + INTEGRATION, "brownout", here.temperature,
                   ["v(vin)", "v(vout)", "v(xdut.xcore.ss)", "v(xdut.xcore.fb)", "v(ready)", "i(vsupply)", LATCH,
                    PASS_RUN], STOP, MAX_STEP)
    wave = evaluate(core, time="time", vin="v(vin)", vout="v(vout)", ss="v(xdut.xcore.ss)", fb="v(xdut.xcore.fb)",
                    ready="v(ready)", supply="-1e3 * i(vsupply)", latched=LATCH, pass_run=PASS_RUN)
    time = wave["time"]
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "brownout"))
    lead = at_first_rise(time, wave["ss"] - wave["fb"], wave["pass_run"], here.vin / 2, RETURN_AT)
    if lead is None:
        raise MeasurementError("the pass was not released after the return")
    figure("ss_less_fb_mv", 1e3 * lead)
    np.savetxt(here.workdir / "brownout.csv",
               np.column_stack([time * 1e6, wave["vin"], wave["vout"], wave["ss"], wave["fb"], wave["ready"],
                                wave["pass_run"], wave["supply"]]),
               delimiter=",", header="time_us,vin_v,vout_v,ss_v,fb_v,ready_v,pass_run_v,input_ma", comments="",
               fmt="%.9g")

    figure("peak_ma", peak_after(time, wave["supply"], RETURN_AT))
    figure("ramp_at_return_v", float(np.interp(RETURN_AT, time, wave["ss"])))
    held = (time > DIP_AT + EDGE) & (time < RETURN_AT)
    figure("ready_dip_v", float(np.max(wave["ready"][held])))
    figure("vout_at_return_v", float(np.interp(RETURN_AT, time, wave["vout"])))
    raised = crossings(time, wave["ready"], here.vdd18 / 2, "rise")
    raised = raised[raised > RETURN_AT]
    if raised.size:
        figure("ready_after_return_us", 1e6 * (raised[0] - RETURN_AT))
    else:
        print("note: READY stayed low to the end of the run")


run(main)
