import argparse
from pathlib import Path

import klayout.db as db

from floorplan import COLUMN_PITCH, SENSE_HEIGHT, SENSE_PINS, SENSE_RAILS, X_Q, X_SENSE_RBL
from tech import ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, Painter

TOP = "dav8t_sense"
WIDTH = COLUMN_PITCH
HEIGHT = SENSE_HEIGHT
(VSS_LOW, VSS_HIGH), = SENSE_RAILS["VSS"]
(VDD_LOW, VDD_HIGH), = SENSE_RAILS["VDD"]
REN = SENSE_PINS["REN"]

# SUPPLY LINES
# Metal2 VDD down the left side and VSS up the right side as far as the hold
# loop, so that every read bitline has a supply line between it and each
# neighbouring column.
VDD_LINE = (0.30, 0.51)
VSS_LINE = (3.63, 3.93)
X_VDD_VIA = 0.41
X_VSS_VIA = 3.78

# LATCH AND HOLD LOOP ROWS
# The latch and the hold loop are one PMOS stack on the left and one NMOS
# stack on the right, gate tracks shared across the gap where the nets agree.
R0, R1, R2, R3 = 4.04, 4.86, 5.74, 6.31        # VDD/VSS, ln, VDD/VSS, lq (and Q of MON)
T1 = (4.23, 4.36)                               # renb on the left, reni on the right
T2 = (4.54, 4.67)                               # s
T3 = (5.08, 5.21)                               # reni on the left, renb on the right
T4 = (5.39, 5.52)                               # lq
T5 = (5.96, 6.09)                               # ln, on to MON and MOP
MOP_ROWS = (7.23, 7.74)                         # Q, VDD
MOP_GATE = (7.42, 7.55)


def contact(paint, x, y, along="x"):
    """Contact with its Metal1, the endcap along x or y."""
    paint.contact(x, y)
    if along == "x":
        paint.box(METAL1, x - 0.13, y - 0.08, x + 0.13, y + 0.08)
    else:
        paint.box(METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def landing(paint, layer, x, y, along, across):
    half_along, half_across = 0.145, across / 2
    if along == "x":
        paint.box(layer, x - half_along, y - half_across, x + half_along, y + half_across)
    else:
        paint.box(layer, x - half_across, y - half_along, x + half_across, y + half_along)


def via1(paint, x, y, m1="x", m2="y"):
    paint.via1(x, y)
    landing(paint, METAL1, x, y, m1, 0.21)
    landing(paint, METAL2, x, y, m2, 0.20)


def via2(paint, x, y, m2="y", m3="x"):
    paint.via2(x, y)
    landing(paint, METAL2, x, y, m2, 0.20)
    landing(paint, METAL3, x, y, m3, 0.20)


def pad(paint, x0, y0, x, y, along="x"):
    """Poly pad with its lower left corner at (x0, y0) and a contact at (x, y)."""
    paint.box(GATPOLY, x0, y0, x0 + 0.30, y0 + 0.30)
    contact(paint, x, y, along)


def narrow_stack(paint, x0, x1, strip, bottom, top, rows):
    """A 0.15 um wide device stack with its contact rows widened to x0..x1."""
    paint.box(ACTIV, strip, bottom, strip + 0.15, top)
    for y in rows:
        paint.box(ACTIV, x0, y - 0.15, x1, y + 0.15)


def draw_front(paint):
    box = paint.box

    # KEEPER
    # MK2's long gate is tied down to the VSS rail by its own poly.
    box(ACTIV, 0.82, 0.71, 1.12, 1.01)
    box(ACTIV, 0.97, 1.01, 1.12, 2.46)
    paint.contact(0.97, 0.86)
    box(GATPOLY, 0.79, 1.08, 1.50, 2.08)                   # MK2
    box(GATPOLY, 1.20, VSS_LOW, 1.50, 1.08)
    paint.contact(1.35, 0.45)
    box(GATPOLY, 0.30, 2.26, 1.30, 2.39)                   # MK1
    pad(paint, 0.30, 2.09, 0.45, 2.24)
    box(METAL1, 0.32, 1.97, 0.58, 2.32)
    box(METAL1, 0.825, 0.78, 1.115, 1.10)
    via1(paint, 0.97, 0.925, m1="y", m2="y")
    box(METAL2, 0.87, 0.35, 1.07, 0.925)
    box(METAL2, 0.87, 0.35, X_SENSE_RBL + 0.10, 0.55)      # over the VSS rail, clear of renb

    # ENABLE BUFFER
    # MEP1/MEP2 and MEN1/MEN2 share their supply row and both gate tracks.
    rows = (0.86, 1.43, 2.00)                              # renb, supply, reni
    box(ACTIV, 1.86, 0.71, 2.16, 2.15)
    narrow_stack(paint, 3.60, 3.90, 3.60, 0.71, 2.15, rows)
    for y in rows:
        paint.contact(2.01, y)
        paint.contact(3.75, y)
    box(GATPOLY, 1.68, 1.08, 3.93, 1.21)                   # ren
    box(GATPOLY, 1.68, 1.65, 3.93, 1.78)                   # renb
    pad(paint, 2.30, 1.08, 2.45, 1.23)
    box(METAL1, 2.29, 1.15, 2.60, 1.455)
    via1(paint, 2.45, 1.39, m1="x", m2="y")
    box(METAL2, 2.25, 1.245, 2.55, 1.735)
    via2(paint, 2.45, REN, m2="y", m3="x")
    pad(paint, 3.05, 1.50, 3.20, 1.65)
    box(METAL1, 1.88, 0.78, 3.88, 0.94)                    # renb
    box(METAL1, 3.07, 0.78, 3.42, 1.73)
    via1(paint, 3.30, 1.10, m1="y", m2="y")
    box(METAL1, 1.93, 1.30, 2.09, 1.56)                    # VDD
    box(METAL1, 0.30, 1.35, 2.09, 1.51)
    box(METAL1, 0.30, 1.285, 0.65, 1.575)
    paint.via1(X_VDD_VIA, 1.43)
    box(METAL1, 3.60, 1.30, 3.925, 1.58)                   # VSS
    paint.via1(X_VSS_VIA, 1.43)
    box(METAL1, 1.88, 1.92, 3.88, 2.08)                    # reni
    via1(paint, 2.12, 2.10, m1="y", m2="y")

    # SKEWED INVERTER
    # MSP and MSN share the read bitline's gate track, MSP sharing the
    # keeper's VDD row above it.
    box(ACTIV, 0.66, 2.46, 2.16, 3.27)
    narrow_stack(paint, 2.83, 3.13, 2.83, 2.43, 3.30, (2.58, 3.15))
    for x in (0.81, 1.15):
        paint.contact(x, 2.61)
    for x in (0.81, 1.15, 1.49, 1.83):
        paint.contact(x, 3.12)
    paint.contact(2.98, 2.58)
    paint.contact(2.98, 3.15)
    box(GATPOLY, 0.48, 2.80, 3.16, 2.93)
    pad(paint, 2.30, 2.50, 2.45, 2.65)
    box(METAL1, 2.305, 2.44, 2.69, 2.755)
    via1(paint, 2.585, 2.65, m1="y", m2="x")
    box(METAL2, 2.44, 2.55, X_SENSE_RBL + 0.10, 2.75)
    box(METAL2, X_SENSE_RBL - 0.10, 0, X_SENSE_RBL + 0.10, 2.75)
    box(METAL1, 0.30, 2.505, 1.28, 2.715)                  # VDD
    box(METAL1, 0.30, 2.555, 0.65, 2.845)
    paint.via1(X_VDD_VIA, 2.70)
    box(METAL1, 2.90, 2.45, 3.925, 2.71)                   # VSS
    paint.via1(X_VSS_VIA, 2.58)
    box(METAL1, 0.68, 3.04, 3.11, 3.23)                    # s
    box(METAL1, 0.32, 2.16, 1.62, 2.32)
    box(METAL1, 1.46, 2.16, 1.62, 3.23)
    box(METAL1, 1.67, 3.04, 1.83, 4.77)

    # SUBSTRATE TIE
    box(ACTIV, 2.90, 0.33, 3.36, 0.63)
    paint.contact(3.13, 0.48)
    box(PSD, 2.80, 0.30, 3.42, 0.72)

    # WELL AND IMPLANT
    box(NWELL, 0.35, 0.35, 2.47, 3.58)
    box(PSD, 0.33, 0.50, 2.34, 0.78)
    box(PSD, 0.33, 0.78, 2.47, 3.58)


def draw_latch(paint):
    box = paint.box

    # LATCH
    box(ACTIV, 0.93, 3.89, 1.53, 5.01)                     # MLP2, MLP1
    box(ACTIV, 2.15, 3.89, 3.75, 5.01)                     # MLN2, MLN1
    contact(paint, 1.38, R0, "y")
    contact(paint, 1.23, R1)
    for x in (2.30, 2.64, 2.98, 3.32):
        paint.contact(x, R0)
        paint.contact(x, R1)
    box(GATPOLY, 0.56, T1[0], 1.71, T1[1])                 # renb
    pad(paint, 0.56, 4.06, 0.71, 4.21)
    box(GATPOLY, 1.97, T1[0], 3.93, T1[1])                 # reni, down to its pad
    box(GATPOLY, 1.95, 3.80, 2.08, T1[1])
    pad(paint, 1.95, 3.50, 2.10, 3.65, "y")
    box(GATPOLY, 0.75, T2[0], 3.93, T2[1])                 # s
    pad(paint, 1.69, T2[0], 1.84, 4.69)
    box(METAL1, 1.67, 4.61, 1.97, 4.77)

    # LATCH SUPPLIES
    via1(paint, 1.38, R0, m1="y", m2="x")
    box(METAL1, 1.285, 3.70, 1.475, R0)
    box(METAL2, VDD_LINE[0], R0 - 0.10, 1.525, R0 + 0.10)
    box(METAL1, 2.17, R0 - 0.08, 3.925, R0 + 0.08)
    via1(paint, X_VSS_VIA, R0, m1="x", m2="y")

    # LN
    box(METAL1, 1.15, R1 - 0.08, 1.42, R1 + 0.08)
    via1(paint, 1.38, R1, m1="y", m2="x")
    box(METAL1, 1.285, R1, 1.475, 5.05)
    box(METAL1, 2.22, R1 - 0.08, 3.45, R1 + 0.08)
    via1(paint, 2.30, R1, m1="x", m2="x")
    box(METAL2, 1.28, R1 - 0.10, 2.40, R1 + 0.10)
    box(METAL2, 1.74, R1 - 0.10, 1.94, 6.00)

    # RENB
    # Up from the enable buffer on Metal2, across to MLP2 on Metal3.
    box(METAL1, 0.58, 4.13, 0.975, 4.595)
    via1(paint, 0.82, 4.50, m1="y", m2="y")
    box(METAL2, 0.72, 4.35, 1.02, 4.83)
    via2(paint, 0.87, 4.73, m2="x", m3="x")
    box(METAL3, 0.725, 4.63, 3.40, 4.83)
    via2(paint, 3.30, 4.73, m2="y", m3="x")
    box(METAL2, 3.20, 1.00, 3.40, 5.33)

    # RENI
    # Up from the enable buffer on Metal2 to MLN2, then round on Metal3 to MFP2.
    via1(paint, 2.12, 3.60, m1="y", m2="y")
    box(METAL1, 2.02, 3.455, 2.30, 3.78)
    box(METAL2, 2.02, 1.955, 2.22, 3.75)
    via2(paint, 2.12, 3.30, m2="y", m3="x")
    box(METAL3, 0.31, 3.20, 2.265, 3.40)
    box(METAL3, 0.31, 3.20, 0.51, 5.50)
    box(METAL3, 0.31, 5.30, 0.97, 5.50)


def draw_hold(paint):
    box = paint.box

    # HOLD LOOP
    # MQP and MFP1/MFP2 in one strip above MLP, MQN and MFN1/MFN2 above MLN.
    narrow_stack(paint, 1.23, 1.53, 1.38, 5.01, 6.16, (R2, R3))
    narrow_stack(paint, 2.15, 2.45, 2.15, 5.01, 6.16, (R2, R3))
    box(GATPOLY, 0.66, T3[0], 1.71, T3[1])                 # reni
    pad(paint, 0.66, T3[0], 0.81, 5.23)
    via1(paint, 0.82, 5.23, m1="x", m2="y")
    box(METAL1, 0.675, 5.07, 0.965, 5.40)
    box(METAL2, 0.72, 5.07, 1.02, 5.55)
    via2(paint, 0.87, 5.40, m2="y", m3="x")
    box(GATPOLY, 1.97, T3[0], 3.30, T3[1])                 # renb
    pad(paint, 3.00, T3[0], 3.15, 5.23)
    via1(paint, 3.30, 5.23, m1="x", m2="y")
    box(METAL1, 3.02, 5.125, 3.445, 5.40)
    box(GATPOLY, 1.20, T4[0], 2.82, T4[1])                 # lq
    pad(paint, 2.52, T4[0], 2.67, 5.54, "y")
    box(METAL1, 2.59, 5.46, 2.75, R3 + 0.08)
    contact(paint, 1.38, R3)
    contact(paint, 2.30, R3)
    box(METAL1, 1.30, R3 - 0.08, 2.75, R3 + 0.08)
    box(GATPOLY, 1.20, T5[0], 3.93, T5[1])                 # ln
    pad(paint, 1.69, 5.70, 1.84, 5.85)
    via1(paint, 1.84, 5.85, m1="x", m2="y")
    box(METAL1, 1.695, 5.66, 1.985, 6.05)

    # HOLD LOOP SUPPLIES
    contact(paint, 1.38, R2)
    box(METAL1, 0.30, R2 - 0.08, 1.51, R2 + 0.08)
    box(METAL1, 0.30, R2 - 0.145, 0.65, R2 + 0.145)
    paint.via1(X_VDD_VIA, R2)
    contact(paint, 2.30, R2, "y")
    via1(paint, 2.30, R2, m1="y", m2="x")
    box(METAL1, 2.17, 5.52, 2.41, 5.93)
    box(METAL2, 2.20, R2 - 0.10, VSS_LINE[1], R2 + 0.10)

    # WELL TIE
    box(ACTIV, 0.66, 5.55, 1.02, 5.93)
    paint.contact(0.81, R2)


def draw_output(paint):
    box = paint.box

    # MON
    # Shares the ln track with MQN. Its Q row climbs to MOP's on Metal1.
    box(ACTIV, 3.13, 5.59, 3.73, 6.46)
    contact(paint, 3.43, R2)
    box(METAL1, 3.35, R2 - 0.08, 3.925, R2 + 0.08)
    via1(paint, X_VSS_VIA, R2, m1="x", m2="y")
    contact(paint, 3.43, R3, "y")
    box(METAL1, 3.35, R3 - 0.08, 3.51, MOP_ROWS[0] + 0.08)

    # MOP
    # One 2.4 um finger under the VDD rail. Its gate is the ln track brought
    # up the right side in poly.
    box(ACTIV, 0.67, 7.08, 3.07, 7.89)
    for x in (0.82, 1.16, 1.50, 1.84, 2.18, 2.52, 2.86):
        paint.contact(x, MOP_ROWS[0])
        paint.contact(x, MOP_ROWS[1])
    box(GATPOLY, 3.80, T5[0], 3.93, MOP_GATE[1])
    box(GATPOLY, 0.49, MOP_GATE[0], 3.93, MOP_GATE[1])
    box(METAL1, 0.69, MOP_ROWS[0] - 0.08, 3.51, MOP_ROWS[0] + 0.08)
    box(METAL1, 0.69, MOP_ROWS[1] - 0.08, 2.99, VDD_LOW)
    via1(paint, X_Q, MOP_ROWS[0], m1="x", m2="y")
    box(METAL2, X_Q - 0.10, MOP_ROWS[0], X_Q + 0.10, HEIGHT)

    # WELLS AND IMPLANT
    box(NWELL, 0.35, 3.58, 1.84, 6.77)
    box(NWELL, 0.35, 6.77, 3.88, HEIGHT - 0.35)
    box(PSD, 0.63, 3.58, 1.84, 5.19)
    box(PSD, 1.05, 5.19, 1.84, 6.77)
    box(PSD, 0.37, 6.77, 3.37, 8.07)


def draw(layout):
    cell = layout.create_cell(TOP)
    paint = Painter(layout, cell)
    box = paint.box

    # RAILS, SUPPLY LINES AND REN
    box(METAL1, 0, VSS_LOW, WIDTH, VSS_HIGH)
    box(METAL1, 0, VDD_LOW, WIDTH, VDD_HIGH)
    box(METAL2, VDD_LINE[0], VSS_LOW, VDD_LINE[1], VDD_HIGH)
    box(METAL2, VSS_LINE[0], VSS_LOW, VSS_LINE[1], R2 + 0.16)
    paint.via1(X_VSS_VIA, (VSS_LOW + VSS_HIGH) / 2)
    paint.via1(X_VDD_VIA, (VDD_LOW + VDD_HIGH) / 2)
    box(METAL3, 0, REN - 0.10, WIDTH, REN + 0.10)

    draw_front(paint)
    draw_latch(paint)
    draw_hold(paint)
    draw_output(paint)

    # PORT LABELS
    paint.label(METAL2, "RBL", X_SENSE_RBL, 0.10)
    paint.label(METAL2, "Q", X_Q, HEIGHT - 0.10)
    paint.label(METAL3, "REN", 0.10, REN)
    paint.label(METAL1, "VDD", WIDTH / 2, (VDD_LOW + VDD_HIGH) / 2)
    paint.label(METAL1, "VSS", WIDTH / 2, (VSS_LOW + VSS_HIGH) / 2)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draws the dav8t sense cell.")
    parser.add_argument("gds", nargs="?", type=Path, default=Path(f"build/layout/{TOP}.gds"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()
