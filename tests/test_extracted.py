# ------------------------------------------------------------------------------
# test_extracted.py    joined fingers and npn self-heating of extracted netlists
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import extracted  # noqa: E402

HEADER = ["* cell, extracted by Magic", ".subckt cell A B G VDD VSS"]


def test_fingers_joined_in_either_orientation():
    lines = HEADER + [
        "X0 A G B VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0",
        "X1 B G A VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0",
        "Cw0 A VSS 1e-15",
        ".ends cell",
    ]
    kept = extracted.merged(lines)
    joined = [line for line in kept if "sg13_lv_pmos" in line]
    assert joined == ["XF0 A G B VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=5.3e-12 ad=3.8e-12 "
                      "ps=3.106e-05 pd=2.076e-05 pre_layout=0"]
    assert "Cw0 A VSS 1e-15" in kept
    assert kept[-1] == ".ends cell"


def test_other_sizes_and_gates_stay_apart():
    lines = HEADER + [
        "X0 A G B VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.13u",
        "X1 A G B VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u",
        "X2 A B B VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.13u",
        ".ends cell",
    ]
    assert sum("ng=1 " in line for line in extracted.merged(lines)) == 3


def test_units_kept_apart_on_request():
    lines = HEADER + [
        "X0 A G VDD VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=20u",
        "X1 A G VDD VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=20u",
        ".ends cell",
    ]
    assert extracted.merged(lines, join=False) == lines
    assert sum("ng=2 " in line for line in extracted.merged(lines)) == 1


def test_npn_gets_selft_once():
    lines = HEADER + ["X0 A A VSS VSS npn13g2 nx=1", "X1 B B VSS VSS npn13g2 nx=1 selft=0", ".ends cell"]
    kept = extracted.merged(lines)
    assert kept[2].endswith("nx=1 selft=0")
    assert kept[3].count("selft") == 1


def test_garbled_value_fails():
    lines = HEADER + ["X0 A G B VDD sg13_lv_pmos ad=1.9q pd=1u as=1p ps=1u w=10u l=0.13u", ".ends cell"]
    with pytest.raises(ValueError):
        extracted.merged(lines)


def test_floating_nodes_tied_through_a_gigaohm():
    lines = HEADER + ["Cw0 net_1_0 VSS 6e-15", "Rfloat0 net_1_0 0 1e15", "Rw0 A B 1e15", ".ends cell"]
    kept = extracted.tied(lines)
    assert "Rfloat0 net_1_0 0 1e9" in kept
    assert "Rw0 A B 1e15" in kept


def test_shorted_dummies_dropped():
    lines = HEADER + ["X0 VSS VSS VSS VSS npn13g2 nx=1 selft=0", "X1 A A VSS VSS npn13g2 nx=1 selft=0",
                      "X2 VSS VSS VSS rhigh l=38u w=1u b=0", "X3 A B VSS rhigh l=38u w=1u b=0",
                      "Cw0 A VSS 1e-15", ".ends cell"]
    kept = extracted.shorted(lines)
    assert kept == HEADER + ["X1 A A VSS VSS npn13g2 nx=1 selft=0", "X3 A B VSS rhigh l=38u w=1u b=0",
                             "Cw0 A VSS 1e-15", ".ends cell"]
