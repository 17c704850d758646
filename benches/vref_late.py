import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD, VREF
from trim.measure import MeasurementError, crossings
from trim.start import LATCH, latch_settled

RAMP = 1e-3
TIME_CONSTANT = 0.5e-3
STOP = 2.2e-3
MAX_STEP = 100e-9
BAND = 0.03
RELEASED = "v(xdut.xcore.xsoftstart.released)"

# 3 mA at 1.8 V as a resistor, as in the brown-out bench
LOAD = """
RLOAD vout 0 600
"""

# The fixture's reference is a 1.2 V source behind 100 Ohm, so a sink of 12 mA decaying with the
# time constant makes VREF rise as 1.2 V (1 - exp(-t / 0.5 ms)).
REFERENCE = f"""
IREFLATE vref 0 dc {VREF / 100:g} exp({VREF / 100:g} 0 0 {TIME_CONSTANT:g} 1 1)
"""

# the READY latch needs Gear's method, as in the soft-start bench
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=0.0, log_name="vref_late_trim")
    core.supply_wave = f"pwl(0 0 {RAMP:.9g} {here.vin})"
    core.transient(DETECTOR_LOAD + LOAD + REFERENCE + INTEGRATION, "vref_late", here.temperature,
                   ["v(vin)", "v(vref)", "v(vout)", "v(ready)", RELEASED, LATCH], STOP, MAX_STEP)
    wave = evaluate(core, time="time", vin="v(vin)", vref="v(vref)", vout="v(vout)", ready="v(ready)", released=RELEASED,
                    latched=LATCH)
    time = wave["time"]
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "vref_late"))
    np.savetxt(here.workdir / "vref_late.csv",
               np.column_stack([time * 1e6, wave["vin"], wave["vref"], wave["vout"], wave["ready"], wave["released"]]),
               delimiter=",", header="time_us,vin_v,vref_v,vout_v,ready_v,released_v", comments="", fmt="%.9g")

    # the lockout releases where released, the comparator's output qualified by the floor, crosses half of VIN
    released = crossings(time, wave["released"] - wave["vin"] / 2, 0.0, "rise")
    if released.size == 0:
        raise MeasurementError("the lockout did not release")
    release = released[0]
    figure("vref_release_v", float(np.interp(release, time, wave["vin"])))

    raised = crossings(time, wave["ready"], here.vdd18 / 2, "rise")
    if not np.any(raised > release):
        raise MeasurementError("READY did not rise after the release")
    early = int(np.sum(raised <= release))
    target = 1.5 * np.interp(raised[raised > release], time, wave["vref"])
    level = np.interp(raised[raised > release], time, wave["vout"])
    short = int(np.sum(np.abs(level - target) > BAND * target))
    print(f"note: READY rose at {1e6 * raised[raised > release][0]:.1f} us with VOUT at "
          f"{100 * level[0] / target[0]:.2f} % of 1.5 VREF")
    figure("vref_late", early + short)


run(main)
