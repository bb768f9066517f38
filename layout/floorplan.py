# CORE COORDINATES
# In um, with the origin at the lower left corner of the array's row 0,
# column 0. A block that draws in its own cell is placed at the origin given
# for it below.

# ARRAY
COLUMNS = 16
ROWS = 16
COLUMN_PITCH = 4.23
ROW_PITCH = 1.18
TIE_HEIGHT = 1.5
ARRAY_LEFT = -0.38      # the write wordlines' Metal3 stubs
ARRAY_RIGHT = COLUMNS * COLUMN_PITCH + 0.38
ARRAY_BOTTOM = -TIE_HEIGHT
ARRAY_TOP = ROWS * ROW_PITCH + TIE_HEIGHT

# Tracks of an even column, from its left edge. Odd columns are mirrored,
# so a track at x sits at COLUMN_PITCH - x there.
X_WBL = 0.455
X_RBL = 2.87
X_WBLB = 3.81

# Wordlines of an even row, from its lower edge. Odd rows are mirrored.
# Both on Metal3 put each read wordline 0.39 um from the next row's, which
# was 10 fF of its 27 fF, all of it on the ren to RWL path.
Y_WWL = 0.285           # Metal4, reached on a Metal3 stub at the left edge
Y_RWL = 0.70            # Metal3

# Tie rails on Metal1, the full width of the array and out to ARRAY_LEFT
ARRAY_RAILS = {
    "VDD": [(-0.62, -0.40), (ROWS * ROW_PITCH + 0.40, ROWS * ROW_PITCH + 0.62)],
    "VSS": [(-1.40, -1.18), (ROWS * ROW_PITCH + 1.18, ROWS * ROW_PITCH + 1.40)],
}

# Any block keeps its shapes this far inside an edge that faces another
# block, except for the pins and rails that meet there.
KEEP_OUT = 0.30
KEEP_OUT_NWELL = 0.35   # two wells across an edge keep NW.b's 0.62 um

# WRITE DRIVERS
# One cell a column below the array, odd columns mirrored like the array.
# Local y runs from 0 (the core's bottom edge) to WRITE_DRIVER_HEIGHT.
WRITE_DRIVER_HEIGHT = 5.0
WRITE_DRIVER_Y = ARRAY_BOTTOM - WRITE_DRIVER_HEIGHT
WRITE_DRIVER_RAILS = {"VSS": [(0.30, 0.60)], "VDD": [(4.40, 4.70)]}
X_WD = 2.115            # WD pin on Metal2 at the lower edge

# PRECHARGE
# One block over the whole row, local x from the array's column 0.
PRECHARGE_HEIGHT = 3.0
PRECHARGE_Y = ARRAY_TOP
PRECHARGE_RAILS = {"VSS": [(0.30, 0.60)], "VDD": [(2.40, 2.70)]}
PRECHARGE_PINS = {"REN": 1.20, "REN_FAR": 1.80}   # Metal3 centres at the left edge

# SENSE
# One cell a column above the precharge, every column in one orientation.
SENSE_HEIGHT = 8.55
SENSE_Y = PRECHARGE_Y + PRECHARGE_HEIGHT
SENSE_RAILS = {"VSS": [(0.30, 0.60)], "VDD": [(7.95, 8.25)]}
SENSE_PINS = {"REN": 1.55}                         # Metal3 centre, runs the whole row
X_SENSE_RBL = X_RBL     # read bitline into every sense cell, Metal2 at the lower edge
X_Q = 2.115             # Q on Metal2 at the upper edge

# CORE
CORE_BOTTOM = WRITE_DRIVER_Y
CORE_TOP = SENSE_Y + SENSE_HEIGHT


def row_rails(rails, origin):
    """Rails of a row block in core y."""
    return {net: [(origin + low, origin + high) for low, high in spans] for net, spans in rails.items()}


def column_x(column, x):
    """Core x of a track at x in an even column's own coordinates."""
    edge = column * COLUMN_PITCH
    return edge + (COLUMN_PITCH - x if column % 2 else x)


def row_y(row, y):
    """Core y of a line at y in an even row's own coordinates."""
    edge = row * ROW_PITCH
    return edge + (ROW_PITCH - y if row % 2 else y)
