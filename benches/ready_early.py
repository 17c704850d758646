import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError, crossings
from trim.start import LATCH, latch_settled

START_AT = 10e-6
EDGE = 10e-9
# past the READY limit of 1.5 ms, so that a READY still low at the end shows as a failed start
READY_WITHIN = 1.6e-3
# the step limit at which the latch was seen to hold its balance point
MAX_STEP = 100e-9
# Vout must be within this share of its settled value wherever READY rises
BAND = 0.03

LIGHT_OHMS = 18e3
HEAVY_OHMS = 90.0

# as in the soft-start bench: the trapezoidal rule flipped the READY latch for one step at EN's edge
INTEGRATION = """
.options method=gear
"""


def ramp_microseconds():
    """The VIN ramp; 10 us in CI, longer ones in make modes."""
    text = os.environ.get("SIGNOFF_RAMP_US", "10")
    try:
        ramp = float(text)
    except ValueError:
        raise MeasurementError(f"ramp_us must be a number of microseconds, not {text!r}")
    if not ramp > 0:
        raise MeasurementError(f"ramp_us must be positive, not {ramp:g}")
    return ramp


def starts(here, ramp):
    """Each start as its name, load, supply and enable waves, and the moment the macro may start.

    The short ramp runs at 20 mA beside an EN rise at 0.1 mA; a long ramp runs at both loads."""
    supply = f"pwl(0 0 {START_AT:.9g} 0 {START_AT + ramp:.9g} {here.vin})"
    enable = f"pwl(0 0 {START_AT:.9g} 0 {START_AT + EDGE:.9g} {here.vdd18})"
    ramped = START_AT + ramp
    if ramp <= 10e-6:
        return [("ramp_heavy", HEAVY_OHMS, supply, "", ramped),
                ("enable_light", LIGHT_OHMS, "", enable, START_AT)]
    return [("ramp_light", LIGHT_OHMS, supply, "", ramped),
            ("ramp_heavy", HEAVY_OHMS, supply, "", ramped)]


def early_rises(time, ready, vout, settled, rail, start):
    """READY's rises at which Vout is outside BAND of its settled value, counting a READY already
    high where the macro starts as one."""
    rises = list(crossings(time, ready, rail / 2, "rise"))
    if np.interp(start, time, ready) > rail / 2:
        rises.insert(0, start)
    return [moment for moment in rises if abs(np.interp(moment, time, vout) - settled) > BAND * settled]


def main():
    here = corner()
    ramp = 1e-6 * ramp_microseconds()
    core = trimmed_core(here, load=0.0, log_name="ready_early_trim")
    total = 0
    for name, ohms, supply, enable, ramped in starts(here, ramp):
        lines = DETECTOR_LOAD + INTEGRATION + f"\nRLOAD vout 0 {ohms:g}\n"

        # settled values at the corner's supply with EN high
        core.supply_wave = ""
        core.enable_wave = ""
        core.reload(lines, f"{name}_settled")
        core.set_temperature(here.temperature)
        core.op()
        settled = float(evaluate(core, vout="v(vout)")["vout"][0])

        core.supply_wave = supply
        core.enable_wave = enable
        core.transient(lines, name, here.temperature, ["v(vout)", "v(ready)", "v(vin)", LATCH],
                       ramped + READY_WITHIN, MAX_STEP)
        wave = evaluate(core, time="time", vout="v(vout)", ready="v(ready)", vin="v(vin)", latched=LATCH)
        time = wave["time"]
        figure(f"latch_rail_{name}_v", latch_settled(wave["latched"], wave["vin"], name))
        np.savetxt(here.workdir / f"ready_early_{name}.csv",
                   np.column_stack([time * 1e6, wave["vin"], wave["vout"], wave["ready"]]),
                   delimiter=",", header="time_us,vin_v,vout_v,ready_v", comments="", fmt="%.9g")

        early = early_rises(time, wave["ready"], wave["vout"], settled, here.vdd18, START_AT)
        for moment in early:
            share = 100 * np.interp(moment, time, wave["vout"]) / settled
            print(f"note: READY rose at {1e6 * moment:.2f} us of the {name} start with Vout at {share:.1f} % of "
                  f"its settled {settled:.4f} V")
        total += len(early)
        figure(f"vout_{name}_v", settled)
        rises = crossings(time, wave["ready"], here.vdd18 / 2, "rise")
        if np.interp(START_AT, time, wave["ready"]) > here.vdd18 / 2:
            print(f"note: READY was already high where the {name} start began")
        elif rises.size:
            figure(f"ready_{name}_us", 1e6 * (rises[0] - ramped))
            figure(f"vout_at_ready_{name}_pct", 100 * np.interp(rises[0], time, wave["vout"]) / settled)
        else:
            raise MeasurementError(f"READY did not rise within {READY_WITHIN * 1e3:g} ms of the {name} start")
    figure("early_rises", total)


run(main)
