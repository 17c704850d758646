import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, figure, run
from trim.core import NOMINAL_VOUT_CODE, VOUT_TARGET, Core
from trim.measure import error_pct
from trim.procedure import THRESHOLD_TARGET, TRIM_SUPPLY, trim, window_trips

SUPPLIES = (3.6, 5.0, 5.5)
LOADS = (0.1e-3, 1e-3, 20e-3)
TRIP_SUPPLIES = (3.6, 5.5)


def vout_grid(core):
    values = []
    for supply in SUPPLIES:
        core.set_supply(supply)
        for load in LOADS:
            core.set_load(load)
            values.append(core.operating_point("v(vout)")["v(vout)"])
    return values


def main():
    here = corner()
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18)
    result = trim(core)
    for note in result.notes:
        print(f"note: {note}")
    figure("vout_code", result.vout_code)
    figure("detector_code", result.detector_code)
    figure("vout_before_trim_pct", error_pct(result.vout_nominal, VOUT_TARGET))
    figure("vout_after_trim_pct", error_pct(result.vout_trimmed, VOUT_TARGET))
    figure("threshold_before_trim_ma", (result.assert_nominal - THRESHOLD_TARGET) * 1e3)
    figure("threshold_after_trim_ma", (result.assert_trimmed - THRESHOLD_TARGET) * 1e3)

    core.set_temperature(here.temperature)
    trimmed = vout_grid(core)
    figure("vout_error_pct", abs(error_pct(trimmed, VOUT_TARGET)))
    core.set_codes(vout_code=NOMINAL_VOUT_CODE)
    figure("vout_untrimmed_pct", abs(error_pct(vout_grid(core), VOUT_TARGET)))
    core.set_codes(vout_code=result.vout_code)

    for supply in TRIP_SUPPLIES:
        core.set_supply(supply)
        asserted, released = window_trips(core, *result.trips[result.detector_code])
        figure("assert_ma", asserted * 1e3)
        figure("hysteresis_ma", (asserted - released) * 1e3)


run(main)
