# ------------------------------------------------------------------------------
# test_widespace.py    the unshielded wide-line space check on drawn shapes
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import widespace  # noqa: E402

M1, M2 = (8, 0), (10, 0)


def drawn(tmp_path, shapes, name="leaf"):
    """A GDS of one top cell; shapes are (layer, (left, bottom, right, top)) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def found(path):
    return widespace.violations(path, widespace.rule_values())


def bars(space, width=400, run=1500, layer=M1):
    """Two lines of one width, side by side over a run."""
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, 2 * width + space, run))]


def test_kit_values_are_read():
    values = widespace.rule_values()
    assert values["M1"]["e"] == (0.22, 0.3, 1.0)
    assert values["Mn"]["e"] == (0.24, 0.39, 1.0)
    assert values["M1"]["f"][0] == pytest.approx(0.6)


def test_island_inside_a_wide_ring_is_found(tmp_path):
    # the npn case: a 0.70 um emitter in the hole of its base-collector ring,
    # whose 0.375 um side bars face it 0.20 um away over 1.55 um; the ring's
    # own edge would shield both places
    ring = [(M1, (-975, -1260, 975, -1020)), (M1, (-925, 1010, 925, 1250)),
            (M1, (-925, -1250, -550, 1260)), (M1, (550, -1250, 925, 1260))]
    emitter = [(M1, (-350, -785, 350, 770))]
    places = found(drawn(tmp_path, ring + emitter))
    assert [rule for rule, _ in places] == ["M1.e", "M1.e"]
    assert [x for _, (x, _) in places] == pytest.approx([-0.45, 0.45])


def test_island_at_the_rule_space_is_clean(tmp_path):
    ring = [(M1, (-975, -1260, 975, -1020)), (M1, (-925, 1010, 925, 1250)),
            (M1, (-925, -1250, -570, 1260)), (M1, (570, -1250, 925, 1260))]
    emitter = [(M1, (-350, -785, 350, 770))]
    assert found(drawn(tmp_path, ring + emitter)) == []


def test_space_and_run_limits_of_m1(tmp_path):
    assert len(found(drawn(tmp_path, bars(200), "near"))) == 1
    assert found(drawn(tmp_path, bars(220), "at")) == []
    assert found(drawn(tmp_path, bars(200, run=900), "short")) == []
    assert len(found(drawn(tmp_path, bars(200, run=1200), "long"))) == 1


def test_width_threshold_is_the_full_width(tmp_path):
    # 0.35 um is over the 0.3 um threshold, 0.25 um is under it
    assert len(found(drawn(tmp_path, bars(200, width=350), "wide"))) == 1
    assert found(drawn(tmp_path, bars(200, width=250), "narrow")) == []


def test_upper_metal_takes_its_own_values(tmp_path):
    # 0.23 um breaks Mn.e (0.24 um) on Metal2 and would be legal on Metal1
    assert [rule for rule, _ in found(drawn(tmp_path, bars(230, layer=M2), "m2near"))] == ["M2.e"]
    assert found(drawn(tmp_path, bars(240, layer=M2), "m2at")) == []
    assert found(drawn(tmp_path, bars(230, layer=M1), "m1at")) == []


def test_very_wide_lines_take_the_f_rule(tmp_path):
    plates = bars(500, width=11000, run=11000)
    assert [rule for rule, _ in found(drawn(tmp_path, plates, "plates"))] == ["M1.f"]
    assert found(drawn(tmp_path, bars(600, width=11000, run=11000), "apart")) == []


def test_missing_or_garbled_layout_fails(tmp_path):
    values = widespace.rule_values()
    with pytest.raises(widespace.Unreadable):
        widespace.violations(str(tmp_path / "none.gds"), values)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(widespace.Unreadable):
        widespace.violations(str(garbled), values)
    assert widespace.main([str(tmp_path / "none.gds")]) == 2
    assert widespace.main([]) == 2


def test_missing_rule_value_fails(tmp_path):
    table = tmp_path / "rules.json"
    table.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}))
    with pytest.raises(widespace.Unreadable):
        widespace.rule_values(str(table))
    table.write_text('{"drc_rules": {"M1_e": 0.22,')
    with pytest.raises(widespace.Unreadable):
        widespace.rule_values(str(table))
    with pytest.raises(widespace.Unreadable):
        widespace.rule_values(str(tmp_path / "none.json"))


def test_exit_status_follows_the_result(tmp_path):
    assert widespace.main([drawn(tmp_path, bars(220), "clean")]) == 0
    assert widespace.main([drawn(tmp_path, bars(220), "clean"), drawn(tmp_path, bars(200), "dirty")]) == 1
