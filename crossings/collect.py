import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RUN_LINE = re.compile(r"^(command|exit) = (.+)$")


class CollectError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    limit: str
    unit: str
    stretch: bool
    conditions: int


@dataclass
class Run:
    bench: str
    corner: str
    command: str
    values: dict
    netlist: str
    date: str


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"at least {spec['min']}"
    if "max" in spec:
        return f"at most {spec['max']}"
    raise CollectError(f"row {spec['name']} has no limit")


def condition_count(spec):
    count = 1
    for value in spec.get("at", {}).values():
        count *= len(value) if isinstance(value, list) else 1
    return count


def load_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"{path} cannot be read: {error}") from error

    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])]
    rows = {bench: [] for bench in benches}
    for spec in config.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench not in rows:
            raise CollectError(f"row {spec['name']} reads {spec['figure']}, but no bench {bench} is configured")
        rows[bench].append(Row(
            name=spec["name"],
            bench=bench,
            limit=limit_text(spec),
            unit=spec.get("unit", ""),
            stretch=spec.get("stretch", False),
            conditions=condition_count(spec),
        ))

    for bench, bench_rows in rows.items():
        if not bench_rows:
            raise CollectError(f"bench {bench} has no row, so its figures would not reach values.csv")
    if not corners:
        raise CollectError(f"{path} has no corner")
    return corners, rows


def read_values(path, corner, rows):
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"{path} is missing, so the run did not finish")
    expected = {row.name: row for row in rows}
    values = {}
    netlists = set()
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CollectError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise CollectError(f"{path}:{number}: {len(fields)} fields in {fields}")
        name, where, text, unit, netlist = fields
        if name not in expected:
            raise CollectError(f"{path}:{number}: unknown row {name!r}")
        if where != corner and not where.startswith(corner + " "):
            raise CollectError(f"{path}:{number}: {where!r} is not at {corner}")
        try:
            value = float(text)
        except ValueError:
            raise CollectError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CollectError(f"{path}:{number}: value {text!r} is not finite")
        if not netlist:
            raise CollectError(f"{path}:{number}: no netlist named")
        # a bench that prints a figure once for each of several events (rise_clock) gives a list
        condition = where[len(corner):].strip()
        values.setdefault((name, condition), []).append(value)
        netlists.add(netlist)

    for row in rows:
        found = sum(1 for name, _ in values if name == row.name)
        if found != row.conditions:
            raise CollectError(f"{path}: row {row.name} has {found} of {row.conditions} values, so its bench did not run at every condition")
    if len(netlists) != 1:
        raise CollectError(f"{path}: rows name netlists {sorted(netlists)}")
    return values, netlists.pop()


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"{path} is missing, so the run did not finish")
    fields = {}
    for line in path.read_text().splitlines():
        match = RUN_LINE.match(line.strip())
        if not match:
            raise CollectError(f"{path}: unreadable line {line!r}")
        fields[match.group(1)] = match.group(2)
    if "command" not in fields:
        raise CollectError(f"{path}: no command line")
    return fields["command"]


def collect_run(folder, bench, corner, rows):
    folder = Path(folder)
    command = read_run(folder.with_suffix(".run"))
    values, netlist = read_values(folder / "spec" / "values.csv", corner, rows)
    stamp = (folder / "spec" / "values.csv").stat().st_mtime
    date = datetime.fromtimestamp(stamp, timezone.utc).date().isoformat()
    return Run(bench, corner, command, values, netlist, date)


def number(value):
    return f"{value:.5g}"


def table(title, header, lines):
    widths = [max(len(str(line[index])) for line in [header] + lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = [".. table:: " + title, ""]
    body.append("   " + rule)
    body.append("   " + "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    body.append("   " + rule)
    for line in lines:
        body.append("   " + "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    body.append("   " + rule)
    return body + [""]


def run_line(runs):
    templates = {run.command.replace(run.corner, "CROSSING") for run in runs}
    netlists = ", ".join(sorted({run.netlist for run in runs}))
    dates = ", ".join(sorted({run.date for run in runs}))
    if len(templates) == 1:
        return f"Each column comes from ``{templates.pop()}`` with CROSSING set to that crossing, on the {netlists}, run on {dates}."
    commands = ", ".join("``" + run.command + "``" for run in runs)
    return f"The columns come from {commands}, on the {netlists}, run on {dates}."


def render(corners, rows, runs, generator):
    out = [
        f"This file is generated by ``{generator}`` (crossings/collect.py) from the signoff sim runs below "
        "and is rewritten by every run of that target.",
        "",
    ]

    for bench, bench_rows in rows.items():
        bench_runs = [runs[bench, corner] for corner in corners]
        out += [run_line(bench_runs), ""]
        lines = []
        for row in bench_rows:
            conditions = [condition for name, condition in bench_runs[0].values if name == row.name]
            for condition in conditions:
                label = row.name + (f" ({condition})" if condition else "")
                limit = f"{row.limit} {row.unit}".strip() + (", stretch" if row.stretch else "")
                cells = []
                for run in bench_runs:
                    if (row.name, condition) not in run.values:
                        raise CollectError(f"{bench} at {run.corner}: row {row.name} has no value at {condition!r}")
                    cells.append(", ".join(number(value) for value in run.values[row.name, condition]))
                lines.append([label, limit] + cells)
        out += table(bench, ["Row", "Limit"] + corners, lines)

    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("runs", help="folder holding BENCH/CORNER run folders")
    parser.add_argument("output")
    parser.add_argument("--generator", required=True, help="command named at the top of the output")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = load_config(arguments.config)
        runs = {}
        failures = []
        for bench, bench_rows in rows.items():
            for corner in corners:
                try:
                    runs[bench, corner] = collect_run(Path(arguments.runs) / bench / corner, bench, corner, bench_rows)
                except CollectError as error:
                    failures.append(str(error))
        if failures:
            raise CollectError("\n".join(failures))
        text = render(corners, rows, runs, arguments.generator)
    except CollectError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    partial = output.with_suffix(".partial")
    partial.write_text(text + "\n")
    partial.replace(output)

    print(f"{len(runs)} runs collected into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
