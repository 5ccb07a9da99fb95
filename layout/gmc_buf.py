# gmc_buf layout

import sys

from primitives import (apart, CapacitorPair, Device, Router, Row, area_report, dummy, finish, plan_tracks, stack, start)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gmc_buf.gds"

PORTS = ["inp", "inn", "outp", "outn", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"]
PAIRS = [("inp", "inn"), ("outp", "outn"), apart("p_s", "n_s"), apart("p_d", "n_d"), apart("p_t", "n_t"), apart("p_tq", "n_tq")]

start("gmc_buf")


def follower(side, into, out):
    """Devices of one gmc_buf_side, nets inside it prefixed with side."""
    p = side + "_"
    return {
        "t": Device("p", 4, 20, ["vdd", p + "t"], "vbp"),
        "tq": Device("p", 0.5, 20, ["vdd", p + "tq"], "vbp"),
        "tc": Device("p", 8, 1, [p + "t", p + "s"], "vbpc"),
        "tqc": Device("p", 1, 1, [p + "tq", p + "s"], "vbpc"),
        "i": Device("p", 15, 0.75, [p + "s", p + "d", p + "s"], into, well=True),
        "f": Device("p", 15, 0.75, [p + "s", out, p + "s"], out, well=True),
        "d": Device("n", 2, 16, ["vss", p + "d"], p + "d"),
        "o": Device("n", 2, 16, ["vss", out], p + "d"),
    }


sides = {"p": follower("p", "inp", "outp"), "n": follower("n", "inn", "outn")}
P, N = sides["p"], sides["n"]

# tails (four units a side and the eighth unit) and their cascodes, each in a row of its own
tails = Row("tails", "n", [dummy("p", 4, 20), P["t"], N["t"], N["t"], P["t"], P["tq"], N["tq"],
                           P["t"], N["t"], N["t"], P["t"], dummy("p", 4, 20)])
tail_cascodes = Row("tail_cascodes", "n", [dummy("p", 8, 1), P["tc"], N["tc"], N["tc"], P["tc"], P["tqc"], N["tqc"],
                                           P["tc"], N["tc"], N["tc"], P["tc"], dummy("p", 8, 1)])

# each follower's input and feedback devices as one common-centroid quad, in their own wells
inputs = Row("inputs", "p", [
    item for side in "pn" for item in
    [dummy("p", 15, 0.75, True), sides[side]["i"], sides[side]["f"], sides[side]["f"], sides[side]["i"],
     dummy("p", 15, 0.75, True)]], space=1.1)

# mirror loads, a matched pair a side, mirrored about the centre
mirrors = Row("mirrors", "p", [dummy("n", 2, 16), P["d"], P["o"], N["o"], N["d"], dummy("n", 2, 16)])

# output capacitors to vss, one unit a side
capacitors = CapacitorPair("outp", "outn", "vss", 11.55)

router = Router(PORTS, PAIRS)
lines, lines_top = plan_tracks(["outp", "outn", "vss"], PAIRS, 1.0)
line_of = {net: y for net, y in lines}
cap_pins = capacitors.draw(0.0, lines_top + 2.0, line_of.get)
router.channel("capacitors", cap_pins, lines)

# mirrors beside the capacitors, the other rows above them
rows = [mirrors, inputs, tail_cascodes, tails]
mirror_top = stack(router, [mirrors], capacitors.right + 4.0, lines_top + 1.0, PAIRS)
row_top = stack(router, [inputs, tail_cascodes, tails], 0.0, max(mirror_top, capacitors.top + 1.0), PAIRS)

x_spine = max([row.right for row in rows] + [capacitors.right]) + 3.0
right = router.route(x_spine)
drawn = sum(row.area() for row in rows) + capacitors.area()
area_report("gmc_buf", drawn, right, max(row_top, capacitors.top))
finish(OUT)
