# ------------------------------------------------------------------------------
# bor_coremos.py    core amplifiers, mirrors, sinks and start-up
# ------------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bor_coremos.py

import math
import os
import re

import pya

SCHEMATIC = "cells/bor_coremos.spice"
OUTPUT    = "build/gds/bor_coremos.gds"

# ------------------------------------------------------------------------------
# Placement, left to right
# ------------------------------------------------------------------------------
# Sizes and nets come from the schematic, and every device in it must be
# placed exactly once. A matched array names the unit prefixes and its column
# count; its units are counted in the schematic, laid out point-symmetric on
# the grid and given a dummy at both ends of every column.

PLAN = [
    ("column", ["XCPG", "XPT_1", "XPT_2", "XCNP"]),
    ("column", ["XL1D"]),
    ("column", ["XL1O"]),       # core amplifier
    ("column", ["XA1B", "XA1A"]),
    ("column", ["XSI_1", "XSI_2", "XSI_3", "XSI_4"]),           # kick, beside PGA
    ("array",  ["XTB", "XT1", "XT2", "XT3"], 3),                # tails on TB
    ("column", ["XA2B", "XA2Y", "XN2D", "XN2O"]),               # extraction amplifier
    ("column", ["XL2B", "XL2Y", "XL2S", "XL2T", "XC2Y", "XC2B"]),
    ("column", ["XCC2"]),                                       # own well on NZ
    ("array",  ["XP1", "XP2", "XP3"], 3),                       # PG mirror
    ("column", ["XL3X", "XL3A", "XL3S_1", "XL3S_2", "XL3T"]),   # conveyor amplifier
    ("column", ["XA3X", "XA3A", "XN3D", "XN3O_1", "XN3O_2", "XGD"]),
    ("column", ["XCC3"]),                                       # own well on NZ3
    ("column", ["XCF3"]),                                       # own well on G3
    ("array",  ["XMC", "XMK"], 1),                              # leg copy
    ("array",  ["XMCC", "XMKC"], 1),
    ("column", ["XPL", "XPN", "XPLC", "XPNC", "XCP"]),
    ("column", ["XCFP"]),                                       # own well on PLG
    ("array",  ["XMS", "XMN", "XRS"], 4),                       # PTAT sinks on NG
    ("array",  ["XMSC", "XMNC", "XRSC"], 4),                    # their cascodes
    ("column", ["XCPN", "XCN"]),
    ("column", ["XCVN"]),                                       # own well on VSS
    ("column", ["XYC", "XSC", "XDI_N", "XDK_N", "XSD_1", "XSD_2"]),  # start-up
    ("column", ["XSU1", "XSU2", "XSU3", "XSU4", "XSU5", "XSU6", "XSU7", "XSU8",
                "XCD", "XDI_P", "XDK_P"]),
]


PORTS = ["VDD", "VSS", "A", "B", "Y", "X", "N", "RS", "PGA", "PG", "NGA", "NG", "G3A", "G3"]
TOP_BUSES = ["NZ3", "G3", "NZ", "NG"]    # the resistors drop onto these, so they lie above every other bus
LOW_BUSES = ["N", "X", "VSS", "Y", "B", "A", "T1", "D1", "VDD", "PG", "PGA"]

# Bus order from the bottom. A supply step must not reach the sink into N
# through NG or Y, so N is kept off their tracks and buses, and Y off VDD.
# PG must follow VDD, so its buses lie between VDD and the amplifier's
# mirror node D1, and the kick sits beside the amplifier to keep PGA short.
TRACK_RANK  = {"PG": 0, "PGA": 0, "VDD": 1, "N": 2, "X": 2, "Y": 4, "NG": 5}
APART       = [{"N", "Y"}, {"N", "NG"}, {"N", "NZ"}, {"Y", "VDD"}]

# ------------------------------------------------------------------------------
# Layers and sizes (nm)
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL_METAL3 = (30, 25)

STUB        = (20, 280)     # source and drain stubs, over the lowest contacts
GATE_HEAD   = 620           # poly above the channel for the gate contacts
HEAD_WIDTH  = 1000
ROW_SPACE   = 1100          # from one device's channel top to the next device
TAP_HEIGHT  = 400
TAP_SPACE   = 1000          # from the tap to the first device
WELL_MARGIN = 600
GAP_MARGIN  = 1000          # from a column's edge to the nearest track
TRACK_PITCH = 900
TRACK_WIDTH = 300
BUS_SPACE   = 1500
BUS_PITCH   = 1200          # wider than the tracks, to keep the coupling between long buses low
VIA         = 190
RESISTOR_PITCH = 4000       # one row above the buses for each resistor

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bor_coremos")
layers = {}


def layer(info):
    if info not in layers:
        layers[info] = ly.layer(*info)
    return layers[info]


def box(info, left, bottom, right, upper):
    top.shapes(layer(info)).insert(pya.Box(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper)))


def cut(info, x, y):
    box(info, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def nm(text):
    scale = {"u": 1000, "n": 1}
    return round(float(text[:-1]) * scale[text[-1]])


# ------------------------------------------------------------------------------
# Schematic devices
# ------------------------------------------------------------------------------

devices = {}
with open(SCHEMATIC) as file:
    for line in file:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if words[4] == "rhigh":
            devices[words[0]] = {"model": "rhigh", "nets": words[1:4], "w": values["w"], "l": values["l"]}
        else:
            devices[words[0]] = {"model": words[5], "nets": words[1:5], "w": values["w"], "l": values["l"]}

pcells = {}


def pcell(model, width, length):
    """The kit's PCell and its geometry: channel top, gate edges and drain contact edge."""
    key = (model, width, length)
    if key not in pcells:
        name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        cell = ly.create_cell(name, "SG13_dev", {"w": width, "l": length, "ng": "1"})
        activ = cell.bbox_per_layer(layer(ACTIV))
        gate = cell.bbox_per_layer(layer(GATPOLY))
        drain = max(shape.bbox().left for shape in cell.shapes(layer(METAL1)).each())
        pcells[key] = {"cell": cell, "top": activ.top, "width": activ.right,
                       "gate": (gate.left, gate.right), "drain": drain}
    return pcells[key]


def units(prefix):
    names = [name for name in devices if re.fullmatch(rf"{prefix}_\d+", name)]
    return sorted(names, key=lambda name: int(name.rsplit("_", 1)[1]))


def symmetric(counts, total):
    """Group names in an order that is its own reverse, so every group's centroid is the middle."""
    counts = dict(counts, dummy=counts.get("dummy", 0) + total - sum(counts.values()))
    ideal = [((number + 0.5) / (count // 2), name) for name, count in counts.items() for number in range(count // 2)]
    right = [name for _, name in sorted(ideal)]
    middle = [name for name, count in counts.items() if count % 2]
    return right[::-1] + middle + right


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# A column is a list of slots from the bottom, each (instance, model, w, l,
# drain, gate, source). Dummies have every terminal on the column's body net.

columns = []
placed = []
for entry in PLAN:
    if entry[0] == "column":
        columns.append([(name,) + tuple(devices[name][key] for key in ("model", "w", "l")) + tuple(devices[name]["nets"][:3])
                        for name in entry[1]])
        placed += entry[1]
        continue

    _, prefixes, count = entry
    pools = {prefix: units(prefix) for prefix in prefixes}
    placed += [name for pool in pools.values() for name in pool]
    first = devices[pools[prefixes[0]][0]]
    body = first["nets"][3]
    total = sum(len(pool) for pool in pools.values())
    rows = math.ceil(total / count)
    order = symmetric({prefix: len(pool) for prefix, pool in pools.items()}, rows * count)
    dummy = ("dummy", first["model"], first["w"], first["l"], body, body, body)
    grid = [[dummy] for _ in range(count)]
    for index, prefix in enumerate(order):
        if prefix == "dummy":
            grid[index % count].append(dummy)
        else:
            name = pools[prefix].pop(0)
            grid[index % count].append((name, first["model"], first["w"], first["l"]) + tuple(devices[name]["nets"][:3]))
    columns += [column + [dummy] for column in grid]

resistors = [name for name, device in devices.items() if device["model"] == "rhigh"]
missing = set(devices) - set(placed) - set(resistors)
doubled = {name for name in placed if placed.count(name) > 1}
if missing or doubled or not set(placed) <= set(devices):
    raise SystemExit(f"placement does not cover {SCHEMATIC}: missing {sorted(missing)}, doubled {sorted(doubled)}, "
                     f"unknown {sorted(set(placed) - set(devices))}")


def body_net(column):
    nets = {devices[slot[0]]["nets"][3] if slot[0] != "dummy" else slot[4] for slot in column}
    if len(nets) != 1:
        raise SystemExit(f"one column holds bodies on {sorted(nets)}")
    return nets.pop()


# ------------------------------------------------------------------------------
# Column places and tracks
# ------------------------------------------------------------------------------
# Drain and gate stubs run right and source and tie stubs left, each to a
# Metal2 track of its net in the gap beside the column. A gap holds the left
# column's tracks and then the right column's, so stubs from the two sides
# never meet.

right_nets = [sorted(dict.fromkeys(net for slot in column for net in (slot[5], slot[4])), key=lambda net: TRACK_RANK.get(net, 3))
              for column in columns]
left_nets = [list(dict.fromkeys([slot[6] for slot in column] + [body_net(column)])) for column in columns]


def gap(keys):
    """Track offsets in a gap, with a free pitch between nets that must stay apart."""
    offsets, number = [], 0
    for place, key in enumerate(keys):
        if place and {keys[place - 1][2], key[2]} in APART:
            number += 1
        offsets.append(number)
        number += 1
    return offsets, number


track_x = {}
places = []
x = 0
for index, column in enumerate(columns):
    nets = [("right", index - 1, net) for net in (right_nets[index - 1] if index else [])]
    nets += [("left", index, net) for net in left_nets[index]]
    offsets, count = gap(nets)
    for number, key in zip(offsets, nets):
        track_x[key] = x + GAP_MARGIN + number * TRACK_PITCH + TRACK_WIDTH // 2
    x += 2 * GAP_MARGIN + count * TRACK_PITCH
    places.append(x)
    x += max(pcell(slot[1], slot[2], slot[3])["width"] for slot in column)
last = [("right", len(columns) - 1, net) for net in right_nets[-1]]
offsets, count = gap(last)
for number, key in zip(offsets, last):
    track_x[key] = x + GAP_MARGIN + number * TRACK_PITCH + TRACK_WIDTH // 2
east = x + 2 * GAP_MARGIN + count * TRACK_PITCH
lowest = {}


def stub(side, index, net, y, left, bottom, right, upper):
    """Metal1 from a terminal to its track, and the Via1 there."""
    place = track_x[(side, index, net)]
    if side == "right":
        box(METAL1, left, bottom, place + 150, upper)
    else:
        box(METAL1, place - 150, bottom, right, upper)
    cut(VIA1, place, y)
    lowest[(side, index, net)] = min(lowest.get((side, index, net), y), y)


# ------------------------------------------------------------------------------
# Devices and ties
# ------------------------------------------------------------------------------

tops = []
for index, column in enumerate(columns):
    x = places[index]
    body = body_net(column)
    width = max(pcell(slot[1], slot[2], slot[3])["width"] for slot in column)
    y = TAP_HEIGHT + TAP_SPACE
    for name, model, w, l, drain, gate, source in column:
        device = pcell(model, w, l)
        top.insert(pya.CellInstArray(device["cell"].cell_index(), pya.Trans(x, y)))
        channel = y + device["top"]
        left, right = x + device["gate"][0], x + device["gate"][1]

        # gate head, a pad at the gate's right end; a head across a 20 um gate
        # put 4 fF of poly on NG for each sink unit
        box(GATPOLY, max(left, right - HEAD_WIDTH), channel, right, channel + GATE_HEAD)
        for offset in (300, 660):
            box(CONT, right - offset - 160, channel + 370, right - offset, channel + 530)
        stub("right", index, gate, channel + 450, right - 870, channel + 320, None, channel + 580)
        stub("right", index, drain, y + sum(STUB) // 2, x + device["drain"], y + STUB[0], None, y + STUB[1])
        stub("left", index, source, y + sum(STUB) // 2, None, y + STUB[0], x + 230, y + STUB[1])
        y = channel + ROW_SPACE
    upper_tap = y - ROW_SPACE + GATE_HEAD + TAP_SPACE - 300
    tops.append(upper_tap + TAP_HEIGHT)

    # well or substrate ties at both ends, so no device is 20 um from one (LU.a)
    for bottom in (0, upper_tap):
        box(ACTIV, x, bottom, x + width, bottom + TAP_HEIGHT)
        for place in range(x + 170, x + width - 330, 500):
            box(CONT, place, bottom + 120, place + 160, bottom + 280)
        stub("left", index, body, bottom + TAP_HEIGHT // 2, None, bottom, x + width, bottom + TAP_HEIGHT)
        if column[0][1] != "sg13_lv_pmos":
            box(PSD, x - 180, bottom - 180, x + width + 180, bottom + TAP_HEIGHT + 180)
    if column[0][1] == "sg13_lv_pmos":
        box(NWELL, x - WELL_MARGIN, -WELL_MARGIN, x + width + WELL_MARGIN, tops[-1] + WELL_MARGIN)

# ------------------------------------------------------------------------------
# Tracks and buses
# ------------------------------------------------------------------------------
# Metal2 tracks rise into the bus field above the columns, where each net has
# one Metal3 bus.

nets = list(dict.fromkeys(net for _, _, net in track_x))
nets = ([net for net in LOW_BUSES if net in nets] + [net for net in nets if net not in TOP_BUSES + LOW_BUSES]
        + [net for net in TOP_BUSES if net in nets])
bus_y = {net: max(tops) + BUS_SPACE + number * BUS_PITCH for number, net in enumerate(nets)}
spans = {}
for key, place in track_x.items():
    spans.setdefault(key[2], []).append(place)
for key, place in track_x.items():
    net = key[2]
    box(METAL2, place - TRACK_WIDTH // 2, lowest[key] - 150, place + TRACK_WIDTH // 2, bus_y[net] + 150)
    if len(spans[net]) > 1 or net in PORTS:
        cut(VIA2, place, bus_y[net])

# ------------------------------------------------------------------------------
# Zero resistors above the buses
# ------------------------------------------------------------------------------
# Each segment lies along x in its own row, and each head drops on Metal2 to
# its bus. It is centred over the tracks of its nets, since every um of the
# NG and G3 buses loads a loop, and moved until neither drop comes near a
# track.

for row, name in enumerate(resistors):
    first, second, _ = devices[name]["nets"]
    segment = ly.create_cell("rhigh", "SG13_dev", {"w": devices[name]["w"], "l": devices[name]["l"], "b": "0"})
    heads = sorted((shape.bbox() for shape in segment.shapes(layer(METAL1)).each()), key=lambda head: head.bottom)
    height = max(bus_y.values()) + BUS_SPACE + row * RESISTOR_PITCH
    length = nm(devices[name]["l"])
    target = sum(spans[first] + spans[second]) / len(spans[first] + spans[second]) + length / 2
    for start in sorted(range(length + 2000, east, 500), key=lambda start: abs(start - target)):
        trans = pya.Trans(pya.Trans.R90, start, height)
        drops = [trans * head for head in heads]
        if all(abs(drop.center().x - place) > 1000 for drop in drops for place in track_x.values()):
            break
    else:
        raise SystemExit(f"no place for {name} clear of the tracks")
    top.insert(pya.CellInstArray(segment.cell_index(), trans))
    for drop, net in zip(drops, (first, second)):
        centre = drop.center()
        cut(VIA1, centre.x, centre.y)
        box(METAL2, centre.x - 150, bus_y[net] - 150, centre.x + 150, centre.y + 150)
        cut(VIA2, centre.x, bus_y[net])
        spans[net].append(centre.x)

for net, xs in spans.items():
    if len(xs) == 1 and net not in PORTS:
        continue
    box(METAL3, min(xs) - 150, bus_y[net] - 150, max(max(xs) + 150, min(xs) + 850), bus_y[net] + 150)
    if net in PORTS:
        top.shapes(layer(LABEL_METAL3)).insert(pya.Text(net, pya.Trans(min(xs), bus_y[net])))

# ------------------------------------------------------------------------------
# Shield under PG
# ------------------------------------------------------------------------------
# A Metal1 strip on VDD under the PG and PGA buses, tied at every VDD track
# it crosses. Their charge to the substrate made PG lag a falling supply by
# 4 mV, which cut every mirror copy by 10 % for several us.

low, high = min(spans["PG"] + spans["PGA"]), max(spans["PG"] + spans["PGA"])
bottom, upper = bus_y["PG"] - 450, bus_y["PGA"] + 450
box(METAL1, low - 150, bottom, high + 150, upper)
for (side, index, net), place in track_x.items():
    if net == "VDD" and low - 150 <= place - VIA // 2 and place + VIA // 2 <= high + 150:
        box(METAL2, place - TRACK_WIDTH // 2, bus_y["VDD"], place + TRACK_WIDTH // 2, (bottom + upper) // 2 + 150)
        cut(VIA1, place, (bottom + upper) // 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
