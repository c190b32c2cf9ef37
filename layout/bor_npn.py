# ------------------------------------------------------------------------------
# bor_npn.py    npn13G2 pair, 3 x 3 common centroid
# ------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bor_npn.py

import os

import pya

KIT_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT    = "build/gds/bor_npn.gds"

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

UNIT_SIDE = 5               # npn13G2 per unit, per side
UNITS     = 3               # units per side, Q1 in the centre
SIDE      = UNITS * UNIT_SIDE + 2
PITCH_X   = 6700            # the kit cell's pSD outline, so neighbours abut
PITCH_Y   = 7110

# ------------------------------------------------------------------------------
# Layers and offsets inside one device (nm)
# ------------------------------------------------------------------------------

ACTIV, PSD, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL_METAL2, LABEL_METAL3 = (10, 25), (30, 25)

RING_OUTER  = (-3150, -3130, 3150, 3580)    # the cell's Activ ring, uncontacted as shipped
RING_WIDTH  = 500
EMITTER     = (-925, -770, 925, 785)        # emitter plate on Metal2
PAD_Y       = (1020, 1260)                  # collector Metal1, where the net leaves
JOIN_X      = (570, 925)                    # base-collector bars on Metal1, 0.22 um from the
                                            # 0.70 um emitter Metal1 (M1.e), out to the base bar's end
TRACK_QB    = -450
TRACK_A     = 450
TRACK_WIDTH = 400
VIA         = 190

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("bor_npn")
layers = {}


def box(layer, left, bottom, right, top_edge):
    if layer not in layers:
        layers[layer] = ly.layer(*layer)
    top.shapes(layers[layer]).insert(pya.Box(left, bottom, right, top_edge))


def label(layer, text, x, y):
    if layer not in layers:
        layers[layer] = ly.layer(*layer)
    top.shapes(layers[layer]).insert(pya.Text(text, pya.Trans(x, y)))


def cut(layer, x, y):
    box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


# ------------------------------------------------------------------------------
# Kit cell
# ------------------------------------------------------------------------------

kit = pya.Layout()
kit.read(KIT_CELLS)
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def role(row, column):
    """'dummy', 'A' (Q1) or 'QB' (Q2) for the device at row, column."""
    if row in (0, SIDE - 1) or column in (0, SIDE - 1):
        return "dummy"
    centre = (row - 1) // UNIT_SIDE == UNITS // 2 and (column - 1) // UNIT_SIDE == UNITS // 2
    return "A" if centre else "QB"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

for row in range(SIDE):
    for column in range(SIDE):
        x, y = column * PITCH_X, row * PITCH_Y
        top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(x, y)))

        # substrate ring contacts
        left, bottom, right, upper = (x + RING_OUTER[0], y + RING_OUTER[1], x + RING_OUTER[2], y + RING_OUTER[3])
        for side in ((left, bottom, left + RING_WIDTH, upper), (right - RING_WIDTH, bottom, right, upper),
                     (left, bottom, right, bottom + RING_WIDTH), (left, upper - RING_WIDTH, right, upper)):
            box(METAL1, *side)
        for offset in range(bottom + 400, upper - 300, 500):
            for edge in (left, right - RING_WIDTH):
                box(CONT, edge + 170, offset, edge + 330, offset + 160)
        for offset in range(left + 900, right - 800, 500):
            for edge in (bottom, upper - RING_WIDTH):
                box(CONT, offset, edge + 170, offset + 160, edge + 330)
        for offset in (-450, 0, 450):
            cut(VIA1, left + RING_WIDTH // 2, y + offset)
            cut(VIA1, right - RING_WIDTH // 2, y + offset)

        # base joined to collector
        box(METAL1, x + JOIN_X[0], y - 1250, x + JOIN_X[1], y + 1260)
        box(METAL1, x - JOIN_X[1], y - 1250, x - JOIN_X[0], y + 1260)

        kind = role(row, column)
        pad_y = y + (PAD_Y[0] + PAD_Y[1]) // 2
        if kind == "dummy":
            cut(VIA1, x, pad_y)
            box(METAL2, x + EMITTER[0], y + EMITTER[1], x + EMITTER[2], y + PAD_Y[1])
        else:
            track = x + (TRACK_A if kind == "A" else TRACK_QB)
            cut(VIA1, track, pad_y)
            cut(VIA2, track, pad_y)
            box(METAL2, track - 350, y + PAD_Y[0], track + 350, y + PAD_Y[1])

# ------------------------------------------------------------------------------
# Emitters and substrate, VSS on Metal2
# ------------------------------------------------------------------------------

west, east = -4600, (SIDE - 1) * PITCH_X + 4600
south, north = -6000, (SIDE - 1) * PITCH_Y + 6500
for row in range(SIDE):
    y = row * PITCH_Y
    box(METAL2, west, y + EMITTER[1], east, y + EMITTER[3])
box(METAL2, west, south, west + 1000, north)
box(METAL2, east - 1000, south, east, north)
label(LABEL_METAL2, "VSS", west + 500, (south + north) // 2)

# ------------------------------------------------------------------------------
# Collector tracks, A and QB on Metal3
# ------------------------------------------------------------------------------

qb_bus = (-5300, -4300)
a_bus = ((SIDE - 1) * PITCH_Y + 4800, (SIDE - 1) * PITCH_Y + 5800)
first_a_row = 1 + UNIT_SIDE * (UNITS // 2)
for column in range(1, SIDE - 1):
    x = column * PITCH_X
    last_pad = (SIDE - 2) * PITCH_Y + PAD_Y[1]
    box(METAL3, x + TRACK_QB - TRACK_WIDTH // 2, qb_bus[0], x + TRACK_QB + TRACK_WIDTH // 2, last_pad)
    if role(first_a_row, column) == "A":
        box(METAL3, x + TRACK_A - TRACK_WIDTH // 2, first_a_row * PITCH_Y + PAD_Y[0], x + TRACK_A + TRACK_WIDTH // 2, a_bus[1])

columns_a = [column for column in range(1, SIDE - 1) if role(first_a_row, column) == "A"]
box(METAL3, PITCH_X + TRACK_QB - TRACK_WIDTH // 2, qb_bus[0], (SIDE - 2) * PITCH_X + TRACK_QB + TRACK_WIDTH // 2, qb_bus[1])
box(METAL3, columns_a[0] * PITCH_X + TRACK_A - TRACK_WIDTH // 2, a_bus[0], columns_a[-1] * PITCH_X + TRACK_A + TRACK_WIDTH // 2, a_bus[1])
label(LABEL_METAL3, "QB", (SIDE - 1) * PITCH_X // 2, sum(qb_bus) // 2)
label(LABEL_METAL3, "A", (columns_a[0] + columns_a[-1]) * PITCH_X // 2, sum(a_bus) // 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
