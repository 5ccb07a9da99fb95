#!/usr/bin/env python3
"""Gain and harmonic distortion of a tone read from an ADC's held samples."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from thd import RecordError, read_wrdata  # noqa: E402

# read delay after the track end, and the 5 kHz record's tone and window
HOLD = 0.25e-6
THD_FREQ = 5e3
THD_SAMPLES = 80


def read_record(path):
    """Return time, input, held output and track gate of a 'time vin time vheld time vtrack' record."""
    time, (vin, vheld, track) = read_wrdata(path, 3)
    return time, vin, vheld, track


def track_ends(time, track):
    """Times at which the track gate falls through the middle of its swing."""
    low, high = np.min(track), np.max(track)
    if high - low < 0.5:
        raise RecordError(f"the track gate swings only {high - low:.3g} V")
    level = (low + high) / 2
    above = track > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size < 2:
        raise RecordError("fewer than two track phases in the record")
    fraction = (track[edges] - level) / (track[edges] - track[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def samples(time, vin, vheld, track, hold):
    """Track-end times, the input there, the held output a hold time later, and the sample period."""
    ends = track_ends(time, track)
    ends = ends[ends + hold <= time[-1]]
    spacing = np.diff(ends)
    period = float(np.median(spacing))
    if np.max(np.abs(spacing - period)) > 0.01 * period:
        raise RecordError("the track phases are not evenly spaced")
    if hold >= period:
        raise RecordError(f"hold time {hold:g} s is not shorter than the sample period {period:g} s")
    return ends, np.interp(ends, time, vin), np.interp(ends + hold, time, vheld), period


def sine_amplitude(times, values, frequency):
    """Amplitude of a sine of known frequency fitted with an offset (three-parameter fit)."""
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise RecordError("the fit window is too short to separate the sine from its offset")
    return math.hypot(coefficients[0], coefficients[1])


def gain(times, vin, vout, frequency, count):
    """Gain in dB from sine fits to the last count samples of input and output."""
    if vout.size < count:
        raise RecordError(f"{vout.size} samples are fewer than the {count} to fit")
    inp = sine_amplitude(times[-count:], vin[-count:], frequency)
    out = sine_amplitude(times[-count:], vout[-count:], frequency)
    if out <= 0 or inp <= 0:
        raise RecordError("no tone in the record")
    return 20 * math.log10(out / inp)


def distortion(vout, period, frequency, periods, count):
    """THD in dB over the last whole tone periods of a coherently sampled record."""
    per_period = 1.0 / (frequency * period)
    points = round(per_period)
    if abs(per_period - points) > 1e-3 * per_period:
        raise RecordError(f"{per_period:.4f} samples a tone period is not a whole number")
    total = periods * points
    if vout.size < total:
        raise RecordError(f"{vout.size} samples are fewer than {periods} tone periods ({total})")
    bins = periods * np.arange(1, count + 1)
    if bins[-1] >= total / 2:
        raise RecordError(f"harmonic {count} lies above half the sample rate")
    out = np.abs(np.fft.rfft(vout[-total:]))[bins] * 2.0 / total
    if out[0] <= 0:
        raise RecordError("no fundamental in the record")
    return 20 * math.log10(math.sqrt(np.sum(out[1:] ** 2)) / out[0])


def read_samples(path, hold):
    print(f"reading {path}", file=sys.stderr)
    time, vin, vheld, track = read_record(path)
    result = samples(time, vin, vheld, track, hold)
    print(f"{result[2].size} samples at {1e-3 / result[3]:.2f} kS/s", file=sys.stderr)
    return result


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", choices=["gain", "thd", "both"], default="both",
                        help="which record to read: the 1 kHz gain record, the 5 kHz THD record, or both")
    parser.add_argument("--gain-file", default=os.path.join(folder, "adc_1k.txt"))
    parser.add_argument("--gain-freq", type=float, default=1e3)
    parser.add_argument("--gain-samples", type=int, default=40, help="samples in the sine fit")
    parser.add_argument("--thd-file", default=os.path.join(folder, "adc_5k.txt"))
    parser.add_argument("--thd-freq", type=float, default=THD_FREQ)
    parser.add_argument("--thd-periods", type=int, default=1, help="whole tone periods in the FFT")
    parser.add_argument("--thd-samples", type=int, default=THD_SAMPLES, help="samples in the sine fit")
    parser.add_argument("--hold", type=float, default=HOLD, help="read delay after the track end (s)")
    parser.add_argument("--harmonics", type=int, default=9)
    args = parser.parse_args(argv)

    figures = []
    try:
        if args.record in ("gain", "both"):
            times, vin, vout, _ = read_samples(args.gain_file, args.hold)
            figures.append(("gain_1k_db", f"{gain(times, vin, vout, args.gain_freq, args.gain_samples):.4f}"))
        if args.record in ("thd", "both"):
            times, vin, vout, period = read_samples(args.thd_file, args.hold)
            figures.append(("gain_5k_db", f"{gain(times, vin, vout, args.thd_freq, args.thd_samples):.4f}"))
            figures.append(("thd_db", f"{distortion(vout, period, args.thd_freq, args.thd_periods, args.harmonics):.3f}"))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
