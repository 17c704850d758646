"""The Verilog-A model of the macro behind the same interface as the transistors."""

from pathlib import Path

import numpy as np

from .core import DETECTOR_BITS, VOUT_BITS, Core
from .measure import MeasurementError

MODEL_NAME = "umbrid_va"
MODULE = "umbrid_model"
INSTANCE = ("NDUT vin 0 vout vref trim_v4 trim_v3 trim_v2 trim_v1 trim_v0 trim_d2 trim_d1 trim_d0 vdd18 det "
            + MODEL_NAME)

# parameters the model declares, checked so that a misspelt name fails here and not as a default
NAMES = (
    [f"ratio_{code:02d}" for code in range(2 ** VOUT_BITS)] + ["ratio_tc", "ratio_vc"]
    + ["drive_offset", "drive_offset_tc", "drive_offset_vc", "drive_headroom",
       "drive_gain", "drive_gain_tc", "drive_gain_vc"]
    + ["pass_vt", "pass_vt_tc", "pass_vt_vc", "pass_slope", "pass_ispec"]
    + ["replica_units", "replica_units_tc", "replica_units_vc", "replica_lambda", "replica_lambda_tc",
       "replica_lambda_vc", "replica_exponent"]
    + [f"sense_{code}" for code in range(2 ** DETECTOR_BITS)] + ["sense_tc"]
    + ["assert_share", "assert_share_tc", "assert_share_vc",
       "release_share", "release_share_tc", "release_share_vc"]
    + ["filter_tau", "latch_tau", "latch_gain", "reference_load"]
)


def card(parameters):
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise MeasurementError(f"the model has no parameter {', '.join(unknown)}")
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in NAMES if name in parameters)
    return f".model {MODEL_NAME} {MODULE} {values}"


class ModelCore(Core):
    """The model in the trim fixture; its parameters can be changed between samples."""

    def __init__(self, workdir, vin, vdd18, parameters, osdi, session=None, log_name="model"):
        self.parameters = dict(parameters)
        self.osdi = Path(osdi)
        if not self.osdi.is_file():
            raise MeasurementError(f"missing {self.osdi}; build it with make model")
        super().__init__(workdir, vin, vdd18, logic="", log_name=log_name, session=session)

    def device(self):
        return [], card(self.parameters) + "\n" + INSTANCE

    def op(self):
        """The model has no start, so every operating point is of the regulator."""
        self.command("op")

    def reload(self, logic, name):
        if not getattr(self.session, "osdi_loaded", False):
            self.command(f"osdi {self.osdi.resolve()}")
            self.session.osdi_loaded = True
        super().reload(logic, name)

    def set_parameters(self, parameters):
        """New values for the next sample; the last sample's results are dropped first.

        ngspice keeps every analysis's vectors, and over thousands of samples that memory
        slows each later analysis."""
        card(parameters)
        self.command("destroy all")
        self.parameters.update(parameters)
        # altermod was seen to apply only the first of several values on one line
        for name in NAMES:
            if name in parameters:
                self.command(f"altermod {MODEL_NAME} {name}={parameters[name]:.9g}")

    def send_wave(self, points):
        """An even staircase as a few vector expressions, any other wave point by point.

        The model's transients take a few milliseconds, so sending hundreds of points one command
        at a time would cost more than the simulation itself."""
        points = np.asarray(points, dtype=float)
        count = len(points)
        if count >= 5:
            edge, hold, step = points[2, 0], points[4, 0] - points[2, 0], points[3, 1] - points[2, 1]
            width = points[3, 0] - points[2, 0]
            pair = np.arange(2, count) // 2
            odd = np.arange(2, count) % 2
            times = edge + (pair - 1) * hold + odd * width
            values = points[2, 1] + (pair - 1 + odd) * step
            if np.allclose(times, points[2:, 0], rtol=0, atol=1e-12) and \
                    np.allclose(values, points[2:, 1], rtol=0, atol=1e-12 + 1e-9 * abs(step)):
                self.command(f"let wave_index = vector({2 * count})")
                self.command("let wave_point = floor(wave_index / 2)")
                self.command("let wave_field = wave_index - 2 * wave_point")
                self.command("let wave_pair = floor(wave_point / 2)")
                self.command("let wave_odd = wave_point - 2 * wave_pair")
                self.command(f"let staircase = ({edge:.12g} + (wave_pair - 1) * {hold:.12g} + wave_odd * {width:.12g})"
                             f" * (1 - wave_field) + ({points[2, 1]:.12g} + (wave_pair - 1 + wave_odd) * {step:.12g})"
                             " * wave_field")
                for index in range(2):
                    self.command(f"let staircase[{2 * index}] = {points[index, 0]:.9g}")
                    self.command(f"let staircase[{2 * index + 1}] = {points[index, 1]:.9g}")
                return
        super().send_wave(points)
