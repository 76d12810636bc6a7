"""Capacitor array of cdac (design/cdac.spice): 512 MIM units in a ring of dummies, bit buses below.
Usage: $PYTHON_EXE layout/capacitors.py build/layout/capacitors.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Canvas

COLUMNS = 32
ROWS = 16

# Unit pitch. Each bottom plate has a tab on its right for the via2, and Magic wants unrelated
# met3 1.34 um from a capm, so the tab sets the column pitch.
PITCH_X = 2800
PITCH_Y = 2500

# bottom-plate lanes on met1, in the gap right of their column and clear of the top-plate straps
LANE = 260
LANE_PITCH = 400
MIDDLE = (1000 + PITCH_X) // 2
SLOTS = [MIDDLE + (index - 2) * LANE_PITCH for index in range(5)]
SLOT_ORDER = [2, 1, 3, 0, 4]

# met2 buses along the bottom edge; the array's met3 stays 2 um above them
BUS = 800
BUS_SPACE = 400
CLEARANCE = 2000

# Each unit has met2 on its own bottom plate over the row gap above it and the column gap on
# its right, running 200 nm under the neighbours' met3 but never under their met4. The top
# plate's fringe then lands on bottom-plate nets, not on the substrate.
SHIELD = PITCH_X // 2 - 70  # half width

NECK = 400                  # top-plate strap between the units' met4 pads
GATHER = 300
RISER = 360


def weight(net):
    return 2 ** int(net[2:]) if net.startswith("bp") else 1


def ruler(position):
    return (position & -position).bit_length() - 1


def placement():
    """Net of every active unit by (column, row), in common centroid about the array's centre."""
    plan = {}
    middle, half = COLUMNS // 2, ROWS // 2

    # C8 to C5 in whole columns, interleaved by distance from the centre line
    for distance in range(1, middle):
        for column in (middle - 1 - distance, middle + distance):
            for row in range(ROWS):
                plan[column, row] = f"bp{8 - ruler(distance)}"

    # C4 to C2 in the two centre columns, the same way by distance from the centre row
    for distance in range(1, half):
        for row in (half - 1 - distance, half + distance):
            plan[middle - 1, row] = plan[middle, row] = f"bp{4 - ruler(distance)}"

    # C1, C0 and the reference unit about the centre point
    plan[middle - 1, half - 1] = plan[middle, half] = "bp1"
    plan[middle - 1, half] = "bp0"
    plan[middle, half - 1] = "ref"
    return plan


def unit(canvas, x, y, shield_low=1000, fill=True, top=True):
    """One 1 x 1 um MIM with its capm corner at (x, y): via2 on the tab, met2 pad and shields."""
    canvas.box("capm", x, y, x + 1000, y + 1000)
    canvas.box("met3", x - 140, y - 140, x + 1140, y + 1140)
    canvas.box("met3", x + 1140, y + 310, x + 1415, y + 690)
    if top:
        canvas.cuts("via3", x + 200, y + 200, x + 800, y + 800)
        canvas.box("met4", x + 100, y + 100, x + 900, y + 900)
    canvas.box("via2", x + 1150, y + 400, x + 1350, y + 600)
    canvas.box("met2", x + 1110, y + 315, x + 1390, y + 685)
    canvas.box("met2", x + 1110, y + 685, x + 1390, y + 1200)
    canvas.box("met2", x + 500 - SHIELD, y + shield_low, x + 500 + SHIELD, y + 2560)
    if fill:
        canvas.box("met2", x + 1110, y + 200, x + 2860, y + 860)


def dummy(canvas, x, y, fill=True, start=535):
    """A unit with its top plate tied to its own bottom plate by one met4 link to the tab."""
    unit(canvas, x, y, fill=fill, top=False)
    canvas.box("via3", x + 600, y + 400, x + 800, y + 600)
    canvas.box("via3", x + 1150, y + 400, x + 1350, y + 600)
    canvas.box("met4", x + start, y + 335, x + 1415, y + 665)


def join(canvas, x, y, lane_x):
    """Met2 from a unit's via2 pad to the lane at lane_x, and a via1 down to it."""
    canvas.box("met2", min(x + 1110, lane_x - LANE // 2), y + 315, max(x + 1390, lane_x + LANE // 2), y + 685)
    canvas.box("via", lane_x - 75, y + 425, lane_x + 75, y + 575)


def draw(layout, plan=None):
    plan = plan or placement()
    columns = max(column for column, _ in plan) + 1
    rows = max(row for _, row in plan) + 1
    canvas = Canvas(layout, "capacitors")

    # buses from the bottom edge up: ref, then the bits from the LSB
    nets = sorted(set(plan.values()), key=lambda net: (net.startswith("bp"), weight(net)))
    bus_y = {net: index * (BUS + BUS_SPACE) for index, net in enumerate(nets)}
    bus_top = bus_y[nets[-1]] + BUS

    # The cell is symmetric about the array's centre line. The met2 of the right dummy column
    # sticks out furthest, so the left edge is set by it.
    left = max(SLOTS[2] + LANE // 2, 500 + SHIELD) - 1000
    width = 2 * left + (columns + 1) * PITCH_X + 1000

    def x_of(column):
        return left + (column + 1) * PITCH_X

    def y_of(row):
        return bus_top + CLEARANCE + 140 + (row + 1) * PITCH_Y

    centre = (x_of(0) + x_of(columns - 1) + 1000) // 2
    assert 2 * centre == width
    half = rows // 2

    # units and the ring of dummies. The top row's row-gap shields start higher to clear the
    # shields under the top-plate wire, and the right dummy column has no fill so the cell keeps
    # its width.
    riser_right = centre + RISER // 2
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            x, y = x_of(column), y_of(row)
            if (column, row) in plan:
                unit(canvas, x, y, 1200 if row == rows - 1 else 1000)
                continue

            # Links of the top and bottom dummies reach back over the column gap to 300 nm from
            # the next link, so the straps' ends see bit metal where Magic would see substrate.
            start = 535
            if row in (-1, rows) and column >= 0:
                start = 1715 - PITCH_X
                if row == rows and x + start < riser_right + 300 < x + 535:
                    start = riser_right + 300 - x
            dummy(canvas, x, y, column < columns, start)

            # side dummies carry their link up and down the column, 300 nm short of the next
            if column in (-1, columns):
                canvas.box("met4", x + 535, y - 600, x + 1415, y + PITCH_Y - 900)

    # lanes of each column, the nets with fewest units nearest the middle of the gap
    lanes = []
    for column in range(columns):
        present = {plan[column, row] for row in range(rows)}
        order = sorted(present, key=lambda net: (sum(plan[column, row] == net for row in range(rows)), weight(net)))
        slots = {net: x_of(column) + SLOTS[slot] for net, slot in zip(order, SLOT_ORDER)}
        for row in range(rows):
            join(canvas, x_of(column), y_of(row), slots[plan[column, row]])
        lanes += [(net, lane_x, y_of(rows - 1)) for net, lane_x in slots.items()]

    # Each dummy takes the bit of the active unit it faces, so an edge unit sees a switching
    # plate beyond its edge as an inner unit does. Dummies above and below a column join the end
    # unit's plate in met2 across the row gap.
    for column in range(columns):
        x = x_of(column) + 1110
        for row in (0, rows):
            canvas.box("met2", x, y_of(row), x + 280, y_of(row) + 300)

    # The side dummies' met4 takes the fringe of the outer straps, and the bit it lands on moves
    # C8's ratio. With all of them on bp8 we measured C8 0.37 LSB over, and shared in binary
    # proportion 0.23 LSB short, so each side puts two dummies on bp7, two on bp6 and the rest on
    # bp8. The left column's lanes sit in the gap beside it. The right column has no gap inside
    # the cell, so its lanes run under its own plates and its bp8 dummies join column 31's fill.
    for column in (-1, columns):
        x = x_of(column)
        side = dict.fromkeys(range(-1, rows + 1), "bp8")
        for distance, net in ((2, "bp7"), (4, "bp6")):
            side[half - 1 - distance] = side[half + distance] = net

        order = sorted(set(side.values()), key=lambda net: (list(side.values()).count(net), weight(net)))
        if column < 0:
            slots = {net: x + SLOTS[slot] for net, slot in zip(order, SLOT_ORDER)}
        else:
            order.remove("bp8")
            slots = {net: x + MIDDLE - index * LANE_PITCH for index, net in enumerate(order)}
        lanes += [(net, lane_x, y_of(rows)) for net, lane_x in slots.items()]

        for row, net in side.items():
            if net in slots:
                join(canvas, x, y_of(row), slots[net])
            else:
                canvas.box("met2", x - 100, y_of(row) + 315, x + 1390, y_of(row) + 685)

    # every lane from the top row's tab down to its bus
    for net, lane_x, top in lanes:
        low = bus_y[net]
        canvas.box("met1", lane_x - LANE // 2, low, lane_x + LANE // 2, top + 660)
        canvas.cuts("via", lane_x - 75, low + 85, lane_x + 75, low + BUS - 85)

    # buses
    canvas.ports = {}
    for net in nets:
        canvas.box("met2", 0, bus_y[net], width, bus_y[net] + BUS)
        canvas.label("met2", net, centre, bus_y[net] + BUS // 2)
        canvas.ports[net] = (centre, bus_y[net] + BUS // 2, "met2")
    canvas.bus_top = bus_top

    # top plate: a strap down each column to the top row, a wire along the top row's pads, and
    # one riser between the top dummies to a pad at the top edge
    gather_y = y_of(rows - 1) + 700
    for column in range(columns):
        x = x_of(column) + 500
        canvas.box("met4", x - NECK // 2, y_of(0) + 500, x + NECK // 2, y_of(rows - 1) + 500)
    canvas.box("met4", x_of(0) + 100, gather_y, x_of(columns - 1) + 900, gather_y + GATHER)

    # Where the wire crosses a column gap, met2 on the left unit's own plate lies under it. The
    # shield stops 140 nm below the next column's row-gap shield.
    for column in range(columns - 1):
        x, y = x_of(column), y_of(rows - 1)
        canvas.box("met2", x + 1110, y + 685, x + 2660, y + 1060)

    pad_y = y_of(rows) + 1700
    canvas.box("met4", centre - RISER // 2, gather_y, centre + RISER // 2, pad_y)
    canvas.box("met4", centre - 500, pad_y, centre + 500, pad_y + 600)
    canvas.label("met4", "top", centre, pad_y + 300)
    canvas.ports["top"] = (centre, pad_y + 300, "met4")

    bbox = canvas.bbox()
    assert (bbox.left, bbox.bottom, bbox.right) == (0, 0, width)
    return canvas


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
