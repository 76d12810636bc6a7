"""Comparator layout: lvt preamplifier pair in common centroid, StrongARM latch, SR latch."""

import klayout.db as db

from devices import Canvas, Mim, Mos, tap

# The cell is drawn about its symmetry axis at x = 0 and moved right by HALF at the end.
# Every p-side shape is given in left-half coordinates and drawn once per side, the
# n side with x negated.
HALF = 5300

# rows, diffusion bottoms (nm)
N2 = 1000
N1_TAP = 2690
N1 = 3250
P1 = 7250
P1_TAP = 8550
P2 = 9500
P2_TAP = 11770
TAIL = 10200

# input pair unit in um; the pair's rows, channel and lines follow from it
PAIR_W = 1
PAIR_L = 0.35
UNIT_W = int(round(PAIR_W * 1000))
UNIT_L = int(round(PAIR_L * 1000))

# input pair: lines below, bottom row, channel, top row, lines above
L3B, L2B, L1B = 12350, 12830, 13310
ROW_B = 13600
INN_LINE = ROW_B + UNIT_W + 860
INP_LINE = INN_LINE + 740
ROW_T = INP_LINE + 860
L1T = ROW_T + UNIT_W + 330
L2T, L3T = L1T + 480, L1T + 960
TOP_TAP = L3T + 445
TOP = TOP_TAP + 445

# The core joins the plates to the input ports at these heights, so they stay put when the
# pair grows, and short met2 drops at the edges bring the channel lines down to them.
INN_Y = 15460
INP_Y = 15980

# StrongARM cross-coupling between the N1 gates and the P1 gates, at mirrored heights
CROSS_1 = 6035
CROSS_2 = 6465
# SR latch cross-coupling under the N2 row
CROSS_3 = 885
CROSS_4 = 1300

M1 = 290
M2 = 140


def length(w, l, fingers):
    return (fingers + 1) * 290 + fingers * int(round(l * 1000))


def sideways(canvas, x, y, kind, w, l):
    """A one-finger MOSFET turned a quarter with its gate strapped at both ends, the diffusion's
    lower-left corner at (x, y), source strip at the bottom and drain strip at the top."""
    scratch = Canvas(canvas.layout, "comparator_sideways")
    device = Mos(scratch, 0, 0, kind, w, l, gate="both", implant=False)
    turn = db.Trans(db.Trans.R90, x + device.diff.height(), y)
    for index in scratch.layers.values():
        for shape in scratch.cell.shapes(index).each():
            canvas.cell.shapes(index).insert(shape.box.transformed(turn))
    canvas.layout.delete_cell(scratch.cell.cell_index())


def draw(layout, labels=False):
    canvas = Canvas(layout, "comparator")

    def mos(s, x0, y, kind, w, l, fingers=1, gate="top", lvt=False):
        if s < 0:
            x0 = -(x0 + length(w, l, fingers))
        return Mos(canvas, x0, y, kind, w, l, fingers, lvt=lvt, gate=gate, implant=False)

    def li(s, x1, y1, x2, y2):
        canvas.box("li", s * x1, y1, s * x2, y2)

    def down(s, x, y_from, y_to):
        """An li strip extended from a source to a tap."""
        li(s, x - 85, min(y_from, y_to), x + 85, max(y_from, y_to))

    def net(s, pins, trunk=None, rails=()):
        """li pins onto met1, met1 branches at each pin's height to a met2 trunk."""
        heights = []
        for x, y in pins:
            canvas.via(s * x, y, "li", "met1")
            if trunk is not None:
                if x != trunk:
                    canvas.wire("met1", [(s * x, y), (s * trunk, y)], M1)
                heights.append(y)
        for y in rails:
            heights.append(y)
        if trunk is None:
            xs = [x for x, _ in pins]
            canvas.wire("met1", [(s * min(xs), pins[0][1]), (s * max(xs), pins[0][1])], M1)
            return
        for y in sorted(set(heights)):
            canvas.via(s * trunk, y, "met1", "met2")
        canvas.wire("met2", [(s * trunk, min(heights)), (s * trunk, max(heights))], M2)

    # supplies
    canvas.box("met1", -HALF, 0, HALF, 600)
    rail = tap(canvas, -HALF + 200, 155, (2 * HALF - 400) / 1000, "p")
    canvas.cuts("mcon", rail.left, rail.bottom, rail.right, rail.top)
    canvas.box("met1", -HALF, TOP - 600, HALF, TOP)
    for y, kind in ((N1_TAP, "p"), (P1_TAP, "n"), (P2_TAP, "n"), (TOP_TAP, "n")):
        strip = tap(canvas, -4500, y, 9.0, kind)
        canvas.cuts("mcon", strip.left, strip.bottom, strip.right, strip.top)
        if y != TOP_TAP:
            canvas.box("met1", -4800, y + 30, 4800, y + 260)
    for s in (1, -1):
        for y in (300, N1_TAP + 145):
            canvas.via(s * 4650, y, "met1", "met2")
        canvas.wire("met2", [(s * 4650, 300), (s * 4650, N1_TAP + 145)], 200)
        for y in (P1_TAP + 145, P2_TAP + 145, TOP - 300):
            canvas.via(s * 4650, y, "met1", "met2")
        canvas.wire("met2", [(s * 4650, P1_TAP + 145), (s * 4650, TOP - 300)], 200)
    canvas.box("nwell", -4800, P1 - 180, 4800, TOP_TAP + 290 + 180)

    # implants of the rows
    canvas.box("nsdm", -3710, N2 - 125, 3710, N2 + 1125)
    canvas.box("nsdm", -3860, N1 - 125, 3860, N1 + 2125)
    canvas.box("psdm", -3150, P1 - 125, 3150, P1 + 1125)
    canvas.box("psdm", -4060, P2 - 125, 4060, P2 + 2125)

    # clock inverter and the axis devices
    mos(1, -585, N2 + 500, "n", 0.5, 0.15, 2)             # xclkn
    mos(1, -585, N1, "n", 2, 0.15, 2)                     # xsum
    mos(1, -585, P1, "p", 1, 0.15, 2, gate="bottom")      # xclkp
    # xtail turned a quarter, so that it is symmetric about the axis
    sideways(canvas, -500, TAIL, "p", 1, 0.5)
    for x in (-440, 440):
        down(1, x, N2 + 500, 300)
        down(1, x, N1, N1_TAP + 230)
        down(1, x, P1 + 1000, P1_TAP + 60)
    li(1, -85, P1_TAP + 230, 85, TAIL + 145)

    # latch rows, one side each
    for s in (1, -1):
        mos(s, -1585, N2 + 500, "n", 0.5, 0.15)           # xirn / xisn
        mos(s, -2585, N2, "n", 1, 0.15)                   # xpn1 / xnn1
        mos(s, -3585, N2, "n", 1, 0.15)                   # xpn2 / xnn2
        for x, y in ((-1000, N2 + 500), (-2000, N2), (-3440, N2)):
            down(s, x, y, 300)

        mos(s, -1585, N1 + 1000, "n", 1, 0.15)            # xcnp / xcnn
        mos(s, -2735, N1, "n", 2, 0.3, lvt=True)          # xlip / xlin
        mos(s, -3735, N1, "n", 1, 0.15)                   # xrstp / xrstn
        down(s, -3590, N1, N1_TAP + 230)

        mos(s, -1585, P1, "p", 1, 0.15, gate="bottom")    # xcpp / xcpn
        mos(s, -3025, P1, "p", 0.5, 0.15, 2, gate="bottom")  # xrlp, xrxp / xrln, xrxn
        for x, y in ((-1440, P1 + 1000), (-2440, P1 + 500)):
            down(s, x, y, P1_TAP + 60)
        # cross-coupled gates of the n and p pairs share one li column
        li(s, -1305, 5605, -1135, 6895)

        mos(s, -1935, P2 + 1000, "p", 1, 0.15, gate="bottom")  # xirp / xisp
        mos(s, -2935, P2, "p", 2, 0.15, gate="bottom")    # xpp1 / xnp1
        mos(s, -3935, P2, "p", 2, 0.15, gate="bottom")    # xpp2 / xnp2
        for x, y in ((-1790, P2 + 2000), (-2790, P2 + 2000)):
            down(s, x, y, P2_TAP + 60)

    # clocks
    net(1, [(-220, 2355), (220, 2355)], 0)
    net(1, [(-220, 5605), (220, 5605)], 0)
    # The reset_b and set_b crossings sit between this line and the P1 gate line. Widened to
    # match that line, it gives both crossings the same coupling to clk.
    canvas.wire("met1", [(-1500, 5605), (1500, 5605)], M1)
    net(1, [(-2220, 6895), (-220, 6895), (220, 6895), (2220, 6895)], 0)
    canvas.wire("met2", [(0, 0), (0, 6895)], M2)
    # clkb in two mirrored trunks
    for s in (1, -1):
        net(s, [(0, 1750), (0, 7500), (-855, TAIL + 540)], -500)
        net(s, [(-3370, 4605)], -500)

    # StrongARM
    net(1, [(-2590, 3650), (0, 3650), (2590, 3650)])                       # sum
    for s, lines in ((1, (L3B, L2T)), (-1, (L2B, L3T))):
        net(s, [(-2000, 5050), (-1440, 5050), (-2880, 7500)], -2880)      # x_p
        net(s, [(-1220, 2355), (-1000, 5050), (-2000, 7500), (-1000, 7500), (-1570, 10145)], -960)
        net(s, [(-1440, 1750), (-2220, 2355), (-2570, 9145), (-1350, 11000)], -1680)  # reset
        net(s, [(-3350, 9850), (-2350, 9850)])                            # stackp
        net(s, [(-3150, 3750), (-2295, 5605)], -4200, rails=lines)          # pre_p
        canvas.wire("met2", [(s * -4200, 5605), (s * -4200, 6720)], M2)
    # reset_b and set_b cross between the gate rows on separate heights
    canvas.wire("met1", [(-960, CROSS_1), (1220, CROSS_1)], 200)
    canvas.via(-960, CROSS_1, "met1", "met2")
    canvas.via(1220, CROSS_1, "li", "met1")
    canvas.wire("met1", [(960, CROSS_2), (-1220, CROSS_2)], 200)
    canvas.via(960, CROSS_2, "met1", "met2")
    canvas.via(-1220, CROSS_2, "li", "met1")

    # SR latch: each output has its own trunk and a jumper on the other side
    for s, (cross, port) in ((1, (CROSS_3, -1300)), (-1, (CROSS_4, 1300))):
        net(s, [(-3000, 1750), (-2440, 1750), (-3790, 11000)], -3790, rails=(cross,))
        net(-s, [(-3220, 2355), (-3570, 9145)], -3350, rails=(cross,))
        canvas.wire("met1", [(s * -3790, cross), (s * 3350, cross)], 200)
        canvas.via(port, cross, "met1", "met2")
        canvas.wire("met2", [(port, 0), (port, cross)], M2)

    # preamplifier tail
    net(1, [(0, TAIL + 935)], 0, rails=(L1B, L1T))

    # integrating capacitors, top plate on pre_p / pre_n
    for s in (1, -1):
        Mim(canvas, -4740 if s > 0 else 740, 1000, 4, 4)
        canvas.wire("met4", [(s * -4200, 4500), (s * -4200, 6720)], 400)
        canvas.via(s * -4200, 6720, "met2", "met4")
        # one rectangle from the capm to the rail, because Magic takes any other met3 edge
        # near the capm as unrelated metal
        canvas.box("met3", s * -4880, 35, s * -600, 1000)
        canvas.via(s * -3000, 400, "met1", "met3", columns=2)

    draw_pair(canvas)

    canvas.cell.transform(db.Trans(HALF, 0))
    canvas.ports = {
        "inp": (0 + 180, INP_Y, "met2"),
        "inn": (2 * HALF - 180, INN_Y, "met2"),
        "clk": (HALF, 150, "met2"),
        "outp": (HALF - 1300, 150, "met2"),
        "outn": (HALF + 1300, 150, "met2"),
        "vdd": (HALF - 2500, TOP - 300, "met1"),
        "vss": (HALF - 2500, 300, "met1"),
    }
    if labels:
        for name, (x, y, layer) in canvas.ports.items():
            canvas.label(layer, name, x, y)
    return canvas


def draw_pair(canvas):
    """Input pair: D [A B] [A B] D over D [B A] [B A] D, A on inp, each pair of units sharing the tail."""
    pitch = 290 + UNIT_L                       # strip to strip
    unit = 290 + pitch                         # one unit's diffusion
    island = 290 + 2 * pitch                   # an A unit and a B unit on one tail strip
    dummy = 135 + island + 270                 # inner corner of the right dummy
    outer = dummy + unit
    tap_x = outer + 545
    jumper = dummy + 25

    # unit corners, strip and gate centres of the right half; the left half mirrors them
    corners = (-135 - island, -135 - island + pitch, 135, 135 + pitch)
    strips = (280, 280 + pitch, 280 + 2 * pitch)
    inner_gate = 135 + 290 + UNIT_L // 2
    outer_gate = inner_gate + pitch
    dummy_gate = dummy + 290 + UNIT_L // 2

    canvas.box("psdm", -outer - 125, ROW_B - 125, outer + 125, ROW_T + UNIT_W + 125)
    canvas.box("lvtn", -outer - 180, ROW_B - 180, outer + 180, ROW_T + UNIT_W + 180)
    for y, gate in ((ROW_T, "bottom"), (ROW_B, "top")):
        for x0 in corners + (-outer, dummy):
            Mos(canvas, x0, y, "p", PAIR_W, PAIR_L, lvt=True, gate=gate, implant=False)
        # gate straps of a shared island sit 290 nm apart; one npc covers both
        pad = y - 355 if gate == "bottom" else y + UNIT_W + 355
        for x0 in corners[0::2]:
            canvas.box("npc", x0 + 190, pad - 185, x0 + 100 + 2 * pitch, pad + 185)

    # dummies tied to vdd through the well taps at the row ends
    span = TOP_TAP - 295 - ROW_B
    for s in (1, -1):
        # ends short of the top tap so that the two contact grids stay apart
        tap(canvas, s * tap_x - 145, ROW_B, span / 1000, "n", vertical=True)
        canvas.box("li", s * tap_x - 85, ROW_B + span, s * tap_x + 85, TOP_TAP + 100)
        canvas.box("nsdm", s * tap_x - 270, ROW_B + span, s * tap_x + 270, TOP_TAP)
        for y in (ROW_T, ROW_B):
            middle = y + UNIT_W // 2
            canvas.box("li", s * tap_x, middle - 85, s * (dummy + 60), middle + 85)
        for y in (ROW_T - 355, ROW_B + UNIT_W + 355):
            canvas.box("li", s * tap_x, y - 85, s * dummy_gate, y + 85)

    # gates: inp on the upper channel line, inn on the lower one
    # Wiring here loads the array's top plates, and inp to inn counts twice because the plates
    # move in antiphase. The channel is tall enough to keep each line clear of the other net's
    # gate pads, and only three stubs cross the other net's line, the fewest that this order
    # of gates allows.
    top_pad, bottom_pad = ROW_T - 355, ROW_B + UNIT_W + 355
    for x in (-outer_gate, inner_gate):        # inp, top row
        canvas.box("li", x - 85, INP_LINE, x + 85, top_pad)
        canvas.via(x, INP_LINE, "li", "met1")
    # inp, bottom row, under the tail trunk
    canvas.box("li", -inner_gate - 85, bottom_pad - 165, 85, bottom_pad + 5)
    canvas.box("li", -85, bottom_pad - 165, 85, INP_LINE)
    canvas.via(0, INP_LINE, "li", "met1")
    canvas.box("li", outer_gate - 85, bottom_pad, outer_gate + 85, INP_LINE)
    canvas.via(outer_gate, INP_LINE, "li", "met1")
    for x in (-outer_gate, inner_gate):        # inn, bottom row
        canvas.box("li", x - 85, bottom_pad, x + 85, INN_LINE)
        canvas.via(x, INN_LINE, "li", "met1")
    canvas.box("li", -inner_gate - 85, INN_LINE, -inner_gate + 85, top_pad)     # inn, top row
    canvas.via(-inner_gate, INN_LINE, "li", "met1")
    # inn, top row, stepped to the dummy
    canvas.box("li", outer_gate - 85, top_pad - 5, jumper + 85, top_pad + 165)
    canvas.box("li", jumper - 85, INN_LINE, jumper + 85, top_pad + 165)
    canvas.via(jumper, INN_LINE, "li", "met1")

    # lines out to the ports
    canvas.wire("met1", [(-HALF + 180, INP_LINE), (outer_gate, INP_LINE)], 140)
    canvas.wire("met1", [(-outer_gate, INN_LINE), (HALF - 180, INN_LINE)], 140)
    canvas.via(-HALF + 180, INP_LINE, "met1", "met2")
    canvas.wire("met2", [(-HALF + 180, INP_LINE), (-HALF + 180, INP_Y)], 140)
    canvas.via(HALF - 180, INN_LINE, "met1", "met2")
    canvas.wire("met2", [(HALF - 180, INN_LINE), (HALF - 180, INN_Y)], 140)

    # sources and drains onto the lines above and below the rows
    first, tail, last = strips
    top = {-last: L2T, -tail: L1T, -first: L3T, first: L2T, tail: L1T, last: L3T}
    bottom = {-last: L2B, -tail: L1B, -first: L3B, first: L2B, tail: L1B, last: L3B}
    for x, line in top.items():
        canvas.box("li", x - 85, ROW_T + UNIT_W, x + 85, line)
        canvas.via(x, line, "li", "met1")
    for x, line in bottom.items():
        canvas.box("li", x - 85, line, x + 85, ROW_B)
        canvas.via(x, line, "li", "met1")
    for line, x1, x2 in ((L1T, -tail, tail), (L2T, -4200, first), (L3T, -first, 4200),
                         (L1B, -tail, tail), (L2B, -last, 4200), (L3B, -4200, last)):
        canvas.wire("met1", [(x1, line), (x2, line)], M1)
