# ------------------------------------------------------------------------------
# test_tripsearch.py    trim code search and ngspice output parsing
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import tripsearch  # noqa: E402


def table(offset, step):
    return {code: offset + step * code for code in range(32)}


def probe(trips):
    calls = []

    def falling_trip(code):
        calls.append(code)
        return trips[code]
    return falling_trip, calls


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [
    (958.0, 15),    # 1020 lies at code 15.5, a tie keeps the lower code
    (959.0, 15),    # 1020 lies at code 15.25
    (957.0, 16),    # 1020 lies at code 15.75
    (1021.0, 0),    # every trip above the target
    (890.0, 31),    # every trip below the target
])
def test_nearest_code_on_uniform_table(offset, expected):
    falling_trip, calls = probe(table(offset, 4.0))
    code, trips = tripsearch.nearest_code(falling_trip)
    assert code == expected
    assert len(calls) == 5
    assert set(trips) == set(calls)


def test_nearest_code_is_truly_nearest_on_a_bent_table():
    trips = {code: 950.0 + 4.0 * code + 0.02 * code * code for code in range(32)}
    falling_trip, _ = probe(trips)
    code, _ = tripsearch.nearest_code(falling_trip)
    best = min(trips, key=lambda c: abs(trips[c] - 1020.0))
    assert code == best == 16


def test_double_step_gives_another_code():
    # a factor of 2 in the step must move the answer
    code_single, _ = tripsearch.nearest_code(probe(table(960.0, 4.0))[0])
    code_double, _ = tripsearch.nearest_code(probe(table(960.0, 8.0))[0])
    assert (code_single, code_double) == (15, 7)


def test_falling_table_is_refused():
    falling_trip, _ = probe(table(1100.0, -4.0))
    with pytest.raises(tripsearch.SearchError, match="does not rise"):
        tripsearch.nearest_code(falling_trip)


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def write_case(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path.read_text()


def test_parse_reads_both_trips():
    log = write_case("trip_log_good.txt",
                     "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                     "trip_fall_mv = 1.019875e+03\n"
                     "trip_rise_mv = 1.045500e+03\n")
    figures = tripsearch.parse_figures(log, ["trip_fall_mv", "trip_rise_mv"])
    assert figures == {"trip_fall_mv": 1019.875, "trip_rise_mv": 1045.5}
    tripsearch.check_temperature(log, 27.0)


def test_parse_missing_figure_fails():
    log = write_case("trip_log_missing.txt",
                     "trip search: no falling trip in the bracket, code 16, pass 1\n"
                     "trip_rise_mv = 1.045500e+03\n")
    with pytest.raises(tripsearch.SearchError, match="trip_fall_mv"):
        tripsearch.parse_figures(log, ["trip_fall_mv", "trip_rise_mv"])


def test_parse_garbled_figure_fails():
    log = write_case("trip_log_garbled.txt", "trip_fall_mv = 1.01e+0x3\n")
    with pytest.raises(tripsearch.SearchError, match="garbled"):
        tripsearch.parse_figures(log, ["trip_fall_mv"])
    with pytest.raises(tripsearch.SearchError, match="not finite"):
        tripsearch.parse_figures("trip_fall_mv = nan\n", ["trip_fall_mv"])


def test_empty_output_fails():
    with pytest.raises(tripsearch.SearchError):
        tripsearch.parse_figures("", ["trip_fall_mv"])
    with pytest.raises(tripsearch.SearchError, match="temperature"):
        tripsearch.check_temperature("", 27.0)


def test_wrong_temperature_fails():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    with pytest.raises(tripsearch.SearchError, match="85"):
        tripsearch.check_temperature(log, 27.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_overrides_temperature_and_sets_code():
    header = ".lib models mos_ff\n.temp 85\n.param vdd=1.32\n"
    deck = tripsearch.build_deck(header, ["cells.spice"], "trip.inc", 21, False, 27.0)
    assert ".temp 27\n" in deck and ".temp 85" not in deck
    assert "set trip_codes = ( 21 )" in deck
    assert "set trip_edges = ( -1 )" in deck and "set trip_bracket = 0" in deck
    kept = tripsearch.build_deck(header, ["cells.spice"], "trip.inc", 3, True)
    assert ".temp 85\n" in kept and "set trip_edges = ( -1 1 )" in kept and "set trip_bracket = 0" in kept


def test_deck_without_temperature_line_fails():
    with pytest.raises(tripsearch.SearchError, match="temp"):
        tripsearch.build_deck(".param vdd=1.2\n", ["c"], "i", 16, False, 27.0)
