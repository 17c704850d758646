import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tools.results import (README_END, README_START, ResultsError, collect, main, read_values, replace_block,
                           worst)

CASES = Path(__file__).parent / "cases" / "results"
TREE = CASES / "tree"
RUN = TREE / "run" / "umbrid"


def table(tree=TREE, run=None):
    header, lines = collect([run or tree / "run" / "umbrid"], tree)
    assert header == ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Netlist", "Bench"]
    return {line[0]: line[1:] for line in lines}


def copy_with(tmp_path, values):
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    shutil.copy(CASES / values, tree / "run" / "umbrid" / "spec" / "values.csv")
    return tree


def test_rows_of_a_known_run():
    rows = table()
    assert rows["psrr"] == ["at least 40 dB", "65.71", "66.34", "64.84", "extracted array", "psrr"]
    assert rows["psrr_stretch"][0] == "at least 50 dB (stretch)"
    assert rows["detector_assert"] == ["3.5 to 6.5 mA", "6.3", "4.37", "6.2", "extracted array", "trim"]
    assert rows["quiescent"] == ["at most 100 uA", "65.92", "not run", "not run", "extracted array", "quiescent"]
    assert rows["counter_bench"] == ["at most 0 failures", "0", "not run", "not run", "no cells", "counter_tb"]
    assert rows["psrr_band"] == ["at least 45 dB", "47.1", "45.6", "49.25", "extracted array", "psrr"]
    assert rows["line_immunity (pending)"] == ["at most 0 rises", "pending", "pending", "pending", "pending", "line"]
    assert list(rows) == ["psrr", "psrr_stretch", "detector_assert", "quiescent", "counter_bench", "psrr_band",
                          "line_immunity (pending)"]


def test_corners_in_either_order_give_the_same_table(tmp_path):
    assert table(copy_with(tmp_path, "values_reversed.csv")) == table()


def test_worst_in_both_orders():
    assert worst([65.7, 64.8], low=40) == worst([64.8, 65.7], low=40) == 64.8
    assert worst([0.2, 0.8], high=1.5) == worst([0.8, 0.2], high=1.5) == 0.8
    assert worst([4.44, 6.3], 3.5, 6.5) == worst([6.3, 4.44], 3.5, 6.5) == 6.3
    assert worst([3.9, 6.2], 3.5, 6.5) == worst([6.2, 3.9], 3.5, 6.5) == 6.2
    assert worst([4.0, 6.0], 3.5, 6.5) == worst([6.0, 4.0], 3.5, 6.5) == 4.0


def test_a_row_added_later_needs_no_code_change(tmp_path):
    tree = copy_with(tmp_path, "values_reversed.csv")
    with (tree / "signoff" / "umbrid.toml").open("a") as config:
        config.write('\n[[spec]]\nname = "current_limit"\nfigure = "psrr.limit_ma"\nmin = 30\nmax = 68\nunit = "mA"\n')
    with (tree / "run" / "umbrid" / "spec" / "values.csv").open("a") as values:
        values.write("current_limit,ss_cold,33.0,mA,schematic\ncurrent_limit,ss_cold,66.0,mA,schematic\n"
                     "current_limit,tt,41.5,mA,schematic\ncurrent_limit,ff_hot,52.0,mA,schematic\n")
    assert table(tree)["current_limit"] == ["30 to 68 mA", "41.5", "66", "52", "extracted array", "psrr"]


@pytest.mark.parametrize("values, message", [
    ("values_missing_row.csv", "psrr_band has no value and is not on the pending list"),
    ("values_missing_corner.csv", "psrr has no value at ff_hot"),
    ("values_stray_row.csv", "rows that configuration umbrid lacks: gate_headroom"),
])
def test_a_run_that_does_not_match_its_rows_fails(tmp_path, values, message):
    with pytest.raises(ResultsError, match=message):
        table(copy_with(tmp_path, values))


@pytest.mark.parametrize("values, message", [
    ("values_garbled.csv", r"values_garbled.csv:3: 4 fields"),
    ("values_not_a_number.csv", r"values_not_a_number.csv:4: '64.84.13' is not a number"),
])
def test_garbled_lines_fail(values, message):
    with pytest.raises(ResultsError, match=message):
        read_values(CASES / values, ["tt", "ss_cold", "ff_hot"])


def test_the_block_between_the_markers_is_replaced():
    text = (CASES / "README.md").read_text()
    result = replace_block(text, f"{README_START}\nnew\n{README_END}", "README.md")
    assert result.startswith("# macro\n\nText before the table.\n\n## Results\n\n")
    assert f"{README_START}\nnew\n{README_END}\n\nText after the table.\n" in result
    assert "60.0" not in result
    with pytest.raises(ResultsError, match="the start 0 and the end 1 times"):
        replace_block(text.replace(README_START, ""), "new", "README.md")
    with pytest.raises(ResultsError, match="the start 2 and the end 1 times"):
        replace_block(text + README_START, "new", "README.md")


def git(tree, *arguments):
    subprocess.run(["git", "-C", str(tree), "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                   check=True, capture_output=True)


def head(tree):
    return subprocess.run(["git", "-C", str(tree), "rev-parse", "HEAD"], check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def checkout(tmp_path):
    """A committed tree and a run made in it afterwards."""
    tree = tmp_path / "checkout"
    shutil.copytree(TREE / "signoff", tree / "signoff")
    shutil.copy(CASES / "README.md", tree / "README.md")
    (tree / "doc").mkdir()
    (tree / "doc" / "datasheet_rows.rst").write_text("old\n")
    (tree / ".gitignore").write_text("build/\n")
    git(tree, "init", "-q")
    git(tree, "add", "-A")
    git(tree, "commit", "-q", "-m", "tree")
    shutil.copytree(RUN, tree / "build" / "signoff" / "umbrid")
    os.utime(tree / "build" / "signoff" / "umbrid" / "spec" / "values.csv")
    arguments = [str(tree / "build" / "signoff" / "umbrid"), "--readme", str(tree / "README.md"),
                 "--rows", str(tree / "doc" / "datasheet_rows.rst")]
    return tree, arguments


def test_tables_name_the_commit_that_ran(checkout):
    tree, arguments = checkout
    assert main(arguments) == 0
    readme = (tree / "README.md").read_text()
    rows = (tree / "doc" / "datasheet_rows.rst").read_text()
    commit = head(tree)
    assert f"Figures of `signoff run signoff/umbrid.toml` at commit {commit}." in readme
    assert "| psrr | at least 40 dB | 65.71 | 66.34 | 64.84 | extracted array | psrr |" in readme
    assert readme.endswith(f"{README_END}\n\nText after the table.\n")
    assert f"Figures of ``signoff run signoff/umbrid.toml`` at commit {commit}." in rows
    assert rows.startswith(".. generated by make results (tools/results.py)")

    # the generated files themselves do not make the tree dirty
    assert main(arguments) == 0
    assert (tree / "README.md").read_text() == readme


def test_a_dirty_tree_is_refused_unless_allowed(checkout):
    tree, arguments = checkout
    (tree / "signoff" / "umbrid.toml").write_text((tree / "signoff" / "umbrid.toml").read_text() + "\n")
    assert main(arguments) == 1
    assert (tree / "doc" / "datasheet_rows.rst").read_text() == "old\n"
    assert main(arguments + ["--allow-dirty"]) == 0
    assert f"at commit {head(tree)} with uncommitted changes." in (tree / "README.md").read_text()


def test_a_run_older_than_the_commit_is_refused(checkout):
    tree, arguments = checkout
    os.utime(tree / "build" / "signoff" / "umbrid" / "spec" / "values.csv", (1, 1))
    assert main(arguments) == 1
    assert (tree / "doc" / "datasheet_rows.rst").read_text() == "old\n"


def test_a_missing_run_fails(checkout):
    tree, arguments = checkout
    (tree / "build" / "signoff" / "umbrid" / "spec" / "values.csv").unlink()
    assert main(arguments) == 1
    assert (tree / "doc" / "datasheet_rows.rst").read_text() == "old\n"
