import argparse
import os
from pathlib import Path

import klayout.db as db

from floorplan import (ARRAY_LEFT, ARRAY_RAILS, COLUMN_PITCH, COLUMNS, ROW_PITCH, ROWS, TIE_HEIGHT, X_RBL,
                       X_WBL, X_WBLB, Y_RWL, Y_WWL)
from tech import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, Painter

TOP = "dav8t_array"
HEIGHT = ROW_PITCH
WIDTH = COLUMN_PITCH

# DEVICE STRIPS
# Centres across the cell: write port and pull-down of q, the two pull-ups,
# the read buffer, then write port and pull-down of qb.
X_NQ = 0.42
X_PQ = 1.34
X_PQB = 1.85
X_READ = 2.87
X_NQB = 3.81
NWELL_X = (0.88, 2.31)

# GATE ROWS
# The cell is point-symmetric about its centre except for the read buffer, so
# each gate row carries only two nets and every edge contact is shared with
# the mirrored row.
GATE_LOW = 0.285
GATE_HIGH = HEIGHT - GATE_LOW
Q_CONTACT = 0.61
QB_CONTACT = 0.57
PAD_Q = (X_PQ, 0.24)
PAD_QB = (X_PQB, 0.94)
PAD_RWL = (2.37, 0.94)
PAD_WWL_LEFT = (0.0, GATE_LOW)
PAD_WWL_RIGHT = (WIDTH, GATE_HIGH)

# METAL2 TRACKS
# Track order WBL, RBL, WBLB, with supplies and wordline stubs between.
X_VSS_LEFT = 0.865
X_VDD_LEFT = X_PQ
X_VDD_RIGHT = X_PQB
X_VSS_RIGHT = 3.34


def draw_bitcell(layout):
    cell = layout.create_cell("dav8t_bitcell")
    paint = Painter(layout, cell)
    box = paint.box

    # WELL AND IMPLANT
    box(NWELL, NWELL_X[0], 0, NWELL_X[1], HEIGHT)
    box(PSD, NWELL_X[0], 0, NWELL_X[1], HEIGHT)

    # NMOS STRIPS
    # Each runs the full height and ends in contacts shared with the next row.
    for x, width in ((X_NQ, 0.30), (X_READ, 0.50), (X_NQB, 0.30)):
        box(ACTIV, x - width / 2, -0.15, x + width / 2, HEIGHT + 0.15)

    # PMOS STRIPS
    # 0.15 um at the gate, widened to 0.30 um at each contact. The steps keep
    # 0.07 um from the gate line (Gat.d), which sets the gate-to-contact pitch.
    box(ACTIV, X_PQ - 0.15, Q_CONTACT - 0.15, X_PQ + 0.15, Q_CONTACT + 0.15)
    box(ACTIV, X_PQ - 0.075, Q_CONTACT + 0.15, X_PQ + 0.075, HEIGHT - 0.15)
    box(ACTIV, X_PQ - 0.15, HEIGHT - 0.15, X_PQ + 0.15, HEIGHT + 0.15)
    box(ACTIV, X_PQB - 0.15, -0.15, X_PQB + 0.15, 0.15)
    box(ACTIV, X_PQB - 0.075, 0.15, X_PQB + 0.075, QB_CONTACT - 0.15)
    box(ACTIV, X_PQB - 0.15, QB_CONTACT - 0.15, X_PQB + 0.15, QB_CONTACT + 0.15)

    # GATES
    low, high = (GATE_LOW - 0.065, GATE_LOW + 0.065), (GATE_HIGH - 0.065, GATE_HIGH + 0.065)
    box(GATPOLY, PAD_WWL_LEFT[0], low[0], X_NQ + 0.33, low[1])
    box(GATPOLY, PAD_Q[0], low[0], X_NQB + 0.33, low[1])
    box(GATPOLY, X_NQ - 0.33, high[0], PAD_QB[0], high[1])
    box(GATPOLY, PAD_RWL[0], high[0], X_READ + 0.43, high[1])
    box(GATPOLY, X_NQB - 0.33, high[0], PAD_WWL_RIGHT[0], high[1])
    for x, y in (PAD_WWL_LEFT, PAD_Q, PAD_QB, PAD_RWL, PAD_WWL_RIGHT):
        paint.square(GATPOLY, x, y, 0.30)
        paint.contact(x, y)

    # DIFFUSION CONTACTS
    for x, y in ((X_NQ, 0), (X_NQ, Q_CONTACT), (X_NQ, HEIGHT),
                 (X_PQ, Q_CONTACT), (X_PQ, HEIGHT),
                 (X_PQB, 0), (X_PQB, QB_CONTACT),
                 (X_READ, 0), (X_READ, HEIGHT),
                 (X_NQB, 0), (X_NQB, QB_CONTACT), (X_NQB, HEIGHT)):
        paint.contact(x, y)

    # STORAGE NODES
    box(METAL1, 0.29, Q_CONTACT - 0.08, X_PQ + 0.08, Q_CONTACT + 0.08)
    box(METAL1, X_PQ - 0.08, PAD_Q[1] - 0.13, X_PQ + 0.08, Q_CONTACT + 0.13)
    box(METAL1, X_PQB - 0.08, QB_CONTACT - 0.13, X_PQB + 0.08, PAD_QB[1] + 0.13)
    box(METAL1, X_PQB - 0.08, QB_CONTACT - 0.08, X_NQB + 0.13, QB_CONTACT + 0.08)

    # EDGE CONTACTS
    # Pads are symmetric about the cell edge, so each is whole once mirrored,
    # and large enough for M1.d (0.09 um2).
    box(METAL1, 0.29, -0.145, 0.62, 0.145)                        # WBL
    box(METAL1, 0.29, HEIGHT - 0.105, 0.97, HEIGHT + 0.105)      # VSS, left
    box(METAL1, 0.76, HEIGHT - 0.145, 0.97, HEIGHT + 0.145)
    box(METAL1, 1.18, HEIGHT - 0.15, 1.50, HEIGHT + 0.15)        # VDDA, left
    box(METAL1, 1.69, -0.145, 2.01, 0.145)                       # VDDA, right
    box(METAL1, 2.74, -0.105, 3.94, 0.105)                       # VSS, right
    box(METAL1, 2.76, HEIGHT - 0.145, 3.10, HEIGHT + 0.145)      # RBL
    box(METAL1, 3.61, HEIGHT - 0.145, 3.94, HEIGHT + 0.145)      # WBLB
    for x, y in ((X_WBL, 0), (X_VSS_LEFT, HEIGHT), (X_VDD_LEFT, HEIGHT), (X_VDD_RIGHT, 0),
                 (X_VSS_RIGHT, 0), (X_RBL, HEIGHT), (X_WBLB, HEIGHT)):
        paint.via1(x, y)

    # WORDLINE TAPS
    # The write wordline's poly contacts sit on the cell edges, shared with the
    # mirrored column; the right one reaches Metal4 through a Metal2 stub.
    box(METAL1, -0.105, 0.10, 0.105, 0.53)
    box(METAL1, PAD_RWL[0] - 0.22, PAD_RWL[1] - 0.105, PAD_RWL[0] + 0.21, PAD_RWL[1] + 0.145)
    box(METAL1, WIDTH - 0.105, 0.64, WIDTH + 0.105, 1.075)
    box(METAL2, -0.10, 0.14, 0.10, 0.87)
    box(METAL2, PAD_RWL[0] - 0.145, 0.54, PAD_RWL[0] + 0.145, PAD_RWL[1] + 0.10)
    box(METAL2, WIDTH - 0.10, Y_WWL - 0.145, WIDTH + 0.10, PAD_WWL_RIGHT[1] + 0.145)
    for x in (0, WIDTH):
        box(METAL3, x - 0.38, Y_WWL - 0.10, x + 0.38, Y_WWL + 0.10)
    for x, y in (PAD_WWL_LEFT, PAD_RWL, PAD_WWL_RIGHT):
        paint.via1(x, y)
    for x, y in ((0, Y_WWL), (PAD_RWL[0], Y_RWL), (WIDTH, Y_WWL)):
        paint.via2(x, y)
    for x in (0, WIDTH):
        paint.via3(x, Y_WWL)

    # VERTICAL LINES
    for x in (X_WBL, X_VSS_LEFT, X_VDD_LEFT, X_VDD_RIGHT, X_RBL, X_VSS_RIGHT, X_WBLB):
        box(METAL2, x - 0.10, 0, x + 0.10, HEIGHT)

    # WORDLINES
    box(METAL4, -0.145, Y_WWL - 0.10, WIDTH + 0.145, Y_WWL + 0.10)
    box(METAL3, -0.145, Y_RWL - 0.10, WIDTH + 0.145, Y_RWL + 0.10)
    return cell


def draw_tie(layout):
    # Sits below row 0 with its top edge on the array's edge, and mirrored above
    # row 15. Ties the column's NWell to VDDA and the substrate to VSS.
    cell = layout.create_cell("dav8t_tie")
    paint = Painter(layout, cell)
    box = paint.box

    # NWELL TIE
    box(NWELL, NWELL_X[0], -0.90, NWELL_X[1], 0)
    box(PSD, NWELL_X[0], -0.33, NWELL_X[1], 0)                   # covers the pull-up's edge contact
    box(ACTIV, NWELL_X[0] + 0.24, -0.66, NWELL_X[1] - 0.24, -0.36)
    box(METAL1, 0, -0.62, WIDTH, -0.40)
    for x in (X_VDD_LEFT, X_VDD_RIGHT):
        paint.contact(x, -0.51)
        paint.via1(x, -0.51)
        box(METAL2, x - 0.10, -0.66, x + 0.10, 0)

    # SUBSTRATE TIE
    box(ACTIV, 0, -1.44, WIDTH, -1.14)
    box(PSD, -0.03, -1.47, WIDTH + 0.03, -1.11)
    box(METAL1, 0, -1.40, WIDTH, -1.18)
    for step in range(8):
        paint.contact(0.3 + 0.52 * step, -1.29)
    for x in (X_VSS_LEFT, X_VSS_RIGHT):
        paint.via1(x, -1.29)
        box(METAL2, x - 0.10, -1.44, x + 0.10, 0)

    # BITLINES TO THE EDGE
    for x in (X_WBL, X_RBL, X_WBLB):
        box(METAL2, x - 0.10, -TIE_HEIGHT, x + 0.10, 0)
    return cell


def place(column, row):
    # Odd columns and odd rows are drawn mirrored, so neighbours share edge
    # contacts and wordline taps.
    mirror_x, mirror_y = column % 2, row % 2
    x = (column + mirror_x) * WIDTH
    y = (row + mirror_y) * HEIGHT
    rotation = 2 if mirror_x else 0
    return db.DTrans(rotation, bool(mirror_x) != bool(mirror_y), x, y)


def draw(layout):
    top = layout.create_cell(TOP)
    bitcell, tie = draw_bitcell(layout), draw_tie(layout)
    for column in range(COLUMNS):
        for row in range(ROWS):
            top.insert(db.DCellInstArray(bitcell.cell_index(), place(column, row)))
        top.insert(db.DCellInstArray(tie.cell_index(), place(column, 0)))
        top.insert(db.DCellInstArray(tie.cell_index(), place(column, ROWS - 1)))

    # LEFT EDGE
    # The read wordlines and the tie rails reach out to the write wordlines'
    # stubs, so that the decoder meets every line at one edge.
    paint = Painter(layout, top)
    for row in range(ROWS):
        y = row * HEIGHT + (HEIGHT - Y_RWL if row % 2 else Y_RWL)
        paint.box(METAL3, ARRAY_LEFT, y - 0.10, 0, y + 0.10)
    for spans in ARRAY_RAILS.values():
        for low, high in spans:
            paint.box(METAL1, ARRAY_LEFT, low, 0, high)

    # PORT LABELS
    for column in range(COLUMNS):
        for name, x in (("WBL", X_WBL), ("RBL", X_RBL), ("WBLB", X_WBLB)):
            edge = column * WIDTH
            paint.label(METAL2, f"{name}{column}", edge + (WIDTH - x if column % 2 else x), -TIE_HEIGHT + 0.1)
    for row in range(ROWS):
        for name, y in (("WWL", Y_WWL), ("RWL", Y_RWL)):
            paint.label(METAL3, f"{name}{row}", 0.05, row * HEIGHT + (HEIGHT - y if row % 2 else y))
    paint.label(METAL1, "VDDA", 0.1, -0.51)
    paint.label(METAL1, "VSS", 0.1, -1.29)
    return top


def snapshot(gds, cell, png, width, height, box=None):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.set_config("text-visible", "false")
    view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Draws the dav8t bitcell array.")
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/layout/dav8t_array.gds"))
    parser.add_argument("--png", type=Path, metavar="DIR", help="also write bitcell_layout.png and array_layout.png here")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))

    if args.png:
        args.png.mkdir(parents=True, exist_ok=True)
        snapshot(args.gds, "dav8t_bitcell", args.png / "bitcell_layout.png", 900, 300,
                 (-0.4, -0.3, WIDTH + 0.4, HEIGHT + 0.3))
        snapshot(args.gds, TOP, args.png / "array_layout.png", 900, 320)


if __name__ == "__main__":
    main()
