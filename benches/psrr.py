import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import ac_vectors, at_frequency, corner, evaluate, figure, run, trimmed_core
from trim.measure import worst_in_band

LOAD = 10e-3
RIPPLE = 1.8e6
BAND = (10e3, 2e6)


def main():
    here = corner()
    core = trimmed_core(here, supply_wave="ac 1")
    core.set_load(LOAD)
    core.op()
    rail_level = evaluate(core, level="v(xdut.xcore.xdivider.coderail)")["level"][0]
    result = ac_vectors(core, "dec 40 10 100meg",
                        rejection="-db(v(vout) / v(vin))",
                        tracking="mag(1 - v(xdut.xcore.gate) / v(vin))",
                        rail="-db(v(xdut.xcore.xdivider.coderail) / v(vin))")
    frequency, rejection, tracking = result["frequency"], result["rejection"], result["tracking"]

    figure("psrr_db", at_frequency(frequency, rejection, RIPPLE))
    figure("psrr_100hz_db", at_frequency(frequency, rejection, 100))
    figure("gate_tracking_error", at_frequency(frequency, tracking, RIPPLE))

    worst, hertz, index = worst_in_band(frequency, rejection, *BAND)
    figure("psrr_band_db", worst)
    figure("psrr_band_khz", hertz / 1e3)
    figure("band_tracking_error", tracking[index])
    # the divider's code rail, referred to ground, at least 2.8 V with 20 dB from VIN in the band
    figure("coderail_v", rail_level)
    figure("coderail_band_db", worst_in_band(frequency, result["rail"], *BAND)[0])
    np.savetxt(here.workdir / "psrr_curve.dat", np.column_stack([frequency, rejection]), fmt="%.9e")


run(main)
