"""Drawing of sky130 devices, contacts and wires on the kit's GDS layers, for the core's script."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

# cut size, cut spacing, enclosure below, enclosure above (nm); the larger end enclosure of
# each rule goes on two opposite sides
CUTS = {
    "licon": ("diff", "li", 170, 170, (60, 60), (0, 80)),
    "mcon": ("li", "met1", 170, 190, (0, 0), (30, 60)),
    "via": ("met1", "met2", 150, 170, (55, 85), (55, 85)),
    "via2": ("met2", "met3", 200, 200, (40, 85), (65, 65)),
    "via3": ("met3", "met4", 200, 200, (60, 90), (65, 65)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
MIN_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}

LICON = 170
LICON_SPACE = 170
SD_LENGTH = 290      # licon, 60 nm of diff on its outer side and 60 nm to the gate
DIFF_ENCLOSURE = 60
POLY_ENDCAP = 130
STRAP_GAP = 220      # diff edge to gate strap, so the gate contact's li clears the S/D li
STRAP_HEIGHT = 270
IMPLANT_ENCLOSURE = 125
LVTN_ENCLOSURE = 180
NWELL_ENCLOSURE = 180


def nm(value):
    return int(round(value * 1000))


def centre(box):
    return (box.left + box.right) // 2


def middle(box):
    return (box.bottom + box.top) // 2


def strap(canvas, strip, low, high, half):
    """met1 along a S/D strip, contacted over the diffusion, 2 x half wide."""
    canvas.cuts("mcon", strip.left, strip.bottom + 100, strip.right, strip.top - 100)
    x = centre(strip)
    canvas.box("met1", x - half, min(low, strip.bottom + 40), x + half, max(high, strip.top - 40))


class Canvas:
    """A cell and its layout, with boxes given in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def label(self, layer, text, x, y, half=100):
        """A port: pin shape and text on the layer's label purpose."""
        self.box(f"{layer}_pin", x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layers[f"{layer}_label"]).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def place(self, other, x, y, mirror=False):
        """An instance of another canvas; mirror flips it about the y axis."""
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        return self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    def bbox(self):
        return self.cell.bbox()

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred."""
        size, space = CUTS[cut][2], CUTS[cut][3]
        count_x = max(1, (x2 - x1 + space) // (size + space))
        count_y = max(1, (y2 - y1 + space) // (size + space))
        start_x = (x1 + x2 - count_x * size - (count_x - 1) * space) // 2
        start_y = (y1 + y2 - count_y * size - (count_y - 1) * space) // 2
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return count_x * count_y

    def via(self, x, y, lower, upper, columns=1, rows=1):
        """A stack of cuts centred on (x, y) from lower to upper, each metal enclosing them."""
        low, high = STACK.index(lower), STACK.index(upper)
        for level in range(low, high):
            cut = CUT_ABOVE[STACK[level]]
            below, above, size, space, enc_below, enc_above = CUTS[cut]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            x1, y1 = x - width // 2, y - height // 2
            self.cuts(cut, x1, y1, x1 + width, y1 + height)
            for metal, (side, end) in ((below, enc_below), (above, enc_above)):
                pad_x = max(width + 2 * end, MIN_WIDTH[metal])
                pad_y = max(height + 2 * side, MIN_WIDTH[metal], -(-MIN_AREA[metal] // pad_x))
                pad_x, pad_y = -(-pad_x // 10) * 10, -(-pad_y // 10) * 10
                self.box(metal, x - pad_x // 2, y - pad_y // 2, x - pad_x // 2 + pad_x, y - pad_y // 2 + pad_y)

    def wire(self, layer, points, width=None):
        """A Manhattan path through the points, as boxes with square ends of half the width."""
        width = width or max(MIN_WIDTH[layer], 170 if layer != "li" else 170)
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{layer} wire from {(x1, y1)} to {(x2, y2)} is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Mos:
    """A MOSFET with vertical gates, drawn from (x, y) at its diffusion's lower left corner.
    Strips alternate source and drain from the left. Terminal boxes are on li."""

    def __init__(self, canvas, x, y, kind, w, l, fingers=1, lvt=False, gate="top", implant=True):
        self.kind, self.w, self.l, self.fingers = kind, nm(w), nm(l), fingers
        width, length = self.w, self.l
        total = (fingers + 1) * SD_LENGTH + fingers * length
        self.diff = canvas.box("diff", x, y, x + total, y + width)

        # source and drain strips
        self.strips = []
        rows = max(1, (width - 2 * DIFF_ENCLOSURE + LICON_SPACE) // (LICON + LICON_SPACE))
        column = rows * LICON + (rows - 1) * LICON_SPACE
        bottom = y + (width - column) // 2
        for index in range(fingers + 1):
            left = x + index * (SD_LENGTH + length) + (SD_LENGTH - LICON) // 2
            for row in range(rows):
                low = bottom + row * (LICON + LICON_SPACE)
                canvas.box("licon", left, low, left + LICON, low + LICON)
            strip = canvas.box("li", left, min(bottom - 80, y), left + LICON, max(bottom + column + 80, y + width))
            self.strips.append(strip)
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

        # gates and their strap
        self.gates = []
        self.gate_pads = []
        lefts = [x + SD_LENGTH + index * (SD_LENGTH + length) for index in range(fingers)]
        sides = ["top", "bottom"] if gate == "both" else [gate]
        reach_low = y - POLY_ENDCAP
        reach_high = y + width + POLY_ENDCAP
        for side in sides:
            if side == "top":
                strap_low = y + width + STRAP_GAP
                reach_high = strap_low + STRAP_HEIGHT
            else:
                strap_low = y - STRAP_GAP - STRAP_HEIGHT
                reach_low = strap_low
            contact_low = strap_low + (STRAP_HEIGHT - LICON) // 2
            half = LICON // 2 + 80
            strap_left = min(lefts[0], lefts[0] + length // 2 - half)
            strap_right = max(lefts[-1] + length, lefts[-1] + length // 2 + half)
            canvas.box("poly", strap_left, strap_low, strap_right, strap_low + STRAP_HEIGHT)
            canvas.box("npc", strap_left - 100, contact_low - 100, strap_right + 100, contact_low + LICON + 100)
            for left in lefts:
                middle = left + length // 2
                canvas.box("licon", middle - LICON // 2, contact_low, middle + LICON // 2, contact_low + LICON)
                self.gate_pads.append(canvas.box("li", middle - LICON // 2, contact_low - 80,
                                                 middle + LICON // 2, contact_low + LICON + 80)
                                      )
        for left in lefts:
            self.gates.append(canvas.box("poly", left, reach_low, left + length, reach_high))

        # implant and threshold
        if implant:
            canvas.box("nsdm" if kind == "n" else "psdm", x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
                       x + total + IMPLANT_ENCLOSURE, y + width + IMPLANT_ENCLOSURE)
        if lvt:
            canvas.box("lvtn", x - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE, x + total + LVTN_ENCLOSURE,
                       y + width + LVTN_ENCLOSURE)
        self.outline = db.Box(x, reach_low, x + total, reach_high)


def tap(canvas, x, y, length, kind, vertical=False):
    """A tap strip from (x, y): p tap for the substrate, n tap for a well. Returns its li box."""
    across = LICON + 2 * DIFF_ENCLOSURE
    along = nm(length)
    x2, y2 = (x + across, y + along) if vertical else (x + along, y + across)
    canvas.box("tap", x, y, x2, y2)
    canvas.box("psdm" if kind == "p" else "nsdm", x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
               x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    # the tap encloses its contacts by 120 nm along the strip
    if vertical:
        canvas.cuts("licon", x + DIFF_ENCLOSURE, y + 120, x2 - DIFF_ENCLOSURE, y2 - 120)
        return canvas.box("li", x + DIFF_ENCLOSURE, y, x2 - DIFF_ENCLOSURE, y2)
    canvas.cuts("licon", x + 120, y + DIFF_ENCLOSURE, x2 - 120, y2 - DIFF_ENCLOSURE)
    return canvas.box("li", x, y + DIFF_ENCLOSURE, x2, y2 - DIFF_ENCLOSURE)


class Mim:
    """A cap_mim_m3_1 of w x l um with its capm corner at (x, y): top plate on met4, bottom on met3."""

    def __init__(self, canvas, x, y, w, l):
        width, length = nm(w), nm(l)
        self.capm = canvas.box("capm", x, y, x + width, y + length)
        self.bottom = canvas.box("met3", x - 140, y - 140, x + width + 140, y + length + 140)
        canvas.cuts("via3", x + 200, y + 200, x + width - 200, y + length - 200)
        self.top = canvas.box("met4", x + 100, y + 100, x + width - 100, y + length - 100)
