import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from trim.bench import corner, figure, run, trimmed_core
from trim.core import DETECTOR_LOAD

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

    # Each block's share, at the operating point of a copy of the top with an ammeter in each block's
    # VIN line. The pass array's share is the rest less the load, which is the divider string on VOUT,
    # the two replicas' currents and the array's leakage.
    core.meters = True
    core.reload(DETECTOR_LOAD, "quiescent_metered")
    core.set_temperature(here.temperature)
    core.set_load(LOAD)
    meters = {block: f"i(v.xdut.xcore.vmeter{block.lower()})" for block in core.metered_blocks}
    point = core.operating_point("i(vsupply)", *meters.values())
    shares = {block: point[vector] for block, vector in meters.items()}
    for block, amps in shares.items():
        figure(f"iq_{block[1:].lower()}_ua", amps * 1e6)
    metered = -point["i(vsupply)"]
    figure("iq_metered_ua", (metered - LOAD) * 1e6)
    figure("iq_pass_ua", (metered - sum(shares.values()) - LOAD) * 1e6)

run(main)
