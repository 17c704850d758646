"""What a command bench needs from signoff's environment, and how it reports."""

import os
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path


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
