#!/usr/bin/env python3
"""Harmonic distortion and gain of a tone record written by ngspice wrdata."""

import argparse
import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_wrdata(path, vectors):
    """Time and value columns of a wrdata file of real vectors, each written with its own time column."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    width = 2 * vectors
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise RecordError(f"{path}:{number}: expected {width} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 16:
        raise RecordError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(time, data[:, column]):
            raise RecordError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, [data[:, column + 1] for column in range(0, width, 2)]


def read_record(path):
    """Return time, input and output columns of a 'time vin time vout' wrdata file."""
    time, (vin, vout) = read_wrdata(path, 2)
    return time, vin, vout


def harmonics(time, signal, frequency, periods, count, points_per_period=1024):
    """Amplitudes of harmonics 1..count over the last whole periods of the record."""
    period = 1.0 / frequency
    end = time[-1]
    start = end - periods * period
    if start - period < time[0]:
        raise RecordError(
            f"record of {(end - time[0]) * 1e3:.3f} ms is shorter than {periods + 1} periods")
    samples = periods * points_per_period
    grid = start + np.arange(samples) * (periods * period / samples)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2.0 / samples
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def analyse(time, vin, vout, frequency, periods, count):
    out = harmonics(time, vout, frequency, periods, count)
    inp = harmonics(time, vin, frequency, periods, 1)
    if out[0] <= 0 or inp[0] <= 0:
        raise RecordError("no fundamental in the record")
    thd_db = 20 * math.log10(math.sqrt(np.sum(out[1:] ** 2)) / out[0])
    gain_db = 20 * math.log10(out[0] / inp[0])
    return thd_db, gain_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.txt"))
    parser.add_argument("--freq", type=float, default=5e3)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--harmonics", type=int, default=9)
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.file}", file=sys.stderr)
        time, vin, vout = read_record(args.file)
        thd_db, gain_db = analyse(time, vin, vout, args.freq, args.periods, args.harmonics)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {thd_db:.3f}")
    print(f"gain_db = {gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
