import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.limit import largest_difference

LIGHT = 0.1e-3
HEAVY = 20e-3
STEP = 20e-6
EDGE = 100e-9
STOP = 100e-6
MAX_STEP = 10e-9
GRID = 5e-9


def runs(core, temperature, vin):
    """Vout at 20 mA, then the step from 0.1 to 20 mA, in the core as it stands."""
    core.set_temperature(temperature)
    core.set_supply(vin)
    core.set_load(HEAVY)
    loaded = core.operating_point("v(vout)")["v(vout)"]
    core.load = LIGHT
    name = "with_limit" if core.limit else "without_limit"
    session = core.transient(DETECTOR_LOAD, name, temperature, ["v(vout)"], STOP, MAX_STEP)
    return loaded, session.vector("time"), session.vector("v(vout)")


def main():
    here = corner()
    wave = f"pwl(0 {LIGHT} {STEP:.9g} {LIGHT} {STEP + EDGE:.9g} {HEAVY})"
    core = trimmed_core(here, load=LIGHT, load_wave=wave, log_name="limit_quiet_trim")
    loaded, time, vout = runs(core, here.temperature, here.vin)

    # the same core and code with the limit block left out
    core.limit = False
    core.reload(DETECTOR_LOAD, "without_limit_trim")
    loaded_without, time_without, vout_without = runs(core, here.temperature, here.vin)

    figure("vout_20ma_v", loaded)
    figure("vout_difference_mv", 1e3 * abs(loaded - loaded_without))
    figure("vout_difference_mv", 1e3 * largest_difference(time, vout, time_without, vout_without, GRID, STOP, GRID))
    figure("step_dip_mv", 1e3 * (vout[time <= STEP][-1] - vout[time > STEP].min()))


run(main)
