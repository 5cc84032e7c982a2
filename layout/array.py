"""Draws the 16 x 16 bit-cell array with its SramVSS rails into build/gds/array.gds."""

import atexit
import os
import shutil
import sys
import tempfile

# This file's name hides the standard array module, which psutil imports
# while the kit registers its PCells, so its folder leaves the search path.
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path = [entry for entry in sys.path if os.path.abspath(entry or ".") != HERE]

# The kit writes preprocessed PCell modules under $TMPDIR with fixed names,
# so two builds at once need their own folder.
os.environ["TMPDIR"] = tempfile.mkdtemp(prefix="array-pcell-")
atexit.register(shutil.rmtree, os.environ["TMPDIR"], True)

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/array.gds"

ROWS = 16
COLUMNS = 16
HALF = COLUMNS // 2

# bit cell pitch
WIDTH = 2.80
HEIGHT = 2.40
TAP_WIDTH = 2.00

# rows of the cell, from the SramVSS rail at y = 0 to the vdda rail at HEIGHT
NMOS_Y = 0.68
PMOS_Y = 1.80
QB_GATE_Y = 1.22
Q_WIRE_Y = 1.56
WORD_CONTACT_Y = 0.415
WORD_LINE_Y = 0.415
BITLINE_X = 0.99

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_label": (8, 25),
    "metal2": (10, 0),
    "metal2_label": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_label": (30, 25),
    "nwell": (31, 0),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pair(cell, name, x1, y1, x2, y2):
    """Draws a shape and its mirror image about the cell's vertical centre line."""
    box(cell, name, x1, y1, x2, y2)
    box(cell, name, WIDTH - x1, y1, WIDTH - x2, y2)


def device(cell, kind, width, length, x, y, mirrored=False):
    variant = layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": 1})
    if mirrored:
        trans = db.DTrans(db.DTrans.M90, db.DVector(WIDTH - x, y))
    else:
        trans = db.DTrans(db.DVector(x, y))
    cell.insert(db.DCellInstArray(variant.cell_index(), trans))


def via1(cell, x, y, metal1_x=0.01, metal1_y=0.05):
    """Via1 centred at (x, y), Metal1 enclosing it with the endcap along the axis given."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal1", x - 0.095 - metal1_x, y - 0.095 - metal1_y, x + 0.095 + metal1_x, y + 0.095 + metal1_y)


def poly_contact(cell, x, y):
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def cell_common(cell):
    # devices: pull-downs share the edge source contact with the neighbour,
    # access devices share the storage-node contact with the pull-downs
    for mirrored in (False, True):
        device(cell, "nmos", "0.3u", "0.13u", -0.15, NMOS_Y, mirrored)
        device(cell, "nmos", "0.15u", "0.13u", 0.36, NMOS_Y, mirrored)
        device(cell, "pmos", "0.15u", "0.5u", -0.15, PMOS_Y, mirrored)

    # wells and implant, abutting into strips shared by the row pair
    box(cell, "nwell", 0, PMOS_Y - 0.31, WIDTH, HEIGHT)
    box(cell, "psd", 0, PMOS_Y - 0.225, WIDTH, HEIGHT)

    # SramVSS and vdda rails
    box(cell, "metal1", 0, -0.09, WIDTH, 0.09)
    box(cell, "metal1", 0, HEIGHT - 0.11, WIDTH, HEIGHT + 0.11)
    pair(cell, "metal1", -0.08, -0.09, 0.08, NMOS_Y + 0.3)
    pair(cell, "metal1", -0.08, PMOS_Y + 0.02, 0.08, HEIGHT + 0.11)

    # local wordline in poly under the cell, joining both access gates
    box(cell, "poly", 0.73, 0.09, WIDTH - 0.73, 0.22)
    pair(cell, "poly", 0.73, 0.09, 0.86, NMOS_Y - 0.1)
    box(cell, "cont", WIDTH / 2 - 0.08, WORD_CONTACT_Y - 0.08, WIDTH / 2 + 0.08, WORD_CONTACT_Y + 0.08)
    box(cell, "poly", WIDTH / 2 - 0.15, 0.20, WIDTH / 2 + 0.15, WORD_CONTACT_Y + 0.15)
    box(cell, "metal1", WIDTH / 2 - 0.2, 0.27, WIDTH / 2 + 0.2, 0.50)
    box(cell, "metal1", WIDTH / 2 - 0.105, 0.27, WIDTH / 2 + 0.105, 0.56)


def bit_cell():
    cell = layout.create_cell("bitcell")
    cell_common(cell)

    # inverter gates, pull-down to pull-up
    pair(cell, "poly", 0.19, NMOS_Y + 0.43, 0.35, PMOS_Y - 0.105)

    # QB into the left gate, a branch under the Q wiring
    box(cell, "poly", 0.19, NMOS_Y + 0.585, 1.65, NMOS_Y + 0.715)
    poly_contact(cell, 1.50, QB_GATE_Y)
    box(cell, "metal1", 1.37, QB_GATE_Y - 0.08, WIDTH - 0.405, QB_GATE_Y + 0.08)
    box(cell, "metal1", WIDTH - 0.615, NMOS_Y + 0.005, WIDTH - 0.405, QB_GATE_Y + 0.08)

    # Q into the right gate
    poly_contact(cell, WIDTH - 0.285, Q_WIRE_Y)
    box(cell, "poly", WIDTH - 0.435, Q_WIRE_Y, WIDTH - 0.135, PMOS_Y - 0.1)
    box(cell, "metal1", 0.43, NMOS_Y, 0.59, Q_WIRE_Y + 0.08)
    box(cell, "metal1", 0.43, Q_WIRE_Y - 0.08, WIDTH - 0.155, Q_WIRE_Y + 0.08)

    # left pull-up drain down to Q
    box(cell, "metal1", 0.86, Q_WIRE_Y - 0.08, 1.02, PMOS_Y + 0.28)

    # QB from the pull-down up to the pull-up on Metal2, across the Q wire
    box(cell, "metal1", WIDTH - 1.02, PMOS_Y + 0.045, WIDTH - 0.355, PMOS_Y + 0.255)
    via1(cell, WIDTH - 0.51, NMOS_Y + 0.15)
    via1(cell, WIDTH - 0.51, PMOS_Y + 0.15, metal1_x=0.05, metal1_y=0.01)
    box(cell, "metal2", WIDTH - 0.61, NMOS_Y + 0.005, WIDTH - 0.41, PMOS_Y + 0.295)

    # bitline vias, the lines themselves run over the whole column
    pair(cell, "metal1", 0.80, NMOS_Y + 0.02, 1.16, NMOS_Y + 0.28)
    for x in (BITLINE_X, WIDTH - BITLINE_X):
        box(cell, "via1", x - 0.095, NMOS_Y + 0.055, x + 0.095, NMOS_Y + 0.245)

    # wordline stack to Metal3
    box(cell, "via1", WIDTH / 2 - 0.095, 0.32, WIDTH / 2 + 0.095, 0.51)
    # The Metal2 landing is stretched along the column to reach the minimum Metal2 area.
    box(cell, "metal2", WIDTH / 2 - 0.1, 0.11, WIDTH / 2 + 0.1, 0.83)
    box(cell, "via2", WIDTH / 2 - 0.095, 0.32, WIDTH / 2 + 0.095, 0.51)
    return cell


def dummy_cell():
    """The bit cell cut apart, every NMOS terminal on SramVSS and every PMOS terminal on vdda."""
    cell = layout.create_cell("dummy")
    cell_common(cell)

    # pull-down gates join the local wordline poly
    box(cell, "poly", 0.19, 0.09, WIDTH - 0.19, 0.22)
    pair(cell, "poly", 0.19, 0.09, 0.32, NMOS_Y - 0.13)

    # NMOS nodes down to the SramVSS rail
    pair(cell, "metal1", 0.43, 0, 0.59, NMOS_Y + 0.3)
    box(cell, "metal1", 1.0, 0, WIDTH - 1.0, 0.56)
    pair(cell, "metal1", 1.0, 0, 1.16, NMOS_Y + 0.28)

    # pull-up gates and drains up to the vdda rail
    for x in (0.47, WIDTH - 0.47):
        box(cell, "cont", x - 0.08, PMOS_Y - 0.225, x + 0.08, PMOS_Y - 0.065)
        box(cell, "poly", x - 0.15, PMOS_Y - 0.295, x + 0.15, PMOS_Y + 0.005)
    pair(cell, "metal1", 0.34, PMOS_Y - 0.225, 1.02, PMOS_Y - 0.065)
    pair(cell, "metal1", 0.86, PMOS_Y - 0.225, 1.02, HEIGHT)
    return cell


def tap_cell(well_tap):
    """Substrate tap on the NMOS strip and, once a row pair, a well tap on the vdda rail."""
    cell = layout.create_cell("tap_well" if well_tap else "tap")
    centre = TAP_WIDTH / 2

    box(cell, "nwell", 0, PMOS_Y - 0.31, TAP_WIDTH, HEIGHT)
    box(cell, "psd", 0, PMOS_Y - 0.225, 0.33, HEIGHT)
    box(cell, "psd", TAP_WIDTH - 0.33, PMOS_Y - 0.225, TAP_WIDTH, HEIGHT)
    box(cell, "metal1", 0, -0.09, TAP_WIDTH, 0.09)
    box(cell, "metal1", 0, HEIGHT - 0.11, TAP_WIDTH, HEIGHT + 0.11)

    substrate = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.3u"})
    cell.insert(db.DCellInstArray(substrate.cell_index(), db.DTrans(db.DVector(centre - 0.39, NMOS_Y))))
    via1(cell, centre, NMOS_Y + 0.15, metal1_x=0.05, metal1_y=0.01)
    if well_tap:
        well = layout.create_cell("ntap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
        cell.insert(db.DCellInstArray(well.cell_index(), db.DTrans(db.DVector(centre - 0.39, HEIGHT - 0.39))))
    return cell


STRAP_VSS = 1.00
STRAP_VDDA = 1.55
STRAP_SRAMVSS = 0.45


def main():
    top = layout.create_cell("array")
    cells = {"bit": bit_cell(), "dummy": dummy_cell(), "tap": tap_cell(False), "tap_well": tap_cell(True)}

    # columns: taps at both ends and in the middle, a dummy column on each side of every tap
    columns = [("tap", None), ("dummy", None)]
    columns += [("bit", c) for c in range(HALF)]
    columns += [("dummy", None), ("tap", None), ("dummy", None)]
    columns += [("bit", c) for c in range(HALF, COLUMNS)]
    columns += [("dummy", None), ("tap", None)]
    lefts = []
    mirrored_columns = []
    x = 0.0
    parity = 0
    for kind, _ in columns:
        lefts.append(x)
        parity = 0 if kind == "tap" else parity + 1
        mirrored_columns.append(parity % 2 == 0 and kind != "tap")
        x += TAP_WIDTH if kind == "tap" else WIDTH
    total_width = x

    # rows: a dummy row at the bottom and top, odd rows mirrored so that pairs share rails
    physical_rows = ROWS + 2
    total_height = physical_rows * HEIGHT
    for row in range(physical_rows):
        dummy_row = row in (0, physical_rows - 1)
        mirrored_row = row % 2 == 1
        base = (row + 1) * HEIGHT if mirrored_row else row * HEIGHT
        for (kind, column), left, mirrored_column in zip(columns, lefts, mirrored_columns):
            if kind == "tap":
                name = "tap" if mirrored_row else "tap_well"
            else:
                name = "dummy" if dummy_row or kind == "dummy" else "bit"
            x = left + WIDTH if mirrored_column else left
            if mirrored_row and mirrored_column:
                trans = db.DTrans(db.DTrans.R180, db.DVector(x, base))
            elif mirrored_row:
                trans = db.DTrans(db.DTrans.M0, db.DVector(x, base))
            elif mirrored_column:
                trans = db.DTrans(db.DTrans.M90, db.DVector(x, base))
            else:
                trans = db.DTrans(db.DVector(x, base))
            top.insert(db.DCellInstArray(cells[name].cell_index(), trans))

    def label(name, text, x, y):
        top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # bitlines on Metal2 over the whole height, the dummy rows included
    for (kind, column), left, mirrored_column in zip(columns, lefts, mirrored_columns):
        if kind != "bit":
            continue
        bl_x, blb_x = left + BITLINE_X, left + WIDTH - BITLINE_X
        if mirrored_column:
            bl_x, blb_x = blb_x, bl_x
        for name, x in ((f"bl{column}", bl_x), (f"blb{column}", blb_x)):
            box(top, "metal2", x - 0.1, 0, x + 0.1, total_height)
            label("metal2_label", name, x, 0.1)

    # wordlines on Metal3 over the whole width
    for row in range(ROWS):
        physical = row + 1
        y = (physical + 1) * HEIGHT - WORD_LINE_Y if physical % 2 == 1 else physical * HEIGHT + WORD_LINE_Y
        box(top, "metal3", 0, y - 0.1, total_width, y + 0.1)
        label("metal3_label", f"wl{row}", 0.1, y)

    # straps: vss and vdda in every tap column, SramVSS at both ends of the rows
    taps = [left for (kind, _), left in zip(columns, lefts) if kind == "tap"]
    bus_y = -0.9
    for index, left in enumerate(taps):
        x = left + STRAP_VSS
        box(top, "metal2", x - 0.15, bus_y - 0.15, x + 0.15, total_height)
        box(top, "via2", x - 0.095, bus_y - 0.095, x + 0.095, bus_y + 0.095)
        x = left + STRAP_VDDA
        box(top, "metal2", x - 0.15, 0, x + 0.15, total_height)
        for row in range(1, physical_rows, 2):
            via1(top, x, row * HEIGHT + 0.0, metal1_x=0.05, metal1_y=0.01)
        if index in (0, len(taps) - 1):
            x = left + STRAP_SRAMVSS
            box(top, "metal2", x - 0.15, -0.2, x + 0.15, total_height + 0.2)
            for row in range(0, physical_rows + 1, 2):
                via1(top, x, row * HEIGHT, metal1_x=0.01, metal1_y=0.05)
    box(top, "metal3", 0, bus_y - 0.15, total_width, bus_y + 0.15)

    # supply ports
    label("metal2_label", "vss", taps[0] + STRAP_VSS, 0.1)
    label("metal2_label", "vdda", taps[0] + STRAP_VDDA, 0.1)
    label("metal2_label", "sramvss", taps[0] + STRAP_SRAMVSS, 0.1)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"{OUTPUT}: {total_width:.2f} x {total_height:.2f} um")


main()
