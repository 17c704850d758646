import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, evaluate, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD
from trim.measure import MeasurementError

# resistive loads from open to a hard short, denser through the limit
RESISTANCES = np.concatenate([[1e9], np.geomspace(1.8e3, 60.0, 12), np.geomspace(55.0, 25.0, 25),
                              np.geomspace(22.0, 0.1, 24)])

LOAD = """
RLOAD vout 0 1e9
"""


def main():
    here = corner()
    core = trimmed_core(here, logic=DETECTOR_LOAD + LOAD, log_name="limit_curve")
    core.set_load(0.0)
    rows = []
    for resistance in RESISTANCES:
        core.command(f"alter RLOAD resistance = {resistance:.9g}")
        core.command("op")
        point = evaluate(core, vout="v(vout)", supply="i(vsupply)", run="v(xdut.xcore.pass_run)", vin="v(vin)")
        # an operating point can land on the unstarted state, with PASS_RUN low and Vout at 0
        if point["run"][0] < point["vin"][0] / 2:
            raise MeasurementError(f"PASS_RUN low at {resistance:.6g} Ohm")
        vout = float(point["vout"][0])
        rows.append((1e3 * vout / resistance, vout, -1e3 * float(point["supply"][0])))
    curve = np.array(rows)
    np.savetxt(here.workdir / "limit_curve.csv", curve, delimiter=",", header="load_ma,vout_v,input_ma",
               comments="", fmt="%.9g")
    figure("short_load_ma", curve[-1, 0])
    figure("short_input_ma", curve[-1, 2])


run(main)
