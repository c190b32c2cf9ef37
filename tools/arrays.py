#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# arrays.py    writes the npn and resistor array netlists
# ------------------------------------------------------------------------------
"""Writes cells/bor_npn.spice and cells/bor_res.spice, whose instance names
follow their place in the drawn arrays. Run: python3 tools/arrays.py"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# npn array
# ------------------------------------------------------------------------------

UNIT_SIDE = 5               # npn13G2 instances per unit, per side
Q2_UNITS = 8                # units around the single Q1 unit

# ------------------------------------------------------------------------------
# resistor array
# ------------------------------------------------------------------------------

SEGMENT = "w=1u l=38u"      # one rhigh unit segment, about 54 kohm at 27 C
RESISTORS = [               # name, first node, last node, segments
    ("R1", "B", "QB", 8),
    ("R2A", "A", "VSS", 82),
    ("R2B", "B", "VSS", 82),
    ("R2C", "Y", "VSS", 82),
    ("RL", "HB", "X", 19),
]


def banner(name, text):
    rule = "* " + "-" * 78
    return [rule, f"* {name:<18}{text}", rule]


def npn_netlist():
    lines = banner("bor_npn.spice", "npn13G2 pair, 1:8 common centroid")
    lines += ["* Written by tools/arrays.py; edit that script, not this file.", "",
              ".subckt bor_npn A QB VSS", "",
              "* Self-heating is off: at 5 nA a device warms by microkelvins, and the",
              "* thermal node stalls ngspice at zero current and in the cold.",
              "* The dummy ring is drawn with every terminal on VSS and is not listed.", "",
              "* Q1, centre unit"]
    for row in range(1, UNIT_SIDE + 1):
        for column in range(1, UNIT_SIDE + 1):
            lines.append(f"XQ1_{row}_{column} A A VSS VSS npn13G2 Nx=1 selft=0")
    for unit in range(1, Q2_UNITS + 1):
        lines += ["", f"* Q2, unit {unit}"]
        for row in range(1, UNIT_SIDE + 1):
            for column in range(1, UNIT_SIDE + 1):
                lines.append(f"XQ2_{unit}_{row}_{column} QB QB VSS VSS npn13G2 Nx=1 selft=0")
    lines += ["", ".ends bor_npn", ""]
    return lines


def resistor_netlist():
    lines = banner("bor_res.spice", "core and leg rhigh resistors, unit segments")
    lines += ["* Written by tools/arrays.py; edit that script, not this file.", "",
              ".subckt bor_res A B QB Y HB X VSS"]
    for name, first, last, count in RESISTORS:
        lines += ["", f"* {name}, {count} segments"]
        for index in range(1, count + 1):
            start = first if index == 1 else f"{name.lower()}_{index - 1}"
            end = last if index == count else f"{name.lower()}_{index}"
            lines.append(f"X{name}_{index} {start} {end} VSS rhigh {SEGMENT}")
    lines += ["", ".ends bor_res", ""]
    return lines


if __name__ == "__main__":
    (ROOT / "cells" / "bor_npn.spice").write_text("\n".join(npn_netlist()))
    (ROOT / "cells" / "bor_res.spice").write_text("\n".join(resistor_netlist()))
