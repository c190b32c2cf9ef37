# ------------------------------------------------------------------------------
# bor_trim.py    binary trim segments with bypass PMOS, hysteresis segment
# ------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bor_trim.py

import os

import pya

OUTPUT = "build/gds/bor_trim.gds"

# ------------------------------------------------------------------------------
# Sizes, as in cells/bor_trim.spice
# ------------------------------------------------------------------------------

SEGMENT_WIDTH = "2u"
TRIM_LENGTH   = "13.61u"     # one unit, bit k has 2^k of them
HYST_LENGTH   = "14u"
HYST_COUNT    = 6
BITS          = 5
FINGER        = 10          # um per switch finger, bit k has 2^(4-k)
GATE_LENGTH   = "0.13u"
TAPS          = ["VDD", "T1", "T2", "T3", "T4", "HA"]

# ------------------------------------------------------------------------------
# Layers and placement (nm)
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
LABEL_METAL1, LABEL_METAL2 = (8, 25), (10, 25)

PITCH       = 2900          # SalBlock 0.5 um apart, above Sal.b
HEAD        = (150, 410)    # head Metal1 beyond each end of the body
TRACK_PITCH = 600
TRACK_WIDTH = 300
FIRST_TRACK = 1110          # centre of the first tap track below the bodies
RISER       = 300
VIA         = 190
STRIP       = 510           # source and drain strips of the PMOS PCell
GAP         = 1500          # between one switch's drain riser and the next switch
CLEARANCE   = 800           # between a switch riser and a tap riser


def nm(text):
    return round(float(text.rstrip("u")) * 1000)


ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bor_trim")
layers = {}


def layer(info):
    if info not in layers:
        layers[info] = ly.layer(*info)
    return layers[info]


def box(info, left, bottom, right, upper):
    top.shapes(layer(info)).insert(pya.Box(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper)))


def cut(info, x, y, size=VIA):
    box(info, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(info, text, x, y):
    top.shapes(layer(info)).insert(pya.Text(text, pya.Trans(x, y)))


def track_y(name):
    return -FIRST_TRACK - TAPS.index(name) * TRACK_PITCH


# ------------------------------------------------------------------------------
# Segments in series order, a dummy at each end
# ------------------------------------------------------------------------------

width = nm(SEGMENT_WIDTH)
lengths = [TRIM_LENGTH] * (2 ** BITS - 1) + [HYST_LENGTH] * HYST_COUNT
row = [TRIM_LENGTH] + lengths + [HYST_LENGTH]
cells = {}
for index, length in enumerate(row):
    if length not in cells:
        cells[length] = ly.create_cell("rhigh", "SG13_dev", {"w": SEGMENT_WIDTH, "l": length, "b": "0"})
    top.insert(pya.CellInstArray(cells[length].cell_index(), pya.Trans(index * PITCH, 0)))


def head(index, end):
    """Metal1 head of the row's segment index, end 'bottom' or 'top': (left, bottom, right, upper)."""
    x = index * PITCH
    if end == "bottom":
        return x + 20, -HEAD[1], x + width - 20, -HEAD[0]
    body = nm(row[index])
    return x + 20, body + HEAD[0], x + width - 20, body + HEAD[1]


# Segment k joins k + 1 at the bottom for even k and at the top for odd k. Every
# bit boundary then falls on a bottom link, since 2^k - 1 segments lie before it.
taps = {}
boundaries = {2 ** bit - 1: TAPS[bit] for bit in range(1, BITS)} | {2 ** BITS - 1: "HA"}
for number in range(len(lengths) - 1):
    end = "bottom" if number % 2 == 0 else "top"
    first, second = head(number + 1, end), head(number + 2, end)
    box(METAL1, first[0], min(first[1], second[1]), second[2], max(first[3], second[3]))
    if end == "bottom" and number + 1 in boundaries:
        taps[boundaries[number + 1]] = [(first[2] + second[0]) // 2]

# ------------------------------------------------------------------------------
# Bypass switches below the tap tracks
# ------------------------------------------------------------------------------

finger = FINGER * 1000
switch_top = track_y(TAPS[-1]) - TRACK_WIDTH // 2 - 1200
origin_y = switch_top - 600 - finger
x = 1000
risers = []
for bit in range(BITS):
    fingers = 2 ** (BITS - 1 - bit)
    tap_risers = [place for places in taps.values() for place in places]
    for attempt in range(40):
        active_right = x + 300 + STRIP * fingers
        source_x, drain_x = x + 150, active_right + 650
        if all(abs(mine - theirs) >= CLEARANCE for mine in (source_x, drain_x) for theirs in tap_risers):
            break
        x += 500
    device = ly.create_cell("pmos", "SG13_dev", {"w": f"{FINGER * fingers}u", "l": GATE_LENGTH, "ng": str(fingers)})
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(x, origin_y)))
    strips = [x + 70 + STRIP * number for number in range(fingers + 1)]
    gates = [x + 340 + STRIP * number for number in range(fingers)]

    # gate bar and its label
    bar_right = max(gates[-1] + 230, gates[0] + 500)
    box(GATPOLY, gates[0] - 100, origin_y - 480, bar_right, origin_y - 180)
    box(METAL1, gates[0] - 100, origin_y - 460, bar_right, origin_y - 200)
    for gate in gates:
        box(CONT, gate - 15, origin_y - 410, gate + 145, origin_y - 250)
    label(LABEL_METAL1, f"TRIM{bit}", (gates[0] + gates[-1]) // 2, origin_y - 330)

    # sources strapped above the channel
    for strip in strips[::2]:
        box(METAL1, strip, origin_y + finger, strip + 160, origin_y + finger + 600)
    box(METAL1, strips[0], origin_y + finger + 300, strips[::2][-1] + 160, origin_y + finger + 600)

    # drains strapped on Metal2 across the middle
    bus_y = origin_y + finger // 2
    for strip in strips[1::2]:
        box(METAL1, strip - 65, bus_y - 145, strip + 225, bus_y + 145)
        cut(VIA1, strip + 80, bus_y)
    box(METAL2, strips[1] - 65, bus_y - 200, drain_x + 150, bus_y + 200)
    box(METAL1, drain_x - 150, bus_y - 150, drain_x + 150, bus_y + 150)
    cut(VIA1, drain_x, bus_y)

    source_net, drain_net = TAPS[bit], TAPS[bit + 1]
    risers += [(source_net, source_x, origin_y + finger + 300), (drain_net, drain_x, bus_y)]
    taps.setdefault(source_net, []).append(source_x)
    taps.setdefault(drain_net, []).append(drain_x)
    x = drain_x + GAP
switches_right = x

for net, place, start in risers:
    box(METAL1, place - RISER // 2, start, place + RISER // 2, track_y(net) + TRACK_WIDTH // 2)
    cut(VIA1, place, track_y(net))

# tap risers from the bottom links
for net in TAPS[1:]:
    place = taps[net][0]
    box(METAL1, place - RISER // 2, track_y(net) - TRACK_WIDTH // 2, place + RISER // 2, -HEAD[1])
    cut(VIA1, place, track_y(net))

# ------------------------------------------------------------------------------
# VDD from the first segment's top, around the row's left end
# ------------------------------------------------------------------------------

vdd_x = -2500
first = head(1, "top")
vdd_y = (first[1] + first[3]) // 2
cut(VIA1, (first[0] + first[2]) // 2, vdd_y)
box(METAL2, vdd_x - 200, vdd_y - 150, (first[0] + first[2]) // 2 + 150, vdd_y + 150)
box(METAL2, vdd_x - 200, track_y("VDD") - 150, vdd_x + 200, vdd_y + 150)
taps["VDD"].append(vdd_x)

# ------------------------------------------------------------------------------
# Tap tracks and ports
# ------------------------------------------------------------------------------

for net in TAPS:
    y = track_y(net)
    box(METAL2, min(taps[net]) - 150, y - TRACK_WIDTH // 2, max(taps[net]) + 150, y + TRACK_WIDTH // 2)
label(LABEL_METAL2, "VDD", vdd_x, track_y("VDD"))
label(LABEL_METAL2, "HA", max(taps["HA"]), track_y("HA"))
last = head(len(row) - 2, "bottom")
label(LABEL_METAL1, "HB", (last[0] + last[2]) // 2, (last[1] + last[3]) // 2)

# ------------------------------------------------------------------------------
# N-well and its tie on VDD
# ------------------------------------------------------------------------------

tie_y = origin_y - 1200
box(NWELL, vdd_x - 600, tie_y - 600, switches_right, origin_y + finger + 310)
box(ACTIV, vdd_x - 200, tie_y - 200, switches_right - 600, tie_y + 200)
box(METAL1, vdd_x - 200, tie_y - 200, switches_right - 600, tie_y + 200)
for place in range(vdd_x, switches_right - 900, 500):
    box(CONT, place, tie_y - 80, place + 160, tie_y + 80)
box(METAL1, vdd_x - 150, tie_y, vdd_x + 150, track_y("VDD") + 150)
cut(VIA1, vdd_x, track_y("VDD"))

# ------------------------------------------------------------------------------
# Substrate tie and dummies on VSS above the row
# ------------------------------------------------------------------------------

tallest = max(nm(length) for length in row)
vss_y = tallest + HEAD[1] + 1300
west, east = -1500, len(row) * PITCH + 300
box(ACTIV, west, vss_y - 200, east, vss_y + 200)
box(PSD, west - 180, vss_y - 380, east + 180, vss_y + 380)
box(METAL1, west, vss_y - 200, east, vss_y + 200)
box(METAL2, west, vss_y - 150, east, vss_y + 150)
for place in range(west + 200, east - 300, 500):
    box(CONT, place, vss_y - 80, place + 160, vss_y + 80)
for place in range(west + 450, east - 300, 1000):
    cut(VIA1, place, vss_y)
label(LABEL_METAL2, "VSS", west + 500, vss_y)

for index, outside in ((0, -1), (len(row) - 1, 1)):
    upper, lower = head(index, "top"), head(index, "bottom")
    box(METAL1, upper[0] + 400, upper[1], upper[2] - 400, vss_y)
    side = upper[0] - 900 if outside < 0 else upper[2] + 600
    box(METAL1, lower[0], lower[1], lower[2], lower[3])
    box(METAL1, min(side, lower[0]), lower[1], max(side + 300, lower[2]), lower[3])
    box(METAL1, side, lower[1], side + 300, vss_y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
