"""Driver row of the cdac (design/cdac.spice): kit buffers, bottom-plate drivers and vref decoupling.
Usage: $PYTHON_EXE layout/drivers.py build/layout/drivers.gds"""

import functools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Canvas, Mim, Mos, centre, middle, strap, tap

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

WIDTH = 83400

# decoupling: four caps in a band along the bottom, the fifth beside the pull-ups
CAP = 20000
CAP_PITCH = 21000
CAP_Y = 200
SHEET_TOP = CAP_Y + CAP + 140

# rows, from just above the band's sheet
ROW = SHEET_TOP + 660        # VGND rail of the std cells and the vss tap
N_ROW = ROW + 600            # pull-down diffusion bottoms
TRACK_7 = ROW + 3450
TRACK_6 = ROW + 3950
WELL = ROW + 4200            # vref well, 1.27 um clear of the buffers' well
P_ROW = ROW + 4800           # pull-up diffusion bottoms
P_WIDTH = 32000              # widest pull-up finger
GATE_BAR = P_ROW - 355
BUS = P_ROW + P_WIDTH - 800  # bottom-plate buses on met2, where the stubs start
N_TAP = P_ROW + P_WIDTH + 400
RAIL = N_TAP + 145           # vref rail on met1
WELL_TOP = N_TAP + 500
WELL_RIGHT = 34000
# Columns of n tap run down the well beside xp8 and after xp0, so that no pull-up diffusion is
# 15 um or more from a tap, as the latch-up rule wants.
WELL_TAPS = (7600, 33500)
HEIGHT = N_TAP + 2400

# The fifth cap hangs from the top edge, so its top plate meets the vref rail's met4. Its plate
# is widened to the left for a column of vss via2.
FIFTH = (63200, HEIGHT - 21800)
FIFTH_PLATE_LEFT = 62300

# bit, w, fingers and x of each pull-up
PULL_UPS = [(8, 32, 8, 1600), (7, 32, 4, 15000), (6, 32, 2, 19050), (5, 32, 1, 21820), (4, 16, 1, 23950),
            (3, 8, 1, 26080), (2, 4, 1, 28080), (1, 2, 1, 30080), (0, 1, 1, 32080)]
# bit, w and fingers of each pull-down, placed 200 nm right of its pull-up (xn8 left of the buffers)
PULL_DOWNS = {8: (2, 2), 7: (2, 1), 6: (1, 1), 5: (0.5, 1), 4: (0.42, 1), 3: (0.42, 1), 2: (0.42, 1),
              1: (0.42, 1), 0: (0.42, 1)}
XN8 = 1600

# kit cells in the row, left to right, and the li spots of their A and X pins
BUFFERS = [("sky130_fd_sc_hd__buf_8", 3600), ("sky130_fd_sc_hd__tapvpwrvgnd_1", 9120),
           ("sky130_fd_sc_hd__buf_4", 9580), ("sky130_fd_sc_hd__buf_2", 12340)]
PINS = {"sky130_fd_sc_hd__buf_8": ((690, 1175), (4415, 1175)),
        "sky130_fd_sc_hd__buf_4": ((385, 1195), (1775, 1175)),
        "sky130_fd_sc_hd__buf_2": ((260, 1170), (1230, 1195))}

# supply risers and stubs
VREF_X = 500
VDDD_X = 9350
VSS_X = (20700, 62700)       # in cap gaps, with via2 into the bottom plates
REF_X = 57800
TOP_PLATE_X = 59700


@functools.lru_cache(maxsize=None)
def kit_library():
    library = db.Layout()
    library.read(KIT_GDS)
    return library


def kit_cell(layout, name):
    """A copy of a kit standard cell in this layout."""
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    cell.copy_tree(kit_library().cell(name))
    return cell


def gate_bar(canvas, mos, left=None, right=None):
    """All gate pads of a device onto one met1 bar, which may reach further out."""
    y = middle(mos.gate_pads[0])
    for pad in mos.gate_pads:
        canvas.box("mcon", pad.left, y - 85, pad.right, y + 85)
    x1 = mos.gate_pads[0].left - 60 if left is None else left
    x2 = mos.gate_pads[-1].right + 60 if right is None else right
    canvas.box("met1", x1, y - 145, x2, y + 145)
    return y


def pin_via(canvas, x, y):
    """A kit cell's li pin onto met2, with no li pad that could reach the cell's other nets."""
    canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
    canvas.via(x, y, "met1", "met2")


def draw(layout, labels=False):
    c = Canvas(layout, "drivers")
    ports = {}

    # decoupling, top plates on vref, bottom plates on vss
    c.box("met3", 0, 0, WIDTH, SHEET_TOP)
    for index in range(4):
        Mim(c, CAP_Y + index * CAP_PITCH, CAP_Y, 20, 20)
    fifth = Mim(c, FIFTH[0], FIFTH[1], 20, 20)
    c.box("met3", FIFTH_PLATE_LEFT, fifth.bottom.bottom, fifth.bottom.right, fifth.bottom.top)
    for index in range(3):
        gap = CAP_Y + index * CAP_PITCH + CAP
        c.box("met4", gap - 200, 9000, gap + 1200, 11000)
    c.box("met4", 70000, CAP_Y + CAP - 300, 76000, FIFTH[1] + 300)

    # kit buffers and tap cell
    for name, x in BUFFERS:
        c.cell.insert(db.CellInstArray(kit_cell(layout, name).cell_index(), db.Trans(x, ROW)))

    # vss: rail and substrate taps, bottom plates through the cap gaps
    c.box("met1", 1000, ROW - 240, 63000, ROW + 240)
    for x1, x2 in ((1300, 3300), (14600, WELL_RIGHT)):
        strip = tap(c, x1, ROW - 145, (x2 - x1) / 1000, "p")
        c.cuts("mcon", strip.left + 100, strip.bottom, strip.right - 100, strip.top)
    for x, top in zip(VSS_X, (ROW + 240, RAIL + 1300)):
        c.box("met2", x - 300, 0 if x == VSS_X[0] else 300, x + 300, top)
        c.cuts("via2", x - 100, 600, x + 100, SHEET_TOP - 600)
        c.via(x, ROW, "met1", "met2", columns=2)
    x = VSS_X[1]
    c.cuts("via2", x - 100, fifth.capm.bottom + 400, x + 100, fifth.capm.top - 400)

    # vref: well, tap rail and the pin's riser on the left edge
    c.box("nwell", 1300, WELL, WELL_RIGHT, WELL_TOP)
    rail = tap(c, 1500, N_TAP, (WELL_RIGHT - 1700) / 1000, "n")
    c.cuts("mcon", rail.left + 100, rail.bottom, rail.right - 100, rail.top)
    for x in WELL_TAPS:
        column = tap(c, x, P_ROW, (N_TAP - P_ROW) / 1000, "n", vertical=True)
        c.box("li", column.left, column.top - 100, column.right, rail.top)
    c.box("met1", 0, RAIL - 295, TOP_PLATE_X + 300, RAIL + 295)
    c.box("met2", VREF_X - 500, 0, VREF_X + 500, RAIL + 295)
    c.via(VREF_X, RAIL, "met1", "met2", columns=3, rows=2)

    # vddd onto the buffers' VPWR rail
    c.box("met2", VDDD_X - 220, 0, VDDD_X + 220, ROW + 2960)
    c.via(VDDD_X, ROW + 2720, "met1", "met2", rows=2)

    # pull-ups and pull-downs
    drivers = {}
    for bit, w, fingers, x in PULL_UPS:
        up = Mos(c, x, P_ROW, "p", w, 0.35, fingers, lvt=True, gate="bottom")
        n_w, n_fingers = PULL_DOWNS[bit]
        down_x = XN8 if bit == 8 else x + 200
        down = Mos(c, down_x, N_ROW, "n", n_w, 0.15, n_fingers)
        drivers[bit] = (up, down)

        # sources: pull-ups to the vref rail, pull-downs to the vss tap
        for strip in up.sources:
            strap(c, strip, strip.bottom + 40, RAIL, 130)
        for strip in down.sources:
            c.box("li", strip.left, ROW, strip.right, strip.bottom)

        # drains onto a met2 bus, then up to the port as a met3 stub
        for strip in up.drains:
            strap(c, strip, strip.bottom + 40, strip.top - 40, 130)
        if fingers > 1:
            left, right = centre(up.drains[0]), centre(up.drains[-1])
            stub = (left + right) // 2
            c.box("met2", min(left - 130, stub - 200), BUS - 400, max(right + 130, stub + 200), BUS + 400)
            for strip in up.drains:
                c.cuts("via", centre(strip) - 75, BUS - 300, centre(strip) + 75, BUS + 300)
        else:
            strip = up.drains[0]
            stub = centre(strip)
            top = min(strip.top - 100, BUS + 300)
            c.cuts("via", stub - 75, top - 600, stub + 75, top)
        drain = down.drains[0]
        riser = centre(drain)
        c.via(riser, middle(drain), "li", "met2")
        c.box("met2", riser - 200, middle(drain), riser + 200, BUS + 400 if fingers == 1 else BUS)
        c.cuts("via2", stub - 100, BUS - 300, stub + 100, BUS + 300)
        c.box("met3", stub - 200, BUS - 365, stub + 200, HEIGHT)
        ports[f"bp{bit}"] = (stub, HEIGHT, "met3")

        # gates: pull-down pads up to the pull-up's bar
        # The bar of xp8 runs on to the right, since g8 rises from buf_8 beyond the device.
        g8 = BUFFERS[0][1] + PINS[BUFFERS[0][0]][1][0]
        bar = gate_bar(c, up, left=x - 200 if bit == 7 else None, right=g8 + 160 if bit == 8 else None)
        pads = [down.gate_pads[0], down.gate_pads[-1]]
        low = middle(pads[0])
        for pad in down.gate_pads:
            c.box("mcon", pad.left, low - 85, pad.right, low + 85)
        c.box("met1", pads[0].left - 45, low - 145, pads[1].right + 45, low + 145)
        if bit == 7:
            # xn7 meets track 7 from below. Track 6 runs between track 7 and the bar of xp7,
            # so a met2 riser at the left end of xp7 takes track 7 up to the bar.
            c.box("met1", pads[0].left - 45, low, pads[0].right + 45, TRACK_7)
        else:
            c.box("met1", centre(pads[0]) - 125, low, centre(pads[0]) + 125, bar)

        # bit inputs of the small drivers, jogged left of the pull-down on met1
        if bit <= 5:
            pin = x - 300
            c.box("met1", pin, low - 145, centre(pads[0]), low + 145)
            c.via(pin, low, "met1", "met2")
            c.box("met2", pin - 100, 0, pin + 100, low)
            ports[f"b{bit}"] = (pin, 0, "met2")

    # buffer pins: A down to the bottom edge, X up to the gates
    outputs = {}
    for (name, x), bit in zip([b for b in BUFFERS if "tap" not in b[0]], (8, 7, 6)):
        (ax, ay), (xx, xy) = PINS[name]
        pin_via(c, x + ax, ROW + ay)
        c.box("met2", x + ax - 100, 0, x + ax + 100, ROW + ay)
        ports[f"b{bit}"] = (x + ax, 0, "met2")
        pin_via(c, x + xx, ROW + xy)
        outputs[bit] = (x + xx, ROW + xy)

    # g8 straight up to the bar of xp8
    x, y = outputs[8]
    c.box("met2", x - 100, y, x + 100, GATE_BAR)
    c.via(x, GATE_BAR, "met1", "met2")

    # g7 and g6 on met1 tracks under the well
    for bit, track in ((7, TRACK_7), (6, TRACK_6)):
        x, y = outputs[bit]
        c.box("met2", x - 100, y, x + 100, track)
        c.via(x, track, "met1", "met2")
        pad = drivers[bit][1].gate_pads[0]
        c.box("met1", x - 160, track - 145, pad.right + 45, track + 145)
    riser = drivers[7][0].diff.left - 200
    c.via(riser, TRACK_7, "met1", "met2")
    c.box("met2", riser - 100, TRACK_7, riser + 100, GATE_BAR)
    c.via(riser, GATE_BAR, "met1", "met2")

    # vref stub and top plates
    c.via(REF_X, RAIL, "met1", "met3")
    c.box("met3", REF_X - 200, RAIL, REF_X + 200, HEIGHT)
    ports["ref"] = (REF_X, HEIGHT, "met3")
    c.via(TOP_PLATE_X, RAIL, "met1", "met4", columns=2, rows=2)
    c.box("met4", TOP_PLATE_X - 300, RAIL - 500, fifth.top.left + 400, RAIL + 500)

    ports["vref"] = (VREF_X, 0, "met2")
    ports["vddd"] = (VDDD_X, 0, "met2")
    ports["vss"] = (VSS_X[0], 0, "met2")
    order = [f"bp{bit}" for bit in range(8, -1, -1)] + ["ref"]
    order += [f"b{bit}" for bit in range(8, -1, -1)] + ["vref", "vddd", "vss"]
    c.ports = {name: ports[name] for name in order}

    # The ref stub only hands vref to the array, so it carries no label.
    if labels:
        for name, (x, y, layer) in c.ports.items():
            if name != "ref":
                c.label(layer, name, x, 150 if y == 0 else y - 150)
    return c


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, labels=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
