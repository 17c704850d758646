"""What a command bench needs from signoff's environment, and how it reports."""

import os
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .core import DETECTOR_LOAD, Core
from .cpu import print_processor_time
from .measure import MeasurementError, crossings
from .procedure import TRIM_SUPPLY, trim, trim_vout_only


@dataclass
class Corner:
    name: str
    vin: float
    temperature: float
    vdd18: float
    workdir: Path


def corner():
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vin=float(os.environ["SIGNOFF_VDD"]),
            temperature=float(os.environ["SIGNOFF_TEMP"]),
            vdd18=float(os.environ["SIGNOFF_VDD18"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SystemExit(f"error: {missing.args[0]} is not set; run this bench through signoff")
    except ValueError as garbled:
        raise SystemExit(f"error: corner setting is not a number ({garbled})")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(main):
    """Exit non-zero on any failure, so a run that broke is never read as a figure."""
    try:
        main()
    except SystemExit:
        raise
    except Exception:
        traceback.print_exc()
        sys.exit(1)
    finally:
        print_processor_time()


def trimmed_core(here, detector=False, **options):
    """The core at the corner with its Vout code, and with detector also its detector code,
    found by the trim at 25 C and 5.0 V."""
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18, **options)
    result = trim(core) if detector else trim_vout_only(core)
    figure("vout_code", result.vout_code)
    if detector:
        figure("detector_code", result.detector_code)
    core.set_temperature(here.temperature)
    core.set_supply(here.vin)
    return core


def evaluate(core, **expressions):
    """Each expression of the last analysis as a real vector of its own name.

    The library does not find inner nodes such as v(xdut.xcore.gate) by name, so every
    expression is copied into a plain vector first."""
    result = {}
    for name, expression in expressions.items():
        core.command(f"let {name} = {expression}")
        result[name] = core.session.vector(name)
    return result


def ac_vectors(core, sweep, **expressions):
    """One AC sweep about the operating point, its frequencies and the expressions."""
    core.op()
    core.command(f"ac {sweep}")
    return evaluate(core, frequency="real(frequency)", **expressions)


def at_frequency(frequency, values, hertz):
    """Value at one frequency, interpolated on a log-frequency axis."""
    if not frequency[0] <= hertz <= frequency[-1]:
        raise ValueError(f"{hertz:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(hertz), np.log10(frequency), values))


def ready_rise(core, here, lines, start, within, max_step, name):
    """READY's first rise after a moment, from a run without the clock and the counter.

    A run with the counter can then stop a set number of clocks after it. An Icarus image runs
    once in a process, so a bench calls this before its run with the counter."""
    core.transient(DETECTOR_LOAD + lines, name, here.temperature, ["v(ready)"], start + within, max_step)
    probe = evaluate(core, time="time", ready="v(ready)")
    rises = crossings(probe["time"], probe["ready"], here.vdd18 / 2, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise MeasurementError(f"READY did not rise within {within * 1e3:g} ms of the start")
    return float(rises[0])
