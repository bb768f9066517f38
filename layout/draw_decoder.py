import argparse
from pathlib import Path

import klayout.db as db

import floorplan as plan
from floorplan import ARRAY_LEFT, ARRAY_RAILS, KEEP_OUT, ROW_PITCH, ROWS, Y_RWL, Y_WWL
from tech import ACTIV, CONT_SIZE, CONT_SPACE, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, Painter

TOP = "dav8t_decoder"
H = ROW_PITCH
LOW, HIGH = 0.295, 0.885       # gate centres of a two-finger column
MID = H / 2

# DRIVER COLUMNS
# x spans in the driver's own frame, from the predecode bus outwards. Gates
# run along x, so a column's width is its device width. Two-finger columns
# share their supply contacts with the mirrored rows on both edges.
NAB = (0.00, 0.30)      # XMNA and XMNB, one finger each
AB = (0.92, 2.92)       # XMPA over XMPB, VDD on the upper edge
E = (3.46, 4.66)        # XMPE, both ends inside the row
NE = (5.28, 6.08)       # XMNE, VSS on the lower edge
N1 = (6.81, 7.46)
P1 = (8.08, 8.78)
P2 = (9.51, 11.11)
N2 = (11.73, 12.93)
DRIVER_LENGTH = N2[1] + 0.18
ENABLE_X = (E[1] + NE[0]) / 2      # enable tap in the gap between XMPE and XMNE
OUTPUT_X = (P2[1] + N2[0]) / 2     # wordline tap between the output devices
WELLS = [(AB[0] - 0.31, E[1] + 0.31), (P1[0] - 0.31, P2[1] + 0.31)]

# Vertical supply lines on Metal2 over the columns that own rails
SUPPLY_LINES = [("VSS", 0.22, 0.20), ("VDD", 1.92, 0.30), ("VSS", 7.135, 0.30), ("VDD", 10.31, 0.30),
                ("VSS", 12.33, 0.30)]

# PREDECODE BUS
# Metal2 lines between the write driver (mirrored, left) and the read driver.
BUS_PITCH = 0.41
BUS_MARGIN = 0.22
BUS_LINES = ["low0", "low1", "low2", "low3", "high3", "high2", "high1", "high0"]
BUS_WIDTH = 2 * BUS_MARGIN + (len(BUS_LINES) - 1) * BUS_PITCH

# WRITE-DRIVER ROW RAILS, which the lower part shares
VSS_RAIL = plan.row_rails(plan.WRITE_DRIVER_RAILS, plan.WRITE_DRIVER_Y)["VSS"][0]
VDD_RAIL = plan.row_rails(plan.WRITE_DRIVER_RAILS, plan.WRITE_DRIVER_Y)["VDD"][0]

# PLACEMENT IN CORE X
READ_X = ARRAY_LEFT - KEEP_OUT - DRIVER_LENGTH
WRITE_X = READ_X - BUS_WIDTH
LEFT = WRITE_X - DRIVER_LENGTH - KEEP_OUT


def snap(value):
    return round(value / 0.005) * 0.005


def contacts_along(paint, x1, x2, y):
    """Contacts across an active span at height y; returns the first and last contact's outer edges."""
    count = int((x2 - x1 - 2 * 0.07 + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9)
    total = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = snap((x1 + x2) / 2 - total / 2 + CONT_SIZE / 2)
    for k in range(count):
        paint.contact(start + k * (CONT_SIZE + CONT_SPACE), y)
    return start - CONT_SIZE / 2, start + (count - 1) * (CONT_SIZE + CONT_SPACE) + CONT_SIZE / 2


def draw_driver(layout, name, output_y, up_to_metal3=True):
    cell = layout.create_cell(name)
    paint = Painter(layout, cell)
    box = paint.box

    # WELLS
    for x1, x2 in WELLS:
        box(NWELL, x1, 0, x2, H)
        box(PSD, x1 + 0.01, 0, x2 - 0.01, H)

    # ACTIVES
    for x1, x2 in (NAB, N1, P1, P2, N2):
        box(ACTIV, x1, -0.15, x2, H + 0.15)
    box(ACTIV, AB[0], 0.17, AB[1], H + 0.15)
    box(ACTIV, E[0], 0.17, E[1], 0.98)
    box(ACTIV, NE[0], -0.15, NE[1], 0.98)

    # GATES
    # XMNB and XMPB share the lower line, which steps up between them to the
    # stacked PMOS; XMNA and XMPA share the upper one.
    box(GATPOLY, -0.18, HIGH - 0.065, AB[1] + 0.18, HIGH + 0.065)
    box(GATPOLY, -0.18, LOW - 0.065, 0.675, LOW + 0.065)
    box(GATPOLY, 0.545, LOW - 0.065, 0.675, 0.64)
    box(GATPOLY, 0.545, 0.51, AB[1] + 0.18, 0.64)
    box(GATPOLY, E[0] - 0.18, 0.51, NE[1] + 0.18, 0.64)
    box(GATPOLY, ENABLE_X - 0.15, 0.17, ENABLE_X + 0.15, 0.64)
    paint.contact(ENABLE_X, 0.32)
    for column, target, pad_y in ((N1, P1, 0.83), (P2, N2, MID)):
        bar = column[0] - 0.22
        box(GATPOLY, bar - 0.15, LOW - 0.065, bar + 0.15, max(HIGH + 0.065, pad_y + 0.15))
        for y in (LOW, HIGH):
            box(GATPOLY, bar - 0.15, y - 0.065, target[1] + 0.18, y + 0.065)
        paint.contact(bar, pad_y)

    # DIFFUSION CONTACTS AND RAILS
    # NE shares its lower rail with N1, and P1 both rails with P2.
    edge = {y: {} for y in (0, H)}
    for label, column in (("NAB", NAB), ("N1", N1), ("P1", P1), ("P2", P2), ("N2", N2)):
        for y in (0, H):
            edge[y][label] = contacts_along(paint, column[0], column[1], y)
    edge[H]["AB"] = contacts_along(paint, AB[0], AB[1], H)
    edge[0]["NE"] = contacts_along(paint, NE[0], NE[1], 0)
    for y, spans in edge.items():
        runs = [(0.065, 0.415), (spans["P1"][0], spans["P2"][1]), spans["N2"]]
        runs.append((spans["NE"][0], spans["N1"][1]) if y == 0 else spans["N1"])
        if y == H:
            runs.append(spans["AB"])
        for low, high in runs:
            box(METAL1, low, y - 0.13, high, y + 0.13)

    # NOR OUTPUT
    nab_mid = contacts_along(paint, NAB[0], NAB[1], MID)
    box(METAL1, nab_mid[0], MID - 0.13, nab_mid[1], 0.86)
    e_out = contacts_along(paint, E[0], E[1], 0.83)
    contacts_along(paint, NE[0], NE[1], 0.83)
    box(METAL1, nab_mid[0], 0.70, e_out[0] + 0.30, 0.86)
    box(METAL1, e_out[0] - 0.05, 0.75, N1[0] - 0.22 + 0.08, 0.91)
    box(METAL1, N1[0] - 0.30, 0.70, N1[0] - 0.14, 0.96)

    # STACK NODE
    ab_node = contacts_along(paint, AB[0], AB[1], 0.32)
    e_node = contacts_along(paint, E[0], E[1], 0.32)
    box(METAL1, ab_node[0] - 0.05, 0.24, e_node[1] + 0.05, 0.40)

    # DRIVE NODE
    n1_mid = contacts_along(paint, N1[0], N1[1], MID)
    contacts_along(paint, P1[0], P1[1], MID)
    box(METAL1, n1_mid[0], MID - 0.13, n1_mid[1], MID + 0.13)
    box(METAL1, n1_mid[0], MID - 0.08, P2[0] - 0.14, MID + 0.08)
    box(METAL1, P2[0] - 0.30, MID - 0.13, P2[0] - 0.14, MID + 0.13)

    # WORDLINE
    p2_mid = contacts_along(paint, P2[0], P2[1], MID)
    n2_mid = contacts_along(paint, N2[0], N2[1], MID)
    box(METAL1, p2_mid[0] - 0.05, MID - 0.08, n2_mid[1] + 0.05, MID + 0.08)
    box(METAL1, OUTPUT_X - 0.115, min(MID - 0.08, output_y - 0.145), OUTPUT_X + 0.115,
        max(MID + 0.08, output_y + 0.145))
    paint.via1(OUTPUT_X, output_y)
    box(METAL2, OUTPUT_X - 0.25, output_y - 0.145, OUTPUT_X + 0.25, output_y + 0.145)
    if up_to_metal3:
        paint.via2(OUTPUT_X, output_y)
        box(METAL3, OUTPUT_X - 0.145, output_y - 0.10, OUTPUT_X + 0.145, output_y + 0.10)

    # ENABLE TAP
    # The enable line runs on Metal4 straight over this gap.
    box(METAL1, ENABLE_X - 0.115, 0.12, ENABLE_X + 0.115, 0.52)
    paint.via1(ENABLE_X, 0.32)
    box(METAL2, ENABLE_X - 0.115, 0.175, ENABLE_X + 0.115, 0.845)
    paint.via2(ENABLE_X, 0.70)
    box(METAL3, ENABLE_X - 0.345, 0.595, ENABLE_X + 0.345, 0.805)
    paint.via3(ENABLE_X, 0.70)

    # SUPPLY LINES
    for net, x, width in SUPPLY_LINES:
        box(METAL2, x - width / 2, 0, x + width / 2, H)
        for y in (0, H):
            if net == "VSS" or y == H or x > P1[0]:
                paint.via1(x, y)
    return cell


def read_x(x):
    return READ_X + x


def write_x(x):
    return WRITE_X - x


def bus_x(name):
    return WRITE_X + BUS_MARGIN + BUS_LINES.index(name) * BUS_PITCH


def place_rows(layout, top):
    paint = Painter(layout, top)
    box = paint.box
    read = draw_driver(layout, f"{TOP}_read_driver", Y_RWL)
    write = draw_driver(layout, f"{TOP}_write_driver", Y_WWL)
    for row in range(ROWS):
        odd = row % 2
        base = (row + odd) * H
        top.insert(db.DCellInstArray(read.cell_index(), db.DTrans(0, bool(odd), READ_X, base)))
        top.insert(db.DCellInstArray(write.cell_index(), db.DTrans(2, not odd, WRITE_X, base)))

        # PREDECODE TAPS
        # Both gate lines cross the bus on poly under every line and are
        # contacted under their own.
        for name, y in ((f"low{row % 4}", HIGH), (f"high{row // 4}", LOW)):
            y = plan.row_y(row, y)
            box(GATPOLY, WRITE_X, y - 0.065, READ_X, y + 0.065)
            x = bus_x(name)
            paint.square(GATPOLY, x, y, 0.30)
            paint.contact(x, y)
            inward = 0.215 if x < (WRITE_X + READ_X) / 2 else 0.105
            box(METAL1, x - 0.32 + inward, y - 0.145, x + inward, y + 0.145)
            paint.via1(x, y)

        # WORDLINES
        y = plan.row_y(row, Y_RWL)
        box(METAL3, read_x(OUTPUT_X) - 0.145, y - 0.10, ARRAY_LEFT, y + 0.10)
        paint.label(METAL3, f"RWL{row}", ARRAY_LEFT - 0.10, y)
        y = plan.row_y(row, Y_WWL)
        box(METAL3, write_x(OUTPUT_X) - 0.145, y - 0.10, ARRAY_LEFT, y + 0.10)
        paint.label(METAL3, f"WWL{row}", ARRAY_LEFT - 0.10, y)


def tie_strip(paint, flip):
    """Ties and array rails beside the array's own tie row, below row 0 or mirrored above row 15."""
    def y(value):
        return ROWS * H - value if flip else value

    def box(layer, x1, y1, x2, y2):
        paint.box(layer, x1, min(y(y1), y(y2)), x2, max(y(y1), y(y2)))

    right = ARRAY_LEFT - KEEP_OUT - 0.03
    for net, spans in ARRAY_RAILS.items():
        low, high = spans[1 if flip else 0]
        paint.box(METAL1, LEFT + KEEP_OUT, low, ARRAY_LEFT, high)

    # SUBSTRATE TIE
    # Above the array the wells run on into the returns, so the tie stops
    # short of each well there.
    wells = sorted(sorted((place(x1), place(x2))) for place in (read_x, write_x) for x1, x2 in WELLS)
    pieces = [(LEFT + KEEP_OUT + 0.03, right)]
    if flip:
        edges = [LEFT + KEEP_OUT + 0.03] + [x for x1, x2 in wells for x in (x1 - 0.24, x2 + 0.24)] + [right]
        pieces = list(zip(edges[::2], edges[1::2]))
    for x1, x2 in pieces:
        box(ACTIV, x1, -1.44, x2, -1.14)
        box(PSD, x1 - 0.03, -1.47, x2 + 0.03, -1.11)
        contacts_along(paint, x1, x2, y(-1.29))

    # WELL TIES
    for place in (read_x, write_x):
        for x1, x2 in WELLS:
            x1, x2 = sorted((place(x1), place(x2)))
            box(NWELL, x1, -0.90, x2, 0)
            if flip:
                paint.box(NWELL, x1, ROWS * H, x2, RETURN_Y + H + 0.46)
                paint.box(PSD, x1 + 0.01, RETURN_Y - 0.33, x2 - 0.01, RETURN_Y)
                paint.box(PSD, x1 + 0.01, RETURN_Y + H, x2 - 0.01, RETURN_Y + H + 0.33)
            box(PSD, x1 + 0.01, -0.33, x2 - 0.01, 0)
            box(ACTIV, x1 + 0.24, -0.66, x2 - 0.24, -0.36)
            contacts_along(paint, x1 + 0.24, x2 - 0.24, y(-0.51))

    # SUPPLY LINES
    for place in (read_x, write_x):
        for net, x, width in SUPPLY_LINES:
            x = place(x)
            end = -1.44 if net == "VSS" else -0.66
            box(METAL2, x - width / 2, end, x + width / 2, 0)
            paint.via1(x, y(end + 0.15))


# LOWER PART
# One row of cells between the write-driver row's rails, gates across the
# row. Inputs land on pads between the NMOS and PMOS, outputs leave on
# Metal2, and nets run on Metal3 tracks below and above the pads.
N_BOTTOM = VSS_RAIL[1] + 0.15
P_TOP = -2.00
WELL_BOTTOM = -4.04
PAD_Y = -3.70
TRACKS_BELOW = [-5.55, -5.14, -4.73, -4.32]
TRACKS_ABOVE = [-3.25, -2.84, -2.43]
JOGS = [-1.82, -1.40, -0.98, -0.56]     # Metal3, from the predecoders to the bus
ENABLE_JOG = -1.82                      # Metal4, from the enable inputs to their lines
ENABLE_PAD_Y = -4.04
REN_X = -2.60                           # ren's Metal4 line up to the precharge and sense rows


class Lower:
    def __init__(self, paint, vss=VSS_RAIL, vdd=VDD_RAIL, n_bottom=N_BOTTOM, p_top=P_TOP, pad_y=PAD_Y):
        self.paint = paint
        self.box = paint.box
        self.p_spans = []
        self.vss, self.vdd = vss, vdd
        self.n_bottom, self.p_top, self.pad_y = n_bottom, p_top, pad_y

        # Drain strips keep clear of the rails.
        self.n_first = self.vss[1] + 0.35
        self.p_last = self.vdd[0] - 0.31

    def column(self, x, y1, y2, first=None, last=None):
        """Contacts up a diffusion column between y1 and y2, M1 over them; returns the strip's ends."""
        pitch = CONT_SIZE + CONT_SPACE
        if first is not None:
            centres = [first + k * pitch for k in range(20) if first + k * pitch <= y2 - 0.15 + 1e-9]
        elif last is not None:
            top = min(last, y2 - 0.15)
            centres = [y1 + 0.15 + k * pitch for k in range(20) if y1 + 0.15 + k * pitch <= top + 1e-9]
        else:
            count = int((y2 - y1 - 0.14 + CONT_SPACE) / pitch + 1e-9)
            start = (y1 + y2) / 2 - (count - 1) * pitch / 2
            centres = [start + k * pitch for k in range(count)]
        centres = [round(snap(centres[0]) + y - centres[0], 6) for y in centres]
        for y in centres:
            self.paint.contact(x, y)
        low, high = centres[0] - 0.13, centres[-1] + 0.13
        self.box(METAL1, x - 0.08, low, x + 0.08, high)
        return low, high

    def supply(self, x, y1, y2, net, first=None, last=None):
        low, high = self.column(x, y1, y2, first, last)
        if net == "VSS":
            self.box(METAL1, x - 0.08, self.vss[0], x + 0.08, high)
        else:
            self.box(METAL1, x - 0.08, low, x + 0.08, self.vdd[1])

    def via_stack(self, x, y):
        """Via1 and Via2 at one point, with landing pads on Metal1 and Metal2."""
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.paint.via1(x, y)
        self.box(METAL2, x - 0.10, y - 0.36, x + 0.10, y + 0.36)
        self.paint.via2(x, y)

    def stub(self, x, y_from, y_to):
        """Metal2 from a via1 at y_from to a via2 on a Metal3 track at y_to."""
        self.paint.via1(x, y_from)
        self.box(METAL2, x - 0.10, min(y_from, y_to) - 0.145, x + 0.10, max(y_from, y_to) + 0.145)
        self.paint.via2(x, y_to)

    def pad(self, x, gate_x, y=None):
        """Poly pad at x joined to the gate at gate_x, with contact and M1."""
        y = self.pad_y if y is None else y
        x1, x2 = min(x - 0.15, gate_x - 0.065), max(x + 0.15, gate_x + 0.065)
        self.box(GATPOLY, x1, y - 0.15, x2, y + 0.15)
        self.paint.contact(x, y)
        self.box(METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def gate(self, x):
        self.box(GATPOLY, x - 0.065, self.n_bottom - 0.18, x + 0.065, self.p_top + 0.18)

    def inverter(self, x0, p_width, n_width=0.40, p_bottom=None):
        """Source on the left, drain on the right; returns (pad x, output x)."""
        box = self.box
        n_top = self.n_bottom + n_width
        p_low = self.p_top - p_width if p_bottom is None else p_bottom
        box(ACTIV, x0, self.n_bottom, x0 + 0.81, n_top)
        box(ACTIV, x0, p_low, x0 + 0.81, p_low + p_width)
        self.p_spans.append((x0, x0 + 0.81, p_low))
        self.gate(x0 + 0.405)
        self.pad(x0 + 0.25, x0 + 0.405)
        self.supply(x0 + 0.15, self.n_bottom, n_top, "VSS")
        self.supply(x0 + 0.15, p_low, p_low + p_width, "VDD")
        first = self.n_first if n_width > 0.35 else None
        n_low, _ = self.column(x0 + 0.66, self.n_bottom, n_top, first=first)
        _, p_high = self.column(x0 + 0.66, p_low, p_low + p_width, last=self.p_last)
        box(METAL1, x0 + 0.58, n_low, x0 + 0.74, p_high)
        return x0 + 0.25, x0 + 0.66

    def pair(self, x0, pin_track, true_track, complement_track):
        """Input buffer and true-rail inverter; the pin's track, then both outputs' tracks."""
        pad, complement = self.inverter(x0, 0.60)
        pad2, true = self.inverter(x0 + 1.02, 0.80)
        self.box(METAL1, complement - 0.08, self.pad_y - 0.16, pad2 + 0.145, self.pad_y + 0.16)
        self.stub(pad, self.pad_y, pin_track)
        self.via_stack(complement, complement_track)
        self.via_stack(true, true_track)
        return pad

    def nand(self, x0, track_a, track_b, jog):
        """XMNA next to the output; input pads for B on the left, A on the right."""
        box = self.box
        box(ACTIV, x0, N_BOTTOM, x0 + 1.32, N_BOTTOM + 1.40)
        box(ACTIV, x0, P_TOP - 1.00, x0 + 1.32, P_TOP)
        self.p_spans.append((x0, x0 + 1.32, P_TOP - 1.00))
        for gate_x in (x0 + 0.405, x0 + 0.915):
            self.gate(gate_x)
        self.pad(x0 + 0.25, x0 + 0.405)
        self.pad(x0 + 1.07, x0 + 0.915)
        self.supply(x0 + 0.15, N_BOTTOM, N_BOTTOM + 1.40, "VSS")
        for x in (x0 + 0.15, x0 + 1.17):
            self.supply(x, P_TOP - 1.00, P_TOP, "VDD")
        n_low, n_high = self.column(x0 + 1.17, N_BOTTOM, N_BOTTOM + 1.40, first=self.n_first)
        _, p_high = self.column(x0 + 0.66, P_TOP - 1.00, P_TOP, last=self.p_last)
        box(METAL1, x0 + 0.58, n_high - 0.16, x0 + 1.25, n_high)
        box(METAL1, x0 + 0.58, n_high - 0.16, x0 + 0.74, p_high)
        self.stub(x0 + 0.25, PAD_Y, track_b)
        self.stub(x0 + 1.07, PAD_Y, track_a)

        # OUTPUT TO THE BUS
        out = x0 + 0.66
        box(METAL1, out - 0.105, -2.655, out + 0.105, -2.365)
        self.paint.via1(out, -2.51)
        turn = min(jog, -1.70)
        box(METAL2, out - 0.10, -2.655, out + 0.10, turn + 0.145)
        self.paint.via2(out, turn)
        box(METAL3, out - 0.10, turn - 0.145, out + 0.10, jog + 0.10)
        return out

    def enable(self, x0, n_fingers, n_width, p_width):
        """Three gates on one pad, the pad on the left; returns (pad x, output x)."""
        box = self.box
        gates = [x0 + 0.405 + 0.51 * k for k in range(3)]
        n_right = x0 + 0.30 + 0.51 * n_fingers
        box(ACTIV, x0, N_BOTTOM, n_right, N_BOTTOM + n_width)
        box(ACTIV, x0, P_TOP - p_width, x0 + 1.83, P_TOP)
        self.p_spans.append((x0, x0 + 1.83, P_TOP - p_width))
        for k, x in enumerate(gates):
            if k < n_fingers:
                self.gate(x)
            else:
                self.box(GATPOLY, x - 0.065, ENABLE_PAD_Y - 0.065, x + 0.065, P_TOP + 0.18)
        self.box(GATPOLY, x0 - 0.37, ENABLE_PAD_Y - 0.065, gates[-1] + 0.065, ENABLE_PAD_Y + 0.065)
        self.pad(x0 - 0.22, x0 - 0.22, ENABLE_PAD_Y)
        n_top = N_BOTTOM + n_width
        for k, x in enumerate(x0 + 0.15 + 0.51 * k for k in range(4)):
            if k % 2 == 0:
                last_n = None if k == 0 else n_top - 0.45
                first_p = None if k == 0 else P_TOP - p_width + 0.45
                if x < n_right:
                    self.supply(x, N_BOTTOM, n_top, "VSS", last=last_n)
                self.supply(x, P_TOP - p_width, P_TOP, "VDD", first=first_p)
            else:
                if x < n_right:
                    n_low, _ = self.column(x, N_BOTTOM, n_top, first=self.n_first)
                else:
                    n_low = ENABLE_PAD_Y - 0.08
                _, p_high = self.column(x, P_TOP - p_width, P_TOP, last=self.p_last)
                box(METAL1, x - 0.08, n_low, x + 0.08, p_high)
        box(METAL1, x0 + 0.58, ENABLE_PAD_Y - 0.08, x0 + 1.76, ENABLE_PAD_Y + 0.08)
        return x0 - 0.22, x0 + 1.68


def enable_line_feed(paint, out, line_x):
    """From an enable input's drain up to Metal4 and over to its enable line."""
    box = paint.box
    box(METAL1, out - 0.105, -2.655, out + 0.105, -2.365)
    paint.via1(out, -2.51)
    box(METAL2, out - 0.10, -2.655, out + 0.10, ENABLE_JOG + 0.145)
    paint.via2(out, ENABLE_JOG)
    box(METAL3, out - 0.36, ENABLE_JOG - 0.10, out + 0.36, ENABLE_JOG + 0.10)
    paint.via3(out, ENABLE_JOG)
    box(METAL4, min(out, line_x) - 0.145, ENABLE_JOG - 0.10, max(out, line_x) + 0.145, ENABLE_JOG + 0.10)


def draw_lower(paint):
    box = paint.box
    cells = Lower(paint)
    labels = []
    ties = []

    # RAILS
    for net, rail in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        box(METAL1, LEFT, rail[0], 0, rail[1])
        labels.append((METAL1, net, LEFT + 0.1, sum(rail) / 2))

    # WRITE ENABLE INPUT
    x = LEFT + 1.07
    pad, out = cells.enable(x, 1, 0.50, 1.665)
    box(METAL1, LEFT, ENABLE_PAD_Y - 0.16, pad, ENABLE_PAD_Y + 0.16)
    labels.append((METAL1, "WEN", LEFT + 0.1, ENABLE_PAD_Y))
    enable_line_feed(paint, out, write_x(ENABLE_X))
    x += 1.83 + 0.21

    # ADDRESS INPUTS AND PREDECODERS
    # A0 and A1 feed the low predecoders, A2 and A3 the high ones. Each group
    # has its own four tracks below the pads; the pins come in above them.
    pins = {0: TRACKS_BELOW[3], 1: TRACKS_ABOVE[0], 2: TRACKS_ABOVE[1], 3: TRACKS_ABOVE[2]}
    outputs = {}
    for group, bits in (("low", (0, 1)), ("high", (2, 3))):
        starts = {}
        for bit, (complement, true) in zip(bits, ((0, 1), (2, 3))):
            pad = cells.pair(x, pins[bit], TRACKS_BELOW[true], TRACKS_BELOW[complement])
            box(METAL3, LEFT, pins[bit] - 0.10, pad + 0.145, pins[bit] + 0.10)
            labels.append((METAL3, f"A{bit}", LEFT + 0.1, pins[bit]))
            starts[TRACKS_BELOW[complement]] = x + 0.66
            starts[TRACKS_BELOW[true]] = x + 1.68
            x += 2.04
        for k in range(4):
            track_b = TRACKS_BELOW[k % 2]
            track_a = TRACKS_BELOW[2 + k // 2]
            jog = JOGS[3 - k] if group == "low" else JOGS[k]
            outputs[f"{group}{k}"] = (cells.nand(x, track_a, track_b, jog), jog)
            x += 1.53
        for track, start in starts.items():
            box(METAL3, start - 0.145, track - 0.10, x - 1.53 + 1.07 + 0.145, track + 0.10)
        x += 1.32 - 1.53 + 0.48
        ties.append(x)
        x += 0.48

    # PREDECODE LINES
    for name, (out, jog) in outputs.items():
        line = bus_x(name)
        box(METAL3, min(out, line) - 0.145, jog - 0.10, max(out, line) + 0.145, jog + 0.10)
        paint.via2(line, jog)
        box(METAL2, line - 0.10, jog - 0.145, line + 0.10, 0)

    # READ ENABLE INPUT
    x += 0.45
    pad, out = cells.enable(x, 3, 1.335, 1.665)
    enable_line_feed(paint, out, read_x(ENABLE_X))
    ren_pin = -5.30
    box(METAL3, LEFT, ren_pin - 0.10, LEFT + 0.75, ren_pin + 0.10)
    paint.via3(LEFT + 0.50, ren_pin)
    box(METAL4, LEFT + 0.40, ren_pin - 0.145, LEFT + 0.60, ENABLE_PAD_Y + 0.10)
    box(METAL4, LEFT + 0.40, ENABLE_PAD_Y - 0.10, REN_X + 0.10, ENABLE_PAD_Y + 0.10)
    labels.append((METAL3, "REN", LEFT + 0.1, ren_pin))
    paint.via1(pad, ENABLE_PAD_Y)
    box(METAL2, pad - 0.10, ENABLE_PAD_Y - 0.36, pad + 0.10, ENABLE_PAD_Y + 0.36)
    paint.via2(pad, ENABLE_PAD_Y)
    box(METAL3, pad - 0.10, ENABLE_PAD_Y - 0.36, pad + 0.10, ENABLE_PAD_Y + 0.36)
    paint.via3(pad, ENABLE_PAD_Y)
    x += 1.83
    ties.append(x + 0.48)

    # WELL, IMPLANT AND WELL TIES
    # The PMOS implant reaches up to the substrate tie's, and stops short of
    # each well tie.
    lowest = min(bottom for _, _, bottom in cells.p_spans)
    left = min(x1 for x1, _, _ in cells.p_spans) - 0.31
    right = max(ties) + 0.45
    box(NWELL, left, WELL_BOTTOM, right, -1.69)
    edges = [left + 0.01]
    for tie in ties:
        edges += [tie - 0.18, tie + 0.18]
        box(ACTIV, tie - 0.15, -3.20, tie + 0.15, -2.30)
        cells.supply(tie, -3.20, -2.30, "VDD")
    edges.append(max(x2 for _, x2, _ in cells.p_spans) + 0.30)
    for x1, x2 in zip(edges[::2], edges[1::2]):
        if x2 > x1:
            box(PSD, x1, lowest - 0.30, x2, -1.47)
    return labels


# UPPER PART
# The two returns form one more row above the array's tie row. Each drives
# its gate load under a folded copy of a wordline, which ends at its buffer.
RETURN_Y = ROWS * H + 2.22
ROUTE_Y = RETURN_Y + H + 0.52          # horizontals just above the returns
BUFFER_ROW = dict(vss=(22.75, 23.05), vdd=(25.27, 25.57), n_bottom=23.25, p_top=25.37, pad_y=24.00)
BUFFER_P_BOTTOM = 24.37
LOAD_Y = 23.10                          # gate loads, under the copies
COPY_Y = 23.25                          # first grounded line of each copy
COPY_LENGTH = 67.7
# The space from each fold to its grounded lines sets the copy's
# capacitance. These put both copies a little above the array's extracted
# wordlines (RWL15 21.66 fF, WWL15 19.96 fF), the safe side for a return.
COPY_SPACE = {"read": 0.25, "write": 0.28}
READ_COPY_RIGHT = -6.80
WRITE_COPY_LEFT = -27.00
FAR_Y = plan.CORE_TOP - KEEP_OUT - 0.15    # REN_FAR to the core's left edge, Metal3


def copy_block(paint, layer, ground_vias, x_left, x_right, y0, space, from_right):
    """Six folds of the copy between seven grounded lines over a grounded Metal2 plane."""
    box = paint.box
    pitch = 0.20 + space
    ys = [y0 + k * pitch for k in range(13)]
    for k in range(1, 12, 2):
        box(layer, x_left, ys[k] - 0.10, x_right, ys[k] + 0.10)
    for turn, k in enumerate(range(1, 10, 2)):
        at_left = (turn % 2 == 0) == from_right
        x = x_left if at_left else x_right - 0.20
        box(layer, x, ys[k] - 0.10, x + 0.20, ys[k + 2] + 0.10)
    for k in range(0, 13, 2):
        x1, x2 = x_left + 0.20 + space, x_right - 0.20 - space
        box(layer, x1, ys[k] - 0.10, x2, ys[k] + 0.10)
        for x in (x1 + 0.3, snap((x1 + x2) / 2), x2 - 0.3):
            ground_vias(x, ys[k])
    return ys


def copy_span(lead, space):
    """Width of a block whose copy with its lead-in is COPY_LENGTH long."""
    return (COPY_LENGTH - lead - 10 * (0.20 + space)) / 6 + 0.20


def mload(paint, x0, width, pad_x):
    box = paint.box
    box(ACTIV, x0, LOAD_Y, x0 + width, LOAD_Y + 0.81)
    gate_y = LOAD_Y + 0.405
    box(GATPOLY, min(x0 - 0.18, pad_x - 0.15), gate_y - 0.065, max(x0 + width + 0.18, pad_x + 0.15), gate_y + 0.065)
    paint.square(GATPOLY, pad_x, gate_y, 0.30)
    paint.contact(pad_x, gate_y)
    for y in (LOAD_Y + 0.15, LOAD_Y + 0.66):
        low, high = contacts_along(paint, x0, x0 + width, y)
        box(METAL1, low, y - 0.13, high, y + 0.13)
        for k in range(int((high - low - 0.4) / 1.5) + 1):
            paint.via1(low + 0.2 + 1.5 * k, y)
    return gate_y


def stack(paint, x, y, layers):
    """Vias from Metal1 up through the given metals at one point, with landing pads."""
    box = paint.box
    pads = {METAL1: (0.145, 0.16), METAL2: (0.10, 0.36), METAL3: (0.36, 0.10), METAL4: (0.10, 0.36)}
    vias = {METAL2: paint.via1, METAL3: paint.via2, METAL4: paint.via3}
    for layer in layers:
        dx, dy = pads[layer]
        box(layer, x - dx, y - dy, x + dx, y + dy)
        if layer in vias and layers.index(layer) > 0:
            vias[layer](x, y)


def draw_upper(layout, top, paint):
    box = paint.box
    labels = []

    # RETURN ROW
    # Both row gates are always addressed, so their predecode gates are tied
    # to VSS in the bus gap.
    read = draw_driver(layout, f"{TOP}_read_return_driver", Y_RWL, up_to_metal3=False)
    write = layout.cell(f"{TOP}_write_driver")
    top.insert(db.DCellInstArray(read.cell_index(), db.DTrans(0, False, READ_X, RETURN_Y)))
    top.insert(db.DCellInstArray(write.cell_index(), db.DTrans(2, True, WRITE_X, RETURN_Y)))
    middle = (WRITE_X + READ_X) / 2
    box(METAL1, WRITE_X - 0.065, RETURN_Y - 0.13, READ_X + 0.065, RETURN_Y + 0.13)
    for y in (LOW, HIGH):
        box(GATPOLY, WRITE_X, RETURN_Y + y - 0.065, READ_X, RETURN_Y + y + 0.065)
        paint.square(GATPOLY, middle, RETURN_Y + y, 0.30)
        paint.contact(middle, RETURN_Y + y)
    box(METAL1, middle - 0.105, RETURN_Y, middle + 0.105, RETURN_Y + HIGH + 0.145)

    # SUPPLY LINES
    # Every driver line runs on through the tie row into the returns; the
    # outer pair runs on to the sense row's upper rail.
    for place in (read_x, write_x):
        for net, x, width in SUPPLY_LINES:
            x = place(x)
            box(METAL2, x - width / 2, ROWS * H, x + width / 2, RETURN_Y + H + 0.15)
    vss_line, vdd_line = read_x(12.33), read_x(10.31)
    box(METAL2, vss_line - 0.15, RETURN_Y, vss_line + 0.15, plan.SENSE_Y + 1.0)
    box(METAL2, vdd_line - 0.15, RETURN_Y, vdd_line + 0.15, plan.CORE_TOP - KEEP_OUT)
    for x in (read_x(0.22), write_x(7.135)):
        box(METAL2, x - 0.10, RETURN_Y + H, x + 0.10, COPY_Y)
    box(METAL2, write_x(10.31) - 0.15, RETURN_Y + H, write_x(10.31) + 0.15, BUFFER_ROW["vdd"][1])

    # ROW RAILS AT X = 0
    for rails, origin in ((plan.PRECHARGE_RAILS, plan.PRECHARGE_Y), (plan.SENSE_RAILS, plan.SENSE_Y)):
        for net, spans in plan.row_rails(rails, origin).items():
            line = vss_line if net == "VSS" else vdd_line
            for low, high in spans:
                box(METAL1, line - 0.145, low, 0, high)
                if not RETURN_Y - 0.5 < (low + high) / 2 < RETURN_Y + H + 0.5:
                    paint.via1(line, (low + high) / 2)

    # REN TO THE PRECHARGE AND SENSE ROWS
    pins = [plan.PRECHARGE_Y + plan.PRECHARGE_PINS["REN"], plan.SENSE_Y + plan.SENSE_PINS["REN"]]
    for y in pins:
        paint.via3(REN_X, y)
        box(METAL3, REN_X - 0.145, y - 0.10, 0, y + 0.10)
    box(METAL4, REN_X - 0.10, ROWS * H, REN_X + 0.10, max(pins) + 0.145)

    # ENABLE LINES INTO THE RETURNS
    for x in (read_x(ENABLE_X), write_x(ENABLE_X)):
        box(METAL4, x - 0.10, ROWS * H, x + 0.10, RETURN_Y + 0.845)

    # BUFFERS
    # A minimum inverter, so that the copied load stays the wordline's, then
    # the latch-enable driver.
    buffers = {}
    for name, x0, vss_link, vdd_x in (("write", LEFT + 0.70, write_x(12.33) + 0.03, write_x(10.31)),
                                      ("read", -6.40, read_x(7.135), vdd_line)):
        cells = Lower(paint, **BUFFER_ROW)
        pad, middle_out = cells.inverter(x0, 0.30, 0.30, p_bottom=BUFFER_P_BOTTOM)
        pad2, out = cells.inverter(x0 + 1.02, 1.00, 0.50)
        box(METAL1, middle_out - 0.08, cells.pad_y - 0.16, pad2 + 0.145, cells.pad_y + 0.16)
        tie = x0 + 1.83 + 0.48
        box(ACTIV, tie - 0.15, 24.50, tie + 0.15, 25.10)
        cells.supply(tie, 24.50, 25.10, "VDD")
        left = min(x0 - 0.20, vss_link - 0.10)
        box(METAL1, left, cells.vss[0], x0 + 1.83 + 0.20, cells.vss[1])
        box(METAL1, vss_link - 0.10, RETURN_Y + H, vss_link + 0.10, cells.vss[1])
        box(METAL1, min(left, vdd_x - 0.145), cells.vdd[0], max(tie + 0.30, vdd_x + 0.145), cells.vdd[1])
        paint.via1(vdd_x, sum(cells.vdd) / 2)
        box(NWELL, x0 - 0.31, 24.06, tie + 0.45, 25.68)
        for x1, x2 in ((x0 - 0.30, tie - 0.18), (tie + 0.18, tie + 0.33)):
            if x2 - x1 > 0.30:
                box(PSD, x1, BUFFER_P_BOTTOM - 0.30, x2, cells.p_top + 0.30)
        buffers[name] = (pad, out)

    # WRITE RETURN
    # The copy starts at the driver's output on Metal4 and ends at the buffer.
    start = write_x(OUTPUT_X)
    box(METAL3, start - 0.36, RETURN_Y + Y_WWL - 0.10, start + 0.36, RETURN_Y + Y_WWL + 0.10)
    paint.via3(start, RETURN_Y + Y_WWL)
    box(METAL4, start - 0.10, RETURN_Y + Y_WWL - 0.145, start + 0.10, ROUTE_Y + 0.10)
    box(METAL4, start - 0.10, ROUTE_Y - 0.10, WRITE_COPY_LEFT + 0.20, ROUTE_Y + 0.10)
    box(METAL4, WRITE_COPY_LEFT, ROUTE_Y - 0.10, WRITE_COPY_LEFT + 0.20, COPY_Y + 0.20 + COPY_SPACE["write"] + 0.10)
    lead = ((ROUTE_Y - RETURN_Y - Y_WWL) + (WRITE_COPY_LEFT + 0.10 - start)
            + (COPY_Y - ROUTE_Y + 0.20 + COPY_SPACE["write"]))
    write_right = snap(WRITE_COPY_LEFT + copy_span(lead, COPY_SPACE["write"]))
    box(METAL2, -26.50, COPY_Y - 0.25, write_right, COPY_Y + 12 * (0.20 + COPY_SPACE["write"]) + 0.30)

    def write_ground(x, y):
        paint.via3(x, y)
        box(METAL3, x - 0.36, y - 0.10, x + 0.36, y + 0.10)
        paint.via2(x, y)
    copy_block(paint, METAL4, write_ground, WRITE_COPY_LEFT, write_right, COPY_Y, COPY_SPACE["write"], False)
    pad_x = WRITE_COPY_LEFT + 0.10
    gate_y = mload(paint, -26.60, 9.60, pad_x)
    stack(paint, pad_x, gate_y, [METAL1, METAL2])
    box(METAL3, pad_x - 0.10, gate_y - 0.36, pad_x + 0.10, gate_y + 0.36)
    paint.via2(pad_x, gate_y)
    paint.via3(pad_x, gate_y)
    pad, out = buffers["write"]
    paint.via1(pad, BUFFER_ROW["pad_y"])
    box(METAL2, pad - 0.10, ROUTE_Y - 0.10, pad + 0.10, BUFFER_ROW["pad_y"] + 0.145)
    box(METAL2, pad - 0.10, ROUTE_Y - 0.10, start + 0.145, ROUTE_Y + 0.10)
    stack(paint, start, ROUTE_Y, [METAL2, METAL3, METAL4])
    stack(paint, out, 24.50, [METAL1, METAL2, METAL3])
    box(METAL3, LEFT, 24.40, out + 0.145, 24.60)
    labels.append((METAL3, "WEN_FAR", LEFT + 0.1, 24.50))

    # READ RETURN
    start = read_x(OUTPUT_X)
    box(METAL2, start - 0.10, RETURN_Y + Y_RWL, start + 0.10, ROUTE_Y + 0.145)
    paint.via2(start, ROUTE_Y)
    box(METAL3, READ_COPY_RIGHT - 0.20, ROUTE_Y - 0.10, start + 0.145, ROUTE_Y + 0.10)
    box(METAL3, READ_COPY_RIGHT - 0.20, ROUTE_Y - 0.10, READ_COPY_RIGHT, COPY_Y + 0.20 + COPY_SPACE["read"] + 0.10)
    lead = (start - READ_COPY_RIGHT + 0.10) + (COPY_Y - ROUTE_Y + 0.20 + COPY_SPACE["read"])
    read_left = snap(READ_COPY_RIGHT - copy_span(lead, COPY_SPACE["read"]))
    box(METAL2, read_left, COPY_Y - 0.25, -7.30, COPY_Y + 12 * (0.20 + COPY_SPACE["read"]) + 0.30)
    copy_block(paint, METAL3, paint.via2, read_left, READ_COPY_RIGHT, COPY_Y, COPY_SPACE["read"], True)
    pad_x = READ_COPY_RIGHT - 0.10
    gate_y = mload(paint, -15.20, 8.00, pad_x)
    stack(paint, pad_x, gate_y, [METAL1, METAL2])
    paint.via2(pad_x, gate_y)
    pad, out = buffers["read"]
    paint.via1(pad, BUFFER_ROW["pad_y"])
    box(METAL2, pad - 0.10, ROUTE_Y - 0.145, pad + 0.10, BUFFER_ROW["pad_y"] + 0.145)
    paint.via2(pad, ROUTE_Y)

    # REN_FAR
    # To the precharge's enable gate at x = 0 and along the top to the left edge.
    far_pin = plan.PRECHARGE_Y + plan.PRECHARGE_PINS["REN_FAR"]
    box(METAL1, out - 0.105, 24.455, out + 0.105, 24.745)
    paint.via1(out, 24.60)
    box(METAL2, out - 0.10, far_pin - 0.145, out + 0.10, FAR_Y + 0.145)
    paint.via2(out, far_pin)
    paint.via2(out, FAR_Y)
    box(METAL3, out - 0.145, far_pin - 0.10, 0, far_pin + 0.10)
    box(METAL3, LEFT, FAR_Y - 0.10, out + 0.145, FAR_Y + 0.10)
    labels.append((METAL3, "REN_FAR", LEFT + 0.1, FAR_Y))
    return labels


def draw(layout):
    top = layout.create_cell(TOP)
    paint = Painter(layout, top)
    place_rows(layout, top)
    tie_strip(paint, False)
    tie_strip(paint, True)
    labels = draw_lower(paint) + draw_upper(layout, top, paint)

    # BUS
    for name in BUS_LINES:
        x = bus_x(name)
        paint.box(METAL2, x - 0.10, 0, x + 0.10, ROWS * H)

    # ENABLE LINES
    for x in (read_x(ENABLE_X), write_x(ENABLE_X)):
        paint.box(METAL4, x - 0.10, ENABLE_JOG - 0.145, x + 0.10, ROWS * H)
    paint.box(METAL4, REN_X - 0.10, ENABLE_PAD_Y - 0.10, REN_X + 0.10, ROWS * H)

    # SUPPLY LINKS
    # From the write-driver row's rails up to the array's lower tie rails. The
    # VDD link sits at the right edge, clear of the read enable's output.
    for x, rail, net in ((read_x(12.33), VSS_RAIL, "VSS"), (ARRAY_LEFT - KEEP_OUT - 0.17, VDD_RAIL, "VDD")):
        tie_rail = sum(ARRAY_RAILS[net][0]) / 2
        paint.box(METAL2, x - 0.15, rail[0], x + 0.15, tie_rail + 0.15)
        paint.via1(x, sum(rail) / 2)
        paint.via1(x, tie_rail)

    for layer, text, x, y in labels:
        paint.label(layer, text, x, y)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draws the dav8t row decoder.")
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/layout/dav8t_decoder.gds"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()
