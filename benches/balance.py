#!/usr/bin/env python3
"""Wiring capacitance balance of differential port pairs"""

import argparse
import os
import re
import sys
from collections import defaultdict

TOTAL_LIMIT_PCT = 5.0
COUPLING_LIMIT_FF = 2.0
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")

# Names under which a substrate node can reach the netlist. signoff's
# extraction joins Magic's substrate node to the net its ties reach (vss here)
# and calls an untied one untied_substrate; node 0 is vss in every bench.
SUBSTRATE_NAMES = {"untied_substrate", "vsubs", "sub!", "substrate", "0", "gnd"}

# The bias lines vbp and vbn end in p and n but feed PMOS and NMOS gates, so
# they are no differential pair.
NOT_PAIRS = {("vbp", "vbn")}


class BalanceError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number such as 3.6f, 1.2e-15 or 3meg; a trailing unit F is femto, as SPICE reads it."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    scale = next((SUFFIXES[name] for name in SUFFIXES if suffix.startswith(name)), None)
    if suffix and scale is None:
        raise ValueError(text)
    return float(match.group(1)) * (scale or 1.0)


def read_subcircuits(path):
    """{name: (ports, [(line number, element line)])}, continuation lines joined and comments dropped."""
    if not os.path.isfile(path):
        raise BalanceError(f"no netlist at {path}")
    with open(path) as handle:
        raw = handle.read().splitlines()

    # join continuation lines
    lines = []
    for number, line in enumerate(raw, 1):
        text = re.split(r"[;$]", line, maxsplit=1)[0].rstrip() if not line.lstrip().startswith("*") else ""
        if text.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:].strip())
        elif text.strip():
            lines.append((number, text.strip()))

    # split into subcircuits
    circuits, current = {}, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BalanceError(f"{path}:{number}: a .subckt line without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            circuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append((number, line))
    return circuits


def capacitances(path, elements, ground):
    """{(net, net): farads} of the C elements, each pair of nets in sorted order, parallel elements summed."""
    found = defaultdict(float)
    count = 0
    for number, line in elements:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        count += 1
        if len(words) < 4:
            raise BalanceError(f"{path}:{number}: cannot read the capacitor '{line}'")

        # read the value, plain or as c=, and an optional m=
        value, multiplier, unread = None, 1.0, []
        for word in words[3:]:
            key, equals, text = word.partition("=")
            key = key.lower()
            try:
                if not equals and value is None:
                    value = spice_number(word)
                elif key in ("c", "cap") and value is None:
                    value = spice_number(text)
                elif key == "m":
                    multiplier = spice_number(text)
                else:
                    unread.append(word)
            except ValueError:
                unread.append(word)
        if value is None or unread or value < 0:
            raise BalanceError(f"{path}:{number}: cannot read the capacitor '{line}'")

        # merge the substrate into ground and drop capacitors the merge shorted
        nets = [ground if net.lower() in SUBSTRATE_NAMES else net.lower() for net in words[1:3]]
        if nets[0] != nets[1]:
            found[tuple(sorted(nets))] += value * multiplier
    if count == 0:
        raise BalanceError(f"{path}: no capacitor (C element) in the subcircuit")
    return found


def port_pairs(ports):
    """(p, n) for every port ending in p whose partner ending in n is a port too."""
    pairs = []
    for port in ports:
        partner = port[:-1] + "n"
        if port.endswith("p") and len(port) > 1 and partner in ports and (port, partner) not in NOT_PAIRS:
            pairs.append((port, partner))
    return pairs


def mirror_nets(nets, ports):
    """{net: its mirror} for the nets inside the block that have one.

    A net inside a block (not a port) mirrors another when the two names differ only in
    the last letter of one part between underscores, a for b or p for n (xg12_sa and
    xg12_sb, xfp_s and xfn_s). Such nets carry the two halves of the signal inside a cell,
    so each side of a pair is compared with its own half.
    """
    swap = {"a": "b", "b": "a", "p": "n", "n": "p"}
    mirrors = {}
    for net in nets:
        if net in ports:
            continue
        parts = net.split("_")
        for index in reversed(range(len(parts))):
            part = parts[index]
            if not part or part[-1] not in swap:
                continue
            other = "_".join(parts[:index] + [part[:-1] + swap[part[-1]]] + parts[index + 1:])
            if other in nets and other not in ports:
                mirrors[net] = other
                break
    return mirrors


def pair_balance(found, positive, negative, mirrors=None):
    """Each side's capacitance to every other net, the two totals and the two mismatch figures of one pair.

    The n side's coupling to a net is compared with the p side's coupling to the same net,
    or to its mirror where mirrors names one."""
    mirrors = mirrors or {}
    sides = {positive: defaultdict(float), negative: defaultdict(float)}
    for (first, second), farads in found.items():
        for net, other in ((first, second), (second, first)):
            if net in sides:
                sides[net][other] += farads
    totals = {net: sum(side.values()) for net, side in sides.items()}
    if totals[positive] <= 0 or totals[negative] <= 0:
        raise BalanceError(f"no wiring capacitance on {positive if totals[positive] <= 0 else negative}")
    mean = (totals[positive] + totals[negative]) / 2
    total_pct = abs(totals[positive] - totals[negative]) / mean * 100

    # compare the coupling to each other net, leaving out p to n, which both sides share
    others = (set(sides[positive]) | {mirrors.get(net, net) for net in sides[negative]}) - {positive, negative}
    differences = {net: abs(sides[positive][net] - sides[negative][mirrors.get(net, net)]) for net in others}
    worst_net = max(sorted(differences), key=differences.get) if differences else None
    coupling = differences[worst_net] if differences else 0.0
    return {"sides": sides, "totals": totals, "total_pct": total_pct, "coupling": coupling, "worst_net": worst_net,
            "mirrors": mirrors}


def shown(value):
    """A value rounded for the table, with no minus sign on zero."""
    return round(value, 2) + 0.0


def print_pair(positive, negative, result, ground):
    """Table of one pair in fF, its ground first, its partner next, then the rest by size."""
    sides, mirrors = result["sides"], result["mirrors"]
    others = (set(sides[positive]) | {mirrors.get(net, net) for net in sides[negative]}) - {positive, negative, ground}
    order = [ground] + sorted(others, key=lambda net: (-max(sides[positive][net], sides[negative][mirrors.get(net, net)]), net))
    names = {net: net if net not in mirrors else f"{net} ({mirrors[net]})" for net in order}
    width = max(len(name) for name in list(names.values()) + [f"{positive}/{negative}"]) + 2
    print(f"\n{positive}/{negative}, wiring capacitance in fF (a mirrored net in parentheses for the {negative} side)")
    print(f"  {'to':<{width}}{positive:>10}{negative:>10}{'difference':>12}")
    for net in order:
        p, n = sides[positive][net] * 1e15, sides[negative][mirrors.get(net, net)] * 1e15
        print(f"  {names[net]:<{width}}{p:>10.2f}{n:>10.2f}{shown(p - n):>12.2f}")
    between = sides[positive][negative] * 1e15
    print(f"  {f'{positive}/{negative}':<{width}}{between:>10.2f}{between:>10.2f}{'common':>12}")
    p, n = result["totals"][positive] * 1e15, result["totals"][negative] * 1e15
    print(f"  {'total':<{width}}{p:>10.2f}{n:>10.2f}{p - n:>12.2f}")
    print(f"  totals differ by {result['total_pct']:.2f} % of their mean; "
          f"largest coupling difference {result['coupling'] * 1e15:.2f} fF (to {result['worst_net']})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--subckt", help="subcircuit to judge (default the only one)")
    parser.add_argument("--ground", default="vss", help="net that the substrate belongs to (default vss)")
    args = parser.parse_args(argv)

    try:
        # pick the subcircuit
        if not args.netlist:
            raise BalanceError("no netlist given and $SIGNOFF_NETLIST is not set")
        print(f"reading {args.netlist}", file=sys.stderr)
        circuits = read_subcircuits(args.netlist)
        if not circuits:
            raise BalanceError(f"{args.netlist}: no .subckt")
        if args.subckt:
            name = args.subckt.lower()
            if name not in circuits:
                raise BalanceError(f"{args.netlist}: no subcircuit {args.subckt} (found {', '.join(sorted(circuits))})")
        elif len(circuits) == 1:
            name = next(iter(circuits))
        else:
            raise BalanceError(f"{args.netlist}: several subcircuits ({', '.join(sorted(circuits))}), name one with --subckt")
        ports, elements = circuits[name]

        # find the pairs and their capacitors
        pairs = port_pairs(ports)
        if not pairs:
            raise BalanceError(f"{name}: no differential pair among the ports {' '.join(ports)}")
        found = capacitances(args.netlist, elements, args.ground.lower())
        print(f"{name}: {len(found)} net pairs with capacitance, pairs {' '.join(p + '/' + n for p, n in pairs)}", file=sys.stderr)
        nets = {net for key in found for net in key}
        mirrors = mirror_nets(nets, set(ports))
        results = {pair: pair_balance(found, *pair, mirrors) for pair in pairs}
    except BalanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # report each pair
    print(f"{name}: capacitance of the C elements only, substrate counted as {args.ground.lower()}")
    for (positive, negative), result in results.items():
        print_pair(positive, negative, result, args.ground.lower())

    # judge against the limits
    print()
    over = []
    for (positive, negative), result in results.items():
        reasons = []
        if result["total_pct"] > TOTAL_LIMIT_PCT:
            reasons.append(f"total {result['total_pct']:.2f} % > {TOTAL_LIMIT_PCT:g} %")
        if result["coupling"] * 1e15 > COUPLING_LIMIT_FF:
            reasons.append(f"coupling to {result['worst_net']} {result['coupling'] * 1e15:.2f} fF > {COUPLING_LIMIT_FF:g} fF")
        if reasons:
            over.append(f"{positive}/{negative}")
            print(f"over the limits: {positive}/{negative}, {'; '.join(reasons)}")
    if not over:
        print(f"every pair within {TOTAL_LIMIT_PCT:g} % on total and {COUPLING_LIMIT_FF:g} fF on coupling")

    # print the worst over all pairs
    total_pair = max(results, key=lambda pair: results[pair]["total_pct"])
    coupling_pair = max(results, key=lambda pair: results[pair]["coupling"])
    print(f"worst total in {'/'.join(total_pair)}, worst coupling in {'/'.join(coupling_pair)}")
    print(f"balance_total_pct = {results[total_pair]['total_pct']:.3f}")
    print(f"balance_coupling_ff = {results[coupling_pair]['coupling'] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
