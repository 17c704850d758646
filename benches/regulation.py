import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, figure, run, trimmed_core
from trim.core import VOUT_TARGET
from trim.measure import error_pct

# each point is solved afresh, so the sweep is a list of loads
LOADS = (0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 15e-3, 20e-3)


def main():
    here = corner()
    core = trimmed_core(here)
    vout = core.load_points(LOADS, "v(vout)")["v(vout)"]
    figure("vout_light_v", vout[0])
    figure("vout_full_v", vout[-1])
    figure("vout_error_pct", abs(error_pct(vout, VOUT_TARGET)))


run(main)
