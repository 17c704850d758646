import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, ready_rise, run, trimmed_core
from trim.logic import PERIOD, RESET_CLOCKS, link_counter, logic
from trim.measure import MeasurementError, crossings, longest_high
from trim.start import LATCH, latch_settled

# each case is one run with the counter, chosen by the bench's condition case
LIGHT = 0.1e-3
LOAD = 3e-3
IDLE = (RESET_CLOCKS + 20) * PERIOD
EDGE = 10e-9
AFTER_CLOCKS = 100
# READY must come within this time of the event that starts the macro (ready_time)
READY_WITHIN = 1.5e-3
BROWNOUT_LEVEL = 1.0
BROWNOUT_HOLD = 1e-3
BROWNOUT_RETURN = 10e-6
TOGGLE_LOW = 20e-6
MAX_STEP = 50e-9

# as in the soft-start bench: the trapezoidal rule flipped the READY latch for one step at EN's edge
INTEGRATION = """
.options method=gear
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def resistive(amps):
    return f"\nRLOAD vout 0 {1.8 / amps:.6g}\n"


def case_setup(case, vin, vdd18):
    """Supply, logic rail and enable waves, the load, and the time from which the macro starts."""
    ramp = {1: 10e-6, 2: 100e-6}.get(case)
    if ramp is not None:
        return dict(supply=pwl([(0, 0), (IDLE, 0), (IDLE + ramp, vin)]), logic_rail=None, enable=None,
                    load=resistive(LOAD), start=IDLE, label=f"VIN ramp of {ramp * 1e6:g} us, EN high, 3 mA")
    if case == 3:
        return dict(supply=None, logic_rail=None, enable=pwl([(0, 0), (IDLE, 0), (IDLE + EDGE, vdd18)]),
                    load=resistive(LIGHT), start=IDLE, label="EN rise at a static VIN, 0.1 mA")
    if case == 4:
        back = IDLE + BROWNOUT_HOLD
        return dict(supply=pwl([(0, vin), (IDLE, vin), (IDLE + BROWNOUT_RETURN, BROWNOUT_LEVEL),
                                (back, BROWNOUT_LEVEL), (back + BROWNOUT_RETURN, vin)]),
                    logic_rail=None, enable=None, load=resistive(LOAD), start=back,
                    label="VIN at 1 V for 1 ms and back in 10 us, 3 mA")
    if case == 5:
        ramp = 100e-6
        low = IDLE + ramp / 2
        return dict(supply=pwl([(0, 0), (IDLE, 0), (IDLE + ramp, vin)]), logic_rail=None,
                    enable=pwl([(0, vdd18), (low, vdd18), (low + EDGE, 0), (low + TOGGLE_LOW, 0),
                                (low + TOGGLE_LOW + EDGE, vdd18)]),
                    load=resistive(LOAD), start=low + TOGGLE_LOW, label="EN low for 20 us halfway up a 100 us VIN ramp, 3 mA")
    if case == 6:
        rail = pwl([(0, 0), (IDLE, 0), (IDLE + 10e-6, vdd18)])
        return dict(supply=None, logic_rail=rail, enable=rail, load=resistive(LOAD), start=IDLE,
                    label="VIN first, then VDD18 and EN in 10 us, 3 mA")
    raise MeasurementError(f"no case {case}")


def main():
    here = corner()
    try:
        case = int(float(os.environ["SIGNOFF_CASE"]))
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_CASE must name the case, 1 to 6")
    link_counter(here.workdir)
    os.chdir(here.workdir)

    setup = case_setup(case, here.vin, here.vdd18)
    print(f"case {case}: {setup['label']}")
    core = trimmed_core(here, detector=True, load=0.0, log_name="modes_trim")
    core.supply_wave = setup["supply"] or ""
    core.enable_wave = setup["enable"] or ""
    core.logic_wave = setup["logic_rail"] or ""
    lines = setup["load"] + INTEGRATION
    start = setup["start"]

    ready = ready_rise(core, here, lines, start, READY_WITHIN, 4 * MAX_STEP, "modes_probe")
    figure("ready_us", 1e6 * (ready - start))

    core.transient(logic(here.vdd18, lines), "modes", here.temperature,
                   ["v(pwm_en)", "v(ready)", "v(det)", "v(vout)", "i(vsupply)", "v(vin)", LATCH],
                   ready + AFTER_CLOCKS * PERIOD, MAX_STEP)
    wave = evaluate(core, time="time", supply="-1e3 * i(vsupply)", det="v(det)", pwm_en="v(pwm_en)", vout="v(vout)",
                    vin="v(vin)", latched=LATCH)
    time = wave["time"]
    figure("latch_rail_v", latch_settled(wave["latched"], wave["vin"], "modes"))
    rises = crossings(time, wave["pwm_en"], here.vdd18 / 2, "rise")
    figure("pwm_en_rises", int(np.sum(rises >= RESET_CLOCKS * PERIOD)))
    figure("input_peak_ma", float(np.max(wave["supply"])))
    figure("det_high_us", 1e6 * longest_high(time, wave["det"], here.vdd18 / 2))
    figure("vout_end_v", float(wave["vout"][-1]))


run(main)
