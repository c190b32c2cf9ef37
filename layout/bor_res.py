# ------------------------------------------------------------------------------
# bor_res.py    core and leg rhigh segments, interdigitated
# ------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bor_res.py

import os

import pya

OUTPUT = "build/gds/bor_res.gds"

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

SEGMENT   = {"w": "1u", "l": "38u", "b": "0"}
RESISTORS = [               # name, first net, last net, segments
    ("R1",  "B",  "QB",  8),
    ("R2A", "A",  "VSS", 82),
    ("R2B", "B",  "VSS", 82),
    ("R2C", "Y",  "VSS", 82),
    ("RL",  "HB", "X",   19),
]
DUMMIES = 2                 # at each end of the row
PITCH   = 1900              # SalBlock 0.5 um apart, above Sal.b

# ------------------------------------------------------------------------------
# Layers and sizes (nm)
# ------------------------------------------------------------------------------

ACTIV, PSD, CONT, METAL1, VIA1, METAL2 = (1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0)
LABEL_METAL2 = (10, 25)

BODY        = 38000         # the PCell's body runs from 0 to l, heads outside it
HEAD_BOTTOM = (-410, -150)
HEAD_TOP    = (BODY + 150, BODY + 410)
STUB        = (350, 650)    # Metal1 riser over the head's centre
TRACK_PITCH = 600
TRACK_WIDTH = 300
FIRST_TRACK = 700           # from the head's outer edge to the first track's centre
VIA         = 190
TRACKS      = [name for name, *_ in RESISTORS] + ["VSS"]

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bor_res")
layers = {}


def layer(info):
    if info not in layers:
        layers[info] = ly.layer(*info)
    return layers[info]


def box(info, left, bottom, right, upper):
    top.shapes(layer(info)).insert(pya.Box(left, bottom, right, upper))


def cut(info, x, y):
    box(info, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def track_y(side, name):
    index = TRACKS.index(name)
    if side == "top":
        return HEAD_TOP[1] + FIRST_TRACK + index * TRACK_PITCH
    return HEAD_BOTTOM[0] - FIRST_TRACK - index * TRACK_PITCH


# ------------------------------------------------------------------------------
# Order along the row
# ------------------------------------------------------------------------------
# RL has an odd count, so one RL segment takes the centre. Each resistor's
# segments in the right half are spread evenly by sorting on their ideal
# places, and the left half is the mirror, so every resistor has its
# centroid exactly at the row's centre.

ideal = [((number + 0.5) / (count // 2), name) for name, _, _, count in RESISTORS for number in range(count // 2)]
right = [name for _, name in sorted(ideal)]
middle = [name for name, _, _, count in RESISTORS if count % 2]
order = ["dummy"] * DUMMIES + right[::-1] + middle + right + ["dummy"] * DUMMIES

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

segment = ly.create_cell("rhigh", "SG13_dev", SEGMENT)
for index in range(len(order)):
    top.insert(pya.CellInstArray(segment.cell_index(), pya.Trans(index * PITCH, 0)))

west = -4000
east = (len(order) - 1) * PITCH + 5000


def riser(x, side, name):
    y = track_y(side, name)
    if side == "top":
        box(METAL1, x + STUB[0], HEAD_TOP[0], x + STUB[1], y + TRACK_WIDTH // 2)
    else:
        box(METAL1, x + STUB[0], y - TRACK_WIDTH // 2, x + STUB[1], HEAD_BOTTOM[1])
    cut(VIA1, x + sum(STUB) // 2, y)
    return x + sum(STUB) // 2


def track(side, name, start, end):
    y = track_y(side, name)
    box(METAL2, min(start, end) - 150, y - TRACK_WIDTH // 2, max(start, end) + 150, y + TRACK_WIDTH // 2)


# ------------------------------------------------------------------------------
# Series links
# ------------------------------------------------------------------------------
# Segment k and k + 1 of a resistor join at the bottom for odd k and at the
# top for even k, so the links of one resistor never overlap on its track.

ends = {}
for name, first, last, count in RESISTORS:
    places = [index * PITCH for index, one in enumerate(order) if one == name]
    for number in range(count - 1):
        side = "bottom" if number % 2 == 0 else "top"
        track(side, name, riser(places[number], side, name), riser(places[number + 1], side, name))
    track("top", name, west, riser(places[0], "top", name))
    side = "top" if count % 2 == 0 else "bottom"
    track(side, name, riser(places[-1], side, name), east)
    ends[name] = {"first": (first, "top"), "last": (last, side)}

# ------------------------------------------------------------------------------
# Dummies and substrate ties on VSS
# ------------------------------------------------------------------------------

for index, one in enumerate(order):
    if one == "dummy":
        riser(index * PITCH, "top", "VSS")
        riser(index * PITCH, "bottom", "VSS")

for side in ("top", "bottom"):
    y = track_y(side, "VSS")
    track(side, "VSS", west, east)
    box(ACTIV, west, y - 200, east, y + 200)
    box(PSD, west - 180, y - 380, east + 180, y + 380)
    box(METAL1, west, y - 200, east, y + 200)
    for x in range(west + 200, east - 300, 500):
        box(CONT, x, y - 80, x + 160, y + 80)
    for index in range(len(order) - 1):
        cut(VIA1, index * PITCH + (STUB[1] + PITCH + STUB[0]) // 2, y)

# ------------------------------------------------------------------------------
# Port ends
# ------------------------------------------------------------------------------
# The nets that leave on more than one track are joined by Metal1 bars beyond
# the row. The bars cross the other tracks with no via.

nets = {}
for name, sides in ends.items():
    for end, (net, side) in sides.items():
        nets.setdefault(net, []).append((end, side, name))
nets.setdefault("VSS", []).extend([("last", "top", "VSS"), ("last", "bottom", "VSS")])

bar = {"first": west + 600, "last": east - 600}
for net, pieces in nets.items():
    if len(pieces) > 1:
        end = pieces[0][0]
        heights = [track_y(side, name) for _, side, name in pieces]
        x = bar[end]
        box(METAL1, x - 150, min(heights) - 150, x + 150, max(heights) + 150)
        for y in heights:
            cut(VIA1, x, y)
        bar[end] += 1000 if end == "first" else -1000
    end, side, name = pieces[0]
    x = west + 300 if end == "first" else east - 300
    top.shapes(layer(LABEL_METAL2)).insert(pya.Text(net, pya.Trans(x, track_y(side, name))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
