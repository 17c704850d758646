import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import crossings
from trim.start import LATCH, latch_settled

# the bottom of the supply range, where the lockout's margin is least
SUPPLY = 3.6
ENABLE_AT = 10e-6
EDGE = 10e-9
STOP = ENABLE_AT + 1.6e-3
MAX_STEP = 100e-9
# source resistances tried, in ohms, from the fixture's own 0.1 Ohm up
SOURCES = (5.0, 10.0, 15.0, 20.0)
# the lockout node of the soft-start cell, high while the macro is locked out
LOCKOUT = "v(xdut.xcore.xsoftstart.lockout)"

# 20 mA as a resistor, the heavier start current
LOAD = """
RLOAD vout 0 90
"""

# as in the soft-start bench: the trapezoidal rule flipped the READY latch for one step at EN's edge
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=0.0, log_name="source_trim")
    core.set_supply(SUPPLY)
    core.enable_wave = f"pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + EDGE:.9g} {here.vdd18})"
    lines = DETECTOR_LOAD + LOAD + INTEGRATION
    largest = 0.1
    for ohms in SOURCES:
        name = f"source_{ohms:g}"
        core.reload(lines, name)
        core.set_temperature(here.temperature)
        core.command(f"alter rsupply = {ohms:g}")
        core.command("save " + " ".join(["v(vin)", "v(ready)", "i(vsupply)", LOCKOUT, LATCH]))
        core.command(f"tran 5n {STOP:.9g} 0 {MAX_STEP:.9g}")
        wave = evaluate(core, time="time", vin="v(vin)", ready="v(ready)", supply="-1e3 * i(vsupply)",
                        lockout=LOCKOUT, latched=LATCH)
        time = wave["time"]
        latch_settled(wave["latched"], wave["vin"], name)
        after = time > ENABLE_AT
        trips = crossings(time, wave["lockout"] - wave["vin"] / 2, 0.0, "rise")
        trips = trips[trips > ENABLE_AT]
        lowest = float(np.min(wave["vin"][after]))
        print(f"note: {ohms:g} Ohm: VIN pin lowest {lowest:.3f} V, peak input {np.max(wave['supply'][after]):.1f} mA, "
              f"{trips.size} lockout trips after EN")
        figure(f"trips_{ohms:g}_ohm", trips.size)
        figure(f"vin_lowest_{ohms:g}_ohm_v", lowest)
        if trips.size:
            break
        largest = ohms
    figure("largest_ohm", largest)


run(main)
