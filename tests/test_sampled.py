"""Tests of the sampled-record analysis."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sampled  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "sampled.py")
PERIOD = 2.5e-6
TRACK_START = 0.1e-6
TRACK_END = 1.35e-6
RESET = (1.9e-6, 2.3e-6)


def output(time, frequency, amplitude, third=0.0, second=0.0):
    phase = 2 * math.pi * frequency * time
    return amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase - 0.7))


def build(frequency, length, amplitude, third=0.0, second=0.0, step=20e-9):
    """Time, input, held capacitor voltage and track gate of an ideal track, hold and reset ADC."""
    time = np.arange(0, length, step)
    vin = output(time, frequency, 0.4)
    wanted = output(time, frequency, amplitude, third, second)
    where = np.mod(time, PERIOD)
    tracking = (where >= TRACK_START) & (where < TRACK_END)
    track = np.where(tracking, 3.3, 0.0)
    start = np.floor(time / PERIOD) * PERIOD
    held = output(start + TRACK_END, frequency, amplitude, third, second)
    vheld = np.where(tracking, wanted, held)
    resetting = (where >= RESET[0]) & (where < RESET[1])
    vheld = np.where(resetting, 0.0, vheld)
    return time, vin, vheld, track


def write(path, columns):
    time, vin, vheld, track = columns
    with open(path, "w") as handle:
        for row in zip(time, vin, vheld, track):
            handle.write(f" {row[0]:.12e}  {row[1]:.12e}  {row[0]:.12e}  {row[2]:.12e}  {row[0]:.12e}  {row[3]:.12e}\n")


def run_script(*arguments):
    """Exit status and printed figures of one run of the script."""
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(result.stderr)
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in result.stdout.splitlines()))
    return result.returncode, figures


def run(gain_path, thd_path, *extra):
    return run_script("--gain-file", str(gain_path), "--thd-file", str(thd_path), *extra)


def records(tmp_path, gain_amplitude=0.2, thd_amplitude=0.4, third=0.0, second=0.0):
    write(tmp_path / "adc_1k.txt", build(1e3, 0.15e-3, gain_amplitude))
    write(tmp_path / "adc_5k.txt", build(5e3, 0.25e-3, thd_amplitude, third, second))
    return tmp_path / "adc_1k.txt", tmp_path / "adc_5k.txt"


def test_known_gain_and_third_harmonic(tmp_path):
    code, figures = run(*records(tmp_path, gain_amplitude=0.2, third=0.01))
    assert code == 0
    assert figures["gain_1k_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["gain_5k_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.05)


def test_gain_above_unity_is_positive(tmp_path):
    code, figures = run(*records(tmp_path, gain_amplitude=0.8, second=0.003, third=0.004))
    assert code == 0
    assert figures["gain_1k_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_clean_tone_has_no_distortion(tmp_path):
    code, figures = run(*records(tmp_path))
    assert code == 0
    assert figures["thd_db"] < -150
    assert figures["gain_1k_db"] == pytest.approx(-6.0206, abs=0.01)


def test_held_value_is_read_not_the_tracking_one():
    time, vin, vheld, track = build(5e3, 0.25e-3, 0.4)
    ends, sampled_in, sampled_out, period = sampled.samples(time, vin, vheld, track, 0.25e-6)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    expected = TRACK_END + PERIOD * np.arange(sampled_out.size)
    assert ends == pytest.approx(expected, abs=1e-12)
    assert sampled_out == pytest.approx(output(expected, 5e3, 0.4), abs=1e-9)


def test_fit_over_part_of_a_period():
    times = 51.35e-6 + PERIOD * np.arange(40)
    vin = 0.4 * np.sin(2 * math.pi * 1e3 * times) + 0.003
    vout = 0.1 * np.sin(2 * math.pi * 1e3 * times - 0.2) - 0.01
    assert sampled.gain(times, vin, vout, 1e3, 40) == pytest.approx(-12.0412, abs=1e-3)
    assert sampled.gain(times, vout, vin, 1e3, 40) == pytest.approx(12.0412, abs=1e-3)


def test_missing_record_fails(tmp_path):
    gain_path, _ = records(tmp_path)
    code, figures = run(gain_path, tmp_path / "absent.txt")
    assert code != 0
    assert figures == {}


def test_short_record_fails(tmp_path):
    write(tmp_path / "adc_1k.txt", build(1e3, 0.15e-3, 0.4))
    write(tmp_path / "adc_5k.txt", build(5e3, 0.15e-3, 0.4))
    code, figures = run(tmp_path / "adc_1k.txt", tmp_path / "adc_5k.txt")
    assert code != 0
    assert figures == {}
    write(tmp_path / "adc_1k.txt", build(1e3, 0.08e-3, 0.4))
    write(tmp_path / "adc_5k.txt", build(5e3, 0.25e-3, 0.4))
    code, figures = run(tmp_path / "adc_1k.txt", tmp_path / "adc_5k.txt")
    assert code != 0
    assert figures == {}


def test_nan_fails(tmp_path):
    gain_path, thd_path = records(tmp_path)
    lines = thd_path.read_text().splitlines()
    words = lines[9000].split()
    words[3] = "nan"
    lines[9000] = "  ".join(words)
    thd_path.write_text("\n".join(lines) + "\n")
    code, figures = run(gain_path, thd_path)
    assert code != 0
    assert figures == {}


def test_garbled_line_fails(tmp_path):
    gain_path, thd_path = records(tmp_path)
    lines = gain_path.read_text().splitlines()
    lines[500] = " 1.0e-05  1.0e-02  1.0e-05"
    gain_path.write_text("\n".join(lines) + "\n")
    code, figures = run(gain_path, thd_path)
    assert code != 0
    assert figures == {}


def test_tone_off_the_sample_grid_fails(tmp_path):
    code, figures = run(*records(tmp_path), "--thd-freq", "4.9e3")
    assert code != 0
    assert figures == {}


def test_record_without_clock_fails(tmp_path):
    gain_path, thd_path = records(tmp_path)
    time, vin, vheld, _ = build(5e3, 0.25e-3, 0.4)
    write(thd_path, (time, vin, vheld, np.zeros_like(time)))
    code, figures = run(gain_path, thd_path)
    assert code != 0
    assert figures == {}


def run_one(record, path, *extra):
    option = "--gain-file" if record == "gain" else "--thd-file"
    return run_script("--record", record, option, str(path), *extra)


def test_gain_record_alone(tmp_path):
    gain_path, _ = records(tmp_path, gain_amplitude=0.1)
    code, figures = run_one("gain", gain_path, "--thd-file", str(tmp_path / "absent.txt"))
    assert code == 0
    assert set(figures) == {"gain_1k_db"}
    assert figures["gain_1k_db"] == pytest.approx(-12.0412, abs=0.01)


def test_thd_record_alone(tmp_path):
    _, thd_path = records(tmp_path, third=0.02)
    code, figures = run_one("thd", thd_path, "--gain-file", str(tmp_path / "absent.txt"))
    assert code == 0
    assert set(figures) == {"gain_5k_db", "thd_db"}
    assert figures["thd_db"] == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_one_record_missing_fails(tmp_path):
    code, figures = run_one("gain", tmp_path / "absent.txt")
    assert code != 0
    assert figures == {}
    code, figures = run_one("thd", tmp_path / "absent.txt")
    assert code != 0
    assert figures == {}


def test_unknown_record_fails(tmp_path):
    gain_path, _ = records(tmp_path)
    code, figures = run_one("noise", gain_path)
    assert code != 0
    assert figures == {}
