import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError, crossings
from trim.start import LATCH, PASS_RUN, at_first_rise, latch_settled

DIP_AT = 20e-6
EDGE = 1e-6
LOW = 2.6
HOLD = 5e-6
RETURN_AT = DIP_AT + EDGE + HOLD
BACK_AT = RETURN_AT + EDGE
STOP = BACK_AT + 400e-6
# The preset's end node floats through the preset, and with a 100 ns step limit Gear's method stepped
# over hold's fall of a few ns and flipped it, ending the preset with SS at 0. With a 10 ns limit the
# same edge only kicks it 0.3 V below ground, as the coupling predicts.
MAX_STEP = 20e-9
BAND = 0.01

# 20 mA at 1.8 V as a resistor, as in the brown-out bench
LOAD = """
RLOAD vout 0 90
"""

# the READY latch needs Gear's method, as in the soft-start bench
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=0.0, log_name="dip_trim")
    core.supply_wave = (f"pwl(0 {here.vin} {DIP_AT:.9g} {here.vin} {DIP_AT + EDGE:.9g} {LOW} "
                        f"{RETURN_AT:.9g} {LOW} {BACK_AT:.9g} {here.vin})")
    core.transient(DETECTOR_LOAD + LOAD + INTEGRATION, "dip", here.temperature,
                   ["v(vin)", "v(vout)", "v(xdut.xcore.ss)", "v(xdut.xcore.fb)", "v(ready)", "i(vsupply)", LATCH,
                    PASS_RUN], STOP, MAX_STEP)
    wave = evaluate(core, time="time", vin="v(vin)", vout="v(vout)", ss="v(xdut.xcore.ss)", fb="v(xdut.xcore.fb)",
                    ready="v(ready)", supply="-1e3 * i(vsupply)", latched=LATCH, pass_run=PASS_RUN)
    time, vout = wave["time"], wave["vout"]
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "dip"))
    np.savetxt(here.workdir / "dip.csv",
               np.column_stack([time * 1e6, wave["vin"], vout, wave["ss"], wave["fb"], wave["ready"],
                                wave["pass_run"], wave["supply"]]),
               delimiter=",", header="time_us,vin_v,vout_v,ss_v,fb_v,ready_v,pass_run_v,input_ma", comments="",
               fmt="%.9g")

    # settled value before the dip, at the same supply and load
    settled = float(np.interp(DIP_AT, time, vout))
    figure("dip_vout_v", float(np.min(vout[time >= DIP_AT])))
    outside = np.nonzero((time >= BACK_AT) & (np.abs(vout - settled) > BAND * settled))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasurementError("VOUT was still outside its band at the end of the run")
    figure("dip_recovery_us", 1e6 * (time[outside[-1] + 1] - BACK_AT) if outside.size else 0.0)

    lead = at_first_rise(time, wave["ss"] - wave["fb"], wave["pass_run"], here.vin / 2, DIP_AT)
    if lead is None:
        raise MeasurementError("the pass was not released after the dip")
    figure("ss_less_fb_mv", 1e3 * lead)

    fallen = crossings(time, wave["ready"], here.vdd18 / 2, "fall")
    if fallen.size == 0:
        figure("ready_low_us", 0.0)
        return
    raised = crossings(time, wave["ready"], here.vdd18 / 2, "rise")
    raised = raised[raised > fallen[0]]
    if raised.size:
        figure("ready_low_us", 1e6 * (raised[0] - fallen[0]))
    else:
        print("note: READY stayed low to the end of the run; its low time is a lower bound")
        figure("ready_low_us", 1e6 * (time[-1] - fallen[0]))


run(main)
