"""README results table and datasheet rows, both from the values.csv of one sign-off run."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
README_START = "<!-- results: written by make results from one sign-off run's values.csv; edits between these lines are lost -->"
README_END = "<!-- end of results -->"
GENERATOR = "make results"
NOT_RUN = "not run"
PENDING = "pending"


class ResultsError(Exception):
    pass


# limits

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g} {self.unit}"
        elif self.low is not None:
            text = f"at least {self.low:g} {self.unit}"
        else:
            text = f"at most {self.high:g} {self.unit}"
        return text.strip() + (" (stretch)" if self.stretch else "")


@dataclass
class Config:
    name: str
    corners: list
    rows: list


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def read_config(root, name):
    """Corners and rows of signoff/NAME.toml and the files it includes, in the order signoff reads them."""
    corners, specs = [], []
    path = Path(root) / "signoff" / f"{name}.toml"
    seen = set()
    while path is not None:
        if path.resolve() in seen:
            raise ResultsError(f"{path} includes itself")
        seen.add(path.resolve())
        data = read_toml(path)
        corners = [corner.get("name") for corner in data.get("corner", [])] + corners
        specs = [(path, spec) for spec in data.get("spec", [])] + specs
        path = Path(root) / data["include"] if "include" in data else None

    if not corners or None in corners or len(set(corners)) != len(corners):
        raise ResultsError(f"configuration {name} has no corners or a corner without a distinct name")
    rows = []
    for path, spec in specs:
        try:
            row = Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                      low=spec.get("min"), high=spec.get("max"),
                      corners=tuple(spec.get("corners", corners)), stretch=spec.get("stretch", False))
        except KeyError as missing:
            raise ResultsError(f"{path}: a [[spec]] lacks {missing.args[0]}") from None
        if row.low is None and row.high is None:
            raise ResultsError(f"{path}: row {row.name} has no limit")
        if set(row.corners) - set(corners):
            raise ResultsError(f"{path}: row {row.name} names a corner that {name} does not define")
        rows.append(row)
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise ResultsError(f"configuration {name} defines a row twice")
    return Config(name, corners, rows)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    keys = set()
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            keys.add(fields[0])
    return keys


def is_pending(keys, config, row):
    return any(re.fullmatch(re.escape(key).replace(r"\*", ".*"), f"{config}:spec:{row}") for key in keys)


# values

@dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    netlist: str


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text} is not finite")
    return value


def read_values(path, corners):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing, so the run did not finish")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for index, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{index}"
        if len(fields) != len(VALUES_HEADER):
            raise ResultsError(f"{where}: {len(fields)} fields where {len(VALUES_HEADER)} are expected")
        row, place, text, unit, netlist = fields
        corner = place.split()[0] if place.split() else ""
        if corner not in corners:
            raise ResultsError(f"{where}: '{place}' names no corner of {', '.join(corners)}")
        values.append(Value(row, corner, number(text, where), unit, netlist))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def worst(values, low=None, high=None):
    """The value nearest its limit: the lowest above a floor, the highest below a ceiling."""
    if not values:
        raise ResultsError("no values to choose the worst of")
    if low is None and high is None:
        raise ResultsError("a row with neither limit has no worst value")
    if high is None:
        return min(values)
    if low is None:
        return max(values)
    return min(values, key=lambda value: (min(value - low, high - value), value))


def formatted(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


# what each bench simulated

def netlist_of(folder):
    """What a run simulated, from the cells that signoff gave it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    text = path.read_text()
    if "* umbrid_pass, extracted" in text:
        return "extracted pass array, other blocks schematic"
    if re.search(r"^\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        return "schematic"
    return "no cells"


def bench_netlist(run, bench):
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise ResultsError(f"{run}/spec/{bench} holds no run")
    found = {netlist_of(folder) for folder in folders}
    if len(found) != 1:
        raise ResultsError(f"runs of {bench} under {run} simulated different netlists: {', '.join(sorted(found))}")
    return found.pop()


def netlist_name(listed, simulated):
    if listed == "layout" or listed == "extracted":
        return "extracted"
    if listed == "schematic" and simulated.startswith("extracted"):
        return "extracted array"
    if listed == "schematic" and simulated == "schematic":
        return "schematic"
    if listed == "configured" and simulated == "no cells":
        return "no cells"
    raise ResultsError(f"netlist '{listed}' with a run that simulated '{simulated}'")


# the commit that ran

@dataclass(frozen=True)
class Commit:
    hash: str
    dirty: bool

    def __str__(self):
        return f"commit {self.hash}" + (" with uncommitted changes" if self.dirty else "")


def git(tree, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(tree), *arguments], capture_output=True, text=True, check=False)
    except OSError as error:
        raise ResultsError(f"git cannot run: {error}") from None
    if done.returncode != 0:
        raise ResultsError(f"git {' '.join(arguments)} in {tree} failed: {done.stderr.strip()}")
    return done.stdout


def head_commit(path, ignore=()):
    """HEAD of the tree that holds path, and whether anything but the ignored files differs from it."""
    tree = Path(git(path, "rev-parse", "--show-toplevel").strip())
    ignored = {Path(name).resolve() for name in ignore}
    changed = []
    for line in git(tree, "status", "--porcelain").splitlines():
        name = line[3:].split(" -> ")[-1].strip('"')
        if (tree / name).resolve() not in ignored:
            changed.append(name)
    return tree, Commit(git(tree, "rev-parse", "HEAD").strip(), bool(changed))


def run_commit(files, allow_dirty=False, ignore=()):
    """The commit of the one tree whose run wrote these files, refusing a dirty tree unless allowed."""
    found = {head_commit(Path(path).parent, ignore) for path in files}
    if len(found) != 1:
        raise ResultsError(f"the files come from {len(found)} trees or commits, not one run")
    tree, commit = found.pop()
    if commit.dirty and not allow_dirty:
        raise ResultsError(f"{tree} has uncommitted changes, so its commit does not name what ran "
                           "(commit them and run again, or pass --allow-dirty)")
    # a run older than HEAD ran at an earlier commit, which git cannot name afterwards
    committed = int(git(tree, "log", "-1", "--format=%ct").strip())
    for path in files:
        if os.stat(path).st_mtime < committed:
            raise ResultsError(f"{path} was written before {commit.hash} was committed, so that commit did not run it")
    return commit


def run_command(run):
    match = re.fullmatch(r"(.+)\.sim\.(.+)", Path(run).name)
    if match:
        return f"signoff sim signoff/{match.group(1)}.toml {match.group(2)}"
    return f"signoff run signoff/{Path(run).name}.toml"


# tables

def result_rows(config, values, pending, run, corners):
    """One line a row: the worst figure at each corner, or why there is none."""
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    strays = sorted(set(by_row) - {row.name for row in config.rows})
    if strays:
        raise ResultsError(f"{run}: rows that configuration {config.name} lacks: {', '.join(strays)}")

    lines = []
    for row in config.rows:
        found = by_row.get(row.name, [])
        waiting = is_pending(pending, config.name, row.name)
        if not found and not waiting:
            raise ResultsError(f"{run}: row {row.name} has no value and is not on the pending list")
        units = {value.unit for value in found} - {row.unit}
        if units:
            raise ResultsError(f"{run}: row {row.name} is in {', '.join(sorted(units))} where its limit is in '{row.unit}'")
        listed = {value.netlist for value in found}
        if len(listed) > 1:
            raise ResultsError(f"{run}: row {row.name} has values from several netlists: {', '.join(sorted(listed))}")
        netlist = netlist_name(listed.pop(), bench_netlist(run, row.bench)) if listed else PENDING

        cells = []
        for corner in corners:
            here = [value.value for value in found if value.corner == corner]
            if here:
                cells.append(formatted(worst(here, row.low, row.high)))
            elif corner not in row.corners:
                cells.append(NOT_RUN)
            elif waiting:
                cells.append(PENDING)
            else:
                raise ResultsError(f"{run}: row {row.name} has no value at {corner}")
        name = row.name + (" (pending)" if waiting else "")
        lines.append([name, row.limit(), *cells, netlist, row.bench])
    return lines


def collect(runs, tree, pending_path=None):
    """Header and lines of the table over every run, with the corners of their configurations."""
    configs = [read_config(tree, Path(run).name.split(".sim.")[0]) for run in runs]
    corners = []
    for config in configs:
        corners += [corner for corner in config.corners if corner not in corners]
    pending = read_pending(pending_path or Path(tree) / "signoff" / "pending")
    lines = []
    for run, config in zip(runs, configs):
        values = read_values(Path(run) / "spec" / "values.csv", config.corners)
        for line in result_rows(config, values, pending, run, corners):
            lines.append(line + ([config.name] if len(runs) > 1 else []))
    header = ["Row", "Limit", *corners, "Netlist", "Bench"] + (["Configuration"] if len(runs) > 1 else [])
    return header, lines


def legend(lines):
    cells = {cell for line in lines for cell in line}
    text = ["Each cell is the worst figure at that corner over the row's samples and conditions, the one nearest "
            "its limit."]
    if "extracted array" in cells:
        text.append("Extracted array means the pass array simulated from its own extraction and every other block "
                    "from its schematic with junction areas and estimated wire loads.")
    if "extracted" in cells:
        text.append("Extracted means the drawn block alone, simulated from its extraction.")
    if "no cells" in cells:
        text.append("No cells means that the bench simulated no SPICE cell.")
    if NOT_RUN in cells:
        text.append("Not run marks a corner at which the row is not aimed.")
    if any(line[0].endswith("(pending)") for line in lines):
        text.append("A row marked pending stands on the pending list, and a cell marked pending has no figure.")
    return " ".join(text)


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(text + ["| " + " | ".join(line) + " |" for line in lines])


def rst_table(header, lines):
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def named_run(runs, commit):
    commands = " and ".join(f"``{run_command(run)}``" for run in runs)
    return f"Figures of {commands} at {commit}."


def readme_block(header, lines, runs, commit):
    return "\n".join([README_START, "", named_run(runs, commit).replace("``", "`") + " " + legend(lines), "",
                      markdown_table(header, lines), "", README_END])


def replace_block(text, block, where):
    starts, ends = text.count(README_START), text.count(README_END)
    if starts != 1 or ends != 1:
        raise ResultsError(f"{where} must hold each marker line of the results table once, "
                           f"and holds the start {starts} and the end {ends} times")
    start, end = text.index(README_START), text.index(README_END)
    if end < start:
        raise ResultsError(f"{where}: the end marker stands before the start marker")
    return text[:start] + block + text[end + len(README_END):]


def rows_document(header, lines, runs, commit, generator):
    return "\n".join([
        f".. generated by {generator} (tools/results.py) from the values.csv of one sign-off run; do not edit",
        "",
        f"{named_run(runs, commit)} {legend(lines)}",
        "",
        rst_table(header, lines),
        "",
    ])


# main

def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=["build/signoff/umbrid", "build/signoff/umbrid_pass"],
                        help="run folders of one sign-off run, one a configuration (default: both of this checkout)")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--rows", default="doc/datasheet_rows.rst")
    parser.add_argument("--pending", help="pending list, by default the one of the tree that ran")
    parser.add_argument("--allow-dirty", action="store_true",
                        help="name a tree with uncommitted changes as such instead of refusing it")
    parser.add_argument("--generator", default=GENERATOR, help="command named in the generated files")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    readme, rows = Path(arguments.readme), Path(arguments.rows)
    try:
        files = [Path(run) / "spec" / "values.csv" for run in arguments.runs]
        for path in files:
            if not path.is_file():
                raise ResultsError(f"{path} is missing, so {path.parent.parent} holds no finished run")
        # the tables written here do not change a run, so their own edits do not make the tree dirty
        commit = run_commit(files, arguments.allow_dirty, ignore=(readme, rows))
        tree = Path(git(files[0].parent, "rev-parse", "--show-toplevel").strip())
        header, lines = collect(arguments.runs, tree, arguments.pending)
        readme_text = replace_block(readme.read_text(), readme_block(header, lines, arguments.runs, commit), readme)
        rows_text = rows_document(header, lines, arguments.runs, commit, arguments.generator)
    except (ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("error: nothing written", file=sys.stderr)
        return 1

    readme.write_text(readme_text)
    rows.write_text(rows_text)
    print(f"wrote the results of {commit} into {readme} and {rows}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
