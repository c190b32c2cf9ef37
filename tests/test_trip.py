# ------------------------------------------------------------------------------
# test_trip.py      trip measurement on a macro with known trips
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "trip_standin.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)

NOMINAL = dict(fall=1.0, hyst=0.025, gain=100, skew=0, step=0.004, bend=0, polarity=1, width=0.06,
               spread=0.005, slip=0)


def run_bench(folder, bench, standin=None, **changes):
    """Run a bench deck on the stand-in; return (exit code, figures, log).

    bench is a deck in benches/ or the text of a deck, title line first.
    """
    params = dict(NOMINAL, **changes)
    shutil.copy(ROOT / "benches" / "trip.inc", folder)
    (folder / STANDIN.name).write_text(standin or STANDIN.read_text())
    (folder / "macro.inc").write_text("* the stand-in needs no parent levels\n")
    if bench.endswith(".sp"):
        body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    else:
        bench, body = "deck", bench.split("\n", 1)[1]
    lines = [f"{bench} on the stand-in", ".param vdd=1.2"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {STANDIN.name}", body]
    (folder / "deck.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(log)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return result.returncode, figures, log


# ------------------------------------------------------------------------------
# Trip bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fall, hyst, gain", [(1.0, 0.025, 100), (1.015, 0.012, 40)])
def test_trips_and_gain(tmp_path, fall, hyst, gain):
    code, figures, log = run_bench(tmp_path, "trip.sp", fall=fall, hyst=hyst, gain=gain)
    assert code == 0, log
    assert figures["fall_mv"] == pytest.approx(1000 * fall, abs=0.05)
    assert figures["rise_mv"] == pytest.approx(1000 * (fall + hyst), abs=0.05)
    assert figures["hyst_mv"] == pytest.approx(1000 * hyst, abs=0.1)
    assert figures["gain_vv"] == pytest.approx(gain, rel=0.05)


def test_trip_between_grid_points(tmp_path):
    code, figures, log = run_bench(tmp_path, "trip.sp", fall=1.00137, hyst=0.02251)
    assert code == 0, log
    assert figures["fall_mv"] == pytest.approx(1001.37, abs=0.02)
    assert figures["rise_mv"] == pytest.approx(1023.88, abs=0.02)
    assert figures["hyst_mv"] == pytest.approx(22.51, abs=0.04)


@pytest.mark.parametrize("skew", [0.5, -0.5, 1.0])
def test_smaller_gain_is_reported_in_either_state(tmp_path, skew):
    code, figures, log = run_bench(tmp_path, "trip.sp", skew=skew)
    assert code == 0, log
    assert figures["gain_fall_vv"] == pytest.approx(100, rel=0.05)
    assert figures["gain_rise_vv"] == pytest.approx(100 * (1 + skew), rel=0.05)
    assert figures["gain_vv"] == pytest.approx(100 * min(1, 1 + skew), rel=0.05)


def test_no_trip_in_range_fails(tmp_path):
    code, figures, log = run_bench(tmp_path, "trip.sp", fall=0.8)
    assert code != 0
    assert "no trip in the coarse held sweep" in log
    assert "fall_mv" not in figures


def test_first_point_past_the_trip_fails(tmp_path):
    code, figures, log = run_bench(tmp_path, "trip.sp", fall=1.25)
    assert code != 0
    assert "first point of the coarse held sweep past the trip" in log
    assert "fall_mv" not in figures


def test_inverted_output_fails(tmp_path):
    code, figures, log = run_bench(tmp_path, "bracket.sp", polarity=-1)
    assert code != 0
    assert "left its state" in log
    assert "fall_mv" not in figures


@pytest.mark.parametrize("slip, reason", [
    (0.003, "left its state 2 mV before the held trip"),
    (-0.003, "did not trip 2 mV past the held trip"),
])
def test_free_macro_off_the_held_trip_fails(tmp_path, slip, reason):
    code, figures, log = run_bench(tmp_path, "bracket.sp", slip=slip)
    assert code != 0
    assert reason in log
    assert "fall_mv" not in figures and "bracket_ok" not in figures


def test_free_macro_within_the_bracket_passes(tmp_path):
    code, figures, log = run_bench(tmp_path, "bracket.sp", slip=0.001)
    assert code == 0, log
    assert figures["bracket_ok"] == 1
    assert figures["fall_mv"] == pytest.approx(1000.0, abs=0.02)
    assert figures["rise_mv"] == pytest.approx(1025.0, abs=0.02)


EDGE_AT_LEVEL = """level on the Schmitt input
.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
.control
set trip_codes = ( 16 )
set trip_edges = ( -1 1 )
set trip_level = {level}
.endc
.include trip.inc
.control
let fall_mv = $trip_fall * 1000
let rise_mv = $trip_rise * 1000
print fall_mv rise_mv
.endc
.end
"""


@pytest.mark.parametrize("level", [0.3, 0.7])
def test_level_on_the_schmitt_input(tmp_path, level):
    # A / VDD = (1 - tanh((N - 0.5) / spread)) / 2 and N = 0.5 + gain (VDD - trip)
    gain, spread = 50, 0.005
    shift = 1000 * spread * math.atanh(1 - 2 * level) / gain
    deck = EDGE_AT_LEVEL.replace("{level}", str(level))
    code, figures, log = run_bench(tmp_path, deck, gain=gain)
    assert code == 0, log
    assert figures["fall_mv"] == pytest.approx(1000.0 + shift, abs=0.005)
    assert figures["rise_mv"] == pytest.approx(1025.0 + shift, abs=0.005)
    assert abs(shift) < 0.05


RISING_ONLY = """rising edge only
.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
.control
set trip_codes = ( 16 )
set trip_edges = ( 1 )
.endc
.include trip.inc
.control
let rise_mv = $trip_rise * 1000
let gain_rise_vv = $trip_rise_gain
let falls = $#trip_fall
print rise_mv gain_rise_vv falls
.endc
.end
"""


def test_rising_edge_alone_gives_the_rising_trip(tmp_path):
    code, figures, log = run_bench(tmp_path, RISING_ONLY, skew=1.0)
    assert code == 0, log
    assert figures["rise_mv"] == pytest.approx(1025.0, abs=0.02)
    assert figures["gain_rise_vv"] == pytest.approx(200, rel=0.05)
    assert figures["falls"] == 0


def test_hold_that_misses_b_fails(tmp_path):
    standin = STANDIN.read_text().replace("XBUF ", "XBUFFER ")
    code, figures, log = run_bench(tmp_path, "trip.sp", standin=standin)
    assert code != 0
    assert "fall_mv" not in figures


# ------------------------------------------------------------------------------
# Noise bench
# ------------------------------------------------------------------------------

def hissing_standin(ohms):
    """The stand-in with a resistor's thermal noise added to VDD at N."""
    standin = STANDIN.read_text().replace("(V(VDD) - {fall}", "(V(VDD) + V(HISS) - {fall}")
    return standin.replace("XBUF   VDD", f"RHISS  HISS  VSS  {ohms}\nXBUF   VDD")


@pytest.mark.parametrize("ohms, gain", [(1e6, 100), (4e6, 40)])
def test_noise_of_a_known_resistor(tmp_path, ohms, gain):
    # 4kTR over 1 Hz to 100 kHz at 27 C, whatever the node gain
    expected = 1e6 * math.sqrt(4 * 1.380649e-23 * 300.15 * ohms * (1e5 - 1))
    code, figures, log = run_bench(tmp_path, "noise.sp", standin=hissing_standin(ohms), gain=gain)
    assert code == 0, log
    assert figures["trip_uv"] == pytest.approx(expected, rel=0.02)


def test_noise_is_taken_at_the_falling_trip(tmp_path):
    code, figures, log = run_bench(tmp_path, "noise.sp", standin=hissing_standin(1e6), fall=1.013)
    assert code == 0, log
    assert figures["fall_mv"] == pytest.approx(1013.0, abs=0.05)
    assert figures["n_mid"] == pytest.approx(0.5, abs=0.01)


def test_noise_off_the_slope_of_n_fails(tmp_path):
    code, figures, log = run_bench(tmp_path, "noise.sp", standin=hissing_standin(1e6), gain=5)
    assert code != 0
    assert "gain from VDD to N below 10 V/V" in log
    assert "trip_uv" not in figures


def test_noise_without_a_trip_fails(tmp_path):
    code, figures, log = run_bench(tmp_path, "noise.sp", standin=hissing_standin(1e6), fall=0.8)
    assert code != 0
    assert "no trip in the coarse held sweep" in log
    assert "trip_uv" not in figures


# ------------------------------------------------------------------------------
# Trim range bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.004, 0.002])
def test_uniform_steps(tmp_path, step):
    code, figures, log = run_bench(tmp_path, "trim_range.sp", step=step)
    assert code == 0, log
    assert figures["span_mv"] == pytest.approx(31000 * step, abs=0.1)
    assert figures["step_mv"] == pytest.approx(1000 * step, abs=0.02)


@pytest.mark.parametrize("bend, largest", [(2e-6, 31), (-2e-6, 0)])
def test_largest_step_at_either_end(tmp_path, bend, largest):
    code, figures, log = run_bench(tmp_path, "trim_range.sp", bend=bend)
    assert code == 0, log
    offsets = [code - 16 for code in range(32)]
    trips = [4e-3 * x + bend * x * x for x in offsets]
    steps = [1000 * (b - a) for a, b in zip(trips, trips[1:])]
    assert max(steps) == pytest.approx(steps[largest - 1 if largest else 0], abs=1e-9)
    assert figures["step_mv"] == pytest.approx(max(steps), abs=0.02)
    assert figures["step_min_mv"] == pytest.approx(min(steps), abs=0.02)


# ------------------------------------------------------------------------------
# Trim command bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fall, expected", [(1.0, 21), (1.031, 13)])
def test_trim_finds_the_nearest_code(tmp_path, fall, expected):
    params = dict(NOMINAL, fall=fall)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([".temp 85", ".param vdd=1.2"]
                                + [f".param {name}={value}" for name, value in params.items()]))
    parents = tmp_path / "parents.spice"
    parents.write_text("* the stand-in needs no parent levels\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "TRIM_PARENTS": str(parents),
                   "SIGNOFF_NETLIST": str(STANDIN), "SIGNOFF_TEMP": "85",
                   "PATH": "/usr/local/bin:/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    trimmed = 1000 * fall + 4.0 * (expected - 16)
    assert figures["code"] == expected
    assert figures["fall_mv"] == pytest.approx(trimmed, abs=0.05)
    assert figures["rise_mv"] == pytest.approx(trimmed + 25.0, abs=0.05)



FOLLOW_CLOSE = """falling trips with a close follow
.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
.control
set trip_codes = ( 15 16 17 )
set trip_edges = ( -1 )
set trip_bracket = 0
set trip_follow = {follow}
.endc
.include trip.inc
.control
let fall_mv = $trip_fall * 1000
print fall_mv
.endc
.end
"""


@pytest.mark.parametrize("follow, passes", [(0.01, True), (0.003, False)])
def test_followed_start_against_the_step(tmp_path, follow, passes):
    # each code's fine sweep starts follow volts above the last trip, and the step is 4 mV
    code, figures, log = run_bench(tmp_path, FOLLOW_CLOSE.replace("{follow}", str(follow)))
    if passes:
        assert code == 0, log
        assert "fall_mv" in figures
    else:
        assert code != 0
        assert "code 16, edge -1, the fine held sweep does not cross once from the pre-trip side" in log
