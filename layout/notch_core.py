#!/usr/bin/env python3
# Notch core layout

import argparse
import json
import math
import os
import sys
from pathlib import Path


# Read the device sizes from the schematic, so the drawing follows it
def schematic_sizes():
    wanted = {"switch_core": ("XS1_0", "XC0_0"),
              "bias": ("XRTOP1", "XRTOP2", "XRTOP3", "XRTOP4", "XRBOT", "XRBIN", "XCDEC1")}
    sizes = {}
    for block, names in wanted.items():
        path = Path("spice") / f"{block}.spice"
        if not path.is_file():
            sys.exit(f"notch_core: {path}: no such file")
        for line in path.read_text().splitlines():
            tokens = line.split()
            if tokens and tokens[0] in names:
                params = dict(token.split("=", 1) for token in tokens if "=" in token)
                try:
                    sizes[tokens[0]] = {key: float(params[key].removesuffix("u"))
                                        for key in ("w", "l") if params[key].endswith("u")}
                    sizes[tokens[0]]["ng"] = int(params.get("ng", "1"))
                except (KeyError, ValueError):
                    sys.exit(f"notch_core: {path}: {tokens[0]} has no w and l in um")
        missing = [name for name in names if name not in sizes or len(sizes[name]) != 3]
        if missing:
            sys.exit(f"notch_core: {path}: no sizes for {', '.join(missing)}")
    return sizes


SIZES = schematic_sizes()

# Switch and capacitor unit
SWITCH_WIDTH = SIZES["XS1_0"]["w"]
SWITCH_FINGERS = SIZES["XS1_0"]["ng"]
SWITCH_LENGTH = SIZES["XS1_0"]["l"]
UNIT_SIZE = SIZES["XC0_0"]["w"]
DIVIDER = [SIZES[name]["l"] for name in ("XRTOP1", "XRTOP2", "XRTOP3", "XRTOP4", "XRBOT")]
FEED = SIZES["XRBIN"]["l"]
DECAP = SIZES["XCDEC1"]["w"]
if (SIZES["XC0_0"]["l"] != UNIT_SIZE or SIZES["XCDEC1"]["l"] != DECAP or SIZES["XRBIN"]["w"] != 0.5
        or any(SIZES[name]["w"] != 1.0 for name in ("XRTOP1", "XRTOP2", "XRTOP3", "XRTOP4", "XRBOT"))):
    sys.exit("notch_core: the bias or capacitor sizes no longer fit the drawing (square MIMs, 1 um divider, 0.5 um feeds)")

# Array and spine pitches; the column gap holds the phase line
PITCH_X = UNIT_SIZE + 8.5
ROW_GAP = 3.0
SPINE = 108.0
PATHS = 8

# Sheet resistances (Ohm/sq) and via resistances (Ohm/via), from the kit's sg13g2_typ.itf
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011, "GatPoly": 7.0}
VIA_OHMS = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


# Find the kit
def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("notch_core: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        sys.exit(f"notch_core: PDK_ROOT={root} holds no ihp-sg13g2")
    return kit


# Read the kit's layout rules by name
# The PCells' technology file lacks the wide-line space of TopMetal2, which the DRC deck's own
# rule file adds.
def kit_rules():
    tech = kit_folder() / "libs.tech/klayout"
    rules = {}
    for path, key in ((tech / "python/sg13g2_pycell_lib/sg13g2_tech.json", "techParams"),
                      (tech / "tech/drc/rule_decks/sg13g2_tech_default.json", "drc_rules")):
        if not path.is_file():
            sys.exit(f"notch_core: {path}: no such file")
        try:
            found = json.loads(path.read_text())[key]
        except (ValueError, KeyError):
            sys.exit(f"notch_core: {path}: no {key} in the kit's rule file")
        rules.update({name: value for name, value in found.items() if name not in rules})
    return rules


RULES = kit_rules()

# Via size, array space and the metal enclosure kept around an array
# Centred arrays are snapped to the 5 nm grid, so each enclosure keeps 50 nm more than the rule.
MARGIN = 0.05
VIA_RULE = {via: (RULES[f"{name}_a"], RULES[f"{name}_b1"], RULES[f"{name}_c1"] + MARGIN)
            for via, name in (("Via1", "V1"), ("Via2", "Vn"), ("Via3", "Vn"), ("Via4", "Vn"))}
VIA_RULE.update({via: (RULES[f"{name}_a"], RULES[f"{name}_b"], max(RULES[f"{name}_c"], RULES[f"{name}_d"]) + MARGIN)
                 for via, name in (("TopVia1", "TV1"), ("TopVia2", "TV2"))})
TM1_SPACE = RULES["TM1_b"]
TM2_WIDTH, TM2_SPACE = RULES["TM2_a"], RULES["TM2_b"]
TM2_WIDE = RULES["TM2_bR_w"]

# Band tracks, in the upper half; the lower half holds the mirror image
TRACK_M3 = {"VSS": 0.8, "VDD": 2.4, "FORCE_P": 4.0, "SENSE_P": 5.6, "SENSE_N": 7.2, "FORCE_N": 8.8}
TRACK_M3_WIDTH = 1.0
TRACK_M4_FIRST, TRACK_M4_PITCH, TRACK_M4_WIDTH = 10.5, 0.9, 0.4

# Port bus, one TopMetal2 strip over the port bars
# Every pad but the farthest lands on fewer TopVia2, so all paths see the farthest pad's bus
# resistance. The bus is then as narrow as the 0.5 Ohm path budget allows, 29 um against the
# 47 um that equal bus lengths would need.
BUS_LOW, BUS_HIGH = 26.5, 47.5

# Tile rails, devices and switch heights in the upper half
RAILS = {"PF": 19.5, "PS": 20.4, "NS": 21.3, "SEL": 22.2, "SELB": 23.1}
RAIL_WIDTH = 0.4
DEVICE_Y = 24.6
SWITCH_Y = 31.5

# The mux tile's substrate tie runs up under the switch, so that every part of the switch's
# N+ active lies within the kit's latch-up distance (LU.b, 20 um) of it: the tie ends 2.9 um
# below the switch, clear of its gate line, and the switch's far end is 18.7 um from it.
TIE_TOP = SWITCH_Y - 2.9

# Switch cell
STRIP = 0.16
EXTENSION = 0.3
BAR = 13.0
GATE_X = 1.2
A_STRAP_END = 16.0
B_METAL5 = SWITCH_Y
B_STRAP_START = UNIT_SIZE - A_STRAP_END

# Join band between S2 and the lower units, TopMetal2 tracks from each path's column to its mirror
# Every path joins its upper pair in its own column to its lower pair in the mirror column, so
# the joins run from one column (paths 3 and 4) to seven (paths 0 and 7). Each plate's track is
# as wide as brings its path to the same join resistance. The shorter tracks run on past their
# taps over columns 1 to 6, so that every plate carries about the same track length without
# coupling to the outer paths' lanes.
JOIN_OHMS = 0.30
BAND_TOP = -(BUS_HIGH + TM2_SPACE)
LOWER_MARGIN = 6.0
TRACK_ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
# Four lanes share each column in the band: A and B from above, the lower pair's two plates from below
LANE = math.floor((UNIT_SIZE - 1.1 - 3 * TM1_SPACE) / 4 / RULES["grid"]) * RULES["grid"]
UPPER_A = (0.55, 0.55 + LANE)
LOWER_TOP = (UPPER_A[1] + TM1_SPACE, UPPER_A[1] + TM1_SPACE + LANE)
LOWER_BOTTOM = (LOWER_TOP[1] + TM1_SPACE, LOWER_TOP[1] + TM1_SPACE + LANE)
UPPER_B = (UNIT_SIZE - 0.55 - LANE, UNIT_SIZE - 0.55)

# Via pads of the taps, as wide as the neighbouring lanes allow
PADS = {"upper_a": (UPPER_B[1] - PITCH_X + TM1_SPACE, LOWER_TOP[0] - TM1_SPACE),
        "lower_top": (UPPER_A[1] + TM1_SPACE, LOWER_BOTTOM[0] - TM1_SPACE),
        "lower_bottom": (LOWER_TOP[1] + TM1_SPACE, UPPER_B[0] - TM1_SPACE),
        "upper_b": (LOWER_BOTTOM[1] + TM1_SPACE, UPPER_A[0] + PITCH_X - TM1_SPACE)}
ARRAY_RIGHT = (PATHS - 1) * PITCH_X + UPPER_B[1]

# Left and right ends
LEFT = -40.0
BIAS_X = PATHS * PITCH_X - 2.0
TRACK_RIGHT = BIAS_X + 14.0


# Via counts of the kit's via_stack cell that fit a rectangle, (Via1 to Via4, TopVia1)
# The cell spaces large arrays wider along x only, so both directions are counted its way.
def stack_counts(width, height):
    size, enclosure = RULES["Vn_a"], RULES["Vn_c1"] + MARGIN
    fit = lambda length, space: int((length - 2 * enclosure - size) / (size + space) + 1e-9) + 1  # noqa: E731
    columns, rows = fit(width, RULES["Vn_b1"]), fit(height, RULES["Vn_b"])
    if columns <= RULES["Vn_b1_nr"] or rows <= RULES["Vn_b1_nr"]:
        columns = fit(width, RULES["Vn_b"])
    top_size, top_enclosure = RULES["TV1_a"], RULES["TV1_d"] + MARGIN
    top = [int((length - 2 * top_enclosure - top_size) / (top_size + RULES["TV1_b"]) + 1e-9) + 1
           for length in (width, height)]
    if min(columns, rows, *top) < 1:
        sys.exit(f"notch_core: no room for the kit's via stack in {width:.2f} x {height:.2f} um")
    return (columns, rows), tuple(top)


# Snap a via array's corner to the drawing grid
def on_grid(value):
    return round(value / RULES["grid"]) * RULES["grid"]


def um(value):
    return f"{value:g}u"


class Core:
    def __init__(self):
        pdk = kit_folder() / "libs.tech/klayout/python"
        sys.path[0:0] = [str(pdk), str(pdk / "pycell4klayout-api/source/python")]
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = db
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("notch_core")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.trans = db.DCplxTrans()
        self.cells = {}
        self.tie_reach = 0.0

    def frame(self, trans):
        self.trans = trans

    def box(self, layer, x0, y0, x1, y1, cell=None):
        db = self.db
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(self.trans)
        (cell or self.top).shapes(self.layer[layer]).insert(shape)
        return shape

    def pcell(self, name, x, y, rotation=0, **params):
        db = self.db
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                sys.exit(f"notch_core: the kit's PCell {name} was not found")
            self.cells[key] = cell
        cell = self.cells[key]
        place = self.trans * db.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), place))
        return cell

    def vias(self, via, x0, y0, x1, y1, cell=None):
        size, space, inset = VIA_RULE[via]
        x0, x1 = min(x0, x1) + inset, max(x0, x1) - inset
        y0, y1 = min(y0, y1) + inset, max(y0, y1) - inset
        pitch = size + space
        columns = int((x1 - x0 - size) / pitch + 1e-9) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-9) + 1
        if columns < 1 or rows < 1 or x1 - x0 < size or y1 - y0 < size:
            sys.exit(f"notch_core: no room for {via} in {x0:.3f},{y0:.3f},{x1:.3f},{y1:.3f}")
        left = on_grid((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = on_grid((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(via, x, y, x + size, y + size, cell=cell)
        return columns * rows

    def stack(self, x0, y0, x1, y1, low, high, metals=True):
        """Metals from low to high over one rectangle, with full via arrays between them."""
        first, last = METALS.index(low), METALS.index(high)
        counts = {}
        for level in range(first, last + 1):
            if metals:
                self.box(METALS[level], x0, y0, x1, y1)
            if level < last:
                counts[VIAS[level]] = self.vias(VIAS[level], x0, y0, x1, y1)
        return counts

    def kit_stack(self, x0, y0, x1, y1, low, high):
        """Metals from low to high over one rectangle, with the kit's via_stack cell centred in it."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        (columns, rows), (top_columns, top_rows) = stack_counts(abs(x1 - x0), abs(y1 - y0))
        self.pcell("via_stack", on_grid((x0 + x1) / 2), on_grid((y0 + y1) / 2), b_layer=low, t_layer=high,
                   vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)
        return {via: (top_columns * top_rows if via == "TopVia1" else columns * rows)
                for via in VIAS[first:last]}

    def single_via(self, via, x, y):
        size = VIA_RULE[via][0]
        self.box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, half=0.3):
        db = self.db
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, 2)
        point = self.trans * db.DPoint(x, y)
        self.top.shapes(pin).insert(db.DBox(point.x - half, point.y - half, point.x + half, point.y + half))
        self.top.shapes(pin).insert(db.DText(text, db.DTrans(point.x, point.y)))


# Switch cell, drawn unrotated: fingers vertical, plate strips up to the top bar, port strips down
def switch_cell(core, total=SWITCH_WIDTH, fingers=SWITCH_FINGERS, name="switch"):
    db = core.db
    finger = total / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"notch_core: a finger of {finger:.4f} um is off the 10 nm grid; choose the width to suit the finger count")
    cell = core.layout.create_cell(name)
    device = core.layout.create_cell("nmos", "SG13_dev", {"w": um(total), "l": um(SWITCH_LENGTH), "ng": str(fingers)})
    if device is None:
        sys.exit("notch_core: the kit's nmos PCell was not found")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans()))
    strips = sorted((shape.dbbox() for shape in device.shapes(core.layer["Metal1"]).each()),
                    key=lambda strip: strip.left)
    if len(strips) != fingers + 1:
        sys.exit(f"notch_core: the nmos PCell drew {len(strips)} strips for {fingers} fingers")
    width = device.dbbox_per_layer(core.layer["Activ"]).right

    saved, core.trans = core.trans, db.DCplxTrans()
    box = lambda layer, *corners: core.box(layer, *corners, cell=cell)  # noqa: E731

    # Run plate strips up to their bar, port strips down
    # The strips keep the PCell's width on Metal1 alone. A Metal2 copy halved their resistance
    # but added 150 fF between each port and the plates, and 0.21 um strips added 2.4 fF a switch.
    for index, strip in enumerate(strips):
        x0, x1 = strip.center().x - STRIP / 2, strip.center().x + STRIP / 2
        box("Metal1", x0, 0.0, x1, finger)
        if index % 2 == 0:
            box("Metal1", x0, finger - 0.1, x1, finger + EXTENSION + 0.1)
        else:
            box("Metal1", x0, -EXTENSION - 0.1, x1, 0.1)

    # Join the fingers with poly straps at both ends
    box("GatPoly", -GATE_X, finger + 0.18, width, finger + 1.18)
    box("GatPoly", -GATE_X, -1.18, width, -0.18)
    for y in (finger + 0.68, -0.68):
        box("Cont", -1.03, y - 0.08, -0.87, y + 0.08)
    box("Metal1", -GATE_X, -1.18, -0.7, finger + 1.18)

    # Double the gate line on Metal2
    box("Metal2", -GATE_X, -1.18, -0.7, finger + 1.18)
    pitch = 0.48
    y = -1.0
    gate_vias = 0
    while y + 0.19 <= finger + 1.0:
        box("Via1", -1.045, y, -0.855, y + 0.19)
        y += pitch
        gate_vias += 1

    # Stack both bars to Metal5 and TopVia1
    counts = {}
    for name, (y0, y1) in {"plate": (finger + EXTENSION, finger + EXTENSION + BAR),
                           "port": (-EXTENSION - BAR, -EXTENSION)}.items():
        for level in range(5):
            box(METALS[level], 0, y0, width, y1)
        for via in VIAS[:5]:
            counts[(name, via)] = core.vias(via, 0, y0, width, y1, cell=cell)
    core.trans = saved
    return cell, width, finger, strips, counts, gate_vias


# Small transistor with its gate strap and contact on the left, above the active
def small_mos(core, kind, x, y, width, fingers=1):
    core.pcell(kind, x, y, w=um(width), l=um(0.13), ng=str(fingers))
    finger = width / fingers
    last = x + 0.51 * fingers - 0.04
    core.box("GatPoly", x - 1.05, y + finger + 0.18, last, y + finger + 0.68)
    core.box("GatPoly", x - 1.05, y + finger + 0.18, x - 0.45, y + finger + 0.78)
    core.box("Cont", x - 0.83, y + finger + 0.40, x - 0.67, y + finger + 0.56)
    core.box("Metal1", x - 0.9, y + finger + 0.33, x - 0.6, y + finger + 0.63)
    core.single_via("Via1", x - 0.75, y + finger + 0.48)
    strips = [x + 0.51 * index + 0.15 for index in range(fingers + 1)]
    return {"gate": (x - 0.75, y + finger + 0.48), "strips": strips, "top": y + finger}


# Devices side by side, each gate stub clear of the strips before it
class Row:
    def __init__(self, core, y, x):
        self.core, self.y, self.cursor = core, y, x

    def mos(self, kind, width, fingers=1):
        x = self.cursor + 1.25
        device = small_mos(self.core, kind, x, self.y, width, fingers)
        self.cursor = device["strips"][-1] + 0.15
        return device

    def tap(self, kind, length=None):
        x = self.cursor + 1.0
        if kind == "ntap1":
            self.core.pcell(kind, x, self.y, w=um(1.0), l=um(1.0))
            centre, size = 0.5, 1.0
        else:
            self.core.pcell(kind, x, self.y, **({"w": um(0.78), "l": um(length)} if length else {}))
            centre, size = 0.39, 0.78
        self.core.single_via("Via1", x + centre, self.y + centre)
        self.cursor = x + size
        return x + centre

    def skip(self, space):
        self.cursor += space
        return self.cursor


# Vertical Metal2 stub from a point to a rail or track of the upper half
def stub(core, x, y_from, target, width=0.29):
    layer, y_to = target
    half = width / 2
    low, high = min(y_from, y_to), max(y_from, y_to)
    core.box("Metal2", x - half, low - 0.15, x + half, high + 0.15)
    core.single_via("Via2", x, y_to)
    if layer == "Metal4":
        core.box("Metal3", x - half, y_to - 0.25, x + half, y_to + 0.25)
        core.single_via("Via3", x, y_to)


def strip_pad(core, x, y):
    core.box("Metal1", x - 0.145, y, x + 0.145, y + 0.29)
    core.single_via("Via1", x, y + 0.145)
    return y + 0.145


def rail(name):
    return ("Metal3", RAILS[name] + RAIL_WIDTH / 2)


def track(net):
    return ("Metal3", TRACK_M3[net])


def select_track(index):
    return ("Metal4", TRACK_M4_FIRST + TRACK_M4_PITCH * index)


def draw_rails(core, spans):
    for name, (x0, x1) in spans.items():
        core.box("Metal3", x0 - 0.3, RAILS[name], x1 + 0.3, RAILS[name] + RAIL_WIDTH)


# TopMetal1 pad over the port bar alone
def port_pad(port, width):
    return (port[0] - 0.5, SWITCH_Y - 0.5, port[1] + 0.5, SWITCH_Y + width + 0.5)


def port_span(finger):
    origin_x = 1.2 + BAR + EXTENSION + finger
    return (origin_x + EXTENSION, origin_x + EXTENSION + BAR)


# TopVia2 grid of a given count in the middle of a pad
def via_grid(area, count):
    size, space, inset = VIA_RULE["TopVia2"]
    pitch = size + space
    x0, y0, x1, y1 = area
    most_columns = int((x1 - x0 - 2 * inset - size) / pitch + 1e-9) + 1
    most_rows = int((y1 - y0 - 2 * inset - size) / pitch + 1e-9) + 1
    shapes = [(columns, rows) for columns in range(1, most_columns + 1) for rows in range(1, most_rows + 1)]
    columns, rows = min(shapes, key=lambda shape: (abs(shape[0] * shape[1] - count), -shape[0]))
    left = on_grid((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = on_grid((y0 + y1 - (rows - 1) * pitch - size) / 2)
    return [(left + column * pitch, bottom + row * pitch) for column in range(columns) for row in range(rows)]


# One half of a column: switch, its mux tile, its port pad; upper frame, select on track `select`
def draw_half(core, switch, select, pad_vias):
    cell, width, finger, _, _, _ = switch
    db = core.db

    # Place the switch, plate bar on the left and port bar on the right
    origin_x = 1.2 + BAR + EXTENSION + finger
    core.top.insert(db.DCellInstArray(cell.cell_index(), core.trans * db.DCplxTrans(1, 90, False, origin_x, SWITCH_Y)))
    plate = (origin_x - finger - EXTENSION - BAR, origin_x - finger - EXTENSION)
    port = (origin_x + EXTENSION, origin_x + EXTENSION + BAR)
    pad = port_pad(port, width)
    if plate[1] + 0.9 > A_STRAP_END or pad[0] - TM1_SPACE < A_STRAP_END or pad[2] + TM1_SPACE > B_STRAP_START:
        sys.exit("notch_core: the switch and its port pad no longer fit between the plate straps")
    if SWITCH_Y + width > SPINE / 2 - 1.8:
        sys.exit("notch_core: the switch runs into the capacitor units")

    # Land the port bar on its TopMetal1 pad and the bus
    core.box("TopMetal1", *pad)
    size = VIA_RULE["TopVia2"][0]
    for x, y in via_grid(pad, pad_vias):
        core.box("TopVia2", x, y, x + size, y + size)

    # Gate line up to Metal3
    gate = (origin_x - finger - 1.18, origin_x + 1.18)
    core.box("Metal2", gate[0], SWITCH_Y - 1.2, gate[1], SWITCH_Y - 0.7)
    x = gate[0] + 0.3
    while x + 0.19 <= gate[1] - 0.3:
        core.box("Via2", x, SWITCH_Y - 1.045, x + 0.19, SWITCH_Y - 0.855)
        x += 0.48

    # Place the mux tile: NMOS group, substrate tie, PMOS group in one well
    y = DEVICE_Y
    spans = {}

    def to_rail(name, x, y_from, **options):
        stub(core, x, y_from, rail(name), **options)
        low, high = spans.get(name, (x, x))
        spans[name] = (min(low, x), max(high, x))

    row = Row(core, y, 4.5)
    force_n = row.mos("nmos", 12.0, 4)
    sense_plate_n = row.mos("nmos", 1.0)
    sense_port_n = row.mos("nmos", 1.0)
    inverter_n = row.mos("nmos", 0.5)
    tie = row.tap("ptap1", TIE_TOP - y)
    # Farthest corner of the switch's active (origin_x - finger to origin_x, up to SWITCH_Y + width)
    # from the 0.78 um wide tie, which is centred on `tie` and ends at TIE_TOP
    side = max(0.0, (tie - 0.39) - (origin_x - finger), origin_x - (tie + 0.39))
    core.tie_reach = max(core.tie_reach, math.hypot(side, SWITCH_Y + width - TIE_TOP))
    if core.tie_reach > RULES["LU_b"] - 1.0:
        sys.exit(f"notch_core: the switch's far end is {core.tie_reach:.2f} um from its tie, "
                 f"not 1 um inside the latch-up distance ({RULES['LU_b']} um)")
    select_x = row.skip(0.9)
    well = row.skip(0.7)
    inverter_p = row.mos("pmos", 1.0)
    force_p = row.mos("pmos", 1.0)
    sense_plate_p = row.mos("pmos", 0.5)
    sense_port_p = row.mos("pmos", 0.5)
    well_tie = row.tap("ntap1")
    core.box("NWell", well, y - 0.9, row.cursor + 0.2, y + 2.5)
    if row.cursor > port[1] - 1.0:
        sys.exit(f"notch_core: the mux tile ({row.cursor:.2f} um) runs into the port tap")

    # Wire the force gate, FORCE_P on the outer strips
    for index, x in enumerate(force_n["strips"]):
        y_pad = strip_pad(core, x, y + 0.02)
        if index % 2 == 0:
            stub(core, x, y_pad, track("FORCE_P"))
        else:
            to_rail("PF", x, y_pad)
    x0, x1 = force_p["strips"]
    to_rail("PF", x0, strip_pad(core, x0, y + 0.02))
    stub(core, x1, strip_pad(core, x1, y + 0.02), track("FORCE_P"))

    # Wire the sense gates, plate to SENSE_P and port to SENSE_N
    for device, local, remote in ((sense_plate_n, "PS", "SENSE_P"), (sense_plate_p, "PS", "SENSE_P"),
                                  (sense_port_n, "NS", "SENSE_N"), (sense_port_p, "NS", "SENSE_N")):
        x0, x1 = device["strips"]
        to_rail(local, x0, strip_pad(core, x0, y + 0.02))
        stub(core, x1, strip_pad(core, x1, y + 0.02), track(remote))

    # Wire the inverter
    for device, supply in ((inverter_n, "VSS"), (inverter_p, "VDD")):
        x0, x1 = device["strips"]
        to_rail("SELB", x0, strip_pad(core, x0, y + 0.02))
        stub(core, x1, strip_pad(core, x1, y + 0.02), track(supply))

    # Wire the gates
    for device in (force_n, sense_plate_n, sense_port_n, inverter_n, inverter_p):
        to_rail("SEL", *device["gate"])
    for device in (force_p, sense_plate_p, sense_port_p):
        to_rail("SELB", *device["gate"])

    # Tie the taps
    stub(core, tie, y + 0.39, track("VSS"))
    stub(core, well_tie, y + 0.5, track("VDD"))

    # Take the select from its track
    to_rail("SEL", select_x, RAILS["SEL"] + RAIL_WIDTH / 2)
    stub(core, select_x, RAILS["SEL"] + RAIL_WIDTH / 2, select_track(select))

    # Tap force and sense at the switch's own bars
    to_rail("PF", plate[0] + 0.35, SWITCH_Y + 0.2, width=0.5)
    to_rail("PS", plate[0] + 1.1, SWITCH_Y + 0.2)
    to_rail("NS", port[1] - 0.4, SWITCH_Y + 0.2)
    draw_rails(core, spans)
    return plate, port, gate


# Port force gate and its inverter, at the left end; upper frame
def draw_port_tile(core, select):
    y = DEVICE_Y
    spans = {}

    def to_rail(name, x, y_from):
        stub(core, x, y_from, rail(name))
        low, high = spans.get(name, (x, x))
        spans[name] = (min(low, x), max(high, x))

    row = Row(core, y, -32.0)
    force_n = row.mos("nmos", 16.0, 4)
    inverter_n = row.mos("nmos", 0.5)
    tie = row.tap("ptap1")
    select_x = row.skip(0.9)
    well = row.skip(0.7)
    inverter_p = row.mos("pmos", 1.0)
    force_p = row.mos("pmos", 4.0, 2)
    well_tie = row.tap("ntap1")
    core.box("NWell", well, y - 0.9, row.cursor + 0.2, y + 3.2)

    # Stack the port pad up to TopMetal2 above the devices
    pad = (-32.5, 33.0, force_p["strips"][-1] + 0.5, 45.0)
    core.kit_stack(*pad, "Metal2", "TopMetal1")
    core.vias("TopVia2", *pad)

    # Run port strips up to the pad, FORCE_N strips down to the track
    for device in (force_n, force_p):
        for index, x in enumerate(device["strips"]):
            if index % 2 == 1:
                y_top = device["top"] - 0.31
                strip_pad(core, x, y_top)
                core.box("Metal2", x - 0.145, y_top, x + 0.145, pad[1] + 0.5)
            else:
                stub(core, x, strip_pad(core, x, y + 0.02), track("FORCE_N"))

    # Wire the inverter
    for device, supply in ((inverter_n, "VSS"), (inverter_p, "VDD")):
        x0, x1 = device["strips"]
        to_rail("SELB", x0, strip_pad(core, x0, y + 0.02))
        stub(core, x1, strip_pad(core, x1, y + 0.02), track(supply))
    for device in (force_n, inverter_n, inverter_p):
        to_rail("SEL", *device["gate"])
    to_rail("SELB", *force_p["gate"])

    # Tie the taps and take the select
    stub(core, tie, y + 0.39, track("VSS"))
    stub(core, well_tie, y + 0.5, track("VDD"))
    to_rail("SEL", select_x, RAILS["SEL"] + RAIL_WIDTH / 2)
    stub(core, select_x, RAILS["SEL"] + RAIL_WIDTH / 2, select_track(select))
    draw_rails(core, spans)


# Lower pair of each path, in the mirror column
def lower_column(path):
    return PATHS - 1 - path


# Join resistance of a path's two tracks with their four taps, each carrying half the path current
def join_ohms(spans, pads, count, width):
    tracks = SHEET["TopMetal2"] * sum(spans.values()) / (count * width)
    taps = sum(VIA_OHMS["TopVia2"] / (count * _count((pad[0], 0, pad[1], width), "TopVia2"))
               for plate in pads for pad in pads[plate])
    return (tracks + taps) / 4


# Narrowest track that brings a path's joins to the target
# One wide strand has half the edges of two narrow ones, and the edges carry most of the track's
# capacitance, so a wide track and its 5 um space cost less than split strands.
def strands_for(spans, pads):
    widths = [TM2_WIDTH + 0.2 + step / 10 for step in range(int((RULES["Slt_c"] - TM2_WIDTH - 1.0) * 10))]
    fitting = [width for width in widths if join_ohms(spans, pads, 1, width) <= JOIN_OHMS]
    if not fitting:
        sys.exit("notch_core: no join track narrower than the slit width meets the join resistance target")
    return 1, fitting[0]


# Strands of each plate's track in the join band, their width, span and the x of both taps
def join_band():
    centre = lambda lane: (lane[0] + lane[1]) / 2  # noqa: E731
    # Keep the lanes from below and the via pads clear of the wide straps, and the track clear of the wide RFOUT bus
    tracks, y, previous = {}, min(BAND_TOP - TM1_SPACE, -BUS_HIGH - RULES["TM2_bR"]), 0.0
    for path in TRACK_ORDER:
        upper, lower = path * PITCH_X, lower_column(path) * PITCH_X
        # The lower pair stands the other way round, so its Metal5 plate is A and its MIM top plate B
        taps = {"A": (upper + centre(UPPER_A), lower + centre(LOWER_BOTTOM)),
                "B": (upper + centre(UPPER_B), lower + centre(LOWER_TOP))}
        pads = {"A": [(upper + PADS["upper_a"][0], upper + PADS["upper_a"][1]),
                      (lower + PADS["lower_bottom"][0], lower + PADS["lower_bottom"][1])],
                "B": [(upper + PADS["upper_b"][0], min(ARRAY_RIGHT, upper + PADS["upper_b"][1])),
                      (lower + PADS["lower_top"][0], lower + PADS["lower_top"][1])]}
        spans = {plate: abs(ends[1] - ends[0]) for plate, ends in taps.items()}
        count, width = strands_for(spans, pads)
        for plate in ("A", "B"):
            strands = []
            for _ in range(count):
                if tracks and (width >= TM2_WIDE or previous >= TM2_WIDE):
                    y -= RULES["TM2_bR"] - TM2_SPACE
                strands.append((y - width, y))
                y -= width + TM2_SPACE
                previous = width
            tracks[(plate, path)] = {"strands": strands, "top": strands[0][1], "bottom": strands[-1][0],
                                     "width": width * count, "span": spans[plate], "pads": pads[plate],
                                     "x": (min(PITCH_X + PADS["upper_a"][0], *(pad[0] for pad in pads[plate])),
                                           max((PATHS - 2) * PITCH_X + PADS["upper_b"][1],
                                               *(pad[1] for pad in pads[plate])))}
    bottom = y + TM2_SPACE
    lower_edge = bottom - LOWER_MARGIN
    return {"tracks": tracks, "bottom": bottom, "lower_edge": lower_edge, "shift": lower_edge + SPINE / 2}


# TopMetal1 lane from low to high in a column, with a via pad under its track's strands
def lane(core, x_range, low, high, pad, track):
    core.box("TopMetal1", x_range[0], low, x_range[1], high)
    core.box("TopMetal1", pad[0], track["bottom"], pad[1], track["top"])
    return sum(core.vias("TopVia2", pad[0], bottom, pad[1], top) for bottom, top in track["strands"])


def main():
    parser = argparse.ArgumentParser(description="Draw the notch core and print its wire estimates.")
    parser.add_argument("output", nargs="?", default="build/layout/notch_core.gds")
    parser.add_argument("--extracted", type=Path, help="merged extracted view whose plate capacitance to print")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    core = Core()
    db = core.db
    switch = switch_cell(core)
    _, width, finger, strips, bar_vias, gate_vias = switch
    unit_top = SPINE / 2 + 2 * UNIT_SIZE + ROW_GAP
    core_top = unit_top + 0.6
    middle = ((PATHS // 2 - 1) * PITCH_X + UNIT_SIZE + (PATHS // 2) * PITCH_X) / 2
    pads = pad_vias(finger, width, middle)

    band = join_band()
    tracks, lower_edge = band["tracks"], band["lower_edge"]

    # Place the capacitor units, two above the spine and two below the join band in each column
    # Path k has its upper pair in column k and its lower pair in column 7 - k, so the four
    # units of every path are centred on the array's centre.
    for column in range(PATHS):
        x = column * PITCH_X
        for sign in (1, -1):
            core.frame(db.DCplxTrans(1, 0, sign < 0, x, 0 if sign > 0 else band["shift"]))
            for row in range(2):
                core.pcell("cmim", 0, SPINE / 2 + row * (UNIT_SIZE + ROW_GAP), w=um(UNIT_SIZE), l=um(UNIT_SIZE))
            core.box("Metal5", -0.6, SPINE / 2 - 0.6, UNIT_SIZE + 0.6, unit_top + 0.6)
            core.box("TopMetal1", 0.55, SPINE / 2 + UNIT_SIZE - 0.6, UNIT_SIZE - 0.55,
                     SPINE / 2 + UNIT_SIZE + ROW_GAP + 0.6)
        core.frame(db.DCplxTrans(1, 0, False, x, 0))

        # Run the A strap from the upper pair past S1 and across the spine to its track
        core.box("TopMetal1", 0.55, BAND_TOP, A_STRAP_END, SPINE / 2 + 1.0)
        lane(core, UPPER_A, tracks[("A", column)]["bottom"], BAND_TOP, PADS["upper_a"], tracks[("A", column)])

        # Run the B strap from the upper pair's Metal5 across the spine past S2 to its track
        # Metal5 is left out over the band tracks, where it added about 25 fF to each B plate.
        core.box("Metal5", B_STRAP_START, B_METAL5, UNIT_SIZE + 0.6, SPINE / 2)
        core.vias("TopVia1", B_STRAP_START, B_METAL5, UNIT_SIZE - 0.55, SPINE / 2 - 1.45)
        core.box("TopMetal1", B_STRAP_START, BAND_TOP, UNIT_SIZE - 0.55, SPINE / 2 - 1.45)
        pad = (PADS["upper_b"][0], min(PADS["upper_b"][1], ARRAY_RIGHT - x))
        lane(core, UPPER_B, tracks[("B", column)]["bottom"], BAND_TOP, pad, tracks[("B", column)])

        # Tap the lower pair of the mirror path, its MIM top plate to B and its Metal5 to A
        mirror = lower_column(column)
        lane(core, LOWER_TOP, lower_edge - 1.0, tracks[("B", mirror)]["top"], PADS["lower_top"],
             tracks[("B", mirror)])
        landing = (lower_edge + 1.45, lower_edge + LOWER_MARGIN - 0.5)
        core.box("Metal5", LOWER_BOTTOM[0], lower_edge, LOWER_BOTTOM[1], landing[1])
        core.vias("TopVia1", LOWER_BOTTOM[0], landing[0], LOWER_BOTTOM[1], landing[1])
        lane(core, LOWER_BOTTOM, landing[0], tracks[("A", mirror)]["top"], PADS["lower_bottom"],
             tracks[("A", mirror)])

        # Draw S1 in the upper half and S2 as its point image in the lower half
        core.frame(db.DCplxTrans(1, 0, False, x, 0))
        _, port, gate = draw_half(core, switch, column, pads[column][0])
        core.frame(db.DCplxTrans(1, 180, False, x + UNIT_SIZE, 0))
        draw_half(core, switch, column, pads[column][1])

        # Run the phase line down the gap on TopMetal1, then on Metal3 and Metal4 to each gate
        core.frame(db.DCplxTrans(1, 0, False, x, 0))
        gap = (-7.0, -1.5)
        run_y = (SWITCH_Y - 2.6, SWITCH_Y - 0.65)
        core.box("TopMetal1", gap[0], -run_y[1] - 0.5, gap[1], core_top)
        lower_gate = (UNIT_SIZE - gate[1], UNIT_SIZE - gate[0])
        for sign, end in ((1, gate[1]), (-1, lower_gate[1])):
            low, high = sorted((sign * (run_y[0] - 0.5), sign * (run_y[1] + 0.5)))
            core.kit_stack(gap[0], low, gap[1], high, "Metal3", "TopMetal1")
            low, high = sorted((sign * run_y[0], sign * run_y[1]))
            core.stack(gap[1], low, end, high, "Metal3", "Metal4")
        core.label("TopMetal1", f"PHASE{column}", (gap[0] + gap[1]) / 2, core_top - 1.0)

    # Draw the join tracks from tap to tap
    core.frame(db.DCplxTrans())
    for track in tracks.values():
        for bottom, top in track["strands"]:
            core.box("TopMetal2", track["x"][0], bottom, track["x"][1], top)

    # Draw the port force gates at the left end, RFOUT's as the mirror image
    core.frame(db.DCplxTrans())
    draw_port_tile(core, 8)
    core.frame(db.DCplxTrans(1, 0, True, 0, 0))
    draw_port_tile(core, 8)

    # Draw the band tracks of both halves, joined at the left end
    core.frame(db.DCplxTrans())
    for sign in (1, -1):
        for net, y in TRACK_M3.items():
            right = BIAS_X + 28.0 if (net == "VSS" and sign > 0) else TRACK_RIGHT
            core.box("Metal3", LEFT, sign * y - TRACK_M3_WIDTH / 2, right, sign * y + TRACK_M3_WIDTH / 2)
        for index in range(9):
            y = sign * (TRACK_M4_FIRST + TRACK_M4_PITCH * index)
            core.box("Metal4", LEFT, y - TRACK_M4_WIDTH / 2, TRACK_RIGHT, y + TRACK_M4_WIDTH / 2)
    for index, (net, y) in enumerate(TRACK_M3.items()):
        x = -39.0 + 0.8 * index
        core.box("Metal2", x - 0.2, -y - 0.3, x + 0.2, y + 0.3)
        core.single_via("Via2", x, y)
        core.single_via("Via2", x, -y)
        core.label("Metal3", net, LEFT + 0.4, y)
    for index in range(8):
        core.label("Metal4", f"PLATE_SEL{index}", LEFT + 0.4, TRACK_M4_FIRST + TRACK_M4_PITCH * index, 0.15)
        core.label("Metal4", f"PLATE_SEL{index + 8}", LEFT + 0.4, -(TRACK_M4_FIRST + TRACK_M4_PITCH * index), 0.15)
    core.label("Metal4", "PORT_SEL0", LEFT + 0.4, TRACK_M4_FIRST + TRACK_M4_PITCH * 8, 0.15)
    core.label("Metal4", "PORT_SEL1", LEFT + 0.4, -(TRACK_M4_FIRST + TRACK_M4_PITCH * 8), 0.15)

    # Draw the port buses on TopMetal2, labelled at the middle of the array
    bus_left, bus_right = -33.5, BIAS_X + 16.5
    core.box("TopMetal2", bus_left, BUS_LOW, bus_right, BUS_HIGH)
    core.box("TopMetal2", bus_left, -BUS_HIGH, bus_right, -BUS_LOW)
    core.label("TopMetal2", "RFIN", middle, (BUS_LOW + BUS_HIGH) / 2, 1.0)
    core.label("TopMetal2", "RFOUT", middle, -(BUS_LOW + BUS_HIGH) / 2, 1.0)

    draw_bias(core)

    output.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(output))
    bbox = core.top.dbbox()
    print(f"notch_core: wrote {output}, {bbox.width():.1f} x {bbox.height():.1f} um = "
          f"{bbox.width() * bbox.height() / 1e6:.4f} mm2")
    print(f"notch_core: every switch's far end is {core.tie_reach:.2f} um from its substrate tie "
          f"(LU.b, at most {RULES['LU_b']:g} um)")
    wires = report(switch, middle, port, gate, core_top, pads, band)
    table = output.with_name(output.stem + "_wires.json")
    table.write_text(json.dumps(wires, indent=1) + "\n")
    print(f"notch_core: wrote {table}, the wire resistances that the merged view inserts")
    if arguments.extracted:
        plate_table(arguments.extracted)


# Bias: rppd divider and feeds at the right end, MIM decoupling above and below
def draw_bias(core):
    db = core.db
    left = BIAS_X
    core.frame(db.DCplxTrans())
    bottom = 21.0
    resistors = []
    for index, length in enumerate(DIVIDER):
        x = left + 2.5 * index
        core.pcell("rppd", x, bottom, w=um(1.0), l=um(length))
        resistors.append((x, x + 1.0, bottom - 0.28, bottom + length + 0.28))
    feed_x = left + 12.5
    core.pcell("rppd", feed_x, bottom, w=um(0.5), l=um(FEED))
    core.frame(db.DCplxTrans(1, 0, True, 0, 0))
    core.pcell("rppd", feed_x, bottom, w=um(0.5), l=um(FEED))
    core.frame(db.DCplxTrans())

    # Chain the divider with Metal1 jumpers
    def jumper(first, second, top):
        y = resistors[first][3] if top else resistors[first][2]
        core.box("Metal1", resistors[first][0] + 0.02, y - 0.15, resistors[second][1] - 0.02, y + 0.15)

    jumper(0, 1, True)
    jumper(1, 2, False)
    jumper(2, 3, True)
    core.box("Metal1", resistors[3][0] + 0.02, bottom - 0.43, feed_x + 0.48, bottom - 0.13)

    # Feed the divider from the band tracks
    stub(core, left + 0.5, bottom - 0.28, track("VDD"))
    core.single_via("Via1", left + 0.5, bottom - 0.28)
    top_of_five = resistors[4][3]
    core.single_via("Via1", left + 10.5, top_of_five)
    stub(core, left + 10.5, top_of_five, track("VSS"))

    # Stack the feed ends up to the port buses
    for sign in (1, -1):
        core.frame(db.DCplxTrans(1, 0, sign < 0, 0, 0))
        y = bottom + FEED + 0.28
        core.box("Metal1", feed_x + 0.02, y - 0.15, feed_x + 0.48, 34.5)
        core.kit_stack(feed_x - 0.2, 34.0, feed_x + 3.0, 37.6, "Metal1", "TopMetal1")
        core.vias("TopVia2", feed_x - 0.4, 33.8, feed_x + 3.2, 37.8)
        core.box("TopMetal1", feed_x - 0.4, 33.8, feed_x + 3.2, 37.8)
    core.frame(db.DCplxTrans())

    # Carry VB across the spine to the decoupling plates
    x = feed_x + 0.25
    for sign in (1, -1):
        core.single_via("Via1", x, sign * (bottom - 0.28))
    core.box("Metal2", x - 0.2, -(bottom - 0.1), x + 0.2, bottom - 0.1)
    core.box("Metal2", x - 0.2, -3.3, left + 19.0, -2.7)
    core.kit_stack(left + 18.0, -4.5, left + 21.0, -1.5, "Metal2", "TopMetal1")
    for sign in (1, -1):
        core.frame(db.DCplxTrans(1, 0, sign < 0, 0, 0))
        core.pcell("cmim", left + 2.0, SPINE / 2, w=um(DECAP), l=um(DECAP))
    core.frame(db.DCplxTrans())
    core.box("TopMetal1", left + 18.0, -SPINE / 2 - 1.0, left + 21.0, SPINE / 2 + 1.0)
    core.box("Metal5", left + 24.0, -SPINE / 2, left + 28.0, SPINE / 2)
    core.stack(left + 24.0, 0.3, left + 28.0, 1.3, "Metal3", "Metal5", metals=False)
    core.box("Metal4", left + 24.0, 0.3, left + 28.0, 1.3)


# TopVia2 count of each port pad, (RFIN, RFOUT) by path
def pad_vias(finger, width, middle):
    port = port_span(finger)
    full = _count(port_pad(port, width), "TopVia2")
    centre = (port[0] + port[1]) / 2
    places = [(column * PITCH_X + centre, column * PITCH_X + UNIT_SIZE - centre) for column in range(PATHS)]
    bus = lambda x: SHEET["TopMetal2"] * abs(x - middle) / (BUS_HIGH - BUS_LOW)  # noqa: E731
    target = max(bus(x) for pair in places for x in pair) + VIA_OHMS["TopVia2"] / full
    counts = []
    for pair in places:
        wanted = [min(full, max(1, math.ceil(VIA_OHMS["TopVia2"] / (target - bus(x))))) for x in pair]
        counts.append(tuple(len(via_grid(port_pad(port, width), count)) for count in wanted))
    return counts


def report(switch, middle, port, gate, core_top, pads, band):
    _, width, finger, strips, bar_vias, gate_vias = switch
    tracks, lower_edge = band["tracks"], band["lower_edge"]
    print("notch_core: sheet and via resistances from the kit's sg13g2_typ.itf (typical)")

    # Weigh each piece of a path by the share of the path current in it
    stack_port = sum(VIA_OHMS[via] / bar_vias[("port", via)] for via in VIAS[:5])
    stack_plate = sum(VIA_OHMS[via] / bar_vias[("plate", via)] for via in VIAS[:5])
    strips_in = SHEET["Metal1"] * (finger / STRIP) / 3
    strips_out = SHEET["Metal1"] * (EXTENSION / STRIP)
    strip_port = (strips_in + strips_out) / (SWITCH_FINGERS // 2)
    strip_plate = (strips_in + strips_out) / (SWITCH_FINGERS // 2 + 1)
    bus_width = BUS_HIGH - BUS_LOW
    plate_center = SWITCH_Y + width / 2
    wide = A_STRAP_END - 0.55
    b_sheet = 1 / (1 / SHEET["TopMetal1"] + 1 / SHEET["Metal5"])
    bridges = 2 * (SHEET["TopMetal1"] * (ROW_GAP + 1.1) / (UNIT_SIZE - 1.1) + SHEET["Metal5"] * 1.0) / 16
    upper_b_vias = _count((B_STRAP_START, B_METAL5, UNIT_SIZE - 0.55, SPINE / 2 - 1.45), "TopVia1")
    landing = (lower_edge + 1.45, lower_edge + LOWER_MARGIN - 0.5)
    landing_vias = _count((LOWER_BOTTOM[0], landing[0], LOWER_BOTTOM[1], landing[1]), "TopVia1")
    print(f"notch_core: join band {BAND_TOP - band['bottom']:.1f} um high, lower units from {lower_edge:.1f} um")

    # Each pair carries half the path current: the upper pair through the straps of its own
    # column, the lower pair through both joins as well
    local = (SHEET["TopMetal1"] * (SPINE / 2 + 0.55 - plate_center) / wide
             + (b_sheet * (SPINE / 2 - B_METAL5) + SHEET["TopMetal1"] * (B_METAL5 + plate_center)) / wide
             + VIA_OHMS["TopVia1"] / upper_b_vias)

    print("notch_core: resistance per path (Ohm), port to port through both switches, typical sheet values")
    print("  path  RFIN bus  TopVia2  RFOUT bus  TopVia2  stacks  straps  joins  wires  finger metal  with fingers")
    wires_all, totals = [], []
    for column in range(PATHS):
        x = column * PITCH_X
        upper_pad = x + (port[0] + port[1]) / 2
        lower_pad = x + UNIT_SIZE - (port[0] + port[1]) / 2
        bus_in = SHEET["TopMetal2"] * abs(upper_pad - middle) / bus_width
        bus_out = SHEET["TopMetal2"] * abs(lower_pad - middle) / bus_width
        pad_in, pad_out = (VIA_OHMS["TopVia2"] / count for count in pads[column])
        stacks = 2 * (stack_port + stack_plate)
        fingers = 2 * (strip_port + strip_plate)

        # Add up the lower pair's branch, strap, tracks and taps
        track_a, track_b = tracks[("A", column)], tracks[("B", column)]
        y_a = (track_a["top"] + track_a["bottom"]) / 2
        y_b = (track_b["top"] + track_b["bottom"]) / 2
        tap_vias = [sum(_count((pad[0], bottom, pad[1], top), "TopVia2") for bottom, top in track["strands"])
                    for track in (track_a, track_b) for pad in track["pads"]]
        tracks_only = (SHEET["TopMetal2"] * (track_a["span"] / track_a["width"] + track_b["span"] / track_b["width"])
                       + sum(VIA_OHMS["TopVia2"] / count for count in tap_vias))
        lanes = {name: lane[1] - lane[0] for name, lane in
                 (("upper_a", UPPER_A), ("upper_b", UPPER_B), ("lower_top", LOWER_TOP), ("lower_bottom", LOWER_BOTTOM))}
        straps_a = (SHEET["TopMetal1"] * ((plate_center - BAND_TOP) / wide + (BAND_TOP - y_a) / lanes["upper_a"]
                                          + (y_a - sum(landing) / 2) / lanes["lower_bottom"])
                    + VIA_OHMS["TopVia1"] / landing_vias
                    + SHEET["Metal5"] * (sum(landing) / 2 - lower_edge) / lanes["lower_bottom"])
        straps_b = SHEET["TopMetal1"] * ((y_b - lower_edge) / lanes["lower_top"] + (BAND_TOP - y_b) / lanes["upper_b"]
                                         + (-plate_center - BAND_TOP) / wide)
        remote = tracks_only + straps_a + straps_b
        joins = tracks_only / 4
        straps = (local + remote) / 4 - joins + bridges
        wires = bus_in + pad_in + bus_out + pad_out + stacks + straps + joins
        wires_all.append(wires)
        totals.append(wires + fingers)
        print(f"  {column:4d}  {bus_in:8.3f}  {pad_in:7.3f}  {bus_out:9.3f}  {pad_out:7.3f}  {stacks:6.3f}  "
              f"{straps:6.3f}  {joins:5.3f}  {wires:5.3f}  {fingers:12.3f}  {wires + fingers:12.3f}")
    print(f"notch_core: wires at most {max(wires_all):.3f} Ohm, spread {max(wires_all) - min(wires_all):.3f} Ohm "
          f"(budget 1.0 Ohm with the joins, equal within 0.2 Ohm); with the switches' finger metal at most "
          f"{max(totals):.3f} Ohm")
    print(f"  stacks: Via1 to TopVia1 on each bar ({stack_port:.4f} port side, {stack_plate:.4f} plate side); "
          f"buses from the port label at the middle of the array; TopVia2 counts by path (RFIN, RFOUT): "
          + " ".join(f"{a}/{b}" for a, b in pads))
    print("  straps and joins: half the current to each pair, the lower pair's half through both of its "
          "joins; joins: TopMetal2 tracks and their TopVia2 taps")
    print("  tracks (um wide, strands): " + " ".join(f"{path}:{tracks[('A', path)]['width']:.1f}/"
                                                  f"{len(tracks[('A', path)]['strands'])}" for path in range(PATHS))
          + "; finger metal: Metal1 strips over a third of the finger and out to the bars")
    print(f"  left out: the MIM plates themselves and the diffusion contacts ({VIA_OHMS['Cont']:.0f} Ohm each), "
          "which belong to the devices")

    # Add up the phase line inside the core
    run_y = (SWITCH_Y - 2.6, SWITCH_Y - 0.65)
    run_width = run_y[1] - run_y[0]
    line = SHEET["TopMetal1"] * (core_top - (run_y[0] + run_y[1]) / 2) / 5.5
    across = SHEET["TopMetal1"] * (run_y[0] + run_y[1]) / 5.5
    pad_area = (-7.0, run_y[0] - 0.5, -1.5, run_y[1] + 0.5)
    (columns, rows), (top_columns, top_rows) = stack_counts(pad_area[2] - pad_area[0], pad_area[3] - pad_area[1])
    stack = 2 * VIA_OHMS["Via3"] / (columns * rows) + VIA_OHMS["TopVia1"] / (top_columns * top_rows)
    double = 1 / (1 / SHEET["Metal3"] + 1 / SHEET["Metal4"])
    run_s1 = double * (gate[1] + 1.5) / run_width
    run_s2 = double * (UNIT_SIZE - gate[0] + 1.5) / run_width
    gate_line = VIA_OHMS["Via2"] / int((gate[1] - gate[0] - 0.6) / 0.48) + VIA_OHMS["Via1"] / gate_vias
    poly = SHEET["GatPoly"] * (width + GATE_X) / 1.0 / 2 / 3
    to_s1 = line + stack + run_s1 + gate_line
    to_s2 = line + across + stack + run_s2 + gate_line
    print("notch_core: phase line inside the core (Ohm), pin to the switch's gate line")
    print(f"  TopMetal1 to S1's level {line:.3f}, on to S2's level {across:.3f}, stack to Metal3 {stack:.3f}, "
          f"Metal3 and Metal4 run to S1 {run_s1:.3f}, to S2 {run_s2:.3f}, gate line vias {gate_line:.3f}")
    print(f"  to S1: {to_s1:.2f} Ohm, to S2: {to_s2:.2f} Ohm, the same in every path (budget 5 Ohm, equal within 1 Ohm); "
          f"the poly straps inside each switch add about {poly:.0f} Ohm (distributed)")

    # Table for the merged view: each path's wires with its finger metal, and the phase line to each gate
    return {"sheet": "typical", "path_ohm": [round(value, 4) for value in totals],
            "phase_s1_ohm": round(to_s1, 4), "phase_s2_ohm": round(to_s2, 4)}


# Total capacitance of every plate net in an extracted view, couplings to any other net included
def plate_capacitance(path):
    if not path.is_file():
        sys.exit(f"notch_core: {path}: no such file")
    plates = {f"{plate}{index}": 0.0 for plate in "ab" for index in range(PATHS)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Cc":
            continue
        if len(tokens) < 4:
            sys.exit(f"notch_core: {path}: line {number}: a capacitor needs two nodes and a value")
        try:
            value = float(tokens[3])
        except ValueError:
            sys.exit(f"notch_core: {path}: line {number}: {tokens[3]!r} is not a capacitance in farads")
        for node in {tokens[1].lower(), tokens[2].lower()}:
            if node in plates:
                plates[node] += value
    missing = [name for name, value in plates.items() if value == 0.0]
    if missing:
        sys.exit(f"notch_core: {path}: no capacitance on {', '.join(missing)}")
    return plates


def plate_table(path):
    plates = plate_capacitance(path)
    print(f"notch_core: plate capacitance (fF) from {path}, every coupling included")
    print("  path      A      B")
    for index in range(PATHS):
        print(f"  {index:4d}  {plates[f'a{index}'] * 1e15:5.1f}  {plates[f'b{index}'] * 1e15:5.1f}")
    for plate in "ab":
        values = [plates[f"{plate}{index}"] for index in range(PATHS)]
        print(f"notch_core: {plate.upper()} plates {min(values) * 1e15:.1f} to {max(values) * 1e15:.1f} fF, "
              f"spread {(max(values) / min(values) - 1) * 100:.1f}% (equal within 10%)")


def _count(area, via):
    size, space, inset = VIA_RULE[via]
    x0, y0, x1, y1 = area
    pitch = size + space
    columns = int((x1 - x0 - 2 * inset - size) / pitch + 1e-9) + 1
    rows = int((y1 - y0 - 2 * inset - size) / pitch + 1e-9) + 1
    return columns * rows


if __name__ == "__main__":
    main()
