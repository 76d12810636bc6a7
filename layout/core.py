"""Sampler core (design/core.spice): two bootstrapped switches mirrored about the comparator's axis.
Usage: $PYTHON_EXE layout/core.py build/layout/core.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bootswitch
import comparator
from devices import Canvas

# The core is drawn about its axis at x = 0. The comparator sits on the axis, the switch of
# topp on the left and its mirror image, the switch of topn, on the right.
GAP = 2000                    # switch edge to comparator edge, clear of both blocks' wells
PLATE_Y = 15720               # top-plate wires, midway between the comparator's input pins
TRACK_Y = 29500               # track, above both switches
BOTTOM_Y = -1500              # comparator outputs and clock, below the comparator
STRAP = 600                   # supply straps in the gaps


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    core = Canvas(layout, "core")
    compare = comparator.draw(layout)
    switch = bootswitch.draw(layout)

    half = compare.cell.bbox().width() // 2
    width = switch.cell.bbox().width()
    inner = half + GAP
    outer = inner + width
    switch_y = PLATE_Y - switch.ports["out"][1]

    core.place(compare, -half, 0)
    core.place(switch, -outer, switch_y)
    core.place(switch, outer, switch_y, mirror=True)

    def at(canvas_ports, name, x0, y0, mirror=False):
        x, y, layer = canvas_ports[name]
        return (x0 - x if mirror else x0 + x), y0 + y, layer

    # top plates: switch output to comparator input, both with the same jog
    for side, pin, switch_pin, label in ((-1, "inp", "out", "topp"), (1, "inn", "out", "topn")):
        compare_x, compare_y, _ = at(compare.ports, pin, -half, 0)
        switch_x, switch_y_pin, _ = at(switch.ports, switch_pin, side * outer, switch_y, mirror=side > 0)
        core.wire("met2", [(switch_x, switch_y_pin), (side * (half + GAP // 2), switch_y_pin),
                           (side * (half + GAP // 2), compare_y), (compare_x, compare_y)], 280)
        core.label("met2", label, side * (half + GAP // 2), switch_y_pin)

    # track: equal paths from the axis to both switches
    track_x, track_top, _ = at(switch.ports, "track", -outer, switch_y)
    core.wire("met2", [(track_x, track_top), (track_x, TRACK_Y), (-track_x, TRACK_Y), (-track_x, track_top)], 200)
    core.label("met2", "track", 0, TRACK_Y)

    # comparator clock and decisions
    for pin, label in (("clk", "clkc"), ("outp", "outp"), ("outn", "outn")):
        x, y, _ = at(compare.ports, pin, -half, 0)
        core.wire("met2", [(x, y), (x, BOTTOM_Y)], 200)
        core.label("met2", label, x, BOTTOM_Y)

    # inputs at the outer edges
    for side, label in ((-1, "inp"), (1, "inn")):
        x, y, _ = at(switch.ports, "in", side * outer, switch_y, mirror=side > 0)
        core.label("met2", label, x, y)

    # supplies: met1 straps in the gaps join the comparator's rails to the switches'
    rail = 600
    rails = {name: (compare.ports[name][1], switch_y + switch.ports[name][1]) for name in ("vss", "vdd")}
    for side in (-1, 1):
        left, right = sorted((side * (half - 100), side * (inner + 100)))
        middle = side * (half + GAP // 2)
        for compare_rail, switch_rail in rails.values():
            for y in (compare_rail, switch_rail):
                core.box("met1", left, y - rail // 2, right, y + rail // 2)
            core.box("met1", middle - STRAP // 2, min(compare_rail, switch_rail) - rail // 2,
                     middle + STRAP // 2, max(compare_rail, switch_rail) + rail // 2)
    core.label("met1", "vss", 0, rails["vss"][0])
    core.label("met1", "vdd", 0, rails["vdd"][0])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
