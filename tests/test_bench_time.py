import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tools.bench_time import END, ResultsError, collect, main, run_seconds, table

CASES = Path(__file__).parent / "cases" / "bench_time"
RUN = CASES / "run" / "umbrid"
SIGNOFF = Path(__file__).parent / "cases" / "results" / "tree" / "signoff"


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    shutil.copytree(RUN, tmp_path / "run" / "umbrid")
    return tmp_path


def lines_of(tree):
    benches, untimed, corners = collect([tree / "run" / "umbrid"], tree)
    header, lines, overall = table(benches, corners)
    assert header == ["Bench", "Configuration", "tt", "ss_cold", "ff_hot", "Total"]
    return {line[0]: line[1:] for line in lines}, untimed, overall


def test_times_of_a_known_run(tree):
    lines, untimed, overall = lines_of(tree)
    assert lines["trim"] == ["umbrid", "150 (2 runs)", "80", "not run", "231"]
    assert lines["uvlo (deck)"] == ["umbrid", "2", "not run", "not run", "2"]
    assert lines["startup (deck)"] == ["umbrid", "5 (2 runs)", "not run", "not run", "5"]
    assert lines["current_limit with fault limit_sense_tenth"] == ["umbrid", "not run", "30", "not run", "30"]
    assert untimed == ["layout_replica_drain"]
    assert overall == pytest.approx(100.0 + 50.5 + 80.2 + 2.25 + 0.75 + 4.25 + 30.0)
    assert list(lines)[-1] == "all benches"


def test_a_deck_reads_its_last_analysis_time():
    assert run_seconds(RUN / "spec" / "uvlo" / "tt") == (2.25, True)


@pytest.mark.parametrize("text, message", [
    ("vout_code = 16\n", "0 processor time notes"),
    ("note: processor time 1.0 s\nnote: processor time 2.0 s\n", "2 processor time notes"),
])
def test_a_bench_log_without_one_note_fails(tree, text, message):
    (tree / "run" / "umbrid" / "spec" / "trim" / "tt_sample_1" / "command.log").write_text(text)
    with pytest.raises(ResultsError, match=message):
        lines_of(tree)


def test_a_deck_without_its_time_fails(tree):
    (tree / "run" / "umbrid" / "spec" / "uvlo" / "tt" / "run.log").write_text("uvlo_rising_v = 3.11\n")
    with pytest.raises(ResultsError, match="prints no analysis time"):
        lines_of(tree)


def test_a_run_folder_of_no_corner_fails(tree):
    shutil.copytree(tree / "run" / "umbrid" / "spec" / "uvlo" / "tt", tree / "run" / "umbrid" / "spec" / "uvlo" / "nokit")
    with pytest.raises(ResultsError, match="names no corner"):
        lines_of(tree)


def test_a_run_folder_without_a_log_fails(tree):
    (tree / "run" / "umbrid" / "spec" / "uvlo" / "ss_cold").mkdir()
    with pytest.raises(ResultsError, match="holds neither"):
        lines_of(tree)


def git(tree, *arguments):
    subprocess.run(["git", "-C", str(tree), "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                   check=True, capture_output=True)


def test_the_readme_block_names_the_commit(tmp_path):
    checkout = tmp_path / "checkout"
    shutil.copytree(SIGNOFF, checkout / "signoff")
    shutil.copy(CASES / "README.md", checkout / "README.md")
    (checkout / ".gitignore").write_text("build/\n")
    git(checkout, "init", "-q")
    git(checkout, "add", "-A")
    git(checkout, "commit", "-q", "-m", "tree")
    run = checkout / "build" / "signoff" / "umbrid"
    shutil.copytree(RUN, run)
    os.utime(run / "spec" / "values.csv")
    commit = subprocess.run(["git", "-C", str(checkout), "rev-parse", "HEAD"], check=True, capture_output=True,
                            text=True).stdout.strip()

    assert main([str(run), "--readme", str(checkout / "README.md")]) == 0
    readme = (checkout / "README.md").read_text()
    assert f"`signoff run signoff/umbrid.toml` at commit {commit}, 4.5 minutes in all." in readme
    assert "| trim | umbrid | 150 (2 runs) | 80 | not run | 231 |" in readme
    assert "The fault runs of layout_replica_drain ran no bench" in readme
    assert "old table" not in readme
    assert readme.endswith(f"{END}\n\nText after the table.\n")

    (checkout / "signoff" / "pending").write_text("changed\n")
    assert main([str(run), "--readme", str(checkout / "README.md")]) == 1
