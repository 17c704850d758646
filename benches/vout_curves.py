import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run, trimmed_core
from trim.core import VOUT_TARGET
from trim.measure import error_pct

LOADS = np.geomspace(0.1e-3, 20e-3, 13)
SUPPLIES = np.linspace(3.6, 5.5, 11)
SUPPLY_LOADS = (1e-3, 20e-3)


def main():
    here = corner()
    core = trimmed_core(here)

    # load sweep at the corner's supply, each point solved afresh
    by_load = core.load_points(LOADS, "v(vout)")["v(vout)"]
    np.savetxt(here.workdir / "vout_load.csv", np.column_stack([LOADS * 1e3, by_load]),
               delimiter=",", header="load_ma,vout_v", comments="", fmt="%.9g")

    # supply sweep at the trim load and at full load
    columns = [SUPPLIES]
    for load in SUPPLY_LOADS:
        core.set_load(load)
        values = []
        for supply in SUPPLIES:
            core.set_supply(supply)
            values.append(core.operating_point("v(vout)")["v(vout)"])
        columns.append(np.array(values))
    by_supply = np.column_stack(columns)
    np.savetxt(here.workdir / "vout_supply.csv", by_supply, delimiter=",",
               header="vin_v,vout_1ma_v,vout_20ma_v", comments="", fmt="%.9g")

    figure("load_regulation_mv", 1e3 * (by_load[-1] - by_load[0]))
    figure("line_regulation_mv", 1e3 * float(np.max(np.ptp(by_supply[:, 1:], axis=0))))
    figure("vout_error_pct", abs(error_pct(np.concatenate([by_load, by_supply[:, 1:].ravel()]), VOUT_TARGET)))


run(main)
