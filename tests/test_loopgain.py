"""Tests of the loop-gain probe."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopgain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_stage(frequency):
    """Exact return ratio of tests/cases/loop_two_stage.sp."""
    s = 2j * math.pi * np.asarray(frequency)
    first = 1e-3 * 100e3 / (1 + s * 100e3 * 1.59155e-9)
    second = 1e-3 / (1 / 10e3 + s * 100e-12 + 1 / 20e3)
    return first * second * 0.5


def exact_margin(gain, low=1e3, high=1e8):
    frequency = np.logspace(math.log10(low), math.log10(high), 200001)
    values = gain(frequency)
    k = np.nonzero(np.abs(values) <= 1)[0][0]
    return 180 + math.degrees(np.angle(values[k])), frequency[k]


def test_tian_combination_on_a_loaded_driver():
    # driver: v_x = -A v_y + Zd i_d; load Zl; the true return ratio is A Zl/(Zl + Zd)
    for a, zd, zl in [(10.0, 1.0, 1.0), (10.0, 0.5, 1.0), (250.0, 3.0 + 4j, 1.0 - 2j)]:
        v_load = 1.0
        v_driver = -a * v_load - zd * v_load / zl
        # current run: node voltage v with 1 A injected at the driver side
        v = 1.0 / (1 / zl + (1 + a) / zd)
        i_probe = -v / zl
        gain = loopgain.tian_loop_gain(np.array([v_driver]), np.array([v_load]), np.array([i_probe]))
        assert gain[0] == pytest.approx(a * zl / (zl + zd), rel=1e-9)


def test_phase_margin_of_an_analytic_two_pole_loop():
    def gain(frequency):
        s = 2j * math.pi * np.asarray(frequency)
        return 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))
    frequency = np.logspace(1, 9, 321)
    margin, unity = loopgain.phase_margin(frequency, gain(frequency))
    expected, expected_unity = exact_margin(gain)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert 45 < margin < 60


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(1, 9, 321)
    s = 2j * math.pi * frequency
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, -1000 / (1 + s / (2 * math.pi * 1e3)))


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(1, 4, 61)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, np.full(frequency.shape, 50.0 + 0j))


def test_phase_margin_refuses_a_gain_below_unity():
    frequency = np.logspace(1, 4, 61)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, np.full(frequency.shape, 0.5 + 0j))


def test_worst_takes_the_smallest_in_either_order():
    assert loopgain.worst({"pm1": 72.0, "pm2": 51.5, "pm3": 64.0}) == ("pm2", 51.5)
    assert loopgain.worst({"pm1": 51.5, "pm2": 72.0}) == ("pm1", 51.5)
    assert loopgain.worst({"pm1": 72.0, "pm2": 51.5}) == ("pm2", 51.5)
    with pytest.raises(loopgain.LoopError):
        loopgain.worst({})


def test_split_and_clone_edit_only_their_targets():
    text = (".subckt cell a b\nm1 b a 0 0 nmod\nxr1 a\n+ b rmod w=1u ; wire\n.ends\n"
            ".subckt top in out\nx1 in out cell\nx2 out in cell\n.ends\n")
    loop = loopgain.Loop("one")
    loop.edits = [("clone", "cell", "cell_probe", "top", "x2"), ("split", "cell_probe", "xr1", "b", "b_cut")]
    result = loopgain.apply_edits(text, [loop])
    assert "xr1 a b rmod w=1u" in result
    assert "xr1 a b_cut rmod w=1u" in result
    assert "x2 out in cell_probe" in result
    assert "x1 in out cell" in result


def test_split_moves_only_the_named_occurrence():
    text = ".subckt top a b\nx1 a n n b pair\n.ends\n"
    for occurrence, expected in [(1, "x1 a n_cut n b pair"), (2, "x1 a n n_cut b pair"),
                                 (None, "x1 a n_cut n_cut b pair")]:
        loop = loopgain.Loop("one")
        loop.edits = [("split", "top", "x1", "n", "n_cut", occurrence)]
        assert expected in loopgain.apply_edits(text, [loop])
    loop = loopgain.Loop("one")
    loop.edits = [("split", "top", "x1", "n", "n_cut", 3)]
    with pytest.raises(loopgain.LoopError):
        loopgain.apply_edits(text, [loop])


def test_split_occurrence_is_read_and_checked(tmp_path):
    path = tmp_path / "occurrence.loops"
    path.write_text("deck tests/cases/loop_two_stage.sp\nloop one\nsplit top x1 n n_cut 2\nprobe a b\n")
    setup, loops = loopgain.read_loops(str(path))
    assert loops[0].edits == [("split", "top", "x1", "n", "n_cut", 2)]
    for bad in ("0", "two"):
        path.write_text(f"deck tests/cases/loop_two_stage.sp\nloop one\nsplit top x1 n n_cut {bad}\nprobe a b\n")
        with pytest.raises(loopgain.LoopError):
            loopgain.read_loops(str(path))


@pytest.mark.parametrize("edit", [
    ("split", "cell", "m9", "a", "a_cut"),
    ("split", "cell", "m1", "z", "z_cut"),
    ("split", "nocell", "m1", "a", "a_cut"),
    ("clone", "cell", "cell_probe", "top", "x9"),
])
def test_edits_with_a_missing_target_fail(edit):
    text = ".subckt cell a b\nm1 b a 0 0 nmod\n.ends\n.subckt top in out\nx1 in out cell\n.ends\n"
    loop = loopgain.Loop("one")
    loop.edits = [edit]
    with pytest.raises(loopgain.LoopError):
        loopgain.apply_edits(text, [loop])


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "bad.loops"
    path.write_text("deck tests/cases/loop_two_stage.sp\nloop one\nprobe onlyone\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_loops(str(path))
    assert loopgain.main([str(tmp_path / "absent.loops")]) == 1


def run_case(tmp_path, monkeypatch, capsys, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = loopgain.main([os.path.join(CASES, name), "--root", ROOT])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return code, figures


def test_ngspice_run_matches_the_exact_loop(tmp_path, monkeypatch, capsys):
    code, figures = run_case(tmp_path, monkeypatch, capsys, "loop_two_stage.loops")
    expected, expected_unity = exact_margin(two_stage)
    assert code == 0
    assert figures["direct_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["direct_ugf_hz"] == pytest.approx(expected_unity, rel=0.03)
    assert figures["pm_deg"] == figures["direct_deg"]


def test_ngspice_run_with_a_missing_element_fails(tmp_path, monkeypatch, capsys):
    code, figures = run_case(tmp_path, monkeypatch, capsys, "loop_bad_element.loops")
    assert code == 1
    assert figures == {}


def test_after_reset_lines_follow_every_reset(tmp_path):
    path = tmp_path / "reset.loops"
    path.write_text("deck tests/cases/loop_two_stage.sp\nafter_reset optran 0 0 0 1u 10u 0\n"
                    "loop one\nalter gain 2\nprobe a b\n")
    setup, loops = loopgain.read_loops(str(path))
    lines = loopgain.control_lines(loops, setup["sweep"], "out", setup["after_reset"])
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    for index in resets:
        assert lines[index + 1] == "optran 0 0 0 1u 10u 0"
        assert lines[index + 2].startswith("ac dec")


def test_loops_at_one_place_share_one_probe(tmp_path):
    path = tmp_path / "shared.loops"
    path.write_text("deck tests/cases/loop_two_stage.sp\nloop rest\nprobe a b\n"
                    "loop peak\nalter bias 2\nprobe a b\nloop other\nprobe c d\n")
    setup, loops = loopgain.read_loops(str(path))
    assert loopgain.probe_numbers(loops) == [0, 0, 1]
    lines = loopgain.control_lines(loops, setup["sweep"], "out")
    assert "wrdata out/loop1_i.txt i(vtian0)" in lines
    assert "wrdata out/loop2_i.txt i(vtian1)" in lines


def right_half_plane_loop(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return 1000 / ((s / (2 * math.pi * 30) - 1) * (1 + s / (2 * math.pi * 1e6)))


def test_phase_margin_of_a_loop_with_a_right_half_plane_pole():
    frequency = np.logspace(2, 9, 281)
    margin, unity = loopgain.phase_margin(frequency, right_half_plane_loop(frequency), -180)
    # at the crossing, near 30 kHz: -180 + atan(f/30 Hz) - atan(f/1 MHz)
    f = unity
    expected = math.degrees(math.atan(f / 30) - math.atan(f / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 85 < margin < 90


def test_declared_start_phase_is_checked():
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, right_half_plane_loop(frequency))
    s = 2j * math.pi * frequency
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, 1000 / (1 + s / (2 * math.pi * 1e3)), -180)


def test_garbled_start_phase_fails(tmp_path):
    path = tmp_path / "bad.loops"
    path.write_text("deck tests/cases/loop_two_stage.sp\nloop one\nstart_phase minus\nprobe a b\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_loops(str(path))
