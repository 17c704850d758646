import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError
from trim.start import LATCH, PASS_RUN, at_first_rise, latch_settled, start

ENABLE_AT = 10e-6
EDGE = 10e-9
# past the READY limit of 1.5 ms, so that a READY still low at the end reads as a failing lower bound
STOP = ENABLE_AT + 1.6e-3
MAX_STEP = 100e-9

# loads as resistors at 1.8 V, so that they draw nothing while the output is still at 0
LOADS = {"light": 18e3, "heavy": 90.0}

# The trapezoidal rule was seen to flip the READY latch for one step at the enable edge, a state
# the circuit cannot reach, and Gear's method did not.
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=0.0, log_name="softstart_trim")
    results = {}
    for name, ohms in LOADS.items():
        logic = DETECTOR_LOAD + INTEGRATION + f"\nRLOAD vout 0 {ohms:g}\n"

        # settled values with EN high
        core.enable_wave = ""
        core.reload(logic, f"{name}_settled")
        core.set_temperature(here.temperature)
        core.op()
        settled = evaluate(core, vout="v(vout)", fb="v(xdut.xcore.fb)")

        # EN low at the operating point, then raised
        core.enable_wave = f"pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + EDGE:.9g} {here.vdd18})"
        core.transient(logic, name, here.temperature,
                       ["v(vout)", "v(xdut.xcore.fb)", "v(xdut.xcore.ss)", "v(ready)", "i(vsupply)", "v(vin)",
                        LATCH, PASS_RUN], STOP, MAX_STEP)
        wave = evaluate(core, time="time", vout="v(vout)", fb="v(xdut.xcore.fb)", ss="v(xdut.xcore.ss)",
                        ready="v(ready)", supply="-1e3 * i(vsupply)", vin="v(vin)", latched=LATCH,
                        pass_run=PASS_RUN)
        figure(f"latch_rail_{name}_v", latch_settled(wave["latched"], wave["vin"], name))
        lead = at_first_rise(wave["time"], wave["ss"] - wave["fb"], wave["pass_run"], here.vin / 2, ENABLE_AT)
        if lead is None:
            raise MeasurementError(f"the pass was not released in the {name} start")
        figure(f"ss_less_fb_{name}_mv", 1e3 * lead)
        np.savetxt(here.workdir / f"softstart_{name}.csv",
                   np.column_stack([wave["time"] * 1e6, wave["vout"], wave["fb"], wave["ss"], wave["ready"],
                                    wave["supply"]]),
                   delimiter=",", header="time_us,vout_v,fb_v,ss_v,ready_v,input_ma", comments="", fmt="%.9g")
        result = start(wave["time"], wave["fb"], wave["vout"], wave["ss"], wave["supply"], wave["ready"],
                       ENABLE_AT + EDGE / 2, settled["fb"][0], settled["vout"][0], here.vdd18)
        results[name] = result
        figure(f"vout_{name}_v", settled["vout"][0])
        if not result.ramp_reached:
            print(f"note: fb had not reached its settled value by the end of the {name} start; its ramp time is a lower bound")
        if not result.ready_reached:
            print(f"note: READY was still low at the end of the {name} start; its time is a lower bound")

    light, heavy = results["light"], results["heavy"]
    figure("ramp_us", 1e6 * light.ramp)
    figure("ramp_heavy_us", 1e6 * heavy.ramp)
    figure("peak_light_ma", light.peak)
    figure("peak_heavy_ma", heavy.peak)
    figure("overshoot_light_mv", 1e3 * light.overshoot)
    figure("overshoot_heavy_mv", 1e3 * heavy.overshoot)
    figure("overshoot_mv", 1e3 * max(light.overshoot, heavy.overshoot))
    figure("ready_light_us", 1e6 * light.ready)
    figure("ready_heavy_us", 1e6 * heavy.ready)
    figure("ready_us", 1e6 * max(light.ready, heavy.ready))
    reached = [result for result in (light, heavy) if result.ready_reached]
    if reached:
        figure("ready_ramp_v", min(result.ramp_at_ready for result in reached))
        figure("ready_fb_pct", 100 * min(result.fb_share_at_ready for result in reached))


run(main)
