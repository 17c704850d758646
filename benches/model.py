import csv
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run
from trim.characterise import Condition, characterise
from trim.core import NOMINAL_VOUT_CODE, ROOT, Core
from trim.model import ModelCore, card
from trim.procedure import TRIM_SUPPLY, TRIM_TEMPERATURE, Trim, trim_threshold
from trim.spice import Session

OSDI = ROOT / "build" / "model" / "umbrid.osdi"
SUPPLY_ENDS = (3.6, 5.5)
VOUT_CODES = (0, 8, 16, 24, 31)
LOADS = (0.1e-3, 1e-3, 20e-3)


def vout_table(core):
    table = {}
    for code in VOUT_CODES:
        core.set_codes(vout_code=code)
        for load in LOADS:
            core.set_load(load)
            table[code, load] = core.operating_point("v(vout)")["v(vout)"]
    core.set_codes(vout_code=NOMINAL_VOUT_CODE)
    return table


def compare(core, conditions):
    """Vout over code and load, and both trips at every detector code, at each condition."""
    found = {}
    for condition in conditions:
        core.set_temperature(condition.celsius)
        core.set_supply(condition.supply)
        result = Trim()
        trim_threshold(core, result, every_code=True)
        found[condition] = {"vout": vout_table(core), "trips": result.trips}
    return found


def main():
    here = corner()
    trim_condition = Condition(TRIM_TEMPERATURE, TRIM_SUPPLY)
    low, high = (Condition(here.temperature, supply) for supply in SUPPLY_ENDS)
    session = Session(here.workdir / "model.log")

    parameters = characterise(session, here.workdir, trim_condition, low, high, here.vdd18)
    (here.workdir / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (here.workdir / "umbrid_model.mod").write_text(card(parameters) + "\n")
    if "--blocks" in sys.argv[1:]:
        figure("replica_units", parameters["replica_units"])
        figure("drive_offset_mv", parameters["drive_offset"] * 1e3)
        figure("ratio_16", parameters["ratio_16"])
        figure("assert_share", parameters["assert_share"])
        figure("release_share", parameters["release_share"])
        return

    # compared at the trim condition and at the corner's own
    conditions = [trim_condition]
    own = Condition(here.temperature, here.vin)
    if own != trim_condition:
        conditions.append(own)
    transistors = compare(Core(here.workdir, TRIM_SUPPLY, here.vdd18, session=session), conditions)
    model = compare(ModelCore(here.workdir, TRIM_SUPPLY, here.vdd18, parameters, OSDI, session=session), conditions)

    threshold_error = release_error = vout_difference = 0.0
    for condition in conditions:
        for code, (asserted, released) in transistors[condition]["trips"].items():
            model_asserted, model_released = model[condition]["trips"][code]
            threshold_error = max(threshold_error, abs(model_asserted - asserted))
            release_error = max(release_error, abs(model_released - released))
        for key, vout in transistors[condition]["vout"].items():
            vout_difference = max(vout_difference, abs(model[condition]["vout"][key] - vout) / vout)

    with open(here.workdir / "trips.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "transistor_assert_ma", "transistor_release_ma", "model_assert_ma", "model_release_ma"])
        condition = conditions[-1]
        for code in sorted(transistors[condition]["trips"]):
            writer.writerow([code] + [f"{value * 1e3:.4f}" for value in
                                      transistors[condition]["trips"][code] + model[condition]["trips"][code]])
    with open(here.workdir / "vout.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["celsius", "supply_v", "code", "load_ma", "transistor_v", "model_v"])
        for condition in conditions:
            for (code, load), vout in transistors[condition]["vout"].items():
                writer.writerow([condition.celsius, condition.supply, code, load * 1e3, f"{vout:.6f}",
                                 f"{model[condition]['vout'][code, load]:.6f}"])

    if not np.isfinite([threshold_error, release_error, vout_difference]).all():
        raise SystemExit("error: a comparison is not finite")
    figure("assert_code4_ma", transistors[conditions[-1]]["trips"][4][0] * 1e3)
    figure("model_assert_code4_ma", model[conditions[-1]]["trips"][4][0] * 1e3)
    figure("release_error_ma", release_error * 1e3)
    figure("vout_difference_pct", vout_difference * 100)
    figure("threshold_error_ma", threshold_error * 1e3)


run(main)
