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
SHARED_SLOT = UNIT_TOP - ROW_PITCH     # row boundary, seen from either row of a pair

# track heights by the number of nets in a row, first net first
COLLECTOR_SLOTS = {1: [2.25], 2: [1.55, 2.95], 3: [1.55, 2.95, 2.25]}
BASE_SLOTS      = {1: [-2.30], 2: [-1.60, -3.00], 3: [-1.60, -3.00, -2.30]}
EMITTER_SLOTS   = {1: [0.0], 2: [0.45, -0.45]}

SPINE_PITCH = 2.0
SPINE_WIDTH = 1.0
LIGHT_TRACK = 0.2      # M3 minimum width
LIGHT_SPINE = 0.3
VIA_PAD     = 0.5      # single-via pad length for the 0.144 um2 minimum area

CAP_SIDE    = 40.78    # 2.5 pF cmim plate
CAP_OUTLINE = 41.98    # its Metal5 bottom plate
CAP_PITCH   = 44.0
LEAD_SIDE   = 11.55    # x to b plate of the integrator, 0.2 pF
TRIM_SIDE   = 41.0     # Q trim plate on c2 of the gain cell, 2.5 pF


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
        self.landing = {}
        self.index = {k: layout.layer(*v) for k, v in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def pcell(self, name, x, y, mirror=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, 0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(self.cache[key].cell_index(), trans))

    def via(self, bottom, top, x, y, columns=2, rows=1):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)

    def label(self, net, x, y, width=SPINE_WIDTH):
        self.box("Metal4.pin", x - width / 2, y - 1.0, x + width / 2, y)
        text = db.DText(net, db.DTrans(x, y - 0.5))
        self.cell.shapes(self.index["Metal4.pin"]).insert(text)


# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------
def draw_array(sheet, rows, devices, spines, left, flipped=(), strapped=(), light=()):
    """Rows of npn13G2 units, top row first, with M3 tracks into M4 spines.

    rows holds (plan, nx) pairs. Each plan letter names a device of
    `devices` as (collector, base, emitter); '-' is a dummy tied to vss.
    Rows numbered in `flipped` are mirrored about their centre line. In a
    row with two emitter nets, a net of `strapped` gets no track there.
    Nets of `light` run on minimum tracks with single vias.
    """
    width = max(len(plan) * pitch(nx) for plan, nx in rows)
    middle = (len(rows) - 1) / 2

    # track slots of every row
    layout = []
    for number, (plan, nx) in enumerate(rows):
        x0 = left + (width - len(plan) * pitch(nx)) / 2 - UNIT_LEFT
        row = dict(y=-number * ROW_PITCH - UNIT_TOP, nx=nx, flip=number in flipped,
                   outward=1 if number < middle else -1, slots={}, reach={},
                   units=[(x0 + i * pitch(nx), devices.get(letter)) for i, letter in enumerate(plan)])
        for terminal, table in ((0, COLLECTOR_SLOTS), (1, BASE_SLOTS), (2, EMITTER_SLOTS)):
            nets = sorted({d[terminal] for _, d in row["units"] if d}, key=list(spines).index)
            if terminal == 2 and len(nets) == 2 and set(nets) & set(strapped):
                nets = [net for net in nets if net not in strapped]
            for net, slot in zip(nets, table.get(len(nets), [])):
                row["slots"][(terminal, net)] = slot
                row["reach"][(terminal, net)] = max(x + centre(nx) for x, d in row["units"]
                                                    if d and d[terminal] == net)
        row["bases"] = [net for terminal, net in row["slots"] if terminal == 1]

        # A mirrored row below an upright one with the same light base has
        # the two base strips facing, so both drop onto one track between.
        above = layout[-1] if layout else None
        if (row["flip"] and above and not above["flip"] and len(row["bases"]) == 1
                and row["bases"] == above["bases"] and row["bases"][0] in light):
            key = (1, row["bases"][0])
            above["slots"][key] = SHARED_SLOT
            above["reach"][key] = max(above["reach"][key], row["reach"].pop(key))
            del row["slots"][key]
        layout.append(row)

    for number, row in enumerate(layout):
        y, nx, slots = row["y"], row["nx"], row["slots"]
        emitters = [net for terminal, net in slots if terminal == 2]

        def at(offset):
            return y + RING_TOP + RING_BOTTOM - offset if row["flip"] else y + offset

        # devices and their drops onto the tracks
        for x, device in row["units"]:
            sheet.pcell("npn13G2", x, at(0.0), mirror=row["flip"], Nx=nx)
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
                slot = slots.get((terminal, net), SHARED_SLOT)
                if net in light:
                    sheet.via("Metal1", "Metal3", xc, at(strip), columns=1)
                    sheet.box("Metal2", xc - 0.145, at(strip + 0.1), xc + 0.145, at(strip + 0.1 - VIA_PAD))
                    sheet.box("Metal3", xc - LIGHT_TRACK / 2, at(strip), xc + LIGHT_TRACK / 2, at(slot))
                else:
                    sheet.via("Metal1", "Metal2", xc, at(strip))
                    sheet.box("Metal2", xc - 0.35, at(strip), xc + 0.35, at(slot))
                    sheet.via("Metal2", "Metal3", xc, at(slot))

            # emitter onto its track
            net = device[2]
            if (2, net) in slots:
                sheet.via("Metal2", "Metal3", xc, at(slots[(2, net)]), columns=1 if net in light else 2)
                continue

            # A strapped emitter is tied on M4 to the track of the next row
            # outwards, from the side of its own row's track that faces it.
            outer = layout[number - row["outward"]]
            y_track = outer["y"] + outer["slots"][(2, net)]
            y_via = y + EMITTER_SLOTS[2][0] * row["outward"]
            sheet.via("Metal2", "Metal4", xc, y_via, columns=1)
            sheet.box("Metal3", xc - 0.145, y_via - 0.1 * row["outward"],
                      xc + 0.145, y_via + (VIA_PAD - 0.1) * row["outward"])
            sheet.box("Metal4", xc - 0.25, y_via, xc + 0.25, y_track)
            sheet.via("Metal3", "Metal4", xc, y_track, columns=1)

        # substrate rails
        x_left = spines["vss"] - SPINE_WIDTH / 2
        x_right = row["units"][-1][0] - UNIT_LEFT + 1.85 * (nx - 1)
        for yr in (RING_TOP, RING_BOTTOM):
            sheet.box("Metal1", x_left, y + yr - 0.2, x_right, y + yr + 0.2)

        # M3 tracks to the spines
        for (terminal, net), slot in slots.items():
            if net in light:
                half = LIGHT_TRACK / 2
            elif terminal == 2 and len(emitters) == 1:
                half = 0.3
            else:
                half = 0.15
            xs, yt = spines[net], at(slot)
            sheet.box("Metal3", xs - 0.5, yt - half, row["reach"][(terminal, net)] + 0.35, yt + half)
            sheet.via("Metal3", "Metal4", xs, yt, columns=1 if net in light else 2)
            sheet.landing.setdefault(net, []).append(yt)

    return -len(rows) * ROW_PITCH


def draw_spines(sheet, spines, top, bottom, light=()):
    """M4 spines with port labels, and the M1 bar that joins the rails.
    A light spine is narrow and ends at its outermost tracks."""
    for net, x in spines.items():
        if net in light:
            low, high = min(sheet.landing[net]) - 0.5, max(sheet.landing[net]) + 1.0
            sheet.box("Metal4", x - LIGHT_SPINE / 2, low, x + LIGHT_SPINE / 2, high)
            sheet.label(net, x, high, LIGHT_SPINE)
            continue
        sheet.box("Metal4", x - SPINE_WIDTH / 2, bottom - 2.0, x + SPINE_WIDTH / 2, top + 3.0)
        sheet.label(net, x, top + 3.0)
    x = spines["vss"]
    sheet.box("Metal1", x - SPINE_WIDTH / 2, bottom - 2.0, x + SPINE_WIDTH / 2, top + 1.5)
    for y in (top + 1.0, bottom - 1.5):
        sheet.via("Metal1", "Metal4", x, y, columns=2, rows=2)


def draw_plate(sheet, spines, x, y, side, top, bottom, light=False):
    """One square cmim plate, top plate to a spine on TopMetal1 and bottom
    plate to another on Metal5. A light top plate leaves on a narrow Metal5
    run, and both leads then keep to the outer edges of the plate."""
    sheet.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    inset, half = (1.5, 1.0) if light else (3.5, 2.0)
    yt = y + side - inset
    if light:
        xv = x + side + 1.6
        sheet.box("TopMetal1", x + 3.0, yt - 1.05, xv + 1.05, yt + 1.05)
        sheet.pcell("via_stack", xv, yt, b_layer="Metal5", t_layer="TopMetal1",
                    vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
        sheet.box("Metal5", xv, yt - LIGHT_SPINE / 2, spines[top], yt + LIGHT_SPINE / 2)
        sheet.via("Metal4", "Metal5", spines[top], yt, columns=1)
    else:
        sheet.box("TopMetal1", x + 3.0, yt - half, spines[top] + 1.05, yt + half)
        sheet.pcell("via_stack", spines[top], yt, b_layer="Metal4", t_layer="TopMetal1",
                    vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    sheet.landing.setdefault(top, []).append(yt)
    yb = y + inset
    sheet.box("Metal5", x + 3.0, yb - half, spines[bottom] + 0.75, yb + half)
    sheet.pcell("via_stack", spines[bottom], yb, b_layer="Metal4", t_layer="Metal5",
                vn_columns=2, vn_rows=2)


def spine_positions(order, left, gaps=None):
    positions, x = {}, left
    for net in order:
        x -= SPINE_PITCH
        positions[net] = x
        x -= (gaps or {}).get(net, 0.0)
    return positions


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# Rows of Q1 (1) and Q4 (4) above and below the followers Q2 (2) and Q3 (3),
# interleaved by row so that node x and the emitter lines b and c run only
# where they are needed. Q2 fills the middle twelve units of three follower
# rows, of which the middle one has two more dummies at each end. Every plan
# is symmetric under a half turn about the array centre, so each device has
# its centroid there. Dummy rows close the array at the top and bottom.
#
# Node b is kept light, because its wiring capacitance peaks the highpass
# response near 7 f0. It runs on minimum tracks and a short narrow spine
# next to the array, and the Q3 units in the Q2 rows are strapped to the c
# tracks of the rows outside, so no c track runs beside b there.
#
# One Q1 row and one Q4 row on each side of the centre are mirrored, so that
# each pair of Q1 rows shares one b track between its facing bases. Q1 and
# Q4 each hold half of their units in either orientation, and as a mirrored
# unit has its emitter 0.45 um higher, both centroids move up by the same
# 0.225 um and still coincide.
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

INTEGRATOR_FLIPPED = {3, 4, 14, 15}


def integrator(layout):
    sheet = Sheet(layout, "integrator")
    rows = [(plan, 1) for plan in INTEGRATOR_PLAN.split()]
    spines = spine_positions(["b", "x", "o", "vcr", "vss", "c"], 0.0, gaps={"b": 1.0})
    bottom = draw_array(sheet, rows, INTEGRATOR_DEVICES, spines, 0.0,
                        flipped=INTEGRATOR_FLIPPED, strapped={"c"}, light={"b"})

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
               y0 - 3.0 - side - (CAP_OUTLINE - CAP_SIDE), side, "b", "x", light=True)
    draw_spines(sheet, spines, 0.0, bottom, light={"b"})
    return sheet.cell


# ----------------------------------------------------------------------------
# Gain cell
# ----------------------------------------------------------------------------
# Nx = 1 block: rows of the damping copy (D) and the lowpass feedback copy
# (L) at either end, whose collectors both join x1 in the filter, and of the
# transfer copy (T), around the follower of x1 onto the highpass line bh (F).
# Each D row holds 15 units and a dummy, taking turns at the left and right
# ends. Nx = 4 block: the highpass copy (H). Each block is closed by its own
# dummy rows, and both plans are symmetric under a half turn about their
# centres.
GAIN_PLAN_SINGLE = """
------------------
-DDDDDDDDDDDDDDD--
-LLLLLLLLLLLLLLLL-
-TTTTTTTTTTTTTTTT-
--DDDDDDDDDDDDDDD-
-LLLLLLLLLLLLLLLL-
-DDDDDDDDDDDDDDD--
-TTTTTTTTTTTTTTTT-
-FFFFFFFFFFFFFFFF-
-FFFFFFFFFFFFFFFF-
-FFFFFFFFFFFFFFFF-
-FFFFFFFFFFFFFFFF-
-TTTTTTTTTTTTTTTT-
--DDDDDDDDDDDDDDD-
-LLLLLLLLLLLLLLLL-
-DDDDDDDDDDDDDDD--
-TTTTTTTTTTTTTTTT-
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
    "T": ("t",   "c1", "vss"),
    "F": ("vcr", "x1", "bh"),
    "H": ("hp",  "bh", "vss"),
}


def gain_cell(layout):
    sheet = Sheet(layout, "gain_cell")
    rows = [(plan, 1) for plan in GAIN_PLAN_SINGLE.split()]
    rows += [(plan, 4) for plan in GAIN_PLAN_QUAD.split()]
    spines = spine_positions(["x1", "d", "lpx", "t", "c1", "c2", "bh", "hp", "vcr", "vss"], 0.0)
    # bh runs light, because its wiring lags the highpass pin at 1 MHz
    bottom = draw_array(sheet, rows, GAIN_DEVICES, spines, 0.0, light={"bh"})
    draw_spines(sheet, spines, 0.0, bottom, light={"bh"})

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
