import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.limit import recovery, settled_level
from trim.start import LATCH, latch_settled, peak_after

LOAD = 1e-3
SHORT_ON = 20e-6
SHORT_OFF = 120e-6
STOP = SHORT_OFF + 1.3e-3
EDGE = 10e-9
STRETCH = 10e-6
MAX_STEP = 50e-9

# the first microseconds of a short from 20 mA, and of a start into a standing short
LOADED = 20e-3
PEAK_WINDOW = 30e-6
ENABLE_AT = 10e-6
ENABLE_WINDOW = 100e-6
PEAK_STEP = 5e-9

CONTROL = f"""
VSHORTCONTROL short_control 0 pwl(0 0 {SHORT_ON:.9g} 0 {SHORT_ON + EDGE:.9g} 1 {SHORT_OFF:.9g} 1 {SHORT_OFF + EDGE:.9g} 0)
"""

# 0.1 Ohm from VOUT to ground through a bench switch
SHORT = CONTROL + """SSHORT vout shorted short_control 0 short_switch
RSHORT shorted 0 0.1
.model short_switch sw vt=0.5 vh=0.1 ron=1m roff=1g
"""

# The ideal switch closes within one time step, and the pass array's gate-drain charge then reads
# as a VIN spike of about 600 mA lasting 10 ps, so the short from 20 mA closes as a conductance
# ramped over the same 10 ns edge.
RAMPED = CONTROL + """BSHORT vout 0 i = v(vout) * 10 * v(short_control)
"""

STANDING = """
RSTANDING vout 0 0.1
"""

# The trapezoidal rule rang from one time point to the next at the shorted output (about 0.4 mA
# peak-to-peak at ss_cold, decaying a few percent in 100 us), which reads as an unsettled current.
# Gear's method does not ring there.
INTEGRATION = """
.options method=gear
"""


def main():
    here = corner()
    core = trimmed_core(here, load=LOAD, log_name="short_trim")
    session = core.transient(DETECTOR_LOAD + SHORT + INTEGRATION, "short", here.temperature, ["v(vout)", "i(vsupply)"], STOP,
                             MAX_STEP)
    time = session.vector("time")
    vout = session.vector("v(vout)")
    supply = -1e3 * session.vector("i(vsupply)")
    np.savetxt(here.workdir / "short.csv", np.column_stack([time * 1e6, vout, supply]), delimiter=",",
               header="time_us,vout_v,input_ma", comments="", fmt="%.9g")

    # settled input current before the short is released
    shorted = settled_level(time, supply, SHORT_ON, SHORT_OFF, STRETCH)
    during = (time > SHORT_ON) & (time < SHORT_OFF)
    figure("input_ma", shorted.level)
    figure("input_peak_ma", float(np.max(supply[during])))
    figure("ripple_ma", shorted.ripple)
    figure("ringing_decay", shorted.decay)

    released = recovery(time, vout, SHORT_OFF)
    figure("vout_final_v", released.final)
    figure("recovery_us", 1e6 * released.settle)
    figure("overshoot_pct", released.overshoot_pct)

    # short closing at 20 mA
    core.load = LOADED
    core.load_wave = f"pwl(0 {LOADED} 1 {LOADED})"
    session = core.transient(DETECTOR_LOAD + RAMPED + INTEGRATION, "short_loaded", here.temperature, ["i(vsupply)"],
                             SHORT_ON + PEAK_WINDOW, PEAK_STEP)
    loaded_peak = peak_after(session.vector("time"), -1e3 * session.vector("i(vsupply)"), SHORT_ON)
    figure("loaded_peak_ma", loaded_peak)

    # EN rising into a standing short
    core.load = 0.0
    core.load_wave = "pwl(0 0 1 0)"
    core.enable_wave = f"pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + EDGE:.9g} {here.vdd18})"
    session = core.transient(DETECTOR_LOAD + STANDING + INTEGRATION, "short_enable", here.temperature,
                             ["i(vsupply)", "v(vin)", LATCH], ENABLE_AT + ENABLE_WINDOW, PEAK_STEP)
    wave = evaluate(core, time="time", supply="-1e3 * i(vsupply)", vin="v(vin)", latched=LATCH)
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "short_enable"))
    enable_peak = peak_after(wave["time"], wave["supply"], ENABLE_AT)
    figure("enable_peak_ma", enable_peak)
    figure("short_peak_ma", max(loaded_peak, enable_peak))


run(main)
