#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extracted.py    extracted netlists in the form that the benches simulate
# ------------------------------------------------------------------------------
"""Run: python3 tools/extracted.py [--units] MAGIC_NETLIST OWN_NETLIST"""

import re
import sys
from collections import OrderedDict

AREAS = ("as", "ad", "ps", "pd")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def merged(lines, join=True):
    """The lines with selft=0 on every npn13G2 and, with join, the parallel fingers of each MOS in one instance."""
    fingers, kept = OrderedDict(), []
    for line in lines:
        words = line.split()
        model = words[5].lower() if len(words) > 5 else ""

        # Self-heating stalls ngspice at zero current, as in every schematic.
        if len(words) > 5 and words[5].lower().startswith("npn13g2"):
            kept.append(line if "selft=" in line else line + " selft=0")
            continue

        # Magic writes one device per finger. Those fingers slowed the trip
        # search's operating point from 4 s to several minutes, so they are
        # joined again, which leaves the DC solution as it was.
        if join and re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
            drain, gate, source, body = words[1:5]
            values = dict(word.split("=", 1) for word in words[6:])
            if source < drain:
                drain, source = source, drain
                values["as"], values["ad"], values["ps"], values["pd"] = values["ad"], values["as"], values["pd"], values["ps"]
            key = (drain, gate, source, body, model, values["l"], values["w"], values.get("pre_layout", ""))
            fingers.setdefault(key, []).append(values)
            continue

        if line.lower().startswith(".ends"):
            for index, ((drain, gate, source, body, model, length, width, layout), parts) in enumerate(fingers.items()):
                count = len(parts)
                sums = " ".join(f"{key}={sum(number(part[key]) for part in parts):.6g}" for key in AREAS)
                tail = f" pre_layout={layout}" if layout else ""
                kept.append(f"XF{index} {drain} {gate} {source} {body} {model} "
                            f"w={number(width) * count * 1e6:.6g}u l={length} ng={count} {sums}{tail}")
        kept.append(line)
    return kept


def tied(lines):
    """The lines with every floating node tied to ground through 1 Gohm instead of 1e15 ohm.

    Magic gives the body of every poly resistor a node of its own, which only
    capacitors reach, and the tie of 1e15 ohm made each AC point of the loop
    bench take 16 times as long in ngspice's sparse solver. Each body couples
    to VSS with a few fF and to its neighbours with far less, so it sits near
    VSS at every frequency with either tie.
    """
    return [re.sub(r"^(Rfloat\S* \S+ 0) 1e15$", r"\1 1e9", line) for line in lines]


def shorted(lines):
    """The lines without devices whose every terminal is on one net.

    Such devices are the dummies, which carry no current and which the LVS
    match drops too. The 64 npn dummies alone took a third of the time of a
    trip search on the extracted leaves, because each HICUM instance is
    evaluated at every iteration.
    """
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][:1] in "Xx":
            named = [index for index, word in enumerate(words) if "=" in word]
            model = (named[0] if named else len(words)) - 1
            if model > 2 and len(set(words[1:model])) == 1:
                continue
        kept.append(line)
    return kept


if __name__ == "__main__":
    # --units keeps matched units apart, since units joined into one instance
    # share one mismatch draw
    arguments = sys.argv[1:]
    join = "--units" not in arguments
    source, target = [argument for argument in arguments if argument != "--units"]
    with open(source) as file:
        lines = file.read().splitlines()
    with open(target, "w") as file:
        file.write("\n".join(shorted(tied(merged(lines, join)))) + "\n")
