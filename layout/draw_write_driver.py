import argparse
from pathlib import Path

import klayout.db as db

from floorplan import COLUMN_PITCH, WRITE_DRIVER_HEIGHT, WRITE_DRIVER_RAILS, X_WBL, X_WBLB, X_WD
from tech import ACTIV, GATPOLY, METAL1, METAL2, NWELL, PSD, Painter

TOP = "dav8t_write_driver"
WIDTH = COLUMN_PITCH
HEIGHT = WRITE_DRIVER_HEIGHT
(VSS_LOW, VSS_HIGH), = WRITE_DRIVER_RAILS["VSS"]
(VDD_LOW, VDD_HIGH), = WRITE_DRIVER_RAILS["VDD"]

# DEVICE ROWS
# NMOS below the gate-contact row and PMOS above it. The narrow devices sit
# against the row's inner edge. pSD keeps 0.30 um from every gate, which
# spaces the NMOS row off the substrate tie and the PMOS row off the well tie.
NMOS = (0.96, 1.96)
NMOS_NARROW = (1.76, 1.96)      # MIN and MCN, 0.20 um
PMOS = (2.78, 3.78)
PMOS_NARROW = (2.78, 3.18)      # MIP and MCP, 0.40 um
GATE_ROW = 2.37                 # poly contacts of MBN/MBP, MCN/MCP and MDN/MDP
WELL_EDGE = 2.40                # NWell and the PMOS pSD start here

# CONTACT COLUMNS
# Strip one is WBL, n1 gate, VSS, WD gate, n1; strip two is n2, n1 gate,
# VSS, n2 gate, WBLB. A narrow device keeps 0.14 um between gate and
# contact, so the diffusion step sits 0.07 um from both. The PMOS row is
# 0.06 um shorter than the NMOS row, so that it stays 0.31 um inside a well
# that keeps its own distance from the side edges; its last two gates are
# offset by that much and rejoin the NMOS gates at their contact pads.
N_WBL, N_VSS1, N_N1, N_N2, N_VSS2, N_WBLB = 0.81, 1.32, 1.89, 2.40, 2.97, 3.48
P_WBL, P_VDD1, P_N1, P_N2, P_VDD2, P_WBLB = 0.81, 1.32, 1.86, 2.37, 2.91, 3.42
GATE_BUFFER = 1.605             # WD: MIN and MIP
GATE_WBL = 1.065                # n1: MBN and MBP
GATE_COPY = (2.685, 2.625)      # n1: MCN, MCP
GATE_WBLB = (3.225, 3.165)      # n2: MDN, MDP
STEPS = (1.47, 2.82, 2.76)      # both rows left, NMOS right, PMOS right
PAD_WD = (X_WD, 1.20)           # below the NMOS row, over the WD pin
PAD_WBL = (GATE_WBL, GATE_ROW)
PAD_COPY = (2.60, GATE_ROW)
PAD_WBLB = (3.08, GATE_ROW)

# VERTICAL METAL2
X_N2 = 2.385
X_WBL_LINE = N_WBL
X_WBLB_LINE = 3.535
JOG = (4.50, 4.70)              # bitlines step out to the array's tracks


def contacts(paint, x, low, high, pitch=0.35):
    y = low + 0.15
    while y <= high - 0.15 + 1e-9:
        paint.contact(x, y)
        y += pitch


def draw(layout):
    cell = layout.create_cell(TOP)
    paint = Painter(layout, cell)
    box = paint.box
    half = 0.065

    # RAILS
    box(METAL1, 0, VSS_LOW, WIDTH, VSS_HIGH)
    box(METAL1, 0, VDD_LOW, WIDTH, VDD_HIGH)

    # SUBSTRATE TIE
    box(ACTIV, 0.45, VSS_LOW + 0.03, 3.78, VSS_HIGH + 0.03)
    box(PSD, 0.42, VSS_LOW, 3.81, VSS_HIGH + 0.06)
    for step in range(7):
        paint.contact(0.60 + 0.50 * step, (VSS_LOW + VSS_HIGH) / 2 + 0.03)

    # NMOS
    box(ACTIV, N_WBL - 0.15, NMOS[0], STEPS[0], NMOS[1])
    box(ACTIV, STEPS[0], NMOS_NARROW[0], N_N1, NMOS_NARROW[1])
    box(ACTIV, N_N1 - 0.15, NMOS[1] - 0.30, N_N1 + 0.15, NMOS[1])
    box(ACTIV, N_N2 - 0.15, NMOS[1] - 0.30, N_N2 + 0.15, NMOS[1])
    box(ACTIV, N_N2, NMOS_NARROW[0], STEPS[1], NMOS_NARROW[1])
    box(ACTIV, STEPS[1], NMOS[0], N_WBLB + 0.15, NMOS[1])
    for x in (N_WBL, N_VSS1, N_VSS2, N_WBLB):
        contacts(paint, x, *NMOS)
    for x in (N_N1, N_N2):
        paint.contact(x, NMOS[1] - 0.15)

    # PMOS
    box(NWELL, 0.35, WELL_EDGE, WIDTH - 0.35, 4.65)
    box(PSD, P_WBL - 0.33, WELL_EDGE, P_WBLB + 0.33, PMOS[1] + 0.30)
    box(ACTIV, P_WBL - 0.15, PMOS[0], STEPS[0], PMOS[1])
    box(ACTIV, STEPS[0], PMOS_NARROW[0], P_N1 + 0.15, PMOS_NARROW[1])
    box(ACTIV, P_N2 - 0.15, PMOS_NARROW[0], STEPS[2], PMOS_NARROW[1])
    box(ACTIV, STEPS[2], PMOS[0], P_WBLB + 0.15, PMOS[1])
    for x in (P_WBL, P_VDD1, P_VDD2, P_WBLB):
        contacts(paint, x, *PMOS)
    for x in (P_N1, P_N2):
        paint.contact(x, PMOS_NARROW[0] + 0.20)

    # WELL TIE
    box(ACTIV, P_VDD1 - 0.15, 4.11, P_VDD2 + 0.15, 4.41)
    for x in (P_VDD1, P_VDD2):
        paint.contact(x, 4.26)

    # GATES
    box(GATPOLY, GATE_WBL - half, NMOS[0] - 0.18, GATE_WBL + half, PMOS[1] + 0.18)
    box(GATPOLY, GATE_BUFFER - half, PAD_WD[1] - 0.15, GATE_BUFFER + half, PMOS_NARROW[1] + 0.18)
    box(GATPOLY, GATE_BUFFER - half, PAD_WD[1] - 0.15, PAD_WD[0], PAD_WD[1] - 0.02)
    box(GATPOLY, GATE_COPY[0] - half, NMOS_NARROW[0] - 0.18, GATE_COPY[0] + half, GATE_ROW)
    box(GATPOLY, GATE_COPY[1] - half, GATE_ROW, GATE_COPY[1] + half, PMOS_NARROW[1] + 0.18)
    box(GATPOLY, GATE_WBLB[0] - half, NMOS[0] - 0.18, GATE_WBLB[0] + half, GATE_ROW)
    box(GATPOLY, GATE_WBLB[1] - half, GATE_ROW, GATE_WBLB[1] + half, PMOS[1] + 0.18)
    for x, y in (PAD_WD, PAD_WBL, PAD_COPY, PAD_WBLB):
        paint.square(GATPOLY, x, y, 0.30)
        paint.contact(x, y)

    # SUPPLY STRAPS
    for x in (N_VSS1, N_VSS2):
        box(METAL1, x - 0.08, VSS_HIGH, x + 0.08, NMOS[1] - 0.02)
    for x in (P_VDD1, P_VDD2):
        box(METAL1, x - 0.08, PMOS[0] + 0.02, x + 0.08, VDD_LOW)

    # N1
    # Drains of MIN and MIP, and the gates of both n1 devices along the gate row.
    box(METAL1, 1.78, NMOS[1] - 0.28, 1.97, PMOS_NARROW[0] + 0.33)
    box(METAL1, PAD_WBL[0] - 0.13, GATE_ROW - 0.09, PAD_COPY[0] + 0.13, GATE_ROW + 0.09)

    # N2
    # Hops the n1 line on Metal2 to reach the gate of the WBLB pair.
    box(METAL1, N_N2 - 0.15, NMOS[1] - 0.30, N_N2 + 0.15, NMOS[1])
    box(METAL1, P_N2 - 0.15, PMOS_NARROW[0] + 0.05, P_N2 + 0.15, PMOS_NARROW[0] + 0.35)
    box(METAL1, PAD_WBLB[0] - 0.13, GATE_ROW - 0.175, PAD_WBLB[0] + 0.13, GATE_ROW + 0.175)
    n2_low, n2_high = NMOS[1] - 0.15, PMOS_NARROW[0] + 0.20
    box(METAL2, X_N2 - 0.115, n2_low - 0.145, X_N2 + 0.115, n2_high + 0.145)
    box(METAL2, X_N2 - 0.115, GATE_ROW - 0.105, PAD_WBLB[0] + 0.145, GATE_ROW + 0.105)
    for x, y in ((X_N2, n2_low), (X_N2, n2_high), PAD_WBLB):
        paint.via1(x, y)

    # WD
    box(METAL1, PAD_WD[0] - 0.16, PAD_WD[1] - 0.15, PAD_WD[0] + 0.16, PAD_WD[1] + 0.15)
    box(METAL2, X_WD - 0.10, 0, X_WD + 0.10, PAD_WD[1] + 0.145)
    paint.via1(*PAD_WD)

    # BITLINES
    via_low, via_high = 1.46, 3.28
    box(METAL1, N_WBL - 0.105, NMOS[0] + 0.02, N_WBL + 0.105, NMOS[1] - 0.02)
    box(METAL1, P_WBL - 0.105, PMOS[0] + 0.02, P_WBL + 0.105, PMOS[1] - 0.02)
    box(METAL1, N_WBLB - 0.105, NMOS[0] + 0.02, 3.64, NMOS[1] - 0.02)
    box(METAL1, P_WBLB - 0.08, PMOS[0] + 0.02, 3.64, PMOS[1] - 0.02)
    for x in (X_WBL_LINE, X_WBLB_LINE):
        paint.via1(x, via_low)
        paint.via1(x, via_high)
    box(METAL2, X_WBL_LINE - 0.10, via_low - 0.145, X_WBL_LINE + 0.10, JOG[1])
    box(METAL2, X_WBL - 0.10, JOG[0], X_WBL_LINE + 0.10, JOG[1])
    box(METAL2, X_WBL - 0.10, JOG[0], X_WBL + 0.10, HEIGHT)
    box(METAL2, X_WBLB_LINE - 0.10, via_low - 0.145, X_WBLB_LINE + 0.10, JOG[1])
    box(METAL2, X_WBLB_LINE - 0.10, JOG[0], X_WBLB + 0.10, JOG[1])
    box(METAL2, X_WBLB - 0.10, JOG[0], X_WBLB + 0.10, HEIGHT)

    # PORT LABELS
    paint.label(METAL2, "WD", X_WD, 0.10)
    paint.label(METAL2, "WBL", X_WBL, HEIGHT - 0.10)
    paint.label(METAL2, "WBLB", X_WBLB, HEIGHT - 0.10)
    paint.label(METAL1, "VSS", WIDTH / 2, (VSS_LOW + VSS_HIGH) / 2)
    paint.label(METAL1, "VDD", WIDTH / 2, (VDD_LOW + VDD_HIGH) / 2)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draws the dav8t write driver.")
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/layout/dav8t_write_driver.gds"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()
