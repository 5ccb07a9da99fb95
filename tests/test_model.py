"""Tests of the ladder model."""

import csv
import dataclasses
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import ladder  # noqa: E402
import records  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL_FILE = os.path.join(CASES, "model_ideal.params")
GM = 2 / 600e3
CUTOFF = 50e3


@pytest.fixture
def ideal():
    return ladder.ideal_parameters(CUTOFF, GM)


def relative_phase(phasors):
    """Phase of the third harmonic against three times the phase of the fundamental, in (-pi, pi]."""
    return float(np.angle(phasors[2] / phasors[0] ** 3))


def test_ideal_butterworth(ideal):
    assert ladder.cutoff_hz(ideal) == pytest.approx(CUTOFF, rel=1e-3)
    assert ladder.attenuation_db(ideal, 150e3) == pytest.approx(28.63, abs=0.05)
    assert ladder.gain_db(ideal, 1e3) == pytest.approx(0.0, abs=1e-3)

    # check the whole magnitude against the Butterworth form
    frequency = np.geomspace(10.0, 1e6, 61)
    power = np.abs(ladder.frequency_response(ideal, frequency)) ** 2
    np.testing.assert_allclose(power, 1 / (1 + (frequency / CUTOFF) ** 6), rtol=1e-9)


def test_ideal_file_matches_ideal_parameters():
    parameters = ladder.read_parameters(IDEAL_FILE)
    assert ladder.cutoff_hz(parameters) == pytest.approx(CUTOFF, rel=1e-6)
    assert parameters.cells["v3_to_2"].gm_s == pytest.approx(GM, rel=1e-12)


def test_linear_record_matches_response(ideal):
    amplitude, tone, rate = 0.4, 40e3, 400e3
    parameters = ladder.with_cells(ideal, go_s=0.05 * GM)
    parameters = dataclasses.replace(parameters, buffer=ladder.Buffer(gain=0.9))
    record = ladder.tone_record(parameters, amplitude, tone, rate, 20, settle_s=200e-6)
    phasor = ladder.harmonic_phasors(record, rate, tone, 1)[0]

    # the record starts on a whole period, where vin = amplitude sin(phase) has phasor -j amplitude
    expected = -1j * amplitude * ladder.frequency_response(parameters, tone)
    assert abs(phasor / expected - 1) < 1e-6


def test_third_harmonic_of_input_cells(ideal):
    # Only the input cells are nonlinear, so their distortion current is exactly 2 g3 vin^3 into node 1,
    # and near DC node 1 sees 1/(2 Gm) to the output. HD3 is then |g3| A^2 / (4 Gm).
    amplitude, tone, rate = 0.4, 1e3, 64e3
    g3 = -2e-8
    expected_db = 20 * math.log10(abs(g3) * amplitude ** 2 / (4 * GM))
    phases = []
    for sign in (+1, -1):
        parameters = ladder.with_cells(ideal, names=("input_a", "input_b"), g3_a_per_v3=sign * g3)
        record = ladder.tone_record(parameters, amplitude, tone, rate, 64, settle_s=1e-3)
        phasors = ladder.harmonic_phasors(record, rate, tone, 3)
        assert 20 * math.log10(abs(phasors[2] / phasors[0])) == pytest.approx(expected_db, abs=0.5)
        phases.append(relative_phase(phasors))

    # compression puts the third harmonic against the fundamental, expansion with it
    assert abs(abs(phases[0]) - math.pi) < 0.1
    assert abs(phases[1]) < 0.1


def test_third_harmonic_of_every_cell(ideal):
    amplitude, tone, rate = 0.4, 10e3, 400e3
    g3 = -2e-8
    for sign in (+1, -1):
        parameters = ladder.with_cells(ideal, g3_a_per_v3=sign * g3)

        # drive the linear network at 3 f0 with the cubic currents of the linear node voltages
        nodes = ladder.node_responses(parameters, tone)
        inputs = np.concatenate(([1.0], nodes))
        current = np.zeros(3, dtype=complex)
        for name, source, node, direction in ladder.CONNECTIONS:
            current[node - 1] += direction * sign * g3 * inputs[source] ** 3 / 4
        third = (ladder.transimpedances(parameters, 3 * tone) @ current)[2]
        expected = third / nodes[2] ** 3

        record = ladder.tone_record(parameters, amplitude, tone, rate, 40, settle_s=200e-6)
        phasors = ladder.harmonic_phasors(record, rate, tone, 3)
        measured = phasors[2] / phasors[0] ** 3
        assert 20 * math.log10(abs(measured / expected)) == pytest.approx(0.0, abs=0.1)
        assert abs(np.angle(measured / expected)) < 0.05


def test_termination_conductance_gain(ideal):
    go, buffer_gain = 0.01 * GM, 0.998
    parameters = ladder.with_cells(ideal, names=("v1_to_1", "v3_to_3"), go_s=go)
    parameters = dataclasses.replace(parameters, buffer=ladder.Buffer(gain=buffer_gain))
    expected_db = 20 * math.log10(buffer_gain / (1 + go / GM))
    assert ladder.gain_db(parameters, 0.0) == pytest.approx(expected_db, abs=1e-6)


def test_every_conductance_against_dc_solve(ideal):
    go = 0.02 * GM
    parameters = ladder.with_cells(ideal, go_s=go)

    # write the DC node equations with four cells loading node 1 and two on nodes 2 and 3
    matrix = np.array([
        [GM + 4 * go, GM, 0.0],
        [-GM, 2 * go, GM],
        [0.0, -GM, GM + 2 * go],
    ])
    drive = np.array([2 * GM, 0.0, 0.0])
    expected = np.linalg.solve(matrix, drive)[2]
    assert ladder.gain_db(parameters, 0.0) == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert expected < 1 - go / GM


def test_internal_pole(ideal):
    pole = 5e6
    parameters = ladder.with_cells(ideal, pole_hz=pole)

    # compare with the closed form, each time constant carrying the pole
    frequency = np.array([1e3, 20e3, 50e3, 80e3, 150e3])
    s = 2j * math.pi * frequency
    tau = [c * (1 + s / (2 * math.pi * pole)) / GM for c in ideal.capacitances]
    closed = 2 / (2 + s * (tau[0] + tau[1] + tau[2]) + s ** 2 * tau[1] * (tau[0] + tau[2])
                  + s ** 3 * tau[0] * tau[1] * tau[2])
    np.testing.assert_allclose(ladder.frequency_response(parameters, frequency), closed, rtol=1e-9)

    # a finite pole raises the gain near the cutoff, more so at a lower pole
    near = ladder.gain_db(parameters, CUTOFF)
    lower = ladder.gain_db(ladder.with_cells(ideal, pole_hz=pole / 2), CUTOFF)
    assert ladder.gain_db(ideal, CUTOFF) < near < lower
    assert ladder.cutoff_hz(parameters) > CUTOFF


def test_buffer_white_noise(ideal):
    white, gain = 1e-14, 0.998
    buffer = ladder.Buffer(gain=gain, noise_white_v2_per_hz=white)
    parameters = dataclasses.replace(ideal, buffer=buffer)
    expected = math.sqrt(white * (50e3 - 100)) * gain
    assert ladder.noise_rms(parameters) == pytest.approx(expected, rel=1e-3)


def test_cell_noise_near_dc(ideal):
    # every node sees 1/(2 Gm) to the output at DC, so each cell adds a quarter of its own density
    white = 1e-14
    parameters = ladder.with_cells(ideal, noise_white_v2_per_hz=white)
    contributions = ladder.noise_contributions(parameters, 1.0)
    for name in ladder.CELL_NAMES:
        assert contributions[name] == pytest.approx(white / 4, rel=1e-6)
    assert contributions["buffer"] == 0


def test_scaled_cell_noise(ideal):
    white, corner = 1e-14, 2e3
    base = ladder.with_cells(ideal, noise_white_v2_per_hz=white, noise_corner_hz=corner)
    scaled = ladder.with_cells(base, names=("v2_to_3",), noise_white_v2_per_hz=4 * white)
    alone = ladder.with_cells(ideal, names=("v2_to_3",), noise_white_v2_per_hz=white, noise_corner_hz=corner)

    frequency = np.geomspace(100.0, 50e3, 7)
    before = ladder.noise_contributions(base, frequency)
    after = ladder.noise_contributions(scaled, frequency)
    np.testing.assert_allclose(after["v2_to_3"], 4 * before["v2_to_3"], rtol=1e-12)
    np.testing.assert_allclose(after["v1_to_2"], before["v1_to_2"], rtol=1e-12)

    extra = ladder.noise_rms(scaled) ** 2 - ladder.noise_rms(base) ** 2
    assert extra == pytest.approx(3 * ladder.noise_rms(alone) ** 2, rel=1e-9)


def synthetic(second, third, spur=0.0, samples=1024, cycles=13, fundamental=0.5):
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    record = fundamental * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase - 1.1))
    return record + fundamental * spur * np.cos(2 * math.pi * 101 * np.arange(samples) / samples) + 0.1


RATE = 400e3
TONE = 13 * RATE / 1024


def test_thd_and_sfdr_of_known_record():
    record = synthetic(1e-3, 1e-4)
    amplitudes = ladder.harmonic_amplitudes(record, RATE, TONE, 3)
    np.testing.assert_allclose(amplitudes, [0.5, 5e-4, 5e-5], rtol=1e-9)
    assert ladder.thd_db(record, RATE, TONE) == pytest.approx(10 * math.log10(1e-6 + 1e-8), abs=1e-6)
    assert ladder.sfdr_db(record, RATE, TONE) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_picks_the_largest_spur():
    assert ladder.sfdr_db(synthetic(1e-3, 3e-4), RATE, TONE) == pytest.approx(60.0, abs=1e-6)
    assert ladder.sfdr_db(synthetic(3e-4, 1e-3), RATE, TONE) == pytest.approx(60.0, abs=1e-6)
    assert ladder.sfdr_db(synthetic(1e-4, 1e-4, spur=2e-3), RATE, TONE) == pytest.approx(53.98, abs=0.01)


def test_bad_records_fail():
    record = synthetic(1e-3, 1e-4)
    with pytest.raises(ladder.ModelError, match="coherent"):
        ladder.thd_db(record, RATE, TONE * 1.001)
    with pytest.raises(ladder.ModelError, match="coherent"):
        ladder.sfdr_db(record, RATE, TONE * 1.001)
    with pytest.raises(ladder.ModelError, match="fewer"):
        ladder.thd_db(record[:8], RATE, TONE / 128)
    with pytest.raises(ladder.ModelError, match="half"):
        ladder.thd_db(record, RATE, TONE, count=40)
    broken = record.copy()
    broken[100] = np.nan
    with pytest.raises(ladder.ModelError, match="NaN"):
        ladder.thd_db(broken, RATE, TONE)
    with pytest.raises(ladder.ModelError, match="NaN"):
        ladder.sfdr_db(broken, RATE, TONE)


def test_main_figures(ideal):
    figures = ladder.main_figures(ideal)
    assert figures["cutoff_hz"] == pytest.approx(CUTOFF, rel=1e-6)
    assert figures["atten_150k_db"] == pytest.approx(28.633, abs=1e-3)
    assert figures["gain_1k_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["noise_rms_v"] == 0
    assert figures["thd_db"] < -150


def write_parameters(path, replace=None, drop=None, extra=()):
    lines = []
    with open(IDEAL_FILE) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if name == drop:
                continue
            if replace and name in replace:
                line = replace[name] + "\n"
            lines.append(line)
    lines += [line + "\n" for line in extra]
    path.write_text("".join(lines))
    return path


def test_parameter_file_with_override(tmp_path):
    path = write_parameters(tmp_path / "ok.params", extra=["v1_to_1.go_s = 2e-8", "", "# note"])
    parameters = ladder.read_parameters(path)
    assert parameters.cells["v1_to_1"].go_s == 2e-8
    assert parameters.cells["v3_to_3"].go_s == 0
    assert parameters.buffer.gain == 1


@pytest.mark.parametrize("change, message", [
    ({"drop": "buf_pole_hz"}, "missing buf_pole_hz"),
    ({"replace": {"gm_s": "gm_s = abc"}}, "not a number"),
    ({"replace": {"gm_s": "gm_s 3.3e-6"}}, "expected 'name = value'"),
    ({"replace": {"go_s": "go_s = nan"}}, "not finite"),
    ({"extra": ["gain_db = 0"]}, "unknown name"),
    ({"extra": ["v4_to_4.gm_s = 3e-6"]}, "unknown cell"),
    ({"extra": ["v1_to_1.gain = 3e-6"]}, "unknown cell field"),
    ({"extra": ["c1_f = 1e-11"]}, "given twice"),
    ({"replace": {"c2_f": "c2_f = -2e-11"}}, "c2_f must be a positive"),
    ({"extra": ["v2_to_3.pole_hz = 0"]}, "pole_hz must be a nonzero"),
])
def test_bad_parameter_file_fails(tmp_path, change, message):
    path = write_parameters(tmp_path / "bad.params", **change)
    with pytest.raises(ladder.ModelError, match=message):
        ladder.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ladder.ModelError, match="cannot read"):
        ladder.read_parameters(tmp_path / "none.params")


def read_csv(path):
    with open(path) as handle:
        assert handle.readline().startswith("# generated by model/records.py from ")
        return list(csv.DictReader(handle))


def test_records_script(tmp_path):
    code = records.main([IDEAL_FILE, "--out", str(tmp_path), "--samples", "1024", "--amplitude-step", "0.25"])
    assert code == 0

    # read the figures back
    with open(tmp_path / "sfdr.txt") as handle:
        assert handle.readline().startswith("# generated by model/records.py from ")
        figures = dict(line.split(" = ") for line in handle.read().splitlines())
    assert float(figures["tone_hz"]) == pytest.approx(13 * 400e3 / 1024)
    assert float(figures["sfdr_db"]) > 150

    spectrum = read_csv(tmp_path / "spectrum.csv")
    assert len(spectrum) == 513
    sweep = read_csv(tmp_path / "thd_vs_amplitude.csv")
    assert [float(row["amplitude_v"]) for row in sweep] == pytest.approx([0.05, 0.3, 0.55, 0.8])
    noise = read_csv(tmp_path / "noise_density.csv")
    assert float(noise[0]["frequency_hz"]) == pytest.approx(10.0)
    assert float(noise[-1]["frequency_hz"]) == pytest.approx(1e6)
    assert all(float(row["total_v_per_rthz"]) == 0 for row in noise)


def test_records_script_rejects_bad_file(tmp_path):
    path = write_parameters(tmp_path / "bad.params", drop="gm_s")
    assert records.main([str(path), "--out", str(tmp_path / "out")]) == 1


def test_lead_lowers_the_cutoff(ideal):
    print("checking that a lead in the cells (negative pole) moves the cutoff the other way from a lag")
    lag = ladder.cutoff_hz(ladder.with_cells(ideal, pole_hz=3e6))
    lead = ladder.cutoff_hz(ladder.with_cells(ideal, pole_hz=-3e6))
    plain = ladder.cutoff_hz(ideal)
    assert lag > plain > lead
