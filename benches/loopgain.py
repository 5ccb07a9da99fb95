#!/usr/bin/env python3
"""Loop gain and phase margin of loops inside subcircuits, by Tian's probe."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np


class LoopError(Exception):
    pass


# loop description

class Loop:
    def __init__(self, name):
        self.name = name
        self.edits = []
        self.alters = []
        self.probe = None
        self.start_phase = 0.0


def read_loops(path):
    """Parse a loop file: deck, sweep, after_reset, loop, split (with an optional terminal
    occurrence), clone, alter, start_phase, probe and worst lines."""
    if not os.path.isfile(path):
        raise LoopError(f"no loop file at {path}")
    setup = {"deck": None, "sweep": (10.0, 1e9, 20), "worst": None, "after_reset": []}
    loops = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key, args = words[0], words[1:]
            where = f"{path}:{number}"
            if key == "deck" and len(args) == 1:
                setup["deck"] = args[0]
            elif key == "sweep" and len(args) == 3:
                setup["sweep"] = (float(args[0]), float(args[1]), int(args[2]))
            elif key == "after_reset" and args:
                setup["after_reset"].append(" ".join(args))
            elif key == "worst" and len(args) == 1:
                setup["worst"] = args[0]
            elif key == "loop" and len(args) == 1:
                loops.append(Loop(args[0]))
            elif key in ("split", "clone") and len(args) == 4 and loops:
                loops[-1].edits.append((key, *args))
            elif key == "split" and len(args) == 5 and loops:
                if not args[4].isdigit() or int(args[4]) < 1:
                    raise LoopError(f"{where}: cannot read '{line.strip()}'")
                loops[-1].edits.append((key, *args[:4], int(args[4])))
            elif key == "alter" and len(args) == 2 and loops:
                loops[-1].alters.append(tuple(args))
            elif key == "start_phase" and len(args) == 1 and loops:
                try:
                    loops[-1].start_phase = float(args[0])
                except ValueError:
                    raise LoopError(f"{where}: cannot read '{line.strip()}'")
            elif key == "probe" and len(args) == 2 and loops:
                loops[-1].probe = tuple(args)
            else:
                raise LoopError(f"{where}: cannot read '{line.strip()}'")
    if setup["deck"] is None:
        raise LoopError(f"{path}: no deck line")
    if not loops:
        raise LoopError(f"{path}: no loop")
    for loop in loops:
        if loop.probe is None:
            raise LoopError(f"{path}: loop {loop.name} has no probe")
    return setup, loops


# netlist text

def flatten(path, root, seen=None):
    """Deck text with every .include of a project file written in place."""
    seen = set() if seen is None else seen
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if not os.path.isfile(full):
        raise LoopError(f"no file at {full}")
    if full in seen:
        raise LoopError(f"{full} includes itself")
    seen = seen | {full}
    lines = []
    with open(full) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            target = match.group(1).strip("'\"") if match else None
            if target and os.path.isfile(os.path.join(root, target)):
                lines.extend(flatten(target, root, seen).splitlines())
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """Join '+' continuation lines; return a list of logical lines."""
    result = []
    for line in text.splitlines():
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return result


def fields(line):
    """Words of an element line without its trailing ';' comment."""
    return line.split(";")[0].split()


def subckt_range(lines, name):
    for start, line in enumerate(lines):
        words = fields(line)
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if fields(lines[end])[:1] and fields(lines[end])[0].lower() == ".ends":
                    return start, end
            raise LoopError(f"subcircuit {name} has no .ends")
    raise LoopError(f"no subcircuit {name}")


def terminal_count(words):
    """Number of node fields on an element line (instances: all words up to the subckt name)."""
    kind = words[0][0].lower()
    fixed = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3, "e": 4, "g": 4}
    if kind in fixed:
        return fixed[kind]
    if kind == "x":
        names = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
        return names[-1] - 1
    raise LoopError(f"cannot split element {words[0]}")


def split_net(lines, subckt, element, net, new_net, occurrence=None):
    """Move the element's terminals on net to new_net; only the given one (1 = first) if named."""
    start, end = subckt_range(lines, subckt)
    for index in range(start + 1, end):
        words = fields(lines[index])
        if words and words[0].lower() == element.lower():
            count = terminal_count(words)
            nodes = words[1:1 + count]
            places = [place for place, node in enumerate(nodes) if node == net]
            if not places:
                raise LoopError(f"{element} in {subckt} has no terminal on {net}")
            if occurrence is not None:
                if occurrence > len(places):
                    raise LoopError(f"{element} in {subckt} has only {len(places)} terminals on {net}")
                places = [places[occurrence - 1]]
            for place in places:
                nodes[place] = new_net
            words[1:1 + count] = nodes
            lines[index] = " ".join(words)
            return
    raise LoopError(f"no element {element} in {subckt}")


def clone_subckt(lines, subckt, new_name, parent, instance):
    start, end = subckt_range(lines, subckt)
    copy = lines[start:end + 1]
    header = fields(copy[0])
    header[1] = new_name
    copy[0] = " ".join(header)
    parent_start, parent_end = subckt_range(lines, parent)
    for index in range(parent_start + 1, parent_end):
        words = fields(lines[index])
        if words and words[0].lower() == instance.lower():
            count = terminal_count(words)
            if words[1 + count].lower() != subckt.lower():
                raise LoopError(f"{instance} in {parent} is not a {subckt}")
            words[1 + count] = new_name
            lines[index] = " ".join(words)
            lines[parent_end + 1:parent_end + 1] = copy
            return
    raise LoopError(f"no instance {instance} in {parent}")


def apply_edits(text, loops):
    lines = logical_lines(text)
    for loop in loops:
        for edit in loop.edits:
            if edit[0] == "split":
                split_net(lines, *edit[1:])
            else:
                clone_subckt(lines, *edit[1:])
    return "\n".join(lines) + "\n"


# deck and runs

def probe_numbers(loops):
    """Probe number of each loop; loops broken at the same place share one probe."""
    places = []
    numbers = []
    for loop in loops:
        if loop.probe not in places:
            places.append(loop.probe)
        numbers.append(places.index(loop.probe))
    return numbers


def probe_lines(index, probe):
    driver, load = probe
    return [
        f"* probe {index}",
        f".param tian_v{index}=0 tian_i{index}=0",
        f"vtian{index} {load} {driver} dc 0 ac {{tian_v{index}}}",
        f"itian{index} 0 {driver} dc 0 ac {{tian_i{index}}}",
    ]


def control_lines(loops, sweep, folder, after_reset=()):
    start, stop, points = sweep
    lines = [".control"]
    for index, (loop, probe) in enumerate(zip(loops, probe_numbers(loops))):
        driver, load = loop.probe
        for name, value in loop.alters:
            lines.append(f"alterparam {name}={value}")
        for mode, vector in (("v", f"v({driver}) v({load})"), ("i", f"i(vtian{probe})")):
            lines += [
                f"alterparam tian_{mode}{probe}=1",
                "reset",
                *after_reset,
                f"ac dec {points} {start} {stop}",
                f"wrdata {folder}/loop{index}_{mode}.txt {vector}",
                f"alterparam tian_{mode}{probe}=0",
            ]
    lines += [".endc", ".end"]
    return lines


def build_deck(setup, loops, root, folder, header, netlist):
    parts = ["* loop gain by Tian's probe"]
    if header:
        parts.append(f".include {header}")
    if netlist:
        if not os.path.isfile(netlist):
            raise LoopError(f"no cell netlist at {netlist}")
        parts.append(open(netlist).read())
    body = flatten(setup["deck"], root)
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    parts.append(body)
    numbers = probe_numbers(loops)
    for number in sorted(set(numbers)):
        parts.extend(probe_lines(number, loops[numbers.index(number)].probe))
    text = apply_edits("\n".join(parts) + "\n", loops)
    control = control_lines(loops, setup["sweep"], folder, setup["after_reset"])
    return text + "\n".join(control) + "\n"


def read_columns(path, vectors):
    """Frequency and complex columns of a wrdata file of complex vectors."""
    if not os.path.isfile(path):
        raise LoopError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: {error}")
    if data.shape[1] != 3 * vectors or data.shape[0] < 4:
        raise LoopError(f"{path}: expected {3 * vectors} columns and a sweep, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: NaN or infinite value")
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return data[:, 0], columns


# loop gain

def tian_loop_gain(v_driver, v_load, i_probe, i_injected=1.0):
    """Return ratio T from the two runs (positive at low frequency for negative feedback).

    Voltage run: Tv = -v_driver/v_load. Current run: the probe source carries i_probe from the
    load side to the driver side, so the driver takes i_injected + i_probe and the load -i_probe.
    """
    t_voltage = -np.asarray(v_driver) / np.asarray(v_load)
    i_probe = np.asarray(i_probe)
    t_current = -(i_injected + i_probe) / i_probe
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, gain, start_phase=0.0):
    """Phase margin and unity-gain frequency at the first crossing of |T| = 1 from above.

    start_phase is the expected phase in degrees at the first frequency: 0 for a loop with only
    left-half-plane poles, -180 for one with a single open-loop right-half-plane pole below the
    sweep (the closed loop is then stable when |T| crosses unity with a phase above -180).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above unity")
    phase = np.unwrap(np.angle(gain))
    offset = math.radians(start_phase) - phase[0]
    phase = phase + 2 * math.pi * round(offset / (2 * math.pi))
    if abs(phase[0] - math.radians(start_phase)) > math.pi / 2:
        raise LoopError(
            f"loop gain starts at {math.degrees(phase[0]):.1f} degrees, more than 90 degrees from the "
            f"expected {start_phase:g} (wrong feedback sign or probe direction)")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never crosses unity in the sweep")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(crossing_phase), math.exp(log_f)


def worst(margins):
    """Name and value of the smallest phase margin."""
    if not margins:
        raise LoopError("no phase margin to compare")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", help="loop file")
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")

    try:
        setup, loops = read_loops(args.loops)
        deck = os.path.join(folder, "loopgain.sp")
        with open(deck, "w") as handle:
            handle.write(build_deck(setup, loops, args.root, folder, header, netlist))
        print(f"running ngspice on {deck}", file=sys.stderr)
        with open(os.path.join(folder, "loopgain.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        log_text = open(os.path.join(folder, "loopgain.log")).read()
        if result.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
            raise LoopError(f"ngspice failed (exit {result.returncode}), see {folder}/loopgain.log")
        for line in log_text.splitlines():
            if line.startswith("trim_code = "):
                print(line)
        margins = {}
        for index, loop in enumerate(loops):
            frequency, (v_driver, v_load) = read_columns(os.path.join(folder, f"loop{index}_v.txt"), 2)
            frequency_i, (i_probe,) = read_columns(os.path.join(folder, f"loop{index}_i.txt"), 1)
            if not np.array_equal(frequency, frequency_i):
                raise LoopError(f"loop {loop.name}: the two runs have different sweeps")
            gain = tian_loop_gain(v_driver, v_load, i_probe)
            margin, unity = phase_margin(frequency, gain, loop.start_phase)
            margins[loop.name] = margin
            print(f"{loop.name}_deg = {margin:.2f}")
            print(f"{loop.name}_ugf_hz = {unity:.4g}")
        if setup["worst"]:
            name, margin = worst(margins)
            print(f"{setup['worst']}_deg = {margin:.2f}")
            print(f"worst loop: {name}", file=sys.stderr)
    except (LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
