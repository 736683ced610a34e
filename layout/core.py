# ============================================================================
# core.py    Integrator and gain cell layouts from IHP PCells
# ============================================================================
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

# ----------------------------------------------------------------------------
# Layers and unit geometry (um)
# ----------------------------------------------------------------------------
LAYER = {
    "Activ":  (1, 0),  "Cont":   (6, 0),
    "Metal1": (8, 0),  "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}

# npn13G2 PCell, origin at the first emitter
ROW_PITCH   = 7.11     # pSD outline, rows abut
UNIT_PITCH  = 6.70     # Nx = 1; each further emitter adds 1.85
UNIT_TOP    = 3.78
UNIT_LEFT   = -3.35
RING_TOP    = 3.33     # centre lines of the substrate ring
RING_BOTTOM = -2.88
COLLECTOR_Y = 1.13     # Metal1 strips
BASE_Y      = -1.14

# track heights by the number of nets in a row, first net first
COLLECTOR_SLOTS = {1: [2.25], 2: [1.55, 2.95], 3: [1.55, 2.95, 2.25]}
BASE_SLOTS      = {1: [-2.30], 2: [-1.60, -3.00], 3: [-1.60, -3.00, -2.30]}
EMITTER_SLOTS   = {1: [0.0], 2: [0.45, -0.45]}

SPINE_PITCH = 2.0
SPINE_WIDTH = 1.0

CAP_SIDE    = 40.78    # 2.5 pF cmim plate
CAP_OUTLINE = 41.98    # its Metal5 bottom plate
CAP_PITCH   = 44.0
LEAD_SIDE   = 11.55    # x to b plate of the integrator, 0.2 pF
TRIM_SIDE   = 28.9     # Q trim plate on c2 of the gain cell, 1.25 pF


def pitch(nx):
    return UNIT_PITCH + 1.85 * (nx - 1)


def centre(nx):
    return 0.925 * (nx - 1)


def frange(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + i * step for i in range(count + 1)]


class Sheet:
    """One top cell with PCell placement and rectangles in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.cache = {}
        self.index = {k: layout.layer(*v) for k, v in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, 0, False, x, y)
        self.cell.insert(db.DCellInstArray(self.cache[key].cell_index(), trans))

    def via(self, bottom, top, x, y, columns=2, rows=1):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)

    def label(self, net, x, y):
        self.box("Metal4.pin", x - SPINE_WIDTH / 2, y - 1.0, x + SPINE_WIDTH / 2, y)
        text = db.DText(net, db.DTrans(x, y - 0.5))
        self.cell.shapes(self.index["Metal4.pin"]).insert(text)


# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------
def draw_array(sheet, rows, devices, spines, left):
    """Rows of npn13G2 units, top row first, with M3 tracks into M4 spines.

    rows holds (plan, nx) pairs. Each plan letter names a device of
    `devices` as (collector, base, emitter); '-' is a dummy tied to vss.
    """
    width = max(len(plan) * pitch(nx) for plan, nx in rows)
    for number, (plan, nx) in enumerate(rows):
        y = -number * ROW_PITCH - UNIT_TOP
        x0 = left + (width - len(plan) * pitch(nx)) / 2 - UNIT_LEFT
        slots = {}
        units = [(x0 + i * pitch(nx), devices.get(letter)) for i, letter in enumerate(plan)]

        # track slots of this row
        for terminal, table in ((0, COLLECTOR_SLOTS), (1, BASE_SLOTS), (2, EMITTER_SLOTS)):
            nets = sorted({d[terminal] for _, d in units if d}, key=list(spines).index)
            for net, slot in zip(nets, table.get(len(nets), [])):
                slots[(terminal, net)] = slot
        emitters = [net for terminal, net in slots if terminal == 2]

        # devices and their drops onto the tracks
        reach = {}
        for x, device in units:
            sheet.pcell("npn13G2", x, y, Nx=nx)
            xc = x + centre(nx)

            # The PCell leaves its substrate ring without contacts, so the top
            # and bottom of every ring are contacted to the vss rails here.
            for xr in frange(x - 2.75, x + 2.75 + 1.85 * (nx - 1), 0.5):
                for yr in (RING_TOP, RING_BOTTOM):
                    sheet.box("Cont", xr - 0.08, y + yr - 0.08, xr + 0.08, y + yr + 0.08)

            # dummy: collector, base and emitter strapped to both rails
            if device is None:
                sheet.box("Metal1", x - 0.2, y + RING_BOTTOM - 0.2, x + 0.2, y + RING_TOP + 0.2)
                continue
            for terminal, strip in ((0, COLLECTOR_Y), (1, BASE_Y)):
                net = device[terminal]
                slot = slots[(terminal, net)]
                sheet.via("Metal1", "Metal2", xc, y + strip)
                sheet.box("Metal2", xc - 0.35, y + strip, xc + 0.35, y + slot)
                sheet.via("Metal2", "Metal3", xc, y + slot)
                reach[(terminal, net)] = xc
            slot = slots[(2, device[2])]
            sheet.via("Metal2", "Metal3", xc, y + slot)
            reach[(2, device[2])] = xc

        # substrate rails
        x_left = spines["vss"] - SPINE_WIDTH / 2
        x_right = units[-1][0] - UNIT_LEFT + 1.85 * (nx - 1)
        for yr in (RING_TOP, RING_BOTTOM):
            sheet.box("Metal1", x_left, y + yr - 0.2, x_right, y + yr + 0.2)

        # M3 tracks to the spines
        for (terminal, net), slot in slots.items():
            half = 0.3 if terminal == 2 and len(emitters) == 1 else 0.15
            xs = spines[net]
            sheet.box("Metal3", xs - 0.5, y + slot - half, reach[(terminal, net)] + 0.35, y + slot + half)
            sheet.via("Metal3", "Metal4", xs, y + slot)

    return -len(rows) * ROW_PITCH


def draw_spines(sheet, spines, top, bottom):
    """M4 spines with port labels, and the M1 bar that joins the rails."""
    for net, x in spines.items():
        sheet.box("Metal4", x - SPINE_WIDTH / 2, bottom - 2.0, x + SPINE_WIDTH / 2, top + 3.0)
        sheet.label(net, x, top + 3.0)
    x = spines["vss"]
    sheet.box("Metal1", x - SPINE_WIDTH / 2, bottom - 2.0, x + SPINE_WIDTH / 2, top + 1.5)
    for y in (top + 1.0, bottom - 1.5):
        sheet.via("Metal1", "Metal4", x, y, columns=2, rows=2)


def draw_plate(sheet, spines, x, y, side, top, bottom):
    """One square cmim plate, top plate to a spine on TopMetal1 and bottom
    plate to another on Metal5."""
    sheet.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    yt = y + side - 3.5
    sheet.box("TopMetal1", x + 3.0, yt - 2.0, spines[top] + 1.05, yt + 2.0)
    sheet.pcell("via_stack", spines[top], yt, b_layer="Metal4", t_layer="TopMetal1",
                vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    yb = y + 3.5
    sheet.box("Metal5", x + 3.0, yb - 2.0, spines[bottom] + 0.75, yb + 2.0)
    sheet.pcell("via_stack", spines[bottom], yb, b_layer="Metal4", t_layer="Metal5",
                vn_columns=2, vn_rows=2)


def spine_positions(order, left):
    return {net: left - SPINE_PITCH * (i + 1) for i, net in enumerate(order)}


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# Rows of Q1 (1) and Q4 (4) above and below the followers Q2 (2) and Q3 (3),
# interleaved by row so that node x and the emitter lines b and c run only
# where they are needed. Q2 fills the middle twelve units of three follower
# rows, of which the middle one has two more dummies at each end. Every plan
# is symmetric under a half turn about the array centre, so each device has
# its centroid there. Dummy rows close the array at the top and bottom.
INTEGRATOR_PLAN = """
------------------
-4444444444444444-
-1111111111111111-
-1111111111111111-
-4444444444444444-
-3333333333333333-
-3322222222222233-
-3333333333333333-
---222222222222---
-3333333333333333-
-3322222222222233-
-3333333333333333-
-4444444444444444-
-1111111111111111-
-1111111111111111-
-4444444444444444-
------------------
"""

INTEGRATOR_DEVICES = {
    "1": ("x",   "b", "vss"),
    "4": ("o",   "c", "vss"),
    "2": ("vcr", "x", "b"),
    "3": ("vcr", "x", "c"),
}


def integrator(layout):
    sheet = Sheet(layout, "integrator")
    rows = [(plan, 1) for plan in INTEGRATOR_PLAN.split()]
    spines = spine_positions(["x", "b", "o", "vcr", "vss", "c"], 0.0)
    bottom = draw_array(sheet, rows, INTEGRATOR_DEVICES, spines, 0.0)
    draw_spines(sheet, spines, 0.0, bottom)

    # four plates left of the spines, 2 x 2
    side = f"{CAP_SIDE}u"
    x0 = min(spines.values()) - 4.0 - CAP_PITCH - (CAP_OUTLINE - 0.6)
    y0 = (bottom - CAP_PITCH - CAP_SIDE) / 2
    for i in range(2):
        for j in range(2):
            sheet.pcell("cmim", x0 + i * CAP_PITCH, y0 + j * CAP_PITCH, w=side, l=side)

    # top plates (c) joined on TopMetal1
    for j in range(2):
        yb = y0 + j * CAP_PITCH
        sheet.box("TopMetal1", x0 + 10, yb + 10, x0 + CAP_PITCH + 30, yb + 30)
    sheet.box("TopMetal1", x0 + 10, y0 + 10, x0 + 30, y0 + CAP_PITCH + 30)
    yc = y0 + CAP_PITCH + 20
    sheet.box("TopMetal1", x0 + CAP_PITCH + 30, yc - 2.0, spines["c"] + 1.05, yc + 2.0)
    sheet.pcell("via_stack", spines["c"], yc, b_layer="Metal4", t_layer="TopMetal1",
                vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)

    # bottom plates (vss) joined on Metal5
    for j in range(2):
        yb = y0 + j * CAP_PITCH
        sheet.box("Metal5", x0 + 20, yb + 10, x0 + CAP_PITCH + 20, yb + 30)
    sheet.box("Metal5", x0 + 10, y0 + 20, x0 + 30, y0 + CAP_PITCH + 20)
    yv = y0 + 20
    sheet.box("Metal5", x0 + CAP_PITCH + 30, yv - 2.0, spines["vss"] + 0.75, yv + 2.0)
    sheet.pcell("via_stack", spines["vss"], yv, b_layer="Metal4", t_layer="Metal5",
                vn_columns=2, vn_rows=2)

    # x to b plate below the capacitor block, top plate on b
    side = LEAD_SIDE
    draw_plate(sheet, spines, x0 + CAP_PITCH - side / 2,
               y0 - 3.0 - side - (CAP_OUTLINE - CAP_SIDE), side, "b", "x")
    return sheet.cell


# ----------------------------------------------------------------------------
# Gain cell
# ----------------------------------------------------------------------------
# Nx = 1 block: rows of the damping copy (D) and the lowpass feedback copy
# (L) at either end, whose collectors both join x1 in the filter, around the
# follower of x1 onto the highpass line bh (F). Each D row holds 15 units and
# a dummy, taking turns at the left and right ends. Nx = 4 block: the highpass
# copy (H). Each block is closed by its own dummy rows, and both plans are
# symmetric under a half turn about their centres.
GAIN_PLAN_SINGLE = """
------------------
-DDDDDDDDDDDDDDD--
-LLLLLLLLLLLLLLLL-
--DDDDDDDDDDDDDDD-
-LLLLLLLLLLLLLLLL-
-DDDDDDDDDDDDDDD--
-FFFFFFFFFFFFFFFF-
-FFFFFFFFFFFFFFFF-
-FFFFFFFFFFFFFFFF-
-FFFFFFFFFFFFFFFF-
--DDDDDDDDDDDDDDD-
-LLLLLLLLLLLLLLLL-
-DDDDDDDDDDDDDDD--
-LLLLLLLLLLLLLLLL-
--DDDDDDDDDDDDDDD-
------------------
"""

GAIN_PLAN_QUAD = """
----------
-HHHHHHHH-
-HHHHHHHH-
----------
"""

GAIN_DEVICES = {
    "D": ("d",   "c1", "vss"),
    "L": ("lpx", "c2", "vss"),
    "F": ("vcr", "x1", "bh"),
    "H": ("hp",  "bh", "vss"),
}


def gain_cell(layout):
    sheet = Sheet(layout, "gain_cell")
    rows = [(plan, 1) for plan in GAIN_PLAN_SINGLE.split()]
    rows += [(plan, 4) for plan in GAIN_PLAN_QUAD.split()]
    spines = spine_positions(["x1", "d", "lpx", "c1", "c2", "bh", "hp", "vcr", "vss"], 0.0)
    bottom = draw_array(sheet, rows, GAIN_DEVICES, spines, 0.0)
    draw_spines(sheet, spines, 0.0, bottom)

    # Q trim plate left of the spines
    side = TRIM_SIDE
    draw_plate(sheet, spines, min(spines.values()) - 6.0 - side, bottom / 2 - side / 2,
               side, "c2", "vss")
    return sheet.cell


# ----------------------------------------------------------------------------
# Write one GDS per cell
# ----------------------------------------------------------------------------
def main():
    os.makedirs(OUT, exist_ok=True)
    for build in (integrator, gain_cell):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = build(layout)
        path = os.path.join(OUT, cell.name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
