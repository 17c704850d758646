import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import ac_vectors, corner, figure, run, trimmed_core
from trim.measure import MeasurementError, phase_margin

# the loop is opened at the divider's own line from the output pad; VOUT is ohms and the
# divider hundreds of kilohms, so voltage injection there reads the loop gain
LOOP = """VINJECT vout_sense vout dc 0 ac 1
XDUT vin 0 vout vout_sense vref trim_v4 trim_v3 trim_v2 trim_v1 trim_v0 trim_d2 trim_d1 trim_d0 vdd18 det en ready umbrid_core"""

NOMINAL = 4.7e-6
# a 4.7 uF ceramic keeps about half its value at 1.8 V and -40 C
DERATED = 2.35e-6
CROSSOVER_LOAD = 5e-3


def condition(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except KeyError:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set; the row gives {name}")


def loop_gain(core):
    result = ac_vectors(core, "dec 40 1 100meg",
                        loop_db="db(-v(vout) / v(vout_sense))",
                        loop_phase="180 / pi * cph(-v(vout) / v(vout_sense))")
    return result["frequency"], result["loop_db"], result["loop_phase"]


def main():
    here = corner()
    load = condition("iload_ma") * 1e-3
    esr = condition("esr_mohm") * 1e-3
    core = trimmed_core(here, device=LOOP)
    core.command(f"alter RESR = {esr:.6g}")

    for capacitance, suffix in ((NOMINAL, ""), (DERATED, "_derated")):
        core.command(f"alter COUT = {capacitance:.6g}")
        for current, label in ((load, ""), (CROSSOVER_LOAD, "_5ma")):
            core.set_load(current)
            frequency, gain, phase = loop_gain(core)
            margin, unity, count = phase_margin(frequency, gain, phase)
            figure(f"pm{label}{suffix}_deg", margin)
            figure(f"ugf{label}{suffix}_khz", unity / 1e3)
            if not label:
                figure(f"crossings{suffix}", count)
            if not label and not suffix:
                np.savetxt(here.workdir / "loop_curve.dat", np.column_stack([frequency, gain, frequency, phase]),
                           fmt="%.9e")


run(main)
