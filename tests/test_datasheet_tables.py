"""Tests of the datasheet table generator."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet_tables  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
CONFIG = os.path.join(CASES, "signoff", "filter.toml")
PENDING = os.path.join(CASES, "signoff", "pending")
HEADER = "row,where,value,unit,netlist"

GOOD = [
    "cutoff,tt,50.07416,kHz,configured",
    "cutoff,ss_cold,52.09032,kHz,configured",
    "cutoff,ff_hot,48.40933,kHz,configured",
    "thd_mismatch,tt sample 1,-63.8,dB,configured",
    "thd_mismatch,tt sample 2,-70.25,dB,configured",
    "thd_mismatch,tt sample 3,-66.1,dB,configured",
    "supply_current,tt,72.2,uA,configured",
    "offset_sigma,\"tt, sigma of 4 samples\",8.894,mV,configured",
    "buffer_slew,tt,1.119,V/us,schematic",
    "buffer_slew,ss_cold,1.043,V/us,schematic",
    "buffer_slew,ff_hot,1.204,V/us,schematic",
]


BENCHES = {"cutoff": "ac", "thd_mismatch": "tone", "supply_current": "supply", "offset_sigma": "offset",
           "buffer_slew": "bufslew"}
EXTRACTED = "* The cells of bench {bench}\n* gmc_int2, extracted by Magic\n.subckt gmc_int2 v2p v2n\n.ends\n* gmc_gm\n"
PLAIN = "* The cells of bench {bench}\n* gmc_bias\n.subckt gmc_bias iref\n.ends\n* gmc_buf\n"


def write_values(folder, lines, header=HEADER):
    path = folder / "values.csv"
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def write_runs(folder, plain=("bufslew",)):
    """Run folders with the cells each bench was given, gmc_int2 extracted except in the plain benches."""
    places = {"offset": [f"tt_sample_{number}" for number in range(1, 5)],
              "tone": [f"tt_sample_{number}" for number in range(1, 4)], "supply": ["tt"]}
    for bench in BENCHES.values():
        for place in places.get(bench, ["tt", "ss_cold", "ff_hot"]):
            run = folder / bench / place
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text((PLAIN if bench in plain else EXTRACTED).format(bench=bench))


def generate(tmp_path, lines, header=HEADER, pending=PENDING, plain=("bufslew",)):
    """Exit status and the table rows by name after one run on these values."""
    values = write_values(tmp_path, lines, header)
    write_runs(tmp_path, plain)
    sheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), sheet)
    code = datasheet_tables.main([str(values), "--run", "`.ci/run` of commit abc1234", "--config", CONFIG,
                                  "--pending", str(pending), "--datasheet", str(sheet)])
    rows = {}
    for line in sheet.read_text().splitlines():
        if line.startswith("| ") and "(" in line:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0].rsplit("(", 1)[1].rstrip(")")] = cells
    return code, rows, sheet.read_text()


def test_corner_row_min_typ_max(tmp_path):
    code, rows, _ = generate(tmp_path, GOOD)
    assert code == 0
    assert rows["cutoff"][1:8] == ["48.41", "50.07", "52.09", "kHz", "45 to 55", "met", "extracted gmc_int2"]


def test_corner_row_other_order(tmp_path):
    # the smallest value first and at ss_cold, to catch a min and max taken by position
    lines = ["cutoff,ss_cold,46.5,kHz,configured", "cutoff,tt,50.5,kHz,configured", "cutoff,ff_hot,53.25,kHz,configured"]
    code, rows, _ = generate(tmp_path, lines + GOOD[3:])
    assert code == 0
    assert rows["cutoff"][1:4] == ["46.5", "50.5", "53.25"]


def test_sample_row_spans_samples(tmp_path):
    code, rows, _ = generate(tmp_path, GOOD)
    assert code == 0
    assert rows["thd_mismatch"][1:7] == ["−70.25", "", "−63.8", "dB", "≤ −46", "met"]


def test_sample_row_other_order(tmp_path):
    lines = [line for line in GOOD if not line.startswith("thd_mismatch")]
    lines += ["thd_mismatch,tt sample 1,-75.5,dB,configured", "thd_mismatch,tt sample 2,-60.2,dB,configured",
              "thd_mismatch,tt sample 3,-80.0,dB,configured"]
    code, rows, _ = generate(tmp_path, lines)
    assert code == 0
    assert rows["thd_mismatch"][1:4] == ["−80", "", "−60.2"]


def test_single_corner_and_statistic_rows(tmp_path):
    code, rows, _ = generate(tmp_path, GOOD)
    assert code == 0
    assert rows["supply_current"][1:7] == ["", "72.2", "", "µA", "≤ 80", "met"]
    assert rows["offset_sigma"][1:7] == ["", "8.894", "", "mV", "≤ 3", "missed (stretch)"]
    assert rows["buffer_slew"][4:6] == ["V/µs", "≥ 1"]


def test_missed_limit(tmp_path):
    lines = ["cutoff,tt,50.0,kHz,configured", "cutoff,ss_cold,55.5,kHz,configured", "cutoff,ff_hot,48.0,kHz,configured"]
    code, rows, _ = generate(tmp_path, lines + GOOD[3:])
    assert code == 0
    assert rows["cutoff"][6] == "missed"


@pytest.mark.parametrize("netlist", ["schematic", "configured", "layout"])
def test_source_from_run_cells(tmp_path, netlist):
    lines = [line.replace("configured", netlist) for line in GOOD if not line.startswith("buffer_slew")]
    code, rows, _ = generate(tmp_path, lines + [line.replace("configured", "schematic") for line in GOOD[-3:]])
    assert code == 0
    assert rows["cutoff"][7] == "extracted gmc_int2"
    assert rows["offset_sigma"][7] == "extracted gmc_int2"
    assert rows["buffer_slew"][7] == "schematic"


def test_source_schematic_for_every_bench(tmp_path):
    lines = [line.replace("configured", "schematic") for line in GOOD]
    code, rows, _ = generate(tmp_path, lines, plain=tuple(BENCHES.values()))
    assert code == 0
    assert {rows[name][7] for name in BENCHES} == {"schematic"}


def test_mixed_netlists_fail(tmp_path, capsys):
    values = write_values(tmp_path, [line.replace("configured", "schematic") for line in GOOD])
    write_runs(tmp_path)
    (tmp_path / "ac" / "ff_hot" / "cells.spice").write_text(PLAIN.format(bench="ac"))
    sheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), sheet)
    code = datasheet_tables.main([str(values), "--run", "x", "--config", CONFIG, "--pending", PENDING,
                                  "--datasheet", str(sheet)])
    assert code == 1
    assert "different netlists" in capsys.readouterr().err


def test_layout_netlist_without_extraction_fails(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [line.replace("buffer_slew,tt,1.119,V/us,schematic", "buffer_slew,tt,1.119,V/us,layout")
                                     for line in GOOD])
    assert code == 1
    assert "no extracted cell" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    values = write_values(tmp_path, GOOD)
    sheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), sheet)
    code = datasheet_tables.main([str(values), "--run", "x", "--config", CONFIG, "--pending", PENDING,
                                  "--datasheet", str(sheet)])
    assert code == 1
    assert "no run folder of bench ac at tt" in capsys.readouterr().err


def test_model_row_source(tmp_path):
    code, rows, _ = generate(tmp_path, GOOD + ["model_cutoff,tt,1.2,%,configured", "model_cutoff,ss_cold,0.8,%,configured",
                                               "model_cutoff,ff_hot,2.5,%,configured"])
    assert code == 0
    assert rows["model_cutoff"][1:8] == ["0.8", "1.2", "2.5", "%", "≤ 3", "met", "model"]


def test_pending_rows(tmp_path):
    code, rows, _ = generate(tmp_path, GOOD)
    assert code == 0
    assert rows["model_cutoff"][6:8] == ["pending", "model"]
    assert rows["model_thd"][6] == "pending"


def test_marker_names_values_and_run(tmp_path):
    code, _, text = generate(tmp_path, GOOD)
    assert code == 0
    opening = [line for line in text.splitlines() if line.startswith("<!-- tables generated")]
    assert len(opening) == 1
    assert "values.csv" in opening[0] and "`.ci/run` of commit abc1234" in opening[0]
    assert "\nTable generated by doc/datasheet_tables.py from " in text
    assert text.startswith("# Filter\n")
    assert text.rstrip().endswith("Text after the table.")
    assert text.count("<!-- end of generated tables -->") == 1


def test_second_run_replaces_table(tmp_path):
    generate(tmp_path, GOOD)
    sheet = tmp_path / "datasheet.md"
    first = sheet.read_text()
    code = datasheet_tables.main([str(tmp_path / "values.csv"), "--run", "`.ci/run` of commit abc1234",
                                  "--config", CONFIG, "--pending", PENDING, "--datasheet", str(sheet)])
    assert code == 0
    assert sheet.read_text() == first


def test_missing_values_file(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), sheet)
    code = datasheet_tables.main([str(tmp_path / "absent.csv"), "--run", "x", "--config", CONFIG,
                                  "--pending", PENDING, "--datasheet", str(sheet)])
    assert code == 1
    assert "no values file" in capsys.readouterr().err


def test_missing_column(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [line.rsplit(",", 1)[0] for line in GOOD], header="row,where,value,unit")
    assert code == 1
    assert "netlist" in capsys.readouterr().err


def test_unparsable_value(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [GOOD[0].replace("50.07416", "50.07x")] + GOOD[1:])
    assert code == 1
    assert "not a number" in capsys.readouterr().err


def test_row_without_value(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [line for line in GOOD if not line.startswith("buffer_slew")])
    assert code == 1
    assert "buffer_slew" in capsys.readouterr().err


def test_row_missing_a_corner(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [line for line in GOOD if not line.startswith("cutoff,ff_hot")])
    assert code == 1
    assert "ff_hot" in capsys.readouterr().err


def test_unknown_place(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [GOOD[0].replace(",tt,", ",fast,")] + GOOD[1:])
    assert code == 1
    assert "fast" in capsys.readouterr().err


def test_wrong_sample_count(tmp_path, capsys):
    code, _, _ = generate(tmp_path, [line for line in GOOD if "sample 3" not in line])
    assert code == 1
    assert "thd_mismatch" in capsys.readouterr().err


def test_pending_row_needs_its_entry(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("model   not built yet: the model and its row model_thd (stretch)\n")
    code, _, _ = generate(tmp_path, GOOD, pending=pending)
    assert code == 1
    assert "model_cutoff" in capsys.readouterr().err


def test_datasheet_without_markers(tmp_path, capsys):
    values = write_values(tmp_path, GOOD)
    write_runs(tmp_path)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Filter\n\nNo table here.\n")
    code = datasheet_tables.main([str(values), "--run", "x", "--config", CONFIG, "--pending", PENDING,
                                  "--datasheet", str(sheet)])
    assert code == 1
    assert "end of generated tables" in capsys.readouterr().err
    assert sheet.read_text() == "# Filter\n\nNo table here.\n"
