"""Trimmed yield of the Verilog-A model over a mismatch population drawn from block testbench samples."""

import argparse
import csv
import datetime
import json
import multiprocessing
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.core import VOUT_TARGET  # noqa: E402
from trim.measure import MeasurementError, error_pct  # noqa: E402
from trim.model import NAMES, ModelCore  # noqa: E402
from trim.procedure import TRIM_SUPPLY, judge, trim  # noqa: E402
from tools.results import ResultsError, head_commit, run_commit  # noqa: E402

# each block's parameters are drawn together, and blocks apart
GROUPS = {
    "divider": ("ratio_",),
    "pass array": ("pass_", "replica_"),
    "error amplifier": ("drive_",),
    "detector": ("sense_", "assert_", "release_"),
}
VOUT_LIMIT = 1.5
UNTRIMMED_LIMIT = 3.0
ASSERT_LOW, ASSERT_HIGH = 3.5, 6.5
HYSTERESIS_LOW = 0.4
SEED = 20261223


@dataclass(frozen=True)
class Corner:
    name: str
    celsius: float
    vdd18: float


def corners(limits):
    table = tomllib.loads(Path(limits).read_text())
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], float(entry["temp"]), float(entry["params"]["vdd18"]))
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"corner {entry.get('name')} in {limits} lacks {error}")
    return found


def group_of(name):
    for group, prefixes in GROUPS.items():
        if name.startswith(prefixes):
            return group
    return None


def block_samples(folder, corner):
    """Parameters of every block testbench sample at the corner, one row a sample."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasurementError(f"no samples of {corner} under {folder}; run the model_blocks bench with --samples")
    rows = []
    for run in runs:
        path = run / "parameters.json"
        if not path.is_file():
            raise MeasurementError(f"missing {path}: that sample did not finish")
        try:
            parameters = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path} is not JSON ({error})")
        rows.append(parameters)
    names = sorted(rows[0])
    for run, row in zip(runs, rows):
        if sorted(row) != names:
            raise MeasurementError(f"{run} gives other parameters than {runs[0]}")
        if not all(isinstance(row[name], (int, float)) and np.isfinite(row[name]) for name in names):
            raise MeasurementError(f"{run} holds a parameter that is not a finite number")
    unknown = sorted(name for name in names if group_of(name) is None or name not in NAMES)
    if unknown:
        raise MeasurementError(f"parameters outside every block: {', '.join(unknown)}")
    return names, np.array([[row[name] for name in names] for row in rows])


def draw(names, samples, population, seed):
    """A population with each block's sample mean and covariance, blocks independent of each other.

    Each block's draw is the mean plus a normal combination of the samples' deviations, which
    keeps the covariance among a block's parameters (the 32 tap ratios move together) without
    a covariance matrix of full rank."""
    count = samples.shape[0]
    if count < 10:
        raise MeasurementError(f"{count} block samples are too few for a spread")
    generator = np.random.default_rng(seed)
    mean = samples.mean(axis=0)
    drawn = np.tile(mean, (population, 1))
    for group in GROUPS:
        columns = [index for index, name in enumerate(names) if group_of(name) == group]
        deviations = samples[:, columns] - mean[columns]
        weights = generator.standard_normal((population, count))
        drawn[:, columns] += weights @ deviations / np.sqrt(count - 1)
    return drawn


_worker = {}


def _start(workdir, osdi, corner):
    folder = Path(workdir) / f"worker_{multiprocessing.current_process().pid}"
    folder.mkdir(parents=True, exist_ok=True)
    _worker["corner"] = corner
    _worker["core"] = None
    _worker["folder"] = folder
    _worker["osdi"] = osdi


def evaluate(job):
    """One sample through the production trim, then judged like the trim testbench."""
    index, parameters = job
    corner = _worker["corner"]
    if _worker["core"] is None:
        _worker["core"] = ModelCore(_worker["folder"], TRIM_SUPPLY, corner.vdd18, parameters, _worker["osdi"])
    core = _worker["core"]
    core.set_parameters(parameters)
    record = {"sample": index, "failure": ""}
    try:
        result = trim(core)
        judged = judge(core, result, corner.celsius)
    except MeasurementError as error:
        record["failure"] = str(error)
        return record
    record.update({
        "vout_code": result.vout_code,
        "detector_code": result.detector_code,
        "vout_before_trim_pct": error_pct(result.vout_nominal, VOUT_TARGET),
        "vout_error_pct": judged.vout_error_pct,
        "vout_untrimmed_pct": judged.vout_untrimmed_pct,
        "assert_low_ma": min(judged.asserted) * 1e3,
        "assert_high_ma": max(judged.asserted) * 1e3,
        "hysteresis_ma": min(judged.hysteresis) * 1e3,
    })
    return record


def passes(record):
    if record["failure"]:
        return {"vout": False, "assert": False, "hysteresis": False}
    return {
        "vout": record["vout_error_pct"] <= VOUT_LIMIT,
        "assert": ASSERT_LOW <= record["assert_low_ma"] and record["assert_high_ma"] <= ASSERT_HIGH,
        "hysteresis": record["hysteresis_ma"] >= HYSTERESIS_LOW,
    }


def summary(records):
    done = [record for record in records if not record["failure"]]
    verdicts = [passes(record) for record in records]
    total = len(records)
    result = {
        "population": total,
        "failed_runs": total - len(done),
        "yield": {row: sum(verdict[row] for verdict in verdicts) / total for row in ("vout", "assert", "hysteresis")},
        "yield_all": sum(all(verdict.values()) for verdict in verdicts) / total,
        "untrimmed_within": sum(record["vout_untrimmed_pct"] <= UNTRIMMED_LIMIT for record in done) / total,
    }
    for name in ("vout_error_pct", "vout_untrimmed_pct", "assert_low_ma", "assert_high_ma", "hysteresis_ma"):
        values = np.array([record[name] for record in done])
        result[name] = statistics(values)
    return result


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return {"mean": float(values.mean()), "std": float(values.std(ddof=1)) if values.size > 1 else 0.0,
            "min": float(values.min()), "max": float(values.max()), "count": int(values.size)}


TRIM_ROWS = {"vout_trimmed": "vout_error_pct", "vout_untrimmed": "vout_untrimmed_pct",
             "detector_assert": "assert", "detector_hysteresis": "hysteresis_ma"}


def trim_bench(values_csv, corner):
    """The trim testbench's samples at the corner from a sign-off run's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise MeasurementError(f"missing {path}; run make signoff first or name a values.csv")
    found = {row: [] for row in TRIM_ROWS}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] in found and line["where"].split(" ")[0] == corner:
                try:
                    found[line["row"]].append(float(line["value"]))
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}: value '{line['value']}' of {line['row']} is not a number")
    for row, values in found.items():
        if not values:
            raise MeasurementError(f"{path} holds no {row} at {corner}")
    return {row: statistics(values) for row, values in found.items()}


def run_corner(corner, arguments):
    names, samples = block_samples(arguments.samples, corner.name)
    population = draw(names, samples, arguments.population, SEED + hash_name(corner.name))
    jobs = [(index, dict(zip(names, row))) for index, row in enumerate(population)]
    workdir = Path(arguments.out) / corner.name
    workdir.mkdir(parents=True, exist_ok=True)
    with multiprocessing.get_context("fork").Pool(arguments.jobs, _start,
                                                  (workdir, arguments.osdi, corner)) as pool:
        records = pool.map(evaluate, jobs, chunksize=25)
    columns = ["sample", "failure", "vout_code", "detector_code", "vout_before_trim_pct", "vout_error_pct",
               "vout_untrimmed_pct", "assert_low_ma", "assert_high_ma", "hysteresis_ma"]
    with open(workdir / "samples.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(records)
    return {"blocks": samples.shape[0], **summary(records)}


def hash_name(name):
    return sum((index + 1) * ord(character) for index, character in enumerate(name))


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def report(results, bench, arguments):
    date = datetime.date.today().isoformat()
    model_run = ", whose commit is not recorded,"
    trim_run = arguments.trim_run or "a sign-off run whose commit is not recorded"
    try:
        if not arguments.from_summary:
            model_run = f" at {head_commit(ROOT)[1]},"
        if not arguments.trim_run:
            trim_run = f"the sign-off run at {run_commit([arguments.trim_values], allow_dirty=True)}"
    except ResultsError:
        pass
    lines = [
        f".. generated by tools/model_yield.py (make model-yield) on {date}; do not edit",
        "",
        f"Model run: make model-yield{model_run} {arguments.population} samples a corner drawn from "
        f"the model_blocks testbench's mismatch samples, each taken through the production trim on the "
        f"Verilog-A model. Trim testbench: the transistors' 20 samples a corner from {trim_run}.",
        "",
    ]
    yields = [["Corner", "Block samples", "Population", "Runs failed", "Vout within 1.5 %",
               "Assert 3.5 to 6.5 mA", "Hysteresis 0.4 mA", "All three", "Untrimmed within 3 %"]]
    for name, result in results.items():
        yields.append([name, result["blocks"], result["population"], result["failed_runs"]]
                      + [f"{100 * result['yield'][row]:.2f} %" for row in ("vout", "assert", "hysteresis")]
                      + [f"{100 * result['yield_all']:.2f} %", f"{100 * result['untrimmed_within']:.2f} %"])
    lines += table(yields) + [""]
    spreads = [["Corner", "Figure", "Model mean", "Model std", "Model worst", "Transistor mean",
                "Transistor std", "Transistor worst"]]
    for name, result in results.items():
        for label, model_key, bench_key, worst in (
                ("Vout error after trim (%)", "vout_error_pct", "vout_trimmed", "max"),
                ("Vout error untrimmed (%)", "vout_untrimmed_pct", "vout_untrimmed", "max"),
                ("Assert, lower supply end (mA)", "assert_low_ma", "detector_assert", "min"),
                ("Assert, upper supply end (mA)", "assert_high_ma", "detector_assert", "max"),
                ("Hysteresis (mA)", "hysteresis_ma", "detector_hysteresis", "min")):
            model = result[model_key]
            measured = bench[name][bench_key]
            spreads.append([name, label, f"{model['mean']:.3f}", f"{model['std']:.3f}", f"{model[worst]:.3f}",
                            f"{measured['mean']:.3f}", f"{measured['std']:.3f}", f"{measured[worst]:.3f}"])
    lines += table(spreads) + [""]
    lines.append("The transistor column of the assert rows holds both supply ends together, as the trim "
                 "testbench prints them.")
    return "\n".join(lines) + "\n"


def previous(path, chosen):
    if not path.is_file():
        raise MeasurementError(f"missing {path}; run the population first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON ({error})")
    missing = [name for name in chosen if name not in results]
    if missing:
        raise MeasurementError(f"{path} holds no {', '.join(missing)}")
    return {name: results[name] for name in chosen}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", default="build/signoff/umbrid.sim.model_blocks/spec/model_blocks")
    parser.add_argument("--trim-values", default="build/signoff/umbrid/spec/values.csv")
    parser.add_argument("--limits", default="signoff/umbrid.limits.toml")
    parser.add_argument("--osdi", default="build/model/umbrid.osdi")
    parser.add_argument("--population", type=int, default=10000)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--out", default="build/model_yield")
    parser.add_argument("--table", default="doc/model_yield_table.rst")
    parser.add_argument("--trim-run", help="words naming the sign-off run of --trim-values in the table, "
                        "by default its commit")
    parser.add_argument("--from-summary", action="store_true",
                        help="write the table again from the last run's summary.json without simulating")
    arguments = parser.parse_args(argv)
    if arguments.population < 1 or arguments.jobs < 1:
        parser.error("population and jobs must be positive")

    try:
        known = corners(arguments.limits)
        chosen = arguments.corner or list(known)
        missing = [name for name in chosen if name not in known]
        if missing:
            raise MeasurementError(f"no corner {', '.join(missing)} in {arguments.limits}")
        bench = {name: trim_bench(arguments.trim_values, name) for name in chosen}
        if arguments.from_summary:
            results = previous(Path(arguments.out, "summary.json"), chosen)
            arguments.population = results[chosen[0]]["population"]
        else:
            results = {}
            for name in chosen:
                results[name] = run_corner(known[name], arguments)
                print(f"{name}: " + json.dumps(results[name]), flush=True)
            Path(arguments.out, "summary.json").write_text(json.dumps(results, indent=1) + "\n")
    except MeasurementError as error:
        raise SystemExit(f"error: {error}")
    Path(arguments.table).write_text(report(results, bench, arguments))


if __name__ == "__main__":
    main()
