# Bootstrapped sampling switch (design/bootswitch.spice) for the core's script.

from devices import Canvas, Mim, Mos, centre, middle, strap, tap

WIDTH = 23400
HEIGHT = 16000
ROW = 1600          # n row diffusion bottom
P_TOP = 14000       # vdd-well p devices hang from here

# channel tracks on met1
TRACKB = 8800
TRACK = 9400
LATE1 = 10000
PGATE = 10000
LATE = 10600
GATE = 6700
TOP = 7300
LIP = 1340          # bottom-plate via2 row under the boot cap
IN = 900            # input bar on met2
PLATE_PADS = (2000, 3070, 4130, 5200)   # contact rows on the switch's plate strips
CHARGE_VDD = 8300   # recharge device's vdd strips
RING_STRAP = 9565   # top side of the boost well's guard ring


def plate_pad(canvas, x, y):
    """One mcon under one via on a S/D strip, with minimum met1 and met2 pads."""
    canvas.box("mcon", x - 85, y - 85, x + 85, y + 85)
    canvas.box("met1", x - 160, y - 130, x + 160, y + 130)
    canvas.box("via", x - 75, y - 75, x + 75, y + 75)
    canvas.box("met2", x - 130, y - 160, x + 130, y + 160)


def vertical(canvas, x, y1, y2, layer="met2", width=200):
    canvas.wire(layer, [(x, y1), (x, y2)], width)


def inverter(canvas, n, p, gate_x, line):
    """Gates joined on met2 at gate_x, both drains brought to the met1 line at height line."""
    low = stub(canvas, n.gate_pads[0], gate_x)
    stub(canvas, p.gate_pads[0], gate_x)
    vertical(canvas, gate_x, low, middle(p.gate_pads[0]))
    drain = centre(n.drains[0])
    canvas.via(drain, 1810, "li", "met2")
    vertical(canvas, drain, 1810, line)
    drain = centre(p.drains[0])
    canvas.via(drain, 13790, "li", "met2")
    vertical(canvas, drain, line, 13790)


def horizontal(canvas, y, x1, x2, layer="met1", width=300):
    canvas.wire(layer, [(x1, y), (x2, y)], width)


def stub(canvas, pad, x):
    """A gate pad taken to met2 at x over a met1 stub."""
    y = middle(pad)
    canvas.via(centre(pad), y, "li", "met1")
    horizontal(canvas, y, centre(pad), x, width=290)
    canvas.via(x, y, "met1", "met2")
    return y


def guard_ring(canvas, x1, y1, x2, y2):
    """A p+ tap ring on vss around a well, 290 nm wide, outer edges given.

    The gate and pgate tracks cross its lower left on met1, so the ring is continuous in tap and
    li, and strapped on met1 along its top, its right side and the left side above the gate track.
    """
    width = 290
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for left, bottom, right, top in sides:
        canvas.box("tap", left, bottom, right, top)
        canvas.box("psdm", left - 125, bottom - 125, right + 125, top + 125)
    inner = 60
    canvas.box("li", x1 + inner, y1 + inner, x2 - inner, y1 + width - inner)
    canvas.box("li", x1 + inner, y2 - width + inner, x2 - inner, y2 - inner)
    canvas.box("li", x1 + inner, y1 + inner, x1 + width - inner, y2 - inner)
    canvas.box("li", x2 - width + inner, y1 + inner, x2 - inner, y2 - inner)
    for left, bottom, right, top in sides[:2]:
        canvas.cuts("licon", left + 120, bottom + inner, right - 120, top - inner)
    for left, bottom, right, top in sides[2:]:
        canvas.cuts("licon", left + inner, bottom + 180, right - inner, top - 180)

    strap_low = GATE + 150 + 140
    canvas.box("met1", x1, y2 - width, x2, y2)
    canvas.box("met1", x2 - width, y1, x2, y2)
    canvas.box("met1", x1, strap_low, x1 + width, y2)
    canvas.cuts("mcon", x1 + width + 200, y2 - width + inner, x2 - width - 200, y2 - inner)
    canvas.cuts("mcon", x2 - width + inner, y1 + inner, x2 - inner, y2 - inner)
    canvas.cuts("mcon", x1 + inner, strap_low + 60, x1 + width - inner, y2 - inner)


def draw(layout, labels=False):
    c = Canvas(layout, "bootswitch")

    # n row
    invn = Mos(c, 700, ROW, "n", 0.42, 0.3)
    slown = Mos(c, 2300, ROW, "n", 0.42, 0.15)
    laten = Mos(c, 3900, ROW, "n", 0.42, 0.15)
    hold = Mos(c, 5500, ROW, "n", 2, 0.15)
    start = Mos(c, 12400, ROW, "n", 0.42, 0.5)
    discharge = Mos(c, 14200, ROW, "n", 6, 0.15)
    cascode = Mos(c, 15630, ROW, "n", 4, 0.15, fingers=2)
    follow = Mos(c, 17500, ROW, "n", 0.42, 0.5)
    sample = Mos(c, 19280, ROW, "n", 2, 0.15)                  # xinput
    switch = Mos(c, 20710, ROW, "n", 4, 0.15, fingers=4)

    # vdd-well p row, gates below
    slow = Mos(c, 700, P_TOP - 420, "p", 0.42, 1, gate="bottom")
    slowp = Mos(c, 2950, P_TOP - 420, "p", 0.42, 0.15, gate="bottom")
    latep = Mos(c, 4350, P_TOP - 420, "p", 0.42, 0.15, gate="bottom")
    invp = Mos(c, 6600, P_TOP - 2000, "p", 2, 0.15, gate="bottom")
    release = Mos(c, 16200, P_TOP - 840, "p", 0.84, 0.15, gate="bottom")
    c.box("nwell", 520, 11300, 17110, 15920)

    # boost well on the top plate
    top_tap = tap(c, 18700, 7400, 1.6, "n", vertical=True)
    boost = Mos(c, 19500, 7600, "p", 1, 0.15)                  # xtop
    charge = Mos(c, 20900, 7600, "p", 1, 0.15, fingers=2)      # vdd on the outer strips
    c.box("nwell", 18520, 7150, 22660, 9200)
    guard_ring(c, 17930, 6560, 23140, 9710)

    # caps
    boot = Mim(c, 3920, 1600, 14, 14)
    delay = Mim(c, 440, 11900, 2, 2)
    soften = Mim(c, 20540, 13000, 2, 2)

    # rails and ties
    c.box("met1", 0, 0, WIDTH, 600)
    ground = tap(c, 300, 155, (WIDTH - 600) / 1000, "p")
    c.cuts("mcon", ground.left, ground.bottom, ground.right, ground.top)
    c.box("met1", 0, HEIGHT - 600, WIDTH, HEIGHT)
    supply = tap(c, 700, 15450, 16.1, "n")
    c.cuts("mcon", supply.left, supply.bottom, supply.right, supply.top)

    # n sources to the vss tap
    for mos in (invn, slown, laten, hold, discharge):
        source = mos.sources[0]
        c.box("li", source.left, ground.top, source.right, source.bottom)
    strap(c, discharge.sources[0], 300, discharge.sources[0].top - 60, 115)

    # p sources to the n tap
    for mos in (slow, latep, invp, release):
        source = mos.sources[0]
        c.box("li", source.left, source.top, source.right, supply.bottom)
    strap(c, invp.sources[0], invp.sources[0].bottom + 50, HEIGHT - 300, 115)

    # track inverter
    x = stub(c, invn.gate_pads[0], 900)
    vertical(c, 900, x, TRACK)
    drain = centre(invn.drains[0])
    c.via(drain, 1810, "li", "met2")
    vertical(c, drain, 1810, TRACKB)
    y = stub(c, invp.gate_pads[0], 6500)
    vertical(c, 6500, y, TRACK)
    drain = centre(invp.drains[0])
    c.via(drain, 12300, "li", "met2")
    vertical(c, drain, 12300, TRACKB)

    # late release chain
    inverter(c, slown, slowp, 2450, LATE1)
    c.box("li", slow.drains[0].left, P_TOP - 170, slowp.sources[0].right, P_TOP + 170)
    inverter(c, laten, latep, 4050, LATE)
    y = middle(hold.gate_pads[0])
    c.via(centre(hold.gate_pads[0]), y, "li", "met2")
    vertical(c, centre(hold.gate_pads[0]), y, LATE)

    # slow's gate and the delay cap's bottom plate on vss
    stub(c, slow.gate_pads[0], 300)
    c.box("met3", 300, 14040, 2580, 14400)
    c.via(500, 14220, "met2", "met3")
    vertical(c, 300, LIP, 14220)
    c.via(300, LIP, "met1", "met2")
    vertical(c, 300, 300, LIP, "met1")

    # delay cap's top plate
    c.box("met4", 1000, LATE1, 1400, delay.top.bottom + 100)
    c.via(1200, LATE1, "met1", "met4")

    # tracks
    horizontal(c, TRACKB, centre(invn.drains[0]), 14565)
    for x in (centre(invn.drains[0]), 2450, centre(invp.drains[0]), 14565):
        c.via(x, TRACKB, "met1", "met2")
    horizontal(c, TRACK, 900, 16250)
    for x in (900, 6500, 8000, 12740, 16250):
        c.via(x, TRACK, "met1", "met2")
    horizontal(c, LATE1, 1200, 4050)
    for x in (centre(slown.drains[0]), centre(slowp.drains[0]), 4050):
        c.via(x, LATE1, "met1", "met2")
    horizontal(c, LATE, centre(laten.drains[0]), centre(hold.gate_pads[0]))
    for x in (centre(laten.drains[0]), centre(latep.drains[0]), centre(hold.gate_pads[0])):
        c.via(x, LATE, "met1", "met2")
    c.box("met2", centre(laten.drains[0]), LATE - 130, centre(latep.drains[0]), LATE + 130)

    # track port
    c.box("met2", 7900, TRACK, 8100, HEIGHT)

    # bottom plate
    # Magic wants via2 0.1 um clear of the capm, so the drains reach the plate in a row below it.
    # The row runs solid into the plate, because Magic also flags met3 facing the capm across a gap.
    c.box("met3", 17400, LIP - 365, 20030, LIP + 365)
    for strip in (hold.drains[0], start.sources[0], follow.drains[0], sample.drains[0]):
        c.box("li", strip.left, LIP - 165, strip.right, strip.bottom)
        c.via(centre(strip), LIP, "li", "met3")

    # start and follow devices on pgate
    y = stub(c, start.gate_pads[0], 12740)
    vertical(c, 12740, y, TRACK)
    y = stub(c, follow.gate_pads[0], 18240)
    vertical(c, 18240, y, GATE)
    for strip in (start.drains[0], follow.sources[0]):
        c.via(centre(strip), 1810, "li", "met2")
        vertical(c, centre(strip), 1810, PGATE)

    # discharge and cascode, joined on mid below the row
    c.via(14565, middle(discharge.gate_pads[0]), "li", "met2")
    vertical(c, 14565, middle(discharge.gate_pads[0]), TRACKB)
    strap(c, discharge.drains[0], 1250, discharge.drains[0].top - 60, 115)
    for strip in cascode.sources:
        strap(c, strip, 1250, strip.top - 60, 115)
    strap(c, cascode.drains[0], 1660, cascode.drains[0].top - 60, 115)
    c.box("met1", centre(discharge.drains[0]) - 115, 1250, centre(cascode.sources[1]) + 115, 1480)
    for pad in cascode.gate_pads:
        c.via(centre(pad), middle(pad), "li", "met1")
    c.box("met1", 15540, 5810, 16520, 6100)
    c.via(15700, 5955, "met1", "met2")
    vertical(c, 15700, 5955, HEIGHT - 300)
    c.via(15700, HEIGHT - 300, "met1", "met2")
    c.via(16215, 5300, "met1", "met2")
    vertical(c, 16215, 5300, GATE)

    # release
    y = stub(c, release.gate_pads[0], 16250)
    vertical(c, 16250, TRACK, y)
    drain = centre(release.drains[0])
    c.via(drain, 13580, "li", "met2")
    vertical(c, drain, PGATE, 13580)

    # input device and switch
    source = sample.sources[0]
    c.box("li", source.left, IN - 165, source.right, source.bottom)
    c.via(centre(source), IN, "li", "met2")
    y = middle(sample.gate_pads[0])
    c.via(19645, y, "li", "met2")
    vertical(c, 19645, y, GATE)
    for strip in switch.sources:
        strap(c, strip, IN - 130, strip.top - 60, 115)
        c.via(centre(strip), IN, "met1", "met2")

    # plate strips on met2
    # Full met1 straps on the plate's strips faced the input's straps 0.21 um apart along every
    # finger. Four stacked contacts a strip on a narrow met2 strap leave only short met1 pads facing
    # them, and keep the strip's series resistance where the single-via strap had it (about 5.7 ohm).
    for strip in switch.drains:
        x = centre(strip)
        for y in PLATE_PADS:
            plate_pad(c, x, y)
        c.box("met2", x - 70, PLATE_PADS[0], x + 70, PLATE_PADS[-1])
    c.box("met2", centre(switch.drains[0]), 3460, WIDTH, 3740)
    c.box("met2", 0, IN - 140, centre(switch.sources[-1]), IN + 140)
    for pad in switch.gate_pads:
        c.via(centre(pad), middle(pad), "li", "met1")
    c.box("met1", 21000, 5810, 22470, GATE + 115)

    # gate node
    horizontal(c, GATE, 16215, 22470)
    for x in (16215, 18240, 19645, 20085, centre(charge.gate_pads[-1])):
        c.via(x, GATE, "met1", "met2")
    c.box("met2", 19645, GATE - 130, 20085, GATE + 130)

    # boost well: top plate, xtop and xcharge
    for strip in (boost.sources[0], charge.drains[0]):
        c.box("li", strip.left, TOP - 165, strip.right, strip.bottom)
        c.via(centre(strip), TOP, "li", "met1")
    c.box("li", top_tap.left, TOP - 165, top_tap.right, top_tap.bottom)
    c.via(centre(top_tap), TOP, "li", "met1")
    horizontal(c, TOP, 18700, centre(charge.drains[0]), width=300)

    # top plate out to the well, 1.2 um clear of the bottom plate
    c.box("met4", 17700, TOP - 365, 19615, TOP + 365)
    c.via(19450, TOP, "met1", "met4")
    c.via(20085, 8100, "li", "met2")
    vertical(c, 20085, GATE, 8100)
    y = middle(boost.gate_pads[0])
    c.via(19865, y, "li", "met2")
    vertical(c, 19865, y, PGATE)
    # The gate drop sits over an input strip of the switch, not over a plate strip.
    y = middle(charge.gate_pads[-1])
    x = centre(charge.gate_pads[-1])
    c.via(x, y, "li", "met2")
    vertical(c, x, GATE, y)

    # recharge device's vdd strips, joined on met1 below its gate strap and taken up at 22335
    for strip in charge.sources:
        c.via(centre(strip), CHARGE_VDD, "li", "met1")
    horizontal(c, CHARGE_VDD, centre(charge.sources[0]), 22335, width=290)
    c.via(22335, CHARGE_VDD, "met1", "met2")
    vertical(c, 22335, CHARGE_VDD, HEIGHT - 300)
    c.via(22335, HEIGHT - 300, "met1", "met2")

    # pgate track and the soften cap
    horizontal(c, PGATE, centre(start.drains[0]), 20900)
    for x in (centre(start.drains[0]), centre(release.drains[0]), centre(follow.sources[0]), 19865):
        c.via(x, PGATE, "met1", "met2")
    c.box("met4", 20700, PGATE, 21100, soften.top.bottom + 100)
    c.via(20900, PGATE, "met1", "met4")

    # guard ring onto the vss line of the soften cap
    c.via(18950, RING_STRAP, "met1", "met2")

    # soften cap's bottom plate down to vss
    c.box("met3", 20400, 15140, 22680, 15500)
    c.via(20600, 15320, "met2", "met3")
    horizontal(c, 15320, 18950, 20600, "met2", 280)
    vertical(c, 18950, LIP, 15320)
    c.via(18950, LIP, "met1", "met2")
    vertical(c, 18950, 300, LIP, "met1")

    c.ports = {
        "in": (100, IN, "met2"),
        "out": (WIDTH - 100, 3600, "met2"),
        "track": (8000, HEIGHT - 100, "met2"),
        "vdd": (100, HEIGHT - 300, "met1"),
        "vss": (100, 300, "met1"),
    }
    if labels:
        for name, (x, y, layer) in c.ports.items():
            c.label(layer, name, x, y)
    return c

