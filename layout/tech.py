import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)

# Port labels sit on each metal's label purpose. A label on 63/0 fails LVS.
PIN = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# LOGIC RULES (um)
# The kit's minimum values that bound a compact cell. The SRAM marker, which
# relaxes most of them, is never drawn.
ACTIV_WIDTH = 0.15        # Act.a
ACTIV_SPACE = 0.21        # Act.b
GATE_LENGTH = 0.13        # Gat.a
GATE_SPACE = 0.18         # Gat.b
GATE_ENDCAP = 0.18        # Gat.c, poly past the diffusion
GATE_TO_ACTIV = 0.07      # Gat.d
CONT_SIZE = 0.16          # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_ENCLOSURE = 0.07     # Cnt.c and Cnt.d, by Activ and by GatPoly
CONT_TO_GATE = 0.11       # Cnt.f
METAL1_WIDTH = 0.16       # M1.a
METAL1_SPACE = 0.18       # M1.b
METAL1_ENCLOSURE = 0.05   # M1.c1, end of line over a contact
METAL1_AREA = 0.09        # M1.d, um2
METAL2_WIDTH = 0.20       # M2.a, also Metal3 and Metal4
METAL2_SPACE = 0.21       # M2.b, also Metal3 and Metal4
VIA_SIZE = 0.19           # V1.a, also Via2 and Via3
VIA_SPACE = 0.22          # V1.b
NWELL_WIDTH = 0.62        # NW.a
NWELL_SPACE = 0.62        # NW.b
NWELL_OVER_PACTIV = 0.31  # NW.c
NWELL_TO_NACTIV = 0.31    # NW.d
PSD_SPACE = 0.30          # pSD.i and pSD.j
TIE_REACH = 20.0          # LU.b, every N+ diffusion within this of a substrate tie

# Wide-metal spacing. A line counts as wide when it is strictly wider than
# width, and a space is judged only where the parallel run is strictly
# longer than run.
WIDE_SPACING = [
    # name, layer name, layer, width, run, space
    ("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]


class Painter:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, CONT_SIZE)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA_SIZE)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA_SIZE)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA_SIZE)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.DText(text, x, y))
