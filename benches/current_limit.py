import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.limit import falling_point

LIMIT_VOUT = 1.71
SUPPLY_ENDS = (3.6, 5.5)
# above the lockout's rising threshold of 3.15 V, below the supply range
LOW_SUPPLY = 3.2
# load conductance range, from about 20 mA at 1.8 V to a hard short
LIGHTEST = 1 / 90.0
HEAVIEST = 1 / 0.1

# a resistive load has a solution at every load, where a current sink past the limit has none
LOAD = """
RLOAD vout 0 1e9
"""


def other_end(vin):
    return max(SUPPLY_ENDS, key=lambda end: abs(end - vin))


def main():
    here = corner()
    core = trimmed_core(here, logic=DETECTOR_LOAD + LOAD, log_name="current_limit")
    core.set_load(0.0)

    def vout(conductance):
        core.command(f"alter RLOAD resistance = {1 / conductance:.9g}")
        return core.operating_point("v(vout)")["v(vout)"]

    for supply in (here.vin, other_end(here.vin)):
        core.set_supply(supply)
        print(f"limit at {supply} V")
        figure("limit_ma", 1e3 * LIMIT_VOUT * falling_point(vout, LIGHTEST, HEAVIEST, LIMIT_VOUT))

    core.set_supply(LOW_SUPPLY)
    print(f"limit at {LOW_SUPPLY} V")
    figure("limit_3v2_ma", 1e3 * LIMIT_VOUT * falling_point(vout, LIGHTEST, HEAVIEST, LIMIT_VOUT))


run(main)
