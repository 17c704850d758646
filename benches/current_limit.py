import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.limit import falling_point
from trim.measure import MeasurementError

LIMIT_VOUT = 1.71
SUPPLY_ENDS = (3.6, 5.5)
# above the lockout's rising threshold of 3.15 V, below the supply range
LOW_SUPPLY = 3.2
# load conductance range, from about 20 mA at 1.8 V to a hard short
LIGHTEST = 1 / 90.0
HEAVIEST = 1 / 0.1
# fresh solves of a point that lands on the unstarted state, each 0.01 % further in load
RETRIES = 3
NUDGE = 1e-4

# a resistive load has a solution at every load, where a current sink past the limit has none
LOAD = """
RLOAD vout 0 1e9
"""


def started_vout(core, here, conductance):
    """Vout at a load conductance, with the core started.

    At ss_cold and 5.5 V some operating points landed on the unstarted state, with PASS_RUN low
    and Vout at 0 at a light load, depending on the load and on the last solution. Such a point
    is solved again from a fresh parse of the deck, a little heavier each time, and fails the run
    if it never starts."""
    for attempt in range(RETRIES + 1):
        if attempt:
            print(f"note: unstarted operating point at {1 / conductance:.6g} Ohm, solved again")
            core.reload(DETECTOR_LOAD + LOAD, "current_limit_again")
            core.set_temperature(here.temperature)
            conductance *= 1 + NUDGE
        core.command(f"alter RLOAD resistance = {1 / conductance:.9g}")
        core.command("op")
        point = evaluate(core, vout="v(vout)", run="v(xdut.xcore.pass_run)", vin="v(vin)")
        if point["run"][0] > point["vin"][0] / 2:
            return float(point["vout"][0])
    raise MeasurementError(f"PASS_RUN low at {core.vin:g} V and {1 / conductance:.6g} Ohm in {RETRIES + 1} solves")


def other_end(vin):
    return max(SUPPLY_ENDS, key=lambda end: abs(end - vin))


def main():
    here = corner()
    core = trimmed_core(here, logic=DETECTOR_LOAD + LOAD, log_name="current_limit")
    core.set_load(0.0)
    core.load = 0.0

    def vout(conductance):
        return started_vout(core, here, conductance)

    for supply in (here.vin, other_end(here.vin)):
        core.set_supply(supply)
        print(f"limit at {supply} V")
        figure("limit_ma", 1e3 * LIMIT_VOUT * falling_point(vout, LIGHTEST, HEAVIEST, LIMIT_VOUT))

    core.set_supply(LOW_SUPPLY)
    print(f"limit at {LOW_SUPPLY} V")
    figure("limit_3v2_ma", 1e3 * LIMIT_VOUT * falling_point(vout, LIGHTEST, HEAVIEST, LIMIT_VOUT))


run(main)
