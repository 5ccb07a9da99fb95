"""Tests of the datasheet plots."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

PERIOD = 2.5e-6
TRACK = (0.1e-6, 1.35e-6)
RESET = (1.9e-6, 2.3e-6)
RUN = "`.ci/run` of commit abc1234"


def write_response(path, gain=1.0, cutoff=50e3):
    frequency = np.logspace(2, 7, 251)
    response = gain / (1 + 1j * frequency / cutoff)
    with open(path, "w") as handle:
        for f, h in zip(frequency, response):
            handle.write(f" {f:.6e}\t{h.real:.12e}\t{h.imag:.12e}\n")
    return str(path)


def write_noise(path):
    frequency = np.logspace(2, np.log10(50e3), 108)
    with open(path, "w") as handle:
        for f in frequency:
            handle.write(f" {f:.6e}\t{600e-9 * (1 + 100 / f):.6e}\n")
    return str(path)


def tone(time, amplitude, third=0.0, second=0.0, frequency=5e3):
    phase = 2 * math.pi * frequency * time
    return amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase - 0.7))


def write_adc(path, third=0.0, second=0.0, length=250e-6, step=20e-9):
    """Record of an ideal track, hold and reset ADC in the adcthd bench's wrdata form."""
    time = np.arange(0, length, step)
    where = np.mod(time, PERIOD)
    tracking = (where >= TRACK[0]) & (where < TRACK[1])
    start = np.floor(time / PERIOD) * PERIOD
    held = np.where(tracking, tone(time, 0.4, third, second), tone(start + TRACK[1], 0.4, third, second))
    held = np.where((where >= RESET[0]) & (where < RESET[1]), 0.0, held)
    columns = (tone(time, 0.4), held, np.where(tracking, 3.3, 0.0))
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.12e}  {column[index]:.12e} " for column in columns) + "\n")
    return str(path)


def write_csv(path, names, rows, comment="# records of the model"):
    lines = [comment, ",".join(names)] + [",".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def check_png(path):
    assert path.is_file()
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 80e3


def test_gain_of_known_response(tmp_path):
    frequency, gain = plots.gain_db(write_response(tmp_path / "ac_response.txt"))
    assert np.interp(50e3, frequency, gain) == pytest.approx(-3.0103, abs=0.01)
    assert gain[0] == pytest.approx(0.0, abs=0.001)


def test_gain_above_unity_is_positive(tmp_path):
    _, gain = plots.gain_db(write_response(tmp_path / "ac_response.txt", gain=2.0))
    assert gain[0] == pytest.approx(6.0206, abs=0.001)


def test_held_spectrum_levels(tmp_path):
    frequency, level = plots.held_spectrum(write_adc(tmp_path / "adc_5k.txt", third=0.01, second=0.001))
    assert frequency[:3] == pytest.approx([5e3, 10e3, 15e3])
    assert level[0] == pytest.approx(0.0, abs=1e-9)
    assert level[1] == pytest.approx(-60.0, abs=0.1)
    assert level[2] == pytest.approx(-40.0, abs=0.1)
    assert np.max(level[3:]) < -100


def test_all_plots(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    out = tmp_path / "out"
    out.mkdir()
    arguments = ["--run", RUN, "--out", str(out)]
    for corner, cutoff in (("tt", 50e3), ("ss_cold", 52e3), ("ff_hot", 48.4e3)):
        arguments += ["--response", f"{corner}=" + write_response(records / f"ac_{corner}.txt", cutoff=cutoff)]
    arguments += ["--noise", write_noise(records / "noise_density.txt")]
    arguments += ["--adc", write_adc(records / "adc_5k.txt", third=0.001)]
    arguments += ["--model-thd", "tt=" + write_csv(records / "thd_vs_amplitude.csv", plots.THD_COLUMNS,
                                                   [(0.1, -110.0), (0.2, -98.0), (0.4, -86.0), (0.6, -78.5)])]
    arguments += ["--model-noise", write_csv(records / "noise_density.csv", plots.NOISE_COLUMNS,
                                             [(100, 1.2e-6), (1e3, 7e-7), (1e4, 6e-7), (5e4, 4e-7)])]
    assert plots.main(arguments) == 0
    for name in ("response", "noise_density", "adc_spectrum", "model_thd", "model_noise"):
        check_png(out / f"{name}.png")


def test_option_not_given_skips(tmp_path, capsys):
    assert plots.main(["--run", RUN, "--out", str(tmp_path), "--noise", write_noise(tmp_path / "noise.txt")]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.png")) == ["noise_density.png"]
    assert "no response plot, as its input was not given" in capsys.readouterr().out


@pytest.mark.parametrize("option", ["--noise", "--adc", "--model-thd", "--model-noise"])
def test_missing_file_fails(tmp_path, option, capsys):
    given = ("tt=" if option == "--model-thd" else "") + str(tmp_path / "absent")
    assert plots.main(["--run", RUN, "--out", str(tmp_path), option, given]) == 1
    assert "absent" in capsys.readouterr().err


def test_missing_response_corner_file_fails(tmp_path, capsys):
    good = write_response(tmp_path / "tt.txt")
    arguments = ["--run", RUN, "--out", str(tmp_path), "--response", f"tt={good}",
                 "--response", f"ss_cold={tmp_path / 'absent.txt'}"]
    assert plots.main(arguments) == 1
    assert "absent.txt" in capsys.readouterr().err
    assert not (tmp_path / "response.png").exists()


def test_garbled_response_fails(tmp_path, capsys):
    path = tmp_path / "ac_response.txt"
    write_response(path)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plots.main(["--run", RUN, "--out", str(tmp_path), "--response", f"tt={path}"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_two_column_response_fails(tmp_path, capsys):
    path = write_noise(tmp_path / "noise.txt")
    assert plots.main(["--run", RUN, "--out", str(tmp_path), "--response", f"tt={path}"]) == 1
    assert "expected 3 columns" in capsys.readouterr().err


def test_garbled_adc_record_fails(tmp_path, capsys):
    path = tmp_path / "adc_5k.txt"
    write_adc(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + ["0 1 2"] + lines[5:]) + "\n")
    assert plots.main(["--run", RUN, "--out", str(tmp_path), "--adc", str(path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_model_csv_missing_column_fails(tmp_path, capsys):
    path = write_csv(tmp_path / "thd.csv", ("amplitude_v", "thd"), [(0.1, -100.0), (0.4, -86.0)])
    assert plots.main(["--run", RUN, "--out", str(tmp_path), "--model-thd", f"tt={path}"]) == 1
    assert "thd_db" in capsys.readouterr().err


def test_model_csv_garbled_value_fails(tmp_path, capsys):
    path = tmp_path / "noise.csv"
    write_csv(path, plots.NOISE_COLUMNS, [(100, 1e-6), (1e3, 7e-7)])
    path.write_text(path.read_text() + "1e4,lots\n")
    assert plots.main(["--run", RUN, "--out", str(tmp_path), "--model-noise", str(path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--run", RUN, "--out", str(tmp_path), "--response", "hot=file.txt"])
