#!/usr/bin/env python3
"""Plots of the datasheet from the run folders and the model's records."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import sampled  # noqa: E402
from thd import RecordError  # noqa: E402

# columns of the model's records
THD_COLUMNS = ("amplitude_v", "thd_db")
NOISE_COLUMNS = ("frequency_hz", "total_v_per_rthz")

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6, 4)
DPI = 100
FLOOR_DB = -160.0


class PlotError(Exception):
    pass


def read_columns(path, count):
    """Columns of a whitespace-separated file of count numbers a line."""
    if not os.path.isfile(path):
        raise PlotError(f"no file at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise PlotError(f"{path}:{number}: expected {count} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number: {line.strip()}")
    return check_sweep(path, np.array(rows).reshape(-1, count))


def read_csv(path, names):
    """Named columns of a CSV file that opens with comment lines."""
    if not os.path.isfile(path):
        raise PlotError(f"no file at {path}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in names if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(reader, 1):
        try:
            rows.append([float(line[name]) for name in names])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: data line {number} is not numbers: {line}")
    return check_sweep(path, np.array(rows).reshape(-1, len(names)))


def check_sweep(path, data):
    if len(data) < 2:
        raise PlotError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the first column does not increase")
    return data


def gain_db(path):
    """Frequency and gain in dB of a wrdata file of a complex response."""
    data = read_columns(path, 3)
    magnitude = np.hypot(data[:, 1], data[:, 2])
    if np.any(magnitude <= 0):
        raise PlotError(f"{path}: zero response")
    return data[:, 0], 20 * np.log10(magnitude)


def held_spectrum(path):
    """Frequencies and levels in dBc of the held samples of the last whole tone period."""
    try:
        times, _, vheld, period = sampled.read_samples(path, sampled.HOLD)
    except RecordError as error:
        raise PlotError(str(error))
    count = round(1 / (sampled.THD_FREQ * period))
    if abs(count * sampled.THD_FREQ * period - 1) > 1e-3:
        raise PlotError(f"{path}: a tone period is not a whole number of samples")
    if vheld.size < count:
        raise PlotError(f"{path}: {vheld.size} samples are fewer than one tone period ({count})")
    levels = np.abs(np.fft.rfft(vheld[-count:]))[1:]
    if levels[0] <= 0:
        raise PlotError(f"{path}: no fundamental")
    relative = 20 * np.log10(np.maximum(levels / levels[0], 10 ** (FLOOR_DB / 20)))
    return sampled.THD_FREQ * np.arange(1, levels.size + 1), relative


def titled(axes, title, run):
    axes.set_title(f"{title}\n{run}".replace("`", "").replace("$", r"\$"), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) / 1e3:.0f} kB)")


def plot_response(files, run, out):
    corners = [corner for corner, _ in files]
    if len(set(corners)) != len(corners):
        raise PlotError(f"a corner is given twice: {', '.join(corners)}")
    curves = [(corner, *gain_db(path)) for corner, path in files]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, frequency, gain in curves:
        axes.semilogx(frequency, gain, label=corner)
    axes.axhline(-3.0103, color="gray", linestyle="--", linewidth=1, label="−3 dB")
    axes.set_xlim(100, 10e6)
    lowest = min(np.min(gain) for _, _, gain in curves)
    axes.set_ylim(max(lowest - 5, -120), 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=8)
    titled(axes, "Response, trim code held at its 27 °C value", run)
    save(figure, os.path.join(out, "response.png"))


def plot_noise(path, run, out):
    data = read_columns(path, 2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/√Hz)")
    titled(axes, "Differential output noise density at tt", run)
    save(figure, os.path.join(out, "noise_density.png"))


def plot_adc(path, run, out):
    frequency, level = held_spectrum(path)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency / 1e3, FLOOR_DB, level, linewidth=1.5)
    axes.set_ylim(FLOOR_DB, 10)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    titled(axes, f"Held samples of the {sampled.THD_FREQ / 1e3:g} kHz tone into the ADC at tt", run)
    save(figure, os.path.join(out, "adc_spectrum.png"))


def plot_model_thd(files, run, out):
    corners = [corner for corner, _ in files]
    if len(set(corners)) != len(corners):
        raise PlotError(f"a corner is given twice: {', '.join(corners)}")
    curves = [(corner, read_csv(path, THD_COLUMNS)) for corner, path in files]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in curves:
        axes.plot(data[:, 0] * 1e3, data[:, 1], marker="o", label=corner)
    axes.legend(fontsize=8)
    axes.set_xlabel("Input amplitude (mV peak differential)")
    axes.set_ylabel("THD (dB)")
    titled(axes, "THD of the 5 kHz tone against input amplitude, model", run)
    save(figure, os.path.join(out, "model_thd.png"))


def plot_model_noise(path, run, out):
    data = read_csv(path, NOISE_COLUMNS)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/√Hz)")
    titled(axes, "Differential output noise density at tt, model", run)
    save(figure, os.path.join(out, "model_noise.png"))


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or corner not in CORNERS:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE with CORNER one of {', '.join(CORNERS)}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the inputs, named in each title")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--response", type=corner_file, action="append", default=[],
                        help="CORNER=FILE, an ac_response.txt of the ac bench; once a corner")
    parser.add_argument("--noise", help="noise_density.txt of the noise bench at tt")
    parser.add_argument("--adc", help="adc_5k.txt of the adcthd bench at tt")
    parser.add_argument("--model-thd", type=corner_file, action="append", default=[],
                        help="CORNER=FILE, a thd_vs_amplitude.csv of the model; once a corner")
    parser.add_argument("--model-noise", help="noise_density.csv of the model")
    args = parser.parse_args(argv)

    plots = [
        ("response", args.response, plot_response),
        ("output noise", args.noise, plot_noise),
        ("ADC spectrum", args.adc, plot_adc),
        ("model THD", args.model_thd, plot_model_thd),
        ("model noise", args.model_noise, plot_model_noise),
    ]
    try:
        if not os.path.isdir(args.out):
            raise PlotError(f"no folder {args.out}")
        for name, given, plot in plots:
            if not given:
                print(f"note: no {name} plot, as its input was not given")
                continue
            print(f"plotting {name}")
            plot(given, args.run, args.out)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
