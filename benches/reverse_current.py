import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError
from trim.start import LATCH, latch_settled

FALL_AT = 20e-6
EDGE = 10e-6
AFTER = 50e-6
STOP = FALL_AT + EDGE + AFTER
MAX_STEP = 50e-9

# 3 mA at 1.8 V as a resistor, so that the load cannot pull VOUT below ground once VIN is gone
LOAD = """
RLOAD vout 0 600
"""

# the READY latch needs Gear's method, as in the soft-start bench
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=0.0, log_name="reverse_trim")
    core.supply_wave = f"pwl(0 {here.vin} {FALL_AT:.9g} {here.vin} {FALL_AT + EDGE:.9g} 0)"
    core.transient(DETECTOR_LOAD + LOAD + INTEGRATION, "reverse", here.temperature,
                   ["v(vin)", "v(vout)", "v(xdut.xcore.gate)", "v(xdut.xcore.well)", "i(vsupply)", LATCH],
                   STOP, MAX_STEP)
    wave = evaluate(core, time="time", vin="v(vin)", vout="v(vout)", gate="v(xdut.xcore.gate)",
                    well="v(xdut.xcore.well)", reverse="1e3 * i(vsupply)", latched=LATCH)
    time = wave["time"]
    np.savetxt(here.workdir / "reverse.csv",
               np.column_stack([time * 1e6, wave["vin"], wave["vout"], wave["gate"], wave["well"], wave["reverse"]]),
               delimiter=",", header="time_us,vin_v,vout_v,gate_v,well_v,reverse_ma", comments="", fmt="%.9g")

    # The latch loses its rail with VIN, so it is judged where the fall begins.
    steady = time <= FALL_AT
    figure("latch_rail_v", latch_settled(wave["latched"][steady], wave["vin"][steady], "reverse current"))

    falling = time >= FALL_AT
    figure("reverse_peak_ma", float(np.max(wave["reverse"][falling])))

    collapsed = falling & (wave["vin"] < wave["vout"])
    if not np.any(collapsed):
        raise MeasurementError("VIN never fell below VOUT")
    difference = wave["gate"][collapsed] - wave["vout"][collapsed]
    figure("gate_less_vout_v", float(np.min(difference)))
    figure("gate_less_vout_high_v", float(np.max(difference)))

    margin = wave["well"] - np.maximum(wave["vin"], wave["vout"])
    figure("well_margin_v", float(np.min(margin[falling])))
    figure("vout_end_v", float(wave["vout"][-1]))


run(main)
