# ------------------------------------------------------------------------------
# widespace.py    space beside wide metal lines of a drawn leaf, unshielded
# ------------------------------------------------------------------------------
# Usage: python3 tools/widespace.py build/gds/LEAF.gds ...
#
# The kit's DRC deck runs M1.e, M1.f, Mn.e and Mn.f (the larger space beside a
# wide line over a long parallel run) with KLayout's default shielding. There
# a wide line's own edge lies on the edge of the polygon it was taken from and
# hides the space beside it: on the bor_npn layout of commit d8981d6 the deck
# reported none of 578 M1.e places. This runs the same four rules with the
# kit's values and with shielding off, on the flattened layout. Exit 0 when
# every leaf is clean, 1 on any violation, 2 when a layout, the rule table or
# a rule value can't be read.

import json
import os
import sys

import klayout.db as db

RULES = os.path.expandvars(
    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# metal layers (GDS layer, datatype) and the rule prefix of each
METALS = [("M1", "M1", (8, 0)), ("M2", "Mn", (10, 0)), ("M3", "Mn", (30, 0)),
          ("M4", "Mn", (50, 0)), ("M5", "Mn", (67, 0))]


class Unreadable(Exception):
    """A layout or a rule table that the check can't read."""


def rule_values(path=RULES):
    """{prefix: {'e': (space, width, run), 'f': (...)}} in um, from the kit's table."""
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, ValueError) as error:
        raise Unreadable(f"rule table {path}: {error}") from error

    def find(node, key):
        if isinstance(node, dict):
            if key in node:
                return node[key]
            for value in node.values():
                found = find(value, key)
                if found is not None:
                    return found
        return None

    values = {}
    for prefix in ("M1", "Mn"):
        values[prefix] = {}
        for rule in ("e", "f"):
            keys = [f"{prefix}_{rule}", f"{prefix}_{rule}_w", f"{prefix}_{rule}_cr"]
            found = [find(table, key) for key in keys]
            if any(not isinstance(value, (int, float)) for value in found):
                raise Unreadable(f"rule table {path}: no value for {', '.join(keys)}")
            values[prefix][rule] = tuple(float(value) for value in found)
    return values


def violations(gds, values):
    """[(rule, (x_um, y_um)), ...] for one layout, each place once."""
    if not os.path.isfile(gds):
        raise Unreadable(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Unreadable(f"{gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{gds}: {len(tops)} top cells, one expected")
    dbu = layout.dbu

    found = []
    for name, prefix, (number, datatype) in METALS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(tops[0].begin_shapes_rec(index))
        metal.merge()
        for rule in ("e", "f"):
            space, width, run = values[prefix][rule]
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            pairs = metal.separation_check(
                wide, round(space / dbu), False, db.Region.Euclidian, None,
                round((run + 0.001) / dbu), None, False)
            places = set()
            for pair in pairs.each():
                centre = pair.bbox().center()
                places.add((centre.x, centre.y))
            found += [(f"{name}.{rule}", (x * dbu, y * dbu)) for x, y in sorted(places)]
    return found


def main(paths):
    if not paths:
        print("widespace: no layout given")
        return 2
    try:
        values = rule_values()
        results = [(path, violations(path, values)) for path in paths]
    except Unreadable as error:
        print(f"widespace: {error}")
        return 2
    for path, found in results:
        if not found:
            print(f"widespace: {path}: clean (M1.e, M1.f, Mn.e, Mn.f unshielded)")
            continue
        for rule in sorted({rule for rule, _ in found}):
            places = [place for name, place in found if name == rule]
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            print(f"widespace: {path}: {len(places)} of {rule} at {shown}{more}")
    return 1 if any(found for _, found in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
