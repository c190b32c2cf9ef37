# ------------------------------------------------------------------------------
# test_crossings.py   crossing names and signoff sim summaries
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402


def test_summary_with_figures():
    text = ("delay ss_85_1v08: before=1.1999, fell=3.5808e-06, det_us=1.5808\n"
            "row delay, met on the schematic: 1.580762 us (at most 2) at ss_85_1v08\n")
    figures, error = crossings.parse_summary("delay", "ss_85_1v08", text)
    assert error == ""
    assert figures["det_us"] == 1.5808 and figures["fell"] == 3.5808e-06


def test_summary_with_at_values_and_ranges():
    text = "startup ff_m40_1v32 ramp_us=1.0: trip_bracket=1.003..1.033, ok=0\n"
    figures, error = crossings.parse_summary("startup", "ff_m40_1v32", text)
    assert figures == {"trip_bracket": 1.003, "ok": 0.0} and error == ""


def test_summary_of_a_failed_run():
    text = "trip ss_m40_1v08: ngspice: exit code 1; see run.log\n"
    figures, error = crossings.parse_summary("trip", "ss_m40_1v08", text)
    assert figures == {} and error == "ngspice: exit code 1"


def test_summary_of_another_corner_is_not_taken():
    text = "trip tt: fall_mv=1002.7\n"
    figures, error = crossings.parse_summary("trip", "ss_m40_1v08", text)
    assert figures == {} and error == "no summary line"


def test_names_and_count():
    items = crossings.crossings()
    names = [item[0] for item in items]
    assert len(items) == 24 and len(set(names)) == 24
    assert "ss_m40_1v08" in names and "ff_85_1v32_wcs" in names
