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


def averaged(time, current):
    window = time >= FROM
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def settle(core, saves):
    core.set_load(LOAD)
    core.send_wave([(0.0, LOAD), (1.0, LOAD)])
    core.command("alter @iload[pwl] = staircase")
    core.command("save " + " ".join(saves))
    core.command(f"tran 100n {STOP:.6g}")
    return core.session.vector("time")


def main():
    here = corner()
    core = trimmed_core(here)
    time = settle(core, ["i(vsupply)", "v(vout)"])
    total = averaged(time, -core.session.vector("i(vsupply)"))
    figure("vout_v", float(np.mean(core.session.vector("v(vout)")[time >= FROM])))
    figure("iq_ua", (total - LOAD) * 1e6)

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
