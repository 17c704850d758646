"""README table of each bench's processor time, from the logs of one sign-off run."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results import ResultsError, git, markdown_table, read_config, run_command, run_commit  # noqa: E402

START = ("<!-- processor time: written by make results from one sign-off run's bench logs; "
         "edits between these lines are lost -->")
END = "<!-- end of processor time -->"
# printed by every command bench at its end (trim/cpu.py)
NOTE = re.compile(r"^note: processor time (\d+(?:\.\d*)?) s$", re.MULTILINE)
# printed by ngspice's rusage at the end of every deck bench, summed over the deck's analyses
DECK = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


@dataclass
class Bench:
    name: str
    configuration: str
    deck: bool = False
    seconds: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)

    def add(self, corner, seconds):
        self.seconds[corner] = self.seconds.get(corner, 0.0) + seconds
        self.runs[corner] = self.runs.get(corner, 0) + 1

    def total(self):
        return sum(self.seconds.values())


def run_seconds(folder):
    """Processor seconds of one run of a bench, and whether they are a deck's analysis time."""
    command, deck = folder / "command.log", folder / "run.log"
    if command.is_file():
        found = NOTE.findall(command.read_text(errors="replace"))
        if len(found) != 1:
            raise ResultsError(f"{command} holds {len(found)} processor time notes where one is expected")
        return float(found[0]), False
    if deck.is_file():
        found = DECK.findall(deck.read_text(errors="replace"))
        if not found:
            raise ResultsError(f"{deck} prints no analysis time (the deck lacks 'rusage time')")
        try:
            return float(found[-1]), True
        except ValueError:
            raise ResultsError(f"{deck}: analysis time '{found[-1]}' is not a number") from None
    raise ResultsError(f"{folder} holds neither command.log nor run.log")


def corner_of(folder, corners):
    """The corner that a run folder (tt, ss_cold_sample_3, tt_ramp_us_1000) belongs to."""
    matches = [corner for corner in corners if folder == corner or folder.startswith(corner + "_")]
    if not matches:
        raise ResultsError(f"run folder {folder} names no corner of {', '.join(corners)}")
    return max(matches, key=len)


def gather(spec, corners, name_of, configuration, benches):
    if not spec.is_dir():
        raise ResultsError(f"{spec} is missing")
    for bench_folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        name = name_of(bench_folder.name)
        for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            seconds, deck = run_seconds(folder)
            bench = benches.setdefault((configuration, name), Bench(name, configuration, deck))
            bench.deck = bench.deck or deck
            bench.add(corner_of(folder.name, corners), seconds)


def collect(runs, tree):
    """Benches of every run and of every fault run, and the faults that ran no bench."""
    benches, untimed, corners = {}, [], []
    for run in runs:
        run = Path(run)
        config = read_config(tree, run.name.split(".sim.")[0])
        corners += [corner for corner in config.corners if corner not in corners]
        gather(run / "spec", config.corners, lambda name: name, config.name, benches)
        faults = run / "faults"
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
            spec = fault / "run" / "spec"
            if spec.is_dir():
                gather(spec, config.corners, lambda name, fault=fault.name: f"{name} with fault {fault}",
                       config.name, benches)
            else:
                untimed.append(fault.name)
    if not benches:
        raise ResultsError("the runs hold no bench")
    return list(benches.values()), untimed, corners


def cell(bench, corner):
    if corner not in bench.seconds:
        return "not run"
    text = f"{bench.seconds[corner]:.0f}"
    return text + (f" ({bench.runs[corner]} runs)" if bench.runs[corner] > 1 else "")


def table(benches, corners):
    header = ["Bench", "Configuration", *corners, "Total"]
    ordered = sorted(benches, key=lambda bench: (" with fault " in bench.name, -bench.total()))
    lines = [[bench.name + (" (deck)" if bench.deck else ""), bench.configuration,
              *[cell(bench, corner) for corner in corners], f"{bench.total():.0f}"] for bench in ordered]
    overall = sum(bench.total() for bench in benches)
    lines.append(["all benches", "", *["" for _ in corners], f"{overall:.0f}"])
    return header, lines, overall


def block(header, lines, overall, untimed, runs, commit):
    commands = " and ".join(f"`{run_command(run)}`" for run in runs)
    text = [f"Processor seconds of one core (user and system) of each bench in {commands} at {commit}, "
            f"{overall / 60:.1f} minutes in all. A command bench prints its own time and that of its simulator "
            "at its end. A deck (marked so) prints ngspice's analysis time, which leaves out loading the netlist. "
            "A run of several samples or conditions at one corner is summed."]
    if untimed:
        text.append(f"The fault runs of {', '.join(untimed)} ran no bench, only signoff's own layout tools, "
                    "and are not in the table.")
    return "\n".join([START, "", " ".join(text), "", markdown_table(header, lines), "", END])


def replace_block(text, new, where):
    starts, ends = text.count(START), text.count(END)
    if starts != 1 or ends != 1:
        raise ResultsError(f"{where} must hold each marker line of the processor time table once, "
                           f"and holds the start {starts} and the end {ends} times")
    start, end = text.index(START), text.index(END)
    if end < start:
        raise ResultsError(f"{where}: the end marker stands before the start marker")
    return text[:start] + new + text[end + len(END):]


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=["build/signoff/umbrid", "build/signoff/umbrid_pass"],
                        help="run folders of one sign-off run, one a configuration")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--written", nargs="*", default=["doc/datasheet_rows.rst"],
                        help="other files that make results writes, which do not change a run")
    parser.add_argument("--allow-dirty", action="store_true",
                        help="name a tree with uncommitted changes as such instead of refusing it")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    readme = Path(arguments.readme)
    try:
        files = [Path(run) / "spec" / "values.csv" for run in arguments.runs]
        for path in files:
            if not path.is_file():
                raise ResultsError(f"{path} is missing, so {path.parent.parent} holds no finished run")
        commit = run_commit(files, arguments.allow_dirty, ignore=(readme, *map(Path, arguments.written)))
        tree = Path(git(files[0].parent, "rev-parse", "--show-toplevel").strip())
        benches, untimed, corners = collect(arguments.runs, tree)
        header, lines, overall = table(benches, corners)
        text = replace_block(readme.read_text(), block(header, lines, overall, untimed, arguments.runs, commit), readme)
    except (ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("error: nothing written", file=sys.stderr)
        return 1

    readme.write_text(text)
    print(f"wrote the processor time of {commit} into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
