"""Curves and tables of the datasheet, drawn from sign-off and datasheet runs."""

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.results import ResultsError, netlist_of, run_commit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
GENERATOR = "make datasheet"
PNG_LIMIT = 80_000
DPI = 90
# the load_step bench steps up at 20 us and back at 220 us
STEP_WINDOWS = ((15, 50), (215, 320))

TRIPS_HEADER = ["code", "transistor_assert_ma", "transistor_release_ma", "model_assert_ma", "model_release_ma"]
LOAD_HEADER = ["load_ma", "vout_v"]
SUPPLY_HEADER = ["vin_v", "vout_1ma_v", "vout_20ma_v"]
STEP_HEADER = ["time_us", "vout_v", "det_v"]
POWERUP_HEADER = ["time_us", "vin_source_v", "vout_v", "input_ma", "det_v", "pwm_en_v"]
NOISE_HEADER = ["frequency_hz", "density_read_nv", "density_nv"]
LIMIT_HEADER = ["load_ma", "vout_v", "input_ma"]
START_HEADER = ["time_us", "vout_v", "input_ma", "ready_v", "pwm_en_v"]

# benches that make datasheet runs, and those read from the sign-off run
OWN_BENCHES = ("vout_curves", "load_step", "noise", "limit_curve")
SIGNOFF_BENCHES = ("psrr", "stability", "powerup", "model", "start")
CURVES = ("vout", "psrr", "loop", "trips", "load_step", "powerup", "start", "noise", "limit")
LOOP_ESR = 20.0
LOOP_LOADS = (0.1, 20.0)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
STABILITY_FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)_esr_mohm_([0-9.]+)_iload_ma_([0-9.]+)$")


class DataError(Exception):
    pass


# readers

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text} is not finite")
    return value


def read_table(path, header):
    """A CSV file with exactly the given header and at least two rows of numbers."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip().split(",") != header:
        found = lines[0].strip() if lines else "nothing"
        raise DataError(f"{path}: header is {found}, expected {','.join(header)}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != len(header):
            raise DataError(f"{path}:{index}: {len(fields)} fields where {len(header)} are expected")
        rows.append([number(text, f"{path}:{index}") for text in fields])
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_columns(path, count):
    """An ngspice wrdata file of exactly count numbers a line."""
    rows = []
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise DataError(f"{path}:{index}: {len(fields)} columns where {count} are expected")
        rows.append([number(text, f"{path}:{index}") for text in fields])
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_figures(path):
    """Figures a bench printed as name = number; a name printed twice must agree with itself."""
    found = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        value = number(match.group(2), f"{path}:{index}")
        name = match.group(1)
        if name in found and found[name] != value:
            raise DataError(f"{path}:{index}: {name} printed as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def figure_of(figures, name, path):
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


# runs

@dataclass
class Source:
    root: Path
    command: str
    allow_dirty: bool = False
    ignore: tuple = ()
    used: list = field(default_factory=list)

    def folder(self, bench, name):
        path = self.root / "spec" / bench / name
        if not path.is_dir():
            raise DataError(f"{path} is missing, so {bench} did not run at {name} in '{self.command}'")
        return path

    def file(self, bench, name, file_name):
        path = self.folder(bench, name) / file_name
        if not path.is_file():
            raise DataError(f"{path} is missing")
        self.used.append(path)
        return path

    def netlist(self, bench, names):
        try:
            found = {netlist_of(self.folder(bench, name)) for name in names}
        except ResultsError as error:
            raise DataError(str(error)) from None
        if len(found) != 1:
            raise DataError(f"runs of {bench} under {self.root} simulated different netlists: {', '.join(sorted(found))}")
        return found.pop()

    def run(self):
        """The command and the commit that wrote the files read so far."""
        try:
            return self.command, str(run_commit(self.used, self.allow_dirty, self.ignore))
        except ResultsError as error:
            raise DataError(str(error)) from None


def source_of(root, allow_dirty=False, ignore=()):
    """The run folder with the command that made it, from its record or from signoff's folder names."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise DataError(f"{root}/spec is missing, so {root} holds no signoff run")
    record = root.parent / f"{root.name}.run"
    if record.is_file():
        for line in read_text(record).splitlines():
            if line.startswith("command = "):
                return Source(root, line[len("command = "):].strip(), allow_dirty, ignore)
        raise DataError(f"{record}: no command line")
    match = re.fullmatch(r"(.+)\.sim\.(.+)", root.name)
    if match:
        return Source(root, f"signoff sim signoff/{match.group(1)}.toml {match.group(2)}", allow_dirty, ignore)
    return Source(root, f"signoff run signoff/{root.name}.toml", allow_dirty, ignore)


def stability_folders(source):
    """The stability runs at the loop curve's ESR, by corner and load."""
    base = source.root / "spec" / "stability"
    found = {}
    if base.is_dir():
        for path in base.iterdir():
            match = STABILITY_FOLDER.match(path.name)
            if match and float(match.group(2)) == LOOP_ESR and float(match.group(3)) in LOOP_LOADS:
                found[(match.group(1), float(match.group(3)))] = path.name
    for corner in CORNERS:
        for load in LOOP_LOADS:
            if (corner, load) not in found:
                raise DataError(f"{base}: no stability run at {corner}, {LOOP_ESR:g} mOhm and {load:g} mA")
    return found


# curves

@dataclass
class Curve:
    name: str
    title: str
    run: tuple
    netlist: str
    data: dict
    figures: dict


def vout_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        log = source.file("vout_curves", corner, "command.log")
        printed = read_figures(log)
        load = read_table(source.file("vout_curves", corner, "vout_load.csv"), LOAD_HEADER)
        supply = read_table(source.file("vout_curves", corner, "vout_supply.csv"), SUPPLY_HEADER)
        code = figure_of(printed, "vout_code", log)
        data[corner] = dict(load=load, supply=supply, code=int(code))
        figures[corner] = {
            "Trimmed Vout code": f"{int(code)}",
            "Vout at 0.1 mA (V)": f"{load[0, 1]:.4f}",
            "Vout at 20 mA (V)": f"{load[-1, 1]:.4f}",
            "Load regulation, 0.1 to 20 mA (mV)": f"{figure_of(printed, 'load_regulation_mv', log):.2f}",
            "Line regulation, 3.6 to 5.5 V (mV)": f"{figure_of(printed, 'line_regulation_mv', log):.2f}",
            "Largest Vout error (%)": f"{figure_of(printed, 'vout_error_pct', log):.2f}",
        }
    return Curve("vout", "Output voltage against load and supply", source.run(),
                 source.netlist("vout_curves", CORNERS), data, figures)


def psrr_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        curve = read_columns(source.file("psrr", corner, "psrr_curve.dat"), 2)
        log = source.file("psrr", corner, "command.log")
        printed = read_figures(log)
        data[corner] = curve
        figures[corner] = {
            "Rejection at 1.8 MHz (dB)": f"{figure_of(printed, 'psrr_db', log):.1f}",
            "Rejection at 100 Hz (dB)": f"{figure_of(printed, 'psrr_100hz_db', log):.1f}",
            "Worst rejection from 10 kHz to 2 MHz (dB)": f"{figure_of(printed, 'psrr_band_db', log):.1f}",
            "Frequency of the worst rejection (kHz)": f"{figure_of(printed, 'psrr_band_khz', log):.0f}",
            "Gate tracking error there": f"{figure_of(printed, 'band_tracking_error', log):.3f}",
        }
    return Curve("psrr", "Supply rejection at 10 mA", source.run(), source.netlist("psrr", CORNERS),
                 data, figures)


def loop_curve(source):
    folders = stability_folders(source)
    data, figures = {}, {}
    for corner in CORNERS:
        data[corner] = {}
        figures[corner] = {}
        for load in LOOP_LOADS:
            name = folders[(corner, load)]
            curve = read_columns(source.file("stability", name, "loop_curve.dat"), 4)
            if not np.array_equal(curve[:, 0], curve[:, 2]):
                raise DataError(f"{source.root}/spec/stability/{name}/loop_curve.dat: gain and phase frequencies differ")
            log = source.file("stability", name, "command.log")
            printed = read_figures(log)
            data[corner][load] = curve[:, [0, 1, 3]]
            figures[corner][f"Phase margin at {load:g} mA (deg)"] = f"{figure_of(printed, 'pm_deg', log):.1f}"
            figures[corner][f"Unity-gain frequency at {load:g} mA (kHz)"] = f"{figure_of(printed, 'ugf_khz', log):.3g}"
            figures[corner][f"Phase margin at {load:g} mA with 2.35 uF (deg)"] = \
                f"{figure_of(printed, 'pm_derated_deg', log):.1f}"
    return Curve("loop", f"Loop gain at {LOOP_ESR:g} mOhm ESR", source.run(),
                 source.netlist("stability", sorted(folders.values())), data, figures)


def model_error(trips):
    """Largest distance of the model's trips from the transistors', over every code."""
    return float(np.max(np.abs(trips[:, 3:5] - trips[:, 1:3])))


def check_trips(trips, path):
    codes = trips[:, 0]
    if not np.all(codes == np.round(codes)) or len(set(codes)) != len(codes):
        raise DataError(f"{path}: codes are not distinct whole numbers")
    if np.any(trips[:, 1] <= trips[:, 2]) or np.any(trips[:, 3] <= trips[:, 4]):
        raise DataError(f"{path}: a release is not below its assert")


def trips_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        path = source.file("model", corner, "trips.csv")
        trips = read_table(path, TRIPS_HEADER)
        check_trips(trips, path)
        data[corner] = trips[np.argsort(trips[:, 0])]
        figures[corner] = {"Largest model error over the codes (mA)": f"{model_error(trips):.3f}"}
    return Curve("trips", "Detector trips against the detector code at the corner's supply and temperature", source.run(),
                 "Verilog-A model against the transistors (" + source.netlist("model", CORNERS) + ")", data, figures)


def load_step_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        log = source.file("load_step", corner, "command.log")
        printed = read_figures(log)
        data[corner] = read_table(source.file("load_step", corner, "load_step.csv"), STEP_HEADER)
        data[corner + "_code"] = int(figure_of(printed, "vout_code", log))
        figures[corner] = {
            "Trimmed Vout code": f"{data[corner + '_code']}",
            "Vout fall after the step to 20 mA (mV)": f"{figure_of(printed, 'step_up_mv', log):.2f}",
            "Vout rise after the step to 0.1 mA (mV)": f"{figure_of(printed, 'step_down_mv', log):.2f}",
            "Undershoot below the 20 mA level (mV)": f"{figure_of(printed, 'undershoot_mv', log):.2f}",
            "Overshoot above the 0.1 mA level (mV)": f"{figure_of(printed, 'overshoot_mv', log):.2f}",
            "Settling to 0.1 mV after the step to 20 mA (us)": f"{figure_of(printed, 'settle_up_us', log):.1f}",
            "Settling to 0.1 mV after the step to 0.1 mA (us)": f"{figure_of(printed, 'settle_down_us', log):.1f}",
            "DET rise after the step starts (us)": f"{figure_of(printed, 'det_rise_us', log):.2f}",
            "DET fall after the release starts (us)": f"{figure_of(printed, 'det_fall_us', log):.2f}",
        }
    return Curve("load_step", "Load step from 0.1 to 20 mA and back, 1 us edges", source.run(),
                 source.netlist("load_step", CORNERS), data, figures)


def powerup_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        log = source.file("powerup", corner, "command.log")
        printed = read_figures(log)
        data[corner] = read_table(source.file("powerup", corner, "powerup_wave.csv"), POWERUP_HEADER)
        reached = printed.get("vout_97pct_us")
        if reached is None and "VOUT stayed below 97 %" not in read_text(log):
            raise DataError(f"{log}: neither vout_97pct_us nor the note that VOUT stayed low")
        figures[corner] = {
            "Peak input current (mA)": f"{figure_of(printed, 'input_peak_ma', log):.0f}",
            "PWM_EN rises with VIN at 0": f"{int(figure_of(printed, 'idle_rises', log))}",
            "PWM_EN rises during the ramp": f"{int(figure_of(printed, 'ramp_rises', log))}",
            "VOUT at 97 % after the ramp starts (us)": "not reached" if reached is None else f"{reached:.1f}",
        }
    return Curve("powerup", "Power-up from a 100 us VIN ramp", source.run(),
                 source.netlist("powerup", CORNERS), data, figures)


def start_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        log = source.file("start", corner, "command.log")
        printed = read_figures(log)
        data[corner] = read_table(source.file("start", corner, "start_wave.csv"), START_HEADER)
        figures[corner] = {
            "Trimmed Vout and detector codes": f"{int(figure_of(printed, 'vout_code', log))}, "
                                               f"{int(figure_of(printed, 'detector_code', log))}",
            "READY after EN (us)": f"{figure_of(printed, 'ready_us', log):.0f}",
            "Peak input current (mA)": f"{figure_of(printed, 'start_input_peak_ma', log):.1f}",
            "Longest DET high after EN (us)": f"{figure_of(printed, 'start_det_high_us', log):.0f}",
            "PWM_EN rises until 100 clocks after READY": f"{int(figure_of(printed, 'start_rises', log))}",
        }
    return Curve("start", "Start from EN at a static VIN into 3 mA, with the counter", source.run(),
                 source.netlist("start", CORNERS), data, figures)


def noise_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        log = source.file("noise", corner, "command.log")
        printed = read_figures(log)
        data[corner] = read_table(source.file("noise", corner, "noise_curve.csv"), NOISE_HEADER)
        figures[corner] = {
            "Output noise, 10 Hz to 100 kHz, tap switches corrected (uV rms)": f"{figure_of(printed, 'noise_uv', log):.1f}",
            "Output noise as ngspice reads it (uV rms)": f"{figure_of(printed, 'noise_read_uv', log):.1f}",
            "Tap switch terms as read (% of the noise power)": f"{figure_of(printed, 'switch_terms_pct', log):.2f}",
            "Tap switch terms corrected (% of the noise power)": f"{figure_of(printed, 'switch_share_pct', log):.2f}",
            "Divider resistors (% of the noise power)": f"{figure_of(printed, 'divider_share_pct', log):.1f}",
            "Density at 1 kHz (nV/rtHz)": f"{figure_of(printed, 'density_1khz_nv', log):.0f}",
            "Density at 10 kHz (nV/rtHz)": f"{figure_of(printed, 'density_10khz_nv', log):.0f}",
            "Lone res_high_po over 4kTR": f"{figure_of(printed, 'res_noise_ratio', log):.3f}",
            "Lone fully-on tap switch over 4kTR": f"{figure_of(printed, 'switch_noise_ratio', log):.2f}",
        }
    return Curve("noise", "Output noise density at 10 mA", source.run(),
                 source.netlist("noise", CORNERS), data, figures)


def limit_curve(source):
    data, figures = {}, {}
    for corner in CORNERS:
        log = source.file("limit_curve", corner, "command.log")
        printed = read_figures(log)
        data[corner] = read_table(source.file("limit_curve", corner, "limit_curve.csv"), LIMIT_HEADER)
        figures[corner] = {
            "Trimmed Vout code": f"{int(figure_of(printed, 'vout_code', log))}",
            "Load current into 0.1 Ohm (mA)": f"{figure_of(printed, 'short_load_ma', log):.1f}",
            "Input current into 0.1 Ohm (mA)": f"{figure_of(printed, 'short_input_ma', log):.1f}",
        }
    return Curve("limit", "Output voltage against load up to a short", source.run(),
                 source.netlist("limit_curve", CORNERS), data, figures)


READERS = {"vout": ("vout_curves", vout_curve), "psrr": ("psrr", psrr_curve), "loop": ("stability", loop_curve),
           "trips": ("model", trips_curve), "load_step": ("load_step", load_step_curve),
           "powerup": ("powerup", powerup_curve), "start": ("start", start_curve), "noise": ("noise", noise_curve),
           "limit": ("limit_curve", limit_curve)}


# drawing

def footer(figure, curve):
    command, commit = curve.run
    text = f"{command} at {commit}. {curve.netlist[0].upper()}{curve.netlist[1:]}."
    figure.text(0.01, 0.005, textwrap.fill(text, int(figure.get_figwidth() * 22)), fontsize=6, color="0.35",
                va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DataError(f"{path} is {size} bytes, over {PNG_LIMIT}")


def draw_vout(curve, path):
    figure, (by_load, by_supply) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        entry = curve.data[corner]
        colour = COLOURS[corner]
        by_load.semilogx(entry["load"][:, 0], entry["load"][:, 1], color=colour, marker=".",
                         label=f"{corner}, code {entry['code']}")
        by_supply.plot(entry["supply"][:, 0], entry["supply"][:, 1], color=colour, marker=".", label=f"{corner}, 1 mA")
        by_supply.plot(entry["supply"][:, 0], entry["supply"][:, 2], color=colour, linestyle="--",
                       label=f"{corner}, 20 mA")
    by_load.set_xlabel("Load (mA)")
    by_load.set_ylabel("Vout (V)")
    by_load.legend(fontsize=7)
    by_supply.set_xlabel("VIN (V)")
    by_supply.legend(fontsize=6, ncol=2)
    for axes in (by_load, by_supply):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_psrr(curve, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        axes.semilogx(curve.data[corner][:, 0], curve.data[corner][:, 1], color=COLOURS[corner], label=corner)
    axes.axvline(1.8e6, color="0.5", linestyle=":", linewidth=1)
    axes.axhline(40, color="0.5", linestyle="--", linewidth=1, label="40 dB")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_loop(curve, path):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        for load, style in zip(LOOP_LOADS, ("--", "-")):
            data = curve.data[corner][load]
            label = f"{corner}, {load:g} mA"
            gain.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], linestyle=style, label=label)
            phase.semilogx(data[:, 0], data[:, 2], color=COLOURS[corner], linestyle=style, label=label)
    gain.axhline(0, color="0.5", linewidth=1)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend(fontsize=6, ncol=2, loc="lower left")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_trips(curve, path):
    figure, panels = plt.subplots(1, 3, figsize=(8, 3.2), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        trips = curve.data[corner]
        colour = COLOURS[corner]
        axes.plot(trips[:, 0], trips[:, 1], color=colour, marker="o", label="assert, transistors")
        axes.plot(trips[:, 0], trips[:, 2], color=colour, marker="s", markerfacecolor="none",
                  label="release, transistors")
        axes.plot(trips[:, 0], trips[:, 3], color="0.2", linestyle="--", marker="x", label="assert, model")
        axes.plot(trips[:, 0], trips[:, 4], color="0.2", linestyle=":", marker="+", label="release, model")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("Detector code")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Load (mA)")
    panels[0].legend(fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_load_step(curve, path):
    figure, panels = plt.subplots(2, 2, figsize=(7.2, 4.4), sharey="row", gridspec_kw=dict(height_ratios=(2, 1)))
    for column, (start, stop) in enumerate(STEP_WINDOWS):
        vout, det = panels[0][column], panels[1][column]
        for corner in CORNERS:
            data = curve.data[corner]
            shown = (data[:, 0] >= start) & (data[:, 0] <= stop)
            if not np.any(shown):
                raise DataError(f"load_step at {corner}: no points between {start} and {stop} us")
            vout.plot(data[shown, 0], data[shown, 1], color=COLOURS[corner],
                      label=f"{corner}, code {curve.data[corner + '_code']}")
            det.plot(data[shown, 0], data[shown, 2], color=COLOURS[corner])
        det.set_xlabel("Time (us)")
        for axes in (vout, det):
            axes.grid(True, alpha=0.3)
    panels[0][0].set_title("0.1 to 20 mA", fontsize=9)
    panels[0][1].set_title("20 to 0.1 mA", fontsize=9)
    panels[0][0].set_ylabel("Vout (V)")
    panels[1][0].set_ylabel("DET (V)")
    panels[0][1].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_powerup(curve, path):
    figure, (volts, current, enable) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                                    gridspec_kw=dict(height_ratios=(2, 2, 1)))
    for corner in CORNERS:
        data = curve.data[corner]
        colour = COLOURS[corner]
        volts.plot(data[:, 0], data[:, 1], color=colour, linestyle="--", linewidth=1)
        volts.plot(data[:, 0], data[:, 2], color=colour, label=corner)
        current.plot(data[:, 0], data[:, 3], color=colour)
        enable.plot(data[:, 0], data[:, 5], color=colour)
    volts.set_ylabel("VIN (dashed), VOUT (V)", fontsize=8)
    current.set_ylabel("Input current (mA)", fontsize=8)
    enable.set_ylabel("PWM_EN (V)", fontsize=8)
    enable.set_xlabel("Time (us)")
    volts.legend(fontsize=7)
    for axes in (volts, current, enable):
        axes.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_start(curve, path):
    figure, (volts, current, ready, enable) = plt.subplots(4, 1, figsize=(6.4, 6.0), sharex=True,
                                                           gridspec_kw=dict(height_ratios=(2, 2, 1, 1)))
    for corner in CORNERS:
        data = curve.data[corner]
        colour = COLOURS[corner]
        milliseconds = data[:, 0] / 1e3
        volts.plot(milliseconds, data[:, 1], color=colour, label=corner)
        current.plot(milliseconds, data[:, 2], color=colour)
        ready.plot(milliseconds, data[:, 3], color=colour)
        enable.plot(milliseconds, data[:, 4], color=colour)
    volts.set_ylabel("VOUT (V)", fontsize=8)
    current.set_ylabel("Input current (mA)", fontsize=8)
    ready.set_ylabel("READY (V)", fontsize=8)
    enable.set_ylabel("PWM_EN (V)", fontsize=8)
    enable.set_xlabel("Time from EN's rise (ms)")
    volts.legend(fontsize=7)
    for axes in (volts, current, ready, enable):
        axes.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_noise(curve, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        data = curve.data[corner]
        axes.loglog(data[:, 0], data[:, 2], color=COLOURS[corner], label=corner)
    axes.axvline(100e3, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, curve)
    save(figure, path)


def draw_limit(curve, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        data = curve.data[corner]
        axes.plot(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
    axes.axhline(1.71, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Load (mA)")
    axes.set_ylabel("Vout (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, curve)
    save(figure, path)


DRAWERS = {"vout": draw_vout, "psrr": draw_psrr, "loop": draw_loop, "trips": draw_trips,
           "load_step": draw_load_step, "powerup": draw_powerup, "start": draw_start, "noise": draw_noise,
           "limit": draw_limit}


# tables

def simple_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{text:<{width}}" for text, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join(lines + [rule])


def figure_table(curve):
    names = list(curve.figures[CORNERS[0]])
    for corner in CORNERS:
        if list(curve.figures[corner]) != names:
            raise DataError(f"{curve.name}: corners report different figures")
    return simple_table(["Figure", *CORNERS], [[name, *(curve.figures[corner][name] for corner in CORNERS)]
                                               for name in names])


def curves_file(curves, left_out, command):
    text = [f"This file is generated by ``{command}`` (tools/datasheet.py) from the runs named in each caption and is "
            "rewritten by every run of that target.", ""]
    for name in CURVES:
        title = TITLES[name]
        text += [title, "~" * len(title), ""]
        if name in left_out:
            text += [f"Not drawn in this run: {left_out[name]}", ""]
            continue
        curve = curves[name]
        command, commit = curve.run
        text += [f".. figure:: umbrid_{name}.png", "", f"   {curve.title}. Run ``{command}`` at {commit}. "
                 f"Netlist: {curve.netlist}.", "", figure_table(curve), ""]
    return "\n".join(text)


TITLES = {"vout": "Output voltage", "psrr": "Supply rejection", "loop": "Loop gain",
          "trips": "Detector trips", "load_step": "Load step", "powerup": "Power-up", "start": "Start from EN",
          "noise": "Output noise",
          "limit": "Current limit"}


# main

def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", nargs="?", default="build/signoff/umbrid",
                        help="folder of the last whole sign-off run (default build/signoff/umbrid)")
    parser.add_argument("--runs", default="build/datasheet", help="folder of the datasheet's own bench runs")
    parser.add_argument("--take", action="append", default=[], metavar="BENCH",
                        help="take this sign-off bench from the datasheet runs folder instead")
    parser.add_argument("--without", action="append", default=[], choices=CURVES,
                        help="leave a curve out, saying so in the generated file")
    parser.add_argument("--allow-dirty", action="store_true",
                        help="name a tree with uncommitted changes as such instead of refusing it")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--generator", default=GENERATOR, help="command named at the top of each generated file")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    errors = []
    for bench in arguments.take:
        if bench not in SIGNOFF_BENCHES:
            errors.append(f"--take {bench}: only {', '.join(SIGNOFF_BENCHES)} come from the sign-off run")
    curves = {}
    doc = Path(arguments.doc)
    # the files written here do not change a run, so their own edits do not make the tree dirty
    outputs = tuple(doc / f"umbrid_{name}.png" for name in CURVES) + (doc / "datasheet_curves.rst",)
    for name in CURVES:
        if name in arguments.without:
            continue
        bench, reader = READERS[name]
        try:
            if bench in OWN_BENCHES or bench in arguments.take:
                source = source_of(Path(arguments.runs) / bench, arguments.allow_dirty, outputs)
            else:
                source = source_of(arguments.signoff, arguments.allow_dirty, outputs)
            curves[name] = reader(source)
        except DataError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        print("error: nothing written", file=sys.stderr)
        return 1

    try:
        for name, curve in curves.items():
            DRAWERS[name](curve, doc / f"umbrid_{name}.png")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    left_out = {name: f"this file was generated with --without {name}, so no input of this curve was read."
                for name in arguments.without}
    (doc / "datasheet_curves.rst").write_text(curves_file(curves, left_out, arguments.generator))
    for name in curves:
        print(f"wrote {doc / f'umbrid_{name}.png'}")
    print(f"wrote {doc / 'datasheet_curves.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
