"""Tests of the crossing runner."""

import os
import stat
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "crossings"))
import run  # noqa: E402

ROWS = [
    {"name": "cutoff", "bench": "ac", "figure": "cutoff_khz", "min": 45, "max": 55, "stretch": False},
    {"name": "stopband", "bench": "ac", "figure": "atten_150k_db", "min": 24, "max": None, "stretch": False},
    {"name": "thd", "bench": "tone", "figure": "thd_db", "min": None, "max": -46, "stretch": False},
]

LIMITS = """
[[spec]]
name = "cutoff"
figure = "ac.cutoff_khz"
min = 45
max = 55

[[spec]]
name = "stopband"
figure = "ac.atten_150k_db"
min = 24

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 80
corners = ["tt"]
"""

CONFIG = """
include = "main.toml"

[[corner]]
name = "ss_wcs_m40_3v0"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_bcs_85_3v6"
process = "ff"
vdd = 3.6
temp = 85
"""

# fake signoff sim: a figure line at ss, a failed run at ff
FAKE = """#!/bin/sh
bench=$3; point=$5
if [ "$point" = "ff_bcs_85_3v6" ]; then
  echo "$bench $point: ngspice: Error: timestep too small"
  exit 1
fi
echo "$bench $point: trim_f3=46854..53548, trim_code=0, cutoff_khz=56.5, atten_150k_db=30.1"
"""


def test_figures_are_read_from_the_line_of_the_run():
    text = "start\nac tt: trim_f3=46854..53548, trim_code=3, cutoff_khz=49.974, atten_150k_db=29.157\nNot a sign-off."
    figures = run.parse_figures(text, "ac", "tt")
    print("figures:", figures)
    assert figures == {"trim_code": 3.0, "cutoff_khz": 49.974, "atten_150k_db": 29.157}


def test_a_line_of_another_point_is_not_taken():
    assert run.parse_figures("ac ff_hot: cutoff_khz=48.4", "ac", "tt") is None


def test_a_garbled_figure_fails():
    with pytest.raises(run.CrossingError):
        run.parse_figures("ac tt: cutoff_khz=4x.2", "ac", "tt")
    with pytest.raises(run.CrossingError):
        run.parse_figures("ac tt: cutoff_khz 49.9", "ac", "tt")


def test_bounds_on_both_sides():
    cutoff = ROWS[0]
    assert run.judge(cutoff, 50.0) == "met"
    assert run.judge(cutoff, 44.9) == "missed"
    assert run.judge(cutoff, 55.1) == "missed"
    assert run.judge(ROWS[2], -90.0) == "met"
    assert run.judge(ROWS[2], -40.0) == "missed"
    assert run.judge(cutoff, float("nan")).startswith("no figure")
    assert run.judge(cutoff, None) == "no figure"


def test_a_run_without_figures_is_a_failure_on_every_row_of_its_bench():
    lines = run.table_rows("ss_wcs_m40_3v0", "ac", None, "error: timestep too small", ROWS)
    print("lines:", lines)
    assert [line[2] for line in lines] == ["cutoff", "stopband"]
    assert all(line[4] == "no figure: error: timestep too small" for line in lines)


def test_a_missing_figure_is_a_failure():
    lines = run.table_rows("tt", "ac", {"cutoff_khz": 50.0}, "", ROWS)
    assert lines[0][4] == "met"
    assert lines[1][4].startswith("no figure")


def test_the_bench_errors_come_first_in_the_reason():
    text = "ngspice: Error: quit\nerror: cm_node3 did not return within 20 mV of vcm after case low\nlast"
    assert run.failure_reason(text).startswith("error: cm_node3")


def test_rows_skip_mismatch_and_single_corner_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    rows = run.read_rows(run.read_toml(str(path)))
    assert [row["name"] for row in rows] == ["cutoff", "stopband"]


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(run.CrossingError):
        run.read_toml(str(tmp_path / "none.toml"))
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(run.CrossingError):
        run.read_toml(str(path))


def setup_fake_run(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text(script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "main.toml").write_text("[[bench]]\nname = \"ac\"\ndeck = \"ac.sp\"\n")
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    monkeypatch.chdir(tmp_path)


ARGS = ["--config", "crossings.toml", "--limits", "limits.toml", "--benches", "ac", "--jobs", "2", "--out", "out"]

def test_whole_run_with_a_failed_point(tmp_path, monkeypatch):
    setup_fake_run(tmp_path, monkeypatch, FAKE)
    status = run.main(ARGS)
    table = (tmp_path / "out" / "table.md").read_text()
    print(table)
    assert status == 1
    assert "| ss_wcs_m40_3v0 | ac | cutoff | 56.5 | missed |" in table
    assert "| ss_wcs_m40_3v0 | ac | stopband | 30.1 | met |" in table
    assert "| ff_bcs_85_3v6 | ac | cutoff |  | no figure: " in table
    assert "trim_code=0" in table


def test_an_unknown_point_fails(tmp_path, monkeypatch):
    (tmp_path / "main.toml").write_text("")
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    monkeypatch.chdir(tmp_path)
    assert run.main(["--config", "crossings.toml", "--limits", "limits.toml", "--points", "ss_cold_typo"]) == 2


def test_a_bench_without_a_row_lists_each_figure():
    figures = {"recovery_us_low": 1.09, "recovery_us_up": 8.18}
    lines = run.table_rows("tt", "overload", figures, "", ROWS)
    assert lines == [("tt", "overload", "recovery_us_low", "1.09", "printed"),
                     ("tt", "overload", "recovery_us_up", "8.18", "printed")]
    failed = run.table_rows("tt", "overload", None, "error: cm_node1 did not return", ROWS)
    assert failed == [("tt", "overload", "no row", "", "no figure: error: cm_node1 did not return")]


def test_points_of_included_files_are_known(tmp_path, monkeypatch):
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n')
    (tmp_path / "limits.toml").write_text(LIMITS + '\n[[corner]]\nname = "ss_cold"\nprocess = "ss"\n')
    (tmp_path / "crossings.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    config = run.read_toml("crossings.toml")
    assert run.read_points(config) == ["ss_wcs_m40_3v0", "ff_bcs_85_3v6"]
    assert "ss_cold" in run.known_points(config)


def test_a_failure_line_of_signoff_gives_no_figure():
    text = "overload tt: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000576039"
    assert run.parse_figures(text, "overload", "tt") is None


# a fake signoff that must not be called
NEVER = """#!/bin/sh
echo "$3 $5: error: signoff was called again"
exit 3
"""


def test_resume_reuses_finished_runs_and_reruns_the_rest(tmp_path, monkeypatch):
    setup_fake_run(tmp_path, monkeypatch, FAKE)
    assert run.main(ARGS) == 1
    assert (tmp_path / "out" / "ss_wcs_m40_3v0" / "ac" / "exit_status").read_text() == "0\n"
    assert (tmp_path / "out" / "ff_bcs_85_3v6" / "ac" / "exit_status").read_text() == "1\n"
    # the ff run lost its status, as a run stopped before it finished
    (tmp_path / "out" / "ff_bcs_85_3v6" / "ac" / "exit_status").unlink()
    (tmp_path / "bin" / "signoff").write_text(NEVER)
    assert run.main(ARGS + ["--resume"]) == 1
    table = (tmp_path / "out" / "table.md").read_text()
    print(table)
    assert "| ss_wcs_m40_3v0 | ac | cutoff | 56.5 | missed |" in table
    assert "| ss_wcs_m40_3v0 | ac | stopband | 30.1 | met |" in table
    assert "| ff_bcs_85_3v6 | ac | cutoff |  | no figure: " in table
    assert "signoff was called again" in (tmp_path / "out" / "ff_bcs_85_3v6" / "ac" / "sim.out").read_text()


def resumed_table(tmp_path, monkeypatch, status):
    """Run once, write the ss run's exit status as given, and resume with a signoff that must not run."""
    setup_fake_run(tmp_path, monkeypatch, FAKE)
    run.main(ARGS)
    (tmp_path / "bin" / "signoff").write_text(NEVER)
    (tmp_path / "out" / "ss_wcs_m40_3v0" / "ac" / "exit_status").write_text(status)
    assert run.main(ARGS + ["--resume"]) == 1
    table = (tmp_path / "out" / "table.md").read_text()
    print(table)
    return table


def test_resume_keeps_a_failed_exit_status(tmp_path, monkeypatch):
    # a run that printed figures but exited non-zero stays a failure when reused
    table = resumed_table(tmp_path, monkeypatch, "2\n")
    assert "| ss_wcs_m40_3v0 | ac | cutoff |  | no figure: signoff sim exit 2 |" in table


def test_resume_with_a_garbled_exit_status_fails(tmp_path, monkeypatch):
    table = resumed_table(tmp_path, monkeypatch, "ok\n")
    assert "| ss_wcs_m40_3v0 | ac | cutoff |  | no figure: " in table
    assert "not an exit status" in table
