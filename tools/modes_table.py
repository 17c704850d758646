"""doc/modes.rst from one make modes run of the modes bench, failures included."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.datasheet import DataError, read_figures, read_text, simple_table  # noqa: E402
from tools.results import ResultsError, run_commit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FOLDER = re.compile(r"^(tt|ss_cold|ff_hot)_case_([0-9]+)(\.0)?$")
LABEL = re.compile(r"^case ([0-9]+): (.+)$")
FIGURES = (("pwm_en_rises", "PWM_EN rises", "{:.0f}"), ("ready_us", "READY after the start (us)", "{:.0f}"),
           ("input_peak_ma", "Peak input current (mA)", "{:.1f}"), ("det_high_us", "Longest DET high (us)", "{:.1f}"))
# the start bench of the start_pwm_en row, which CI runs at tt alone
START_CORNERS = ("ss_cold", "ff_hot")
START_FIGURES = (("start_rises", "PWM_EN rises", "{:.0f}"), ("ready_us", "READY after EN (us)", "{:.0f}"),
                 ("start_input_peak_ma", "Peak input current (mA)", "{:.1f}"),
                 ("start_det_high_us", "Longest DET high (us)", "{:.1f}"))
# the ready_early bench with 1 ms VIN ramps, which CI runs with a ramp of 10 us
READY_CORNERS = CORNERS
READY_FOLDER = "{corner}_ramp_us_1000"
READY_FIGURES = (("early_rises", "READY rises before Vout is within 3 %", "{:.0f}"),
                 ("ready_ramp_light_us", "READY after the ramp, 0.1 mA (us)", "{:.0f}"),
                 ("vout_at_ready_ramp_light_pct", "Vout at READY, 0.1 mA (%)", "{:.2f}"),
                 ("ready_ramp_heavy_us", "READY after the ramp, 20 mA (us)", "{:.0f}"),
                 ("vout_at_ready_ramp_heavy_pct", "Vout at READY, 20 mA (%)", "{:.2f}"))


def failure(log):
    """The last line that says why a run stopped, for the table."""
    lines = [line.strip() for line in read_text(log).splitlines() if line.strip()]
    for line in reversed(lines):
        if "Error" in line or line.startswith("error"):
            return line[:160]
    return "stopped without a figure"


def collect(bench):
    cases = {}
    for folder in sorted(Path(bench).iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        corner, case = match.group(1), int(match.group(2))
        log = folder / "command.log"
        text = read_text(log)
        labels = [LABEL.match(line.strip()) for line in text.splitlines()]
        labels = [label.group(2) for label in labels if label and int(label.group(1)) == case]
        if not labels:
            raise DataError(f"{log}: no case line")
        figures = read_figures(log)
        missing = [name for name, _, _ in FIGURES if name not in figures]
        cell = {"label": labels[0], "figures": figures, "failed": failure(log) if missing else None}
        cases.setdefault(case, {})[corner] = cell
    if not cases:
        raise DataError(f"{bench} holds no case of the modes bench")
    for case, corners in cases.items():
        absent = [corner for corner in CORNERS if corner not in corners]
        if absent:
            raise DataError(f"case {case} did not run at {', '.join(absent)}")
    return cases


def start_logs(bench):
    return [Path(bench) / corner / "command.log" for corner in START_CORNERS]


def ready_logs(bench):
    """Each corner's log, in a folder named with the ramp as an integer or as a float."""
    logs = []
    for corner in READY_CORNERS:
        folder = Path(bench) / READY_FOLDER.format(corner=corner)
        if not folder.is_dir() and Path(f"{folder}.0").is_dir():
            folder = Path(f"{folder}.0")
        logs.append(folder / "command.log")
    return logs


def collect_corners(logs, corners, figures):
    """A bench's figures at each corner from its logs, with the reason where a run failed."""
    runs = {}
    for corner, log in zip(corners, logs):
        found = read_figures(log)
        missing = [name for name, _, _ in figures if name not in found]
        runs[corner] = {"figures": found, "failed": failure(log) if missing else None}
    return runs


def collect_start(bench):
    """The start bench's figures at each corner that CI leaves to this target."""
    return collect_corners(start_logs(bench), START_CORNERS, START_FIGURES)


def collect_ready(bench):
    """The ready_early bench's figures with 1 ms ramps at every corner."""
    return collect_corners(ready_logs(bench), READY_CORNERS, READY_FIGURES)


def figure_table(runs, figures, corners):
    """A table of the figures at each corner, and a line for each corner whose run failed."""
    rows = []
    for name, heading, form in figures:
        values = [runs[corner]["figures"].get(name) for corner in corners]
        rows.append([heading, *(form.format(value) if value is not None else "failed" for value in values)])
    text = [simple_table(["Figure", *corners], rows), ""]
    for corner in corners:
        if runs[corner]["failed"]:
            text += [f"At {corner} the run failed: {runs[corner]['failed']}", ""]
    return text


def document(cases, commit, command, starts=None, start_command=None, readies=None, ready_command=None):
    text = [f"This file is generated by ``make modes`` (tools/modes_table.py) from the run of ``{command}`` at "
            f"commit {commit}, and is rewritten by every run of that target. Each case is one whole-circuit run "
            "with the counter co-simulated (transistors, extracted pass array), at the corner's trimmed codes, "
            "from the event that starts the macro until 100 clocks after READY.", ""]
    for case in sorted(cases):
        corners = cases[case]
        label = corners[CORNERS[0]]["label"]
        title = f"Case {case}: {label}"
        text += [title, "-" * len(title), ""]
        text += figure_table(corners, FIGURES, CORNERS)
    if starts is not None:
        title = "EN rise at a static VIN, 3 mA, the start_pwm_en row"
        text += [title, "-" * len(title), "",
                 f"The start bench of the start_pwm_en row runs in CI at tt alone. Here it ran at the other corners "
                 f"(``{start_command}``), from EN's rise until 100 clocks after READY; the row's limit is 0 rises.", ""]
        text += figure_table(starts, START_FIGURES, START_CORNERS)
    if readies is not None:
        title = "VIN ramps of 1 ms with EN high, 0.1 and 20 mA, the ready_early row"
        text += [title, "-" * len(title), "",
                 f"The ready_early bench runs in CI with a VIN ramp of 10 us. Here it ran with ramps of 1 ms at both "
                 f"loads, without the clock and the counter (``{ready_command}``); the row's limit is 0 rises.", ""]
        text += figure_table(readies, READY_FIGURES, READY_CORNERS)
    return "\n".join(text)


def command_of(run, default):
    """The command that a make modes run recorded beside its results."""
    recorded = Path(run) / "command"
    return recorded.read_text().strip() if recorded.is_file() else default


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/modes", help="the --out folder of the modes run")
    parser.add_argument("--start", help="the --out folder of the start bench's run at ss_cold and ff_hot")
    parser.add_argument("--ready", help="the --out folder of the ready_early bench's run with 1 ms ramps")
    parser.add_argument("--output", default="doc/modes.rst")
    parser.add_argument("--allow-dirty", action="store_true")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        bench = Path(arguments.run) / "spec" / "modes"
        logs = sorted(bench.glob("*/command.log"))
        if not logs:
            raise DataError(f"{bench} holds no run")
        starts = start_command = None
        if arguments.start:
            start_bench = Path(arguments.start) / "spec" / "start"
            starts = collect_start(start_bench)
            logs += start_logs(start_bench)
            start_command = command_of(arguments.start, "signoff sim signoff/umbrid.toml start")
        readies = ready_command = None
        if arguments.ready:
            ready_bench = Path(arguments.ready) / "spec" / "ready_early"
            readies = collect_ready(ready_bench)
            logs += ready_logs(ready_bench)
            ready_command = command_of(arguments.ready, "signoff sim signoff/umbrid.toml ready_early")
        commit = run_commit(logs, arguments.allow_dirty, ignore=(output,))
        command = command_of(arguments.run, "signoff sim signoff/umbrid.toml modes")
        text = document(collect(bench), commit.hash, command, starts, start_command, readies, ready_command)
    except (DataError, ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
