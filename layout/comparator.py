# ------------------------------------------------------------------------------
# comparator.py       layout of the double-tail comparator
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds")

# ------------------------------------------------------------------------------
# Layers (sky130A.map) and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

SD      = 0.30      # source or drain strip, one contact column
CUT     = 0.17      # licon and mcon
HEAD    = 0.32      # diffusion edge to gate-contact centre (licon.14 with psdm.5a)
TAP     = 0.29      # tap ring width

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2, side=1):
    x1, x2 = side * x1, side * x2
    top.shapes(index[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def centred(layer, x, y, width, height, side=1):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, side)


def label(layer, text, x, y, side=1):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, nm(side * x), nm(y)))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def row_of(start, stop, pitch, size):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def strip(x, y1, y2, side=1, metal=True, margin=0.06):
    """Contact column on diffusion or tap: licons, li, mcons and met1."""
    for y in row_of(y1 + margin, y2 - margin, 0.34, CUT):
        centred("licon", x, y, CUT, CUT, side)
    low, high = y1 - 0.02, y2 + 0.02
    if high - low < 0.36:
        low, high = (y1 + y2) / 2 - 0.18, (y1 + y2) / 2 + 0.18
    rect("li", x - 0.085, low, x + 0.085, high, side)
    if metal:
        ys = row_of(low, high, 0.36, CUT)
        for y in ys:
            centred("mcon", x, y, CUT, CUT, side)
        if len(ys) == 1:
            centred("met1", x, ys[0], 0.29, 0.29, side)
        else:
            rect("met1", x - 0.13, ys[0] - 0.145, x + 0.13, ys[-1] + 0.145, side)


def poly_contact(x, y, side=1, width=0.27, across=False, npc=True):
    """Poly head with licon, npc and li, contact centred at (x, y)."""
    centred("poly", x, y, max(width, 0.27), 0.33, side)
    centred("licon", x, y, CUT, CUT, side)
    if npc:
        centred("npc", x, y, 0.37, 0.37, side)
    if across:
        centred("li", x, y, 0.37, CUT, side)
    else:
        centred("li", x, y, CUT, 0.37, side)


def stack(x, y, upto, side=1):
    """mcon, via and via2 at one point, from li up to the named metal."""
    centred("mcon", x, y, CUT, CUT, side)
    centred("met1", x, y, 0.26, 0.34, side)
    if upto in ("met2", "met3"):
        centred("via", x, y, 0.15, 0.15, side)
        centred("met2", x, y, 0.37, 0.34, side)
    if upto == "met3":
        centred("via2", x, y, 0.2, 0.2, side)
        centred("met3", x, y, 0.33, 0.33, side)


def via(x, y, side=1):
    """via between met1 and met2 on existing wires."""
    centred("via", x, y, 0.15, 0.15, side)
    centred("met1", x, y, 0.26, 0.32, side)
    centred("met2", x, y, 0.32, 0.26, side)


def via2(x, y, side=1):
    centred("via2", x, y, 0.2, 0.2, side)
    centred("met2", x, y, 0.37, 0.28, side)
    centred("met3", x, y, 0.33, 0.33, side)


# ------------------------------------------------------------------------------
# Transistor with one gate
# ------------------------------------------------------------------------------

def mos(x, y, width, length, head, side=1, sd=SD, reach=0.45):
    """Gate centred at x, diffusion from y to y + width, gate contact on the
    'top' or 'bottom' (or 'none'). Returns the strip centres and the contact
    height. The contact sits 0.45 um out, so its met1 clears the strips'."""
    left, right = x - length / 2 - sd, x + length / 2 + sd
    rect("diff", left, y, right, y + width, side)
    strip(left + sd / 2, y, y + width, side)
    strip(right - sd / 2, y, y + width, side)
    low, high = y - 0.13, y + width + 0.13
    contact = None
    if head == "top":
        contact = high = y + width + reach
    elif head == "bottom":
        contact = low = y - reach
    rect("poly", x - length / 2, low, x + length / 2, high, side)
    if contact is not None:
        poly_contact(x, contact, side, length)
    return left + sd / 2, right - sd / 2, contact


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

FINGER  = 13.0
DUMMY   = 1.0                       # dummy-row width
GATES   = [-1.695, -0.675, -0.225, 0.225, 0.675, 1.695]
STRIPS  = [-0.90, -0.45, 0.0, 0.45, 0.90]       # between the active gates
SOURCES = (STRIPS[1], STRIPS[3])                # on common
CORE    = 1.05                      # active diffusion half-width
EDGE    = 2.07                      # dummy comb half-width
MIDDLE  = 2.21                      # row 1 to row 2, room for four gate bars
OUTER   = 0.825                     # row to dummy row, room for dummy-gate heads

ring_bottom = 0.60                  # n-tap ring, bottom side
dummy_low = ring_bottom + TAP + 0.6
row2 = dummy_low + DUMMY + OUTER
row1 = row2 + FINGER + MIDDLE
dummy_high = row1 + FINGER + OUTER
ring_top = dummy_high + DUMMY + 0.6
RING_X = 2.72                       # n-tap ring, inner edge
P_RING_X = RING_X + TAP + 0.18 + 0.13
P_RING_TOP = ring_top + TAP + 0.18 + 0.13


def dummy_row(y, facing):
    """Poly comb on field, the gates continued past the row ends."""
    bar = y + DUMMY + HEAD if facing > 0 else y - HEAD
    rect("poly", -EDGE, bar - 0.165, EDGE, bar + 0.165)
    for gate in GATES:
        rect("poly", gate - 0.075, min(bar, y - 0.13), gate + 0.075, max(bar, y + DUMMY + 0.13))


def active_row(y):
    """ABBA or BAAB row between two poly dummies on field.

    The dummies are poly only. A dummy transistor is kept by the extraction
    and simulated like any other device, and the sixteen of a first version
    made every run of the monitor 40% slower. ABBA over BAAB already gives
    each side two outer and two inner fingers."""
    rect("diff", -CORE, y, CORE, y + FINGER)

    # Drains stay on li and take met1 only under their bus via. Full-height
    # met1 beside the common columns put about 6 fF on each integration node.
    for x in STRIPS:
        strip(x, y, y + FINGER, metal=x in SOURCES)
    for gate in GATES[1:5]:
        rect("poly", gate - 0.075, y - 0.13, gate + 0.075, y + FINGER + 0.13)
    for side in (-1, 1):
        rect("poly", 1.62, y - 0.13, 1.77, y + FINGER + 0.13, side)


def pair():
    # rows
    dummy_row(dummy_high, +1)
    active_row(row1)
    active_row(row2)
    dummy_row(dummy_low, -1)

    # gate bars between the rows, inner pair (B of row 1, A of row 2) trapped
    # inside the outer pair, so each inner bar reaches its net through li
    inner1_top = row1 - 0.25
    bars = {
        "inn_row1": (inner1_top - 0.27, inner1_top, 0.35),
        "inp_row1": (inner1_top - 0.75, inner1_top - 0.48, None),
        "inn_row2": (inner1_top - 1.23, inner1_top - 0.96, None),
        "inp_row2": (inner1_top - 1.71, inner1_top - 1.44, 0.35),
    }
    exit_x = EDGE + 0.235 + 0.085
    for name, (low, high, half) in bars.items():
        if half:
            rect("poly", -half, low, half, high)
        elif name == "inp_row1":
            rect("poly", -exit_x - 0.165, low, 0.75, high)
        else:
            rect("poly", -0.75, low, exit_x + 0.165, high)
    low, high, _ = bars["inn_row1"]
    for gate in GATES[2:4]:
        rect("poly", gate - 0.075, high, gate + 0.075, row1)
    low, high, _ = bars["inp_row1"]
    for gate in (GATES[1], GATES[4]):
        rect("poly", gate - 0.075, high - 0.01, gate + 0.075, row1)
    low, high, _ = bars["inn_row2"]
    for gate in (GATES[1], GATES[4]):
        rect("poly", gate - 0.075, row2 + FINGER, gate + 0.075, low + 0.01)
    low, high, _ = bars["inp_row2"]
    for gate in GATES[2:4]:
        rect("poly", gate - 0.075, row2 + FINGER, gate + 0.075, low)

    # li links from the trapped bars to the outer bars
    for net, x, upper, lower in (("inp", -0.17, "inp_row1", "inp_row2"),
                                 ("inn", 0.17, "inn_row1", "inn_row2")):
        y_up = sum(bars[upper][:2]) / 2
        y_down = sum(bars[lower][:2]) / 2
        for y in (y_up, y_down):
            centred("licon", x, y, CUT, CUT)
        rect("li", x - 0.085, y_down - 0.165, x + 0.085, y_up + 0.165)
    rect("npc", -0.40, bars["inp_row2"][0] - 0.05, 0.40, bars["inn_row1"][1] + 0.05)

    # gate exits at the sides, out on met2
    for net, side, bar in (("inp", -1, "inp_row1"), ("inn", 1, "inn_row2")):
        y = sum(bars[bar][:2]) / 2
        centred("licon", exit_x, y, CUT, CUT, side)
        centred("npc", exit_x, y, 0.37, 0.37, side)
        centred("li", exit_x, y, CUT, 0.37, side)
        stack(exit_x, y, "met2", side)
        rect("met2", exit_x, y - 0.13, 4.2, y + 0.13, side)
        label("met2", net, 4.0, y, side)

    # drains: two met2 buses a row, met3 down to the latch stage
    buses = {
        "int_p": (row1 + 9.0, row2 + FINGER - 4.0, [STRIPS[0], STRIPS[4]], [STRIPS[2]]),
        "int_n": (row2 + FINGER - 9.0, row1 + 4.0, [STRIPS[0], STRIPS[4]], [STRIPS[2]]),
    }
    for net, side in (("int_p", -1), ("int_n", 1)):
        outer_y, inner_y, outer_strips, inner_strips = buses[net]
        for y, strips in ((outer_y, outer_strips), (inner_y, inner_strips)):
            rect("met2", -1.35, y - 0.13, 1.35, y + 0.13)
            for x in strips:
                stack(x, y, "met2")
            via2(side * 1.125, y)
        rect("met3", 0.975, INT_Y - 0.165, 1.275, row1 + 9.165, side)

    # common: met1 columns through every row to the n-tap ring
    for x in SOURCES:
        rect("met1", x - 0.13, ring_bottom, x + 0.13, ring_top + TAP)

    # n-tap ring on common inside its own n-well, p-tap guard ring on vss
    ring(RING_X, ring_bottom, ring_top)
    rect("nwell", -RING_X - TAP - 0.18, ring_bottom - 0.18, RING_X + TAP + 0.18, ring_top + TAP + 0.18)
    rect("psdm", -RING_X + 0.125, ring_bottom + TAP + 0.125, RING_X - 0.125, ring_top - 0.125)
    band("nsdm", RING_X, ring_bottom, ring_top)
    ring(P_RING_X, 0.0, P_RING_TOP)
    band("psdm", P_RING_X, 0.0, P_RING_TOP)
    label("met1", "common", 0, ring_top + TAP / 2)
    label("met1", "vss", 0, P_RING_TOP + TAP / 2)

    # common down to the clocked tail
    via(0, ring_bottom + TAP / 2)


def ring(inner, bottom, top_y):
    """Tap ring with contacts, inner half-width 'inner', sides from y = bottom
    (lower side's lower edge) to top_y (upper side's lower edge)."""
    outer = inner + TAP
    for y in (bottom, top_y):
        rect("tap", -outer, y, outer, y + TAP)
        rect("li", -outer, y + 0.06, outer, y + TAP - 0.06)
        rect("met1", -outer, y, outer, y + TAP)
        for x in row_of(-inner + 0.2, inner - 0.2, 0.34, CUT):
            centred("licon", x, y + TAP / 2, CUT, CUT)
        for x in row_of(-inner + 0.2, inner - 0.2, 0.36, CUT):
            centred("mcon", x, y + TAP / 2, CUT, CUT)
    for side in (-1, 1):
        rect("tap", inner, bottom, outer, top_y + TAP, side)
        rect("li", inner + 0.06, bottom, outer - 0.06, top_y + TAP, side)
        rect("met1", inner, bottom, outer, top_y + TAP, side)
        for y in row_of(bottom + TAP + 0.2, top_y - 0.2, 0.34, CUT):
            centred("licon", inner + TAP / 2, y, CUT, CUT, side)
        for y in row_of(bottom + TAP + 0.2, top_y - 0.2, 0.36, CUT):
            centred("mcon", inner + TAP / 2, y, CUT, CUT, side)


def band(layer, inner, bottom, top_y):
    """Implant over a tap ring, 0.125 um either side."""
    outer = inner + TAP + 0.125
    inner -= 0.125
    rect(layer, -outer, bottom - 0.125, outer, bottom + TAP + 0.125)
    rect(layer, -outer, top_y - 0.125, outer, top_y + TAP + 0.125)
    for side in (-1, 1):
        rect(layer, inner, bottom - 0.125, outer, top_y + TAP + 0.125, side)


# ------------------------------------------------------------------------------
# Latch stage, below the pair (y < 0), one half at a time
# ------------------------------------------------------------------------------

INT_Y     = -0.50                   # int_p, int_n and the top gate contacts
UPPER     = INT_Y - 0.45            # top of the upper devices
OWN_Y     = -1.60                   # drains of the output on this side
OTHER_Y   = -2.80                   # gates driven from the other side
CROSS_Y   = -3.00                   # gate contacts of the latch devices
TAIL_Y    = -5.95                   # bottom of the feet and of the tails
LATCH_Y   = TAIL_Y + 0.21
TAIL_W    = 0.42                    # latch-stage tail and its hold
PAIR_TAIL = 0.42                    # clocked pair tail width
CLK_Y     = -7.00
CLK_N_Y   = -7.50
WELL_X    = 4.28                    # inner edge of the side wells
RAIL_Y    = -9.41                   # bottom of the vdd tap
COMMON_X  = 3.80                    # common, down both sides
TAP_X     = 6.33                    # inner edge of the side vdd taps


def half(side):
    tag = "p" if side < 0 else "n"

    # integration reset, drain up to int, gate down to clk_n
    vss_x, drain_x, gate_y = mos(1.225, UPPER - 0.42, 0.42, 0.15, "bottom", side)
    rect("met1", vss_x - 0.13, UPPER - 0.42, vss_x + 0.13, 0.0, side)
    rect("met1", drain_x - 0.13, UPPER - 0.42, drain_x + 0.13, INT_Y, side)
    via(drain_x, INT_Y, side)
    stack(1.225, gate_y, "met1", side)
    rect("met1", 1.225 - 0.13, CLK_N_Y, 1.225 + 0.13, gate_y, side)
    via(1.225, CLK_N_Y, side)

    # foot, gate on int, source on latch
    latch_x, foot_x, gate_y = mos(2.32, TAIL_Y, UPPER - TAIL_Y, 0.30, "top", side)
    stack(2.32, gate_y, "met2", side)
    via(latch_x, LATCH_Y, side)
    label("met1", "foot_" + tag, foot_x, (UPPER + TAIL_Y) / 2, side)

    # latch nMOS, source on the foot, gate on the other output
    top_y = CROSS_Y - 0.45
    source_x, drain_x, gate_y = mos(3.49, top_y - 0.5, 0.5, 0.30, "top", side)
    rect("li", foot_x, top_y - 0.38, source_x, top_y - 0.12, side)
    stack(3.49, gate_y, "met1", side)
    rect("met1", 3.49 - 0.13, gate_y, 3.49 + 0.13, OTHER_Y, side)
    via(3.49, OTHER_Y, side)
    rect("li", drain_x, top_y - 0.38, 4.61, top_y - 0.12, side)

    # pMOS column: pull-up, latch pMOS and output reset share the drain column
    drain_x, vdd_x, gate_y = mos(5.26, UPPER - 0.42, 0.42, 1.0, "top", side)
    stack(5.26, gate_y, "met2", side)
    rect("li", vdd_x, UPPER - 0.34, TAP_X + 0.145, UPPER - 0.08, side)

    drain_x, vdd_x, _ = mos(4.835, top_y - 1.0, 1.0, 0.15, "none", side)
    rect("poly", 4.76, top_y, 4.91, CROSS_Y + 0.165, side)
    rect("poly", 4.76, CROSS_Y - 0.165, 5.535, CROSS_Y + 0.165, side)
    poly_contact(5.40, CROSS_Y, side)
    stack(5.40, CROSS_Y, "met1", side)
    rect("met1", 5.40 - 0.13, CROSS_Y, 5.40 + 0.13, OTHER_Y, side)
    via(5.40, OTHER_Y, side)
    rect("li", vdd_x, top_y - 0.63, TAP_X + 0.145, top_y - 0.37, side)

    reset_top = top_y - 1.0 - 0.13 - 0.21 - 0.13
    drain_x, vdd_x, gate_y = mos(4.835, reset_top - 0.84, 0.84, 0.15, "bottom", side)
    stack(4.835, gate_y, "met1", side)
    rect("met1", 4.835 - 0.13, CLK_Y, 4.835 + 0.13, gate_y, side)
    via(4.835, CLK_Y, side)
    rect("li", vdd_x, reset_top - 0.55, TAP_X + 0.145, reset_top - 0.29, side)

    rect("met1", 4.61 - 0.13, reset_top - 0.84, 4.61 + 0.13, UPPER, side)
    via(4.61, OWN_Y, side)

    # side n-well, its vdd tap, and implants
    rect("nwell", WELL_X, UPPER + 0.18, TAP_X + TAP + 0.18, -6.35, side)
    rect("tap", TAP_X, RAIL_Y, TAP_X + TAP, UPPER, side)
    strip(TAP_X + 0.145, RAIL_Y + TAP, UPPER, side, margin=0.12)
    rect("li", TAP_X + 0.06, RAIL_Y + 0.06, TAP_X + TAP - 0.06, UPPER - 0.1, side)
    rect("met1", TAP_X, RAIL_Y, TAP_X + TAP, UPPER, side)
    rect("nsdm", TAP_X - 0.125, RAIL_Y - 0.125, TAP_X + TAP + 0.125, UPPER + 0.125, side)
    rect("psdm", WELL_X + 0.055, reset_top - 0.84 - 0.125, TAP_X - 0.125, UPPER + 0.125, side)


def latch_stage():
    half(-1)
    half(1)

    # clocked tails, clk on the left gate and clk_n on the right
    rect("diff", -0.75, TAIL_Y, 0.75, TAIL_Y + TAIL_W)
    for x in (-0.55, 0.0, 0.55):
        strip(x, TAIL_Y, TAIL_Y + TAIL_W)
    contact = TAIL_Y - 0.45
    for x, net_y in ((-0.275, CLK_Y), (0.275, CLK_N_Y)):
        rect("poly", x - 0.075, contact, x + 0.075, TAIL_Y + TAIL_W + 0.13)
        poly_contact(x, contact, npc=False)
        stack(x, contact, "met1")
        rect("met1", x - 0.13, net_y, x + 0.13, contact)
        via(x, net_y)
    centred("npc", 0, contact, 0.92, 0.37)
    for x in (-0.55, 0.55):
        rect("met1", x - 0.13, TAIL_Y, x + 0.13, 0.0)
    via(0.0, LATCH_Y)
    rect("nsdm", -4.065, TAIL_Y - 0.125, 4.065, UPPER + 0.125)

    # clocked pair tail in the bottom well, drain on common
    tail_y = RAIL_Y + TAP + 0.27
    vdd_x, common_x, gate_y = mos(-0.225, tail_y, PAIR_TAIL, 0.15, "top")
    stack(-0.225, gate_y, "met1")
    rect("met1", -0.225 - 0.13, gate_y, -0.225 + 0.13, CLK_N_Y)
    via(-0.225, CLK_N_Y)
    via(common_x, tail_y + 0.25)
    via2(common_x, tail_y + 0.25)

    # Common comes down both sides on met3, clear of the output crossing,
    # because met3 is thick and couples strongly to it from 0.5 um.
    ring_y = ring_bottom + TAP / 2
    rect("met2", -COMMON_X - 0.185, ring_y - 0.13, COMMON_X + 0.185, ring_y + 0.13)
    rect("met3", -COMMON_X - 0.15, tail_y + 0.1, COMMON_X + 0.15, tail_y + 0.4)
    for x in (-COMMON_X, COMMON_X):
        via2(x, ring_y)
        rect("met3", x - 0.15, tail_y + 0.1, x + 0.15, ring_y)
    rect("met1", vdd_x - 0.13, RAIL_Y, vdd_x + 0.13, tail_y + 0.1)
    rect("psdm", -0.725, tail_y - 0.125, 0.725, tail_y + PAIR_TAIL + 0.125)

    # bottom n-well and vdd tap
    outer = TAP_X + TAP
    rect("nwell", -outer - 0.18, -6.35, outer + 0.18, RAIL_Y - 0.18)
    rect("tap", -outer, RAIL_Y, outer, RAIL_Y + TAP)
    rect("li", -outer + 0.06, RAIL_Y + 0.06, outer - 0.06, RAIL_Y + TAP - 0.06)
    rect("met1", -outer, RAIL_Y, outer, RAIL_Y + TAP)
    for x in row_of(-TAP_X + 0.2, TAP_X - 0.2, 0.34, CUT):
        centred("licon", x, RAIL_Y + TAP / 2, CUT, CUT)
    for x in row_of(-TAP_X + 0.2, TAP_X - 0.2, 0.36, CUT):
        centred("mcon", x, RAIL_Y + TAP / 2, CUT, CUT)
    rect("nsdm", -outer - 0.125, RAIL_Y - 0.125, outer + 0.125, RAIL_Y + TAP + 0.125)
    label("met1", "vdd", 0, RAIL_Y + TAP / 2)

    # shared tracks
    tracks = (("int_p", INT_Y, -5.45, -0.94), ("int_n", INT_Y, 0.94, 5.45),
              ("latch", LATCH_Y, -2.40, 2.40),
              ("clk", CLK_Y, -5.0, 5.0), ("clk_n", CLK_N_Y, -5.0, 5.0))
    for net, y, left, right in tracks:
        rect("met2", left, y - 0.13, right, y + 0.13)
        label("met2", net, (left + right) / 2, y)
    via2(-1.125, INT_Y)
    via2(1.125, INT_Y)

    # outputs swap tracks at the centre, so each half is the other's mirror
    rect("met2", -5.55, OWN_Y - 0.13, 0.13, OWN_Y + 0.13)
    rect("met2", -0.13, OTHER_Y - 0.13, 5.55, OTHER_Y + 0.13)
    rect("met2", -0.13, OTHER_Y, 0.13, OWN_Y)
    label("met2", "outp", -3.0, OWN_Y)
    rect("met2", -5.55, OTHER_Y - 0.13, -0.6, OTHER_Y + 0.13)
    rect("met2", 0.6, OWN_Y - 0.13, 5.55, OWN_Y + 0.13)
    via2(-0.6, OTHER_Y)
    via2(0.6, OWN_Y)
    rect("met3", -0.765, OTHER_Y - 0.165, 0.15, OTHER_Y + 0.165)
    rect("met3", -0.15, OTHER_Y, 0.15, OWN_Y)
    rect("met3", -0.15, OWN_Y - 0.165, 0.765, OWN_Y + 0.165)
    label("met2", "outn", -3.0, OTHER_Y)


pair()
latch_stage()

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_libname = "comparator, generated by layout/comparator.py"
layout.write(str(OUTPUT), options)
