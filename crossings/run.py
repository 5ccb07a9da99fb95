#!/usr/bin/env python3
"""Crossing runs: every bench at every crossing point, judged against the specification's rows."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

FIGURE_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
PAIR = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$")
RANGE = re.compile(r"^[-+0-9.eE]+\.\.[-+0-9.eE]+$")
TRIM_FIGURES = ["trim_code", "trim_code_low", "trim_cutoff_low_khz", "trim_code_high", "trim_cutoff_high_khz"]


class CrossingError(Exception):
    pass


# configuration

def read_toml(path):
    if not os.path.isfile(path):
        raise CrossingError(f"no file at {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: {error}")


def read_points(config):
    """Corner names that the crossing configuration adds to the included ones."""
    points = [corner["name"] for corner in config.get("corner", [])]
    if not points:
        raise CrossingError("the crossing configuration has no corner")
    return points


def included(config):
    include = config.get("include", [])
    return [include] if isinstance(include, str) else include


def known_points(config):
    """Every corner of the configuration and of the files that it includes."""
    points = [corner["name"] for corner in config.get("corner", [])]
    for path in included(config):
        points += known_points(read_toml(path))
    return points


def default_benches(config):
    """The whole-filter benches, with bufloop once the included configuration has it."""
    names = set()
    for path in included(config):
        names |= {bench["name"] for bench in read_toml(path).get("bench", [])}
    benches = ["ac", "tone", "cmfb", "gmloop", "startup", "bufloop"]
    return [bench for bench in benches if bench in names or bench != "bufloop"]


def read_rows(limits):
    """Rows that a single run at a crossing point can judge: figure, min and max."""
    rows = []
    for spec in limits.get("spec", []):
        if "samples" in spec or "corners" in spec:
            continue
        if "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise CrossingError(f"row {spec.get('name')} has no figure or bound")
        bench, figure = spec["figure"].split(".", 1)
        rows.append({"name": spec["name"], "bench": bench, "figure": figure,
                     "min": spec.get("min"), "max": spec.get("max"),
                     "stretch": spec.get("stretch", False)})
    if not rows:
        raise CrossingError("the limits file has no row to judge")
    return rows


# one run's output

def parse_figures(text, bench, point):
    """Figures from the 'BENCH POINT: name=value, ...' line of signoff sim."""
    found = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == point:
            found = match.group(3)
    if found is None or found.startswith("ngspice:"):
        return None
    figures = {}
    for item in found.split(","):
        pair = PAIR.match(item)
        if not pair:
            raise CrossingError(f"{bench} at {point}: cannot read '{item.strip()}'")
        text_value = pair.group(2)
        try:
            figures[pair.group(1)] = float(text_value)
        except ValueError:
            # a measure repeated in a search is printed as its range, first..last
            if not RANGE.match(text_value):
                raise CrossingError(f"{bench} at {point}: cannot read '{item.strip()}'")
    if not figures:
        raise CrossingError(f"{bench} at {point}: no figure on its line")
    return figures


def failure_reason(text):
    """The most telling line of a run that printed no figure: the bench's own errors first."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    own = [line for line in lines if line.startswith("error:")]
    if own:
        return "; ".join(dict.fromkeys(own))[:300]
    for line in reversed(lines):
        if re.search(r"error|fail|nan|not settled|timed out", line, re.IGNORECASE):
            return line[:160]
    return lines[-1][:160] if lines else "no output"


def judge(row, value):
    if value is None:
        return "no figure"
    if value != value:
        return "no figure (NaN)"
    if row["min"] is not None and value < row["min"]:
        return "missed"
    if row["max"] is not None and value > row["max"]:
        return "missed"
    return "met"


def table_rows(point, bench, figures, reason, rows):
    """Lines of the table for one run: each row of its bench, then the trim figures."""
    out = []
    bench_rows = [row for row in rows if row["bench"] == bench]
    if not bench_rows:
        bench_rows = [{"name": "no row", "figure": None, "min": None, "max": None, "stretch": False}]
    for row in bench_rows:
        if figures is None:
            out.append((point, bench, row["name"], "", f"no figure: {reason}"))
            continue
        if row["figure"] is None:
            out += [(point, bench, name, f"{value:g}", "printed") for name, value in figures.items()]
            continue
        value = figures.get(row["figure"])
        verdict = judge(row, value)
        if value is None:
            verdict = f"no figure: {row['figure']} not printed"
        elif row["stretch"] and verdict == "missed":
            verdict = "missed (stretch)"
        out.append((point, bench, row["name"], "" if value is None else f"{value:g}", verdict))
    if figures is not None and bench == "ac":
        trim = [f"{name}={figures[name]:g}" for name in TRIM_FIGURES if name in figures]
        if trim:
            out.append((point, bench, "trim search", ", ".join(trim), "printed"))
    return out


# runs

def run_one(config, bench, point, out_root, resume=False):
    out = os.path.join(out_root, point, bench)
    sim_out = os.path.join(out, "sim.out")
    status_file = os.path.join(out, "exit_status")
    if resume and os.path.isfile(sim_out) and os.path.isfile(status_file):
        # a finished run of an earlier call: its output and exit status were both written
        print(f"reuse {bench} at {point}", flush=True)
        with open(sim_out, errors="replace") as handle:
            text = handle.read()
        with open(status_file) as handle:
            word = handle.read().strip()
        if not re.fullmatch(r"-?[0-9]+", word):
            print(f"done {bench} at {point}: no figure", flush=True)
            return point, bench, None, f"{status_file}: not an exit status: {word!r}"
        returncode = int(word)
    else:
        command = ["signoff", "sim", config, bench, "--corner", point, "--samples", "0", "--out", out]
        print(f"start {bench} at {point}", flush=True)
        if os.path.isfile(status_file):
            os.remove(status_file)
        result = subprocess.run(command, capture_output=True, text=True)
        text = result.stdout + result.stderr
        returncode = result.returncode
        os.makedirs(out, exist_ok=True)
        with open(sim_out, "w") as handle:
            handle.write(text)
        with open(status_file, "w") as handle:
            handle.write(f"{returncode}\n")
    log = os.path.join(out, "spec", bench, point, "run.log")
    if os.path.isfile(log):
        with open(log, errors="replace") as handle:
            text += "\n" + handle.read()
    try:
        figures = parse_figures(text, bench, point)
    except CrossingError as error:
        figures, text = None, f"{text}\nerror: {error}"
    reason = failure_reason(text) if figures is None else ""
    if returncode != 0 and figures is not None:
        reason = f"signoff sim exit {returncode}"
        figures = None
    print(f"done {bench} at {point}: {'figures' if figures else 'no figure'}", flush=True)
    return point, bench, figures, reason


def write_table(path, lines):
    header = "| Point | Bench | Row | Figure | Result |\n|---|---|---|---|---|\n"
    body = "".join(f"| {' | '.join(cell.replace('|', '/') for cell in line)} |\n" for line in lines)
    with open(path, "w") as handle:
        handle.write(header + body)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--limits", default="signoff/apu_gmc_ladder.limits.toml")
    parser.add_argument("--benches", default="", help="benches to run, default ac tone cmfb gmloop startup bufloop")
    parser.add_argument("--points", default="", help="points to run, default every point of the configuration")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--resume", action="store_true",
                        help="reuse every run in --out that wrote its output and exit status")
    args = parser.parse_args(argv)

    try:
        config = read_toml(args.config)
        rows = read_rows(read_toml(args.limits))
        points = args.points.split() or read_points(config)
        benches = args.benches.split() or default_benches(config)
        unknown = set(points) - set(known_points(config))
        if unknown:
            raise CrossingError(f"no such point: {' '.join(sorted(unknown))}")
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # pair each point with its benches; the +7 % point checks the trim search only
    jobs = []
    for point in points:
        point_benches = ["ac"] if point.startswith("tt_") else benches
        jobs += [(bench, point) for bench in point_benches]

    os.makedirs(args.out, exist_ok=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, args.config, bench, point, args.out, args.resume) for bench, point in jobs]
        for future in concurrent.futures.as_completed(futures):
            point, bench, figures, reason = future.result()
            results[(point, bench)] = (figures, reason)

    # write the table in run order
    lines = []
    for bench, point in jobs:
        figures, reason = results[(point, bench)]
        try:
            lines += table_rows(point, bench, figures, reason, rows)
        except CrossingError as error:
            lines.append((point, bench, "", "", f"no figure: {error}"))
    table = os.path.join(args.out, "table.md")
    write_table(table, lines)
    failed = [line for line in lines if line[4].startswith(("missed", "no figure")) and line[4] != "missed (stretch)"]
    print(f"wrote {table}: {len(lines)} lines, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
