#!/usr/bin/env python3
"""Ladder model against the transistors"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import ladder  # noqa: E402
from loopgain import LoopError, flatten  # noqa: E402

GM_DECK = "benches/gm.sp"
BLOCK_DECK = "model/decks/blocks.sp"
FILTER_DECK = "benches/ac.sp"
CAP_FREQUENCY = 50e3
FIT_SPAN = 0.4
POLE_BAND = (100e3, 2e6)
NOISE_BAND = (100.0, 50e3)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# cells on each node of gmc_ladder: (outputs that drive it, inputs that read it)
NODE_CELLS = {
    1: (["input_a", "input_b", "v1_to_1", "v2_to_1"], ["v1_to_1", "v1_to_2"]),
    2: (["v1_to_2", "v3_to_2"], ["v2_to_1", "v2_to_3"]),
    3: (["v2_to_3", "v3_to_3"], ["v3_to_3", "v3_to_2"]),
}
TRIM_BANKS = {1: 1, 2: 2, 3: 1}


class BenchError(Exception):
    pass


# numbers and files

def spice_number(text):
    """Value of a SPICE number such as 18.15u, 1.2e-15 or 3meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise BenchError(f"not a number: '{text}'")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    if suffix and suffix not in ("v", "a", "s", "hz", "ohm", "f"):
        raise BenchError(f"unknown unit in '{text}'")
    return value


def read_table(path, columns, complex_values, rows=4):
    """Scale and value columns of a wrdata file; complex vectors take three columns each."""
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    width = (3 if complex_values else 2) * columns
    if data.shape[1] != width or data.shape[0] < rows:
        raise BenchError(f"{path}: expected {width} columns and at least {rows} rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinite value")
    step = 3 if complex_values else 2
    if complex_values:
        values = [data[:, step * k + 1] + 1j * data[:, step * k + 2] for k in range(columns)]
    else:
        values = [data[:, step * k + 1] for k in range(columns)]
    return data[:, 0], values


def at_frequency(frequency, values, target):
    """Complex value at a frequency, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:g} Hz is outside the sweep")
    x = np.log(frequency)
    return complex(np.interp(math.log(target), x, values.real), np.interp(math.log(target), x, values.imag))


# figures of the blocks

def transconductance(vd, idiff, span=FIT_SPAN):
    """Gm at rest and the cubic term, from an odd fit i = Gm v + g3 v^3 + g5 v^5 over +-span."""
    keep = np.abs(vd) <= span + 1e-12
    if np.count_nonzero(keep) < 8:
        raise BenchError("too few sweep points for the transconductance fit")
    v = vd[keep]
    basis = np.column_stack([v, v ** 3, v ** 5])
    offset = np.interp(0.0, vd, idiff)
    (gm, g3, _), *_ = np.linalg.lstsq(basis, idiff[keep] - offset, rcond=None)
    if gm <= 0:
        raise BenchError(f"the transconductance is {gm:g} S, not positive")
    return gm, g3


def overload_voltage(vd, idiff, fraction=0.9):
    """Smallest input of either sign at which the incremental Gm has fallen to a fraction of its value at rest."""
    slope = np.gradient(idiff, vd)
    rest = np.interp(0.0, vd, slope)
    low = np.abs(vd[slope < fraction * rest])
    if low.size == 0:
        raise BenchError(f"the transconductance stays above {fraction:g} of its rest value over the sweep")
    return float(np.min(low))


def load_admittance(frequency, current_p, current_n, target=CAP_FREQUENCY, drive=1.0):
    """Conductance and capacitance that a driven pin pair presents, (i_p - i_n) against the differential drive."""
    admittance = -(current_p - current_n) / drive
    value = at_frequency(frequency, admittance, target)
    return value.real, value.imag / (2 * math.pi * target)


def internal_pole(frequency, transadmittance, gm, band=POLE_BAND):
    """Pole of Gm/(1 + jf/fp), from the slope of Im(Gm/Y) against f over the band.

    A negative pole stands for a net lead in the band, as the wiring on a drawn cell's
    source nodes gives; it has the same phase in the band as a zero at -fp."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 3:
        raise BenchError("too few points in the band of the pole fit")
    ratio = gm / transadmittance[keep]
    slope = np.sum(frequency[keep] * ratio.imag) / np.sum(frequency[keep] ** 2)
    if slope == 0 or not np.isfinite(slope):
        raise BenchError(f"the transadmittance shows no pole or lead (slope {slope:g})")
    return 1.0 / slope


def noise_fit(frequency, density, band=NOISE_BAND):
    """White level and 1/f corner of S(f) = white (1 + corner/f), from a density in V/sqrt(Hz)."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 3:
        raise BenchError("too few points in the noise band")
    power = density[keep] ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(keep)), 1.0 / frequency[keep]])

    # weight each point by its own level, so that the 1/f end does not swamp the white end
    (white, flicker), *_ = np.linalg.lstsq(basis / power[:, None], np.ones_like(power), rcond=None)
    if white <= 0:
        raise BenchError(f"the white noise level is {white:g}, not positive")
    return white, max(flicker, 0.0) / white


def buffer_figures(frequency, out_p, out_n):
    """DC gain and -3 dB pole of the buffer from its differential output against a unit drive."""
    gain = np.abs(out_p - out_n)
    dc = gain[0]
    below = np.nonzero(gain < dc / math.sqrt(2))[0]
    if below.size == 0:
        raise BenchError("the buffer response does not fall by 3 dB in the sweep")
    k = below[0]
    x = np.log([frequency[k - 1], frequency[k]])
    y = [gain[k - 1], gain[k]]
    pole = math.exp(np.interp(dc / math.sqrt(2), y[::-1], x[::-1]))
    return dc, pole


# capacitors of the netlist

def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif not line.startswith("*"):
                lines.append(line.split(";")[0].strip())
    raise BenchError(f"no subcircuit {name}")


def integrator_lines(netlist_text, name, root):
    """Element lines of an integrator, from the supplied netlist where it holds the subcircuit, else from cells/."""
    if re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        print(f"{name}: capacitors from the supplied netlist", file=sys.stderr)
        return subckt_lines(netlist_text, name)
    path = os.path.join(root, "cells", name + ".spice")
    if not os.path.isfile(path):
        raise BenchError(f"no {name} in the supplied netlist and no {path}")
    print(f"{name}: capacitors from {path}", file=sys.stderr)
    return subckt_lines(open(path).read(), name)


def node_capacitors(lines, positive, negative):
    """Capacitors on a node pair: (floating cap_cmim sizes, floating C values, grounded sizes, grounded C values).

    A capacitor from either net to any other net counts as grounded, because the
    other nets do not move with the differential signal."""
    floating_sizes, floating_values, ground_sizes, ground_values = [], [], [], []
    pair = {positive, negative}
    for line in lines:
        words = line.split()
        nets = [word.lower() for word in words[1:3]]
        if len(words) < 3 or not pair & set(nets):
            continue
        if words[0][0].lower() == "x" and "cap_cmim" in [word.lower() for word in words]:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "m" in params or "w" not in params or "l" not in params:
                raise BenchError(f"cannot read the capacitor '{line}'")
            size = (spice_number(params["w"]), spice_number(params["l"]))
            if set(nets) == pair:
                floating_sizes.append(size)
            elif nets[0] != nets[1]:
                other = nets[1] if nets[0] in pair else nets[0]
                if other.startswith("cmc"):
                    continue
                ground_sizes.append(size)
        elif words[0][0].lower() == "c":
            value = spice_number(words[3])
            if set(nets) == pair:
                floating_values.append(value)
            elif nets[0] != nets[1]:
                ground_values.append(value)
    return floating_sizes, floating_values, ground_sizes, ground_values


def capacitor_deck(sizes):
    """Deck that drives one cap_cmim of each size against ground."""
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vcap{index} cap{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} cap{index} 0 cap_cmim w={width * 1e6:.6g}u l={length * 1e6:.6g}u")
    currents = " ".join(f"i(vcap{index})" for index in range(len(sizes)))
    lines += [".control", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}", f"wrdata capacitors.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# simulation

def run_ngspice(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"running ngspice on {deck}", file=sys.stderr)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(os.path.join(folder, name + ".log")).read()
    if result.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {folder}/{name}.log")
    return log_text


def with_cells(body, header, netlist):
    parts = ["* ladder model bench"]
    if header:
        parts.append(f".include {header}")
    if netlist:
        if not os.path.isfile(netlist):
            raise BenchError(f"no cell netlist at {netlist}")
        parts.append(open(netlist).read())
    parts.append(body)
    return "\n".join(parts) + "\n"


def printed_figure(log_text, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE)
    if not values:
        raise BenchError(f"the filter run printed no {name}")
    return float(values[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=ROOT)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")

    try:
        # run the block decks
        run_ngspice(folder, "gm", with_cells(flatten(GM_DECK, args.root), header, netlist_path))
        run_ngspice(folder, "blocks", with_cells(flatten(BLOCK_DECK, args.root), header, netlist_path))

        # measure the transistors' cutoff with the trim search
        log = run_ngspice(folder, "filter", with_cells(flatten(FILTER_DECK, args.root), header, netlist_path))
        cutoff_transistors = printed_figure(log, "cutoff_khz") * 1e3
        code = int(round(printed_figure(log, "trim_code")))
        print(f"transistor_cutoff_khz = {cutoff_transistors / 1e3:.5g}")
        print(f"trim_code = {code}")

        # read the transconductor
        vd, (idiff,) = read_table(os.path.join(folder, "gm_dc.txt"), 1, False)
        gm, g3 = transconductance(vd, idiff)
        frequency, (y_p, y_n, in_p, in_n) = read_table(os.path.join(folder, "gm_ac.txt"), 4, True)
        pole_schematic = internal_pole(frequency, y_p - y_n, gm)

        # take the pole from the drawn cell of node 1, which stands for the six cells of the drawn integrators
        frequency_drawn, (hold_p, hold_n) = read_table(os.path.join(folder, "drawn_ac.txt"), 2, True)
        y_drawn = hold_p - hold_n
        pole = internal_pole(frequency_drawn, y_drawn, y_drawn[0])
        print(f"cell pole {pole_schematic / 1e6:.4g} MHz alone, {pole / 1e6:.4g} MHz in gmc_int1", file=sys.stderr)
        _, c_in = load_admittance(frequency, in_p, in_n)
        frequency, (out_p, out_n) = read_table(os.path.join(folder, "gm_out_ac.txt"), 2, True)
        go, c_out = load_admittance(frequency, out_p, out_n)
        frequency, (density,) = read_table(os.path.join(folder, "gm_noise.txt"), 1, False)
        noise_white, noise_corner = noise_fit(frequency, density)

        # read the common-mode amplifier, the trim banks and the buffer
        frequency, (sense_p, sense_n) = read_table(os.path.join(folder, "cmfb_ac.txt"), 2, True)
        _, c_cmfb = load_admittance(frequency, sense_p, sense_n)
        frequency, trims = read_table(os.path.join(folder, "trim_ac.txt"), 16, True)
        c_trim = load_admittance(frequency, trims[2 * code], trims[2 * code + 1])[1]
        frequency, (buf_p, buf_n, buf_in_p, buf_in_n) = read_table(os.path.join(folder, "buf_ac.txt"), 4, True)
        buf_gain, buf_pole = buffer_figures(frequency, buf_p, buf_n)
        _, c_buf = load_admittance(frequency, buf_in_p, buf_in_n)
        frequency, (density,) = read_table(os.path.join(folder, "buf_noise.txt"), 1, False)
        buf_white, buf_corner = noise_fit(frequency, density)

        print(f"cell: Gm {gm * 1e6:.4g} uS, g3 {g3:.3g} A/V^3, go {go * 1e9:.4g} nS, pole {pole / 1e6:.4g} MHz, "
              f"Cin {c_in * 1e15:.4g} fF, Cout {c_out * 1e15:.4g} fF; cmfb {c_cmfb * 1e15:.4g} fF, "
              f"trim {c_trim * 1e15:.4g} fF, buffer {c_buf * 1e15:.4g} fF, gain {buf_gain:.5f}, pole {buf_pole / 1e6:.4g} MHz",
              file=sys.stderr)

        # collect the capacitors on each node
        netlist_text = open(netlist_path).read() if netlist_path else ""
        found = {}
        for node in NODE_CELLS:
            lines = integrator_lines(netlist_text, f"gmc_int{node}", args.root)
            found[node] = node_capacitors(lines, f"v{node}p", f"v{node}n")
        sizes = sorted({size for parts in found.values() for size in parts[0] + parts[2]})
        run_ngspice(folder, "capacitors", with_cells(capacitor_deck(sizes), header, None))
        _, currents = read_table(os.path.join(folder, "capacitors.txt"), len(sizes), True, rows=1)
        value_of = {size: -current[0].imag / (2 * math.pi * CAP_FREQUENCY) for size, current in zip(sizes, currents)}

        # total each node as the differential current sees it
        capacitance = {}
        for node, (floating_sizes, floating_values, ground_sizes, ground_values) in found.items():
            passive = 2 * (sum(value_of[size] for size in floating_sizes) + sum(floating_values))
            passive += (sum(value_of[size] for size in ground_sizes) + sum(ground_values)) / 2
            drivers, readers = NODE_CELLS[node]
            devices = len(drivers) * c_out + len(readers) * c_in + c_cmfb + TRIM_BANKS[node] * c_trim
            if node == 3:
                devices += c_buf
            capacitance[node] = passive + devices
            print(f"c{node}_pf = {capacitance[node] * 1e12:.5g}")

        # write the parameters and run the model
        parameters = {
            "c1_f": capacitance[1], "c2_f": capacitance[2], "c3_f": capacitance[3],
            "gm_s": gm, "go_s": go, "pole_hz": pole, "g3_a_per_v3": g3,
            "noise_white_v2_per_hz": noise_white, "noise_corner_hz": noise_corner,
            "buf_gain": buf_gain, "buf_pole_hz": buf_pole,
            "buf_noise_white_v2_per_hz": buf_white, "buf_noise_corner_hz": buf_corner,
        }
        path = os.path.join(folder, "model.params")
        with open(path, "w") as handle:
            handle.write(f"# written by model/bench.py at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, trim code {code}\n")
            for name, value in parameters.items():
                handle.write(f"{name} = {value:.9g}\n")
        parameters_read = ladder.read_parameters(path)
        figures = ladder.main_figures(parameters_read)
        cutoff_model = figures["cutoff_hz"]
        # input overload: a cell's cut-off over the highest node gain
        frequency = np.logspace(2, 6, 801)
        node_peak = float(np.max(np.abs(ladder.node_responses(parameters_read, frequency))))
        print(f"model_overload_mv = {overload_voltage(vd, idiff) / node_peak * 1e3:.4g}")
        print(f"model_gm_us = {gm * 1e6:.6g}")
        print(f"model_cutoff_khz = {cutoff_model / 1e3:.5g}")
        print(f"model_noise_uvrms = {figures['noise_rms_v'] * 1e6:.4g}")
        print(f"cutoff_error_pct = {abs(cutoff_model / cutoff_transistors - 1) * 100:.4g}")
        print(f"thd_db = {figures['thd_db']:.2f}")
    except (BenchError, LoopError, ladder.ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
