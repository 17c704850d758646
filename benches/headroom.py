import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD, VREF, tap_ratio

LOAD = 20e-3
OVERDRIVE = 0.1

# The divider's line is held so that fb sits below VREF and the ota drives the gate to its lowest.
# The held core runs the pass device in triode far past 20 mA, where the current limit would take
# the gate over, so the limit block is left out of it: the row is the ota and buffer's reach.
HELD = """VHELD sense_held 0 {level:.6g}
XDUT vin 0 vout sense_held vref trim_v4 trim_v3 trim_v2 trim_v1 trim_v0 trim_d2 trim_d1 trim_d0 vdd18 det en ready umbrid_core"""


def main():
    here = corner()
    core = trimmed_core(here)
    core.set_load(LOAD)
    core.op()
    gate = evaluate(core, gate="v(xdut.xcore.gate)")["gate"][0]
    figure("gate_v", gate)

    core.load = LOAD
    core.load_wave = f"pwl(0 {LOAD} 1 {LOAD})"
    core.device_lines = HELD.format(level=(VREF - OVERDRIVE) / tap_ratio(core.vout_code))
    core.limit = False
    core.reload(DETECTOR_LOAD, "headroom_held")
    core.set_temperature(here.temperature)
    core.command("op")
    held = evaluate(core, gate="v(xdut.gate)", fb="v(xdut.fb)")
    lowest = held["gate"][0]
    figure("gate_lowest_v", lowest)
    figure("fb_overdriven_v", held["fb"][0])
    figure("gate_margin_v", gate - lowest)


run(main)
