import argparse
from pathlib import Path

import klayout.db as db

from floorplan import (COLUMN_PITCH, COLUMNS, PRECHARGE_HEIGHT, PRECHARGE_PINS, PRECHARGE_RAILS, X_RBL,
                       X_SENSE_RBL, column_x)
from tech import ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, Painter

TOP = "dav8t_precharge"
WIDTH = COLUMNS * COLUMN_PITCH
HEIGHT = PRECHARGE_HEIGHT
VSS_RAIL = PRECHARGE_RAILS["VSS"][0]
VDD_RAIL = PRECHARGE_RAILS["VDD"][0]

# TRACKS
PRE = (0.80, 1.02)        # Metal1 gate line, every precharge gate contacted on it
PRE_PAD = 0.91
JOG = (0.35, 0.55)        # Metal2, over the VSS rail
RENB = 2.40               # Metal3, joins the enable gate's two halves
REN, REN_FAR = PRECHARGE_PINS["REN"], PRECHARGE_PINS["REN_FAR"]

# PRECHARGE DEVICE
# Activ, contact rows and the drain's via, the same in every column.
DEVICE_Y = (1.45, 2.25)
DEVICE_CONTACTS = (1.65, 2.05)
DEVICE_VIA = 1.85
PITCH = 0.255             # contact to gate centre


def pad(paint, x, y, width=0.26, height=0.36):
    paint.square(GATPOLY, x, y, 0.30)
    paint.contact(x, y)
    paint.box(METAL1, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(paint, x, y, low, high):
    """Via1 at y and Via2 at high (or low), on one Metal2 stub."""
    paint.via1(x, y)
    paint.box(METAL2, x - 0.10, low, x + 0.10, high)


def precharge_device(paint, drain, side):
    """One precharge PMOS, source at drain - side x 2 pitches, gate pad on the pre line."""
    box = paint.box
    gate, source = drain - side * PITCH, drain - 2 * side * PITCH
    left, right = min(source, drain) - 0.15, max(source, drain) + 0.15
    box(ACTIV, left, DEVICE_Y[0], right, DEVICE_Y[1])
    box(PSD, left - 0.18, DEVICE_Y[0] - 0.30, right + 0.18, DEVICE_Y[1] + 0.30)
    box(GATPOLY, gate - 0.065, PRE_PAD, gate + 0.065, DEVICE_Y[1] + 0.18)
    paint.square(GATPOLY, gate, PRE_PAD, 0.30)
    paint.contact(gate, PRE_PAD)
    for y in DEVICE_CONTACTS:
        paint.contact(source, y)
        paint.contact(drain, y)
    box(METAL1, source - 0.08, DEVICE_CONTACTS[0] - 0.13, source + 0.08, VDD_RAIL[0])
    box(METAL1, drain - 0.11, DEVICE_CONTACTS[0] - 0.13, drain + 0.11, DEVICE_CONTACTS[1] + 0.13)


def draw_column(layout):
    # Drain on the sense side's read bitline track; the lower edge's track is
    # reached by the top cell.
    cell = layout.create_cell(TOP + "_column")
    paint = Painter(layout, cell)
    precharge_device(paint, X_SENSE_RBL, 1)
    paint.via1(X_SENSE_RBL, DEVICE_VIA)
    paint.box(METAL2, X_SENSE_RBL - 0.10, JOG[0], X_SENSE_RBL + 0.10, HEIGHT)
    return cell


def draw_enable(paint):
    box = paint.box

    # NMOS: MEN3, MEN1 and MEN2 in one strip
    # MEN3 is 0.30 um, the others 1.20 um. The gate pitch leaves a Metal2 stub
    # between every two pads.
    box(ACTIV, 0.35, 0.48, 1.315, 0.78)
    box(ACTIV, 1.015, 0.48, 2.49, 1.68)
    for x in (0.755, 1.575, 2.085):
        box(GATPOLY, x - 0.065, 0.30, x + 0.065, 1.92)
        pad(paint, x, 1.92)
    paint.contact(0.50, 0.63)
    box(METAL1, 0.42, VSS_RAIL[0], 0.58, 0.76)
    for y in (0.95, 1.35):
        for x in (1.165, 1.83, 2.34):
            paint.contact(x, y)
    box(METAL1, 1.055, 0.82, 1.275, 1.50)                  # renb
    box(METAL1, 1.75, VSS_RAIL[0], 1.91, 1.48)
    box(METAL1, 2.26, PRE[0], 2.42, 1.48)                  # pre
    stack(paint, 0.755, 1.92, 1.50, 2.24)
    paint.via2(0.755, REN_FAR)
    stack(paint, 1.575, 1.92, 1.05, 2.07)
    paint.via2(1.575, REN)
    stack(paint, 1.165, 1.35, 1.20, 2.55)
    paint.via2(1.165, RENB)
    stack(paint, 2.085, 1.92, 1.77, 2.55)
    paint.via2(2.085, RENB)

    # PMOS: MEP1 AND MEP3 IN SERIES
    # Both are single 1.6 um fingers, so their gates leave the diffusion by
    # straps to pads beside it, REN below and REN_FAR above.
    box(ACTIV, 4.46, 0.70, 5.58, 2.30)
    box(GATPOLY, 4.80, 0.50, 4.93, 2.48)
    box(GATPOLY, 4.05, 0.50, 4.93, 0.63)
    box(GATPOLY, 4.05, 0.50, 4.35, 1.60)
    pad(paint, 4.20, 1.45)
    box(GATPOLY, 5.11, 0.52, 5.24, 2.50)
    box(GATPOLY, 5.11, 2.37, 6.06, 2.50)
    box(GATPOLY, 5.76, 1.80, 6.06, 2.50)
    pad(paint, 5.91, 1.95, width=0.26)
    for y in (1.33, 1.67, 2.01):
        paint.contact(4.61, y)
        paint.contact(5.43, y)
    box(METAL1, 4.53, 1.20, 4.69, VDD_RAIL[0])
    box(METAL1, 5.32, 1.20, 5.54, 2.16)                    # renb
    stack(paint, 4.20, 1.45, 0.99, 1.73)
    paint.via2(4.20, REN)
    stack(paint, 5.91, 1.95, 1.50, 2.24)
    paint.via2(5.91, REN_FAR)
    stack(paint, 5.43, 2.01, 1.80, 2.55)
    paint.via2(5.43, RENB)

    # PMOS: MEP2
    # Three fingers of 1.35, 1.35 and 1.30 um, strapped below to a pad on the left.
    box(ACTIV, 7.78, 0.70, 9.02, 2.05)
    box(ACTIV, 9.02, 0.70, 9.61, 2.00)
    for x in (8.185, 8.695, 9.205):
        box(GATPOLY, x - 0.065, 0.50, x + 0.065, 2.23)
    box(GATPOLY, 7.38, 0.50, 9.27, 0.63)
    box(GATPOLY, 7.38, 0.50, 7.68, 1.55)
    pad(paint, 7.53, 1.40)
    for x in (7.93, 8.44, 8.95, 9.46):
        for y in (1.33, 1.67):
            paint.contact(x, y)
    for x in (7.93, 8.95):
        box(METAL1, x - 0.08, 1.20, x + 0.08, VDD_RAIL[0])
    for x in (8.44, 9.46):
        box(METAL1, x - 0.08, PRE[0], x + 0.08, 1.80)
    stack(paint, 7.53, 1.40, 1.255, 2.545)
    paint.via2(7.53, RENB)

    # WELL, IMPLANT AND ENABLE LINES
    box(PSD, 2.96, 0.38, 9.80, 2.62)
    box(NWELL, 2.815, 0.38, 9.95, 2.62)
    box(METAL3, 0, REN - 0.10, 4.35, REN + 0.10)
    box(METAL3, 0, REN_FAR - 0.10, 6.06, REN_FAR + 0.10)
    box(METAL3, 1.02, RENB - 0.10, 7.68, RENB + 0.10)


def draw(layout):
    top = layout.create_cell(TOP)
    paint = Painter(layout, top)
    box = paint.box
    column = draw_column(layout)

    # ENABLE GATE AND COLUMN 0
    # Column 0's slot holds the enable gate's NMOS, so its precharge device
    # sits beside the gate, drain first, and reaches the read bitline on Metal1.
    draw_enable(paint)
    precharge_device(paint, 3.29, -1)
    box(METAL1, 2.72, DEVICE_VIA - 0.13, 3.40, DEVICE_VIA + 0.13)
    paint.via1(X_RBL, DEVICE_VIA)
    box(METAL2, X_RBL - 0.10, 0, X_RBL + 0.10, HEIGHT)

    # COLUMNS 1 TO 15
    for index in range(1, COLUMNS):
        top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(index * COLUMN_PITCH, 0)))

    # READ BITLINES TO THE LOWER EDGE
    # Odd columns are mirrored in the array, so their bitline jogs over the
    # VSS rail to the sense cell's track.
    for index in range(1, COLUMNS):
        lower, upper = column_x(index, X_RBL), index * COLUMN_PITCH + X_SENSE_RBL
        box(METAL2, lower - 0.10, 0, lower + 0.10, JOG[1])
        box(METAL2, min(lower, upper) - 0.10, JOG[0], max(lower, upper) + 0.10, JOG[1])

    # WELL AND TIES
    # One well along the row, tied in every column from column 2 on, and a
    # substrate tie under the VSS rail from there to the right end.
    box(NWELL, 2.815, 1.10, WIDTH - 0.35, 2.62)
    for index in range(2, COLUMNS):
        x = index * COLUMN_PITCH + 1.65
        box(ACTIV, x - 0.15, DEVICE_Y[0], x + 0.15, DEVICE_Y[1])
        for y in DEVICE_CONTACTS:
            paint.contact(x, y)
        box(METAL1, x - 0.08, DEVICE_CONTACTS[0] - 0.13, x + 0.08, VDD_RAIL[0])
    tie_left, tie_right = 10.25, WIDTH - 0.38
    box(ACTIV, tie_left, 0.33, tie_right, 0.63)
    box(PSD, tie_left - 0.03, VSS_RAIL[0], tie_right + 0.03, 0.66)
    x = tie_left + 0.15
    while x < tie_right - 0.15:
        paint.contact(x, 0.48)
        x += 0.50

    # RAILS AND PRE LINE
    box(METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    box(METAL1, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    box(METAL1, 2.26, PRE[0], WIDTH - 0.30, PRE[1])

    # PORT LABELS
    paint.label(METAL3, "REN", 0.05, REN)
    paint.label(METAL3, "REN_FAR", 0.05, REN_FAR)
    for index in range(COLUMNS):
        paint.label(METAL2, f"RBL{index}", column_x(index, X_RBL), 0.05)
    paint.label(METAL1, "VDD", 0.05, sum(VDD_RAIL) / 2)
    paint.label(METAL1, "VSS", 0.05, sum(VSS_RAIL) / 2)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draws the dav8t precharge row.")
    parser.add_argument("gds", nargs="?", type=Path, default=Path(f"build/layout/{TOP}.gds"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()
