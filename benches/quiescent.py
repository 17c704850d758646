import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run, trimmed_core

LOAD = 0.1e-3
# averaged over the last 20 us, after the trim's operating point has settled in transient
STOP = 60e-6
FROM = 40e-6


def main():
    here = corner()
    core = trimmed_core(here)
    core.set_load(LOAD)
    core.send_wave([(0.0, LOAD), (1.0, LOAD)])
    core.command("alter @iload[pwl] = staircase")
    core.command("save i(vsupply) v(vout)")
    core.command(f"tran 100n {STOP:.6g}")
    time = core.session.vector("time")
    supply = -core.session.vector("i(vsupply)")
    window = time >= FROM
    average = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    figure("vout_v", float(np.mean(core.session.vector("v(vout)")[window])))
    figure("iq_ua", (average - LOAD) * 1e6)


run(main)
