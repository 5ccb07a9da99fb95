# gmc_int2 layout

import sys

from primitives import (AMPLIFIER_PAIRS, transconductor_pairs, CLEAR, CapacitorArray, CapacitorPair, Resistors, Router, Row, area_report,
                        common_mode_amplifier, finish, plan_tracks, stack, start, transconductor, transconductor_rows)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gmc_int2.gds"

PORTS = ["v2p", "v2n", "v1p", "v1n", "v3p", "v3n", "vcm", "cmc_amp", "cmc",
         "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"]
PAIRS = ([("v1p", "v1n"), ("v2p", "v2n"), ("v3p", "v3n")]
         + transconductor_pairs("a") + transconductor_pairs("b") + AMPLIFIER_PAIRS)

# main capacitor unit side
# The 16 units of this side have the area of xc2a and xc2b in cells/gmc_int2.spice
# (two halves of 51.34u square), so a new xc2a takes a new side here.
CAP_UNIT = 18.15

start("gmc_int2")

# coupling from node 1 (a) and from node 3, crossed (b)
cells = {"a": transconductor("a", "v1p", "v1n", "v2p", "v2n"),
         "b": transconductor("b", "v3p", "v3n", "v2n", "v2p")}
gm_rows = transconductor_rows(cells, "a", "b")

# degeneration: a and b segments alternate between dummies at both ends
places_a = [1 + 2 * k for k in range(8)]
places_b = [2 + 2 * k for k in range(8)]
resistors = Row("resistors", None, [Resistors(18, 148, [
    (places_a, "a_sa", "a_sb"), (places_b, "b_sa", "b_sb")], [0, 17])])

cmfb_rows = common_mode_amplifier("v2p", "v2n", "cmc_amp")
capacitor = CapacitorArray("v2p", "v2n", CAP_UNIT)
compensation = CapacitorPair("v2p", "v2n", "cmc_amp", 18.3)

router = Router(PORTS, PAIRS)

# capacitors at the bottom on their own Metal3 lines
lines, lines_top = plan_tracks(["v2p", "v2n", "vss", "cmc_amp"], PAIRS, 1.0)
line_of = {net: y for net, y in lines}
cap_pins = capacitor.draw(0.0, lines_top + 6.0, line_of.get)
cap_pins += compensation.draw(capacitor.right + 2.0, lines_top + 2.0, line_of.get)
router.channel("capacitors", cap_pins, lines)

# resistors at the left, the rows of both transconductors and the common-mode amplifier above the capacitors
cascodes, loads, inputs, outputs, tail_cascodes, tails = gm_rows
cmfb_n, cmfb_in, cmfb_p = cmfb_rows
base = max(capacitor.top, compensation.top) + 2.0
resistor_top = stack(router, [resistors], 0.0, base, PAIRS)
gm_top = stack(router, [inputs, [loads, cmfb_n], [cascodes, cmfb_in], [tail_cascodes, cmfb_p], outputs, tails],
               resistors.right + 4.0, resistors.y_row - CLEAR, PAIRS)

rows = gm_rows + cmfb_rows + [resistors]
x_spine = max([row.right for row in rows] + [compensation.right]) + 3.0
right = router.route(x_spine)
drawn = sum(row.area() for row in rows) + capacitor.area() + compensation.area()
area_report("gmc_int2", drawn, right, max(gm_top, resistor_top))
finish(OUT)
