# ------------------------------------------------------------------------------
# tripsearch.py    trim code search and trip decks for ngspice
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

TARGET_MV = 1020.0
NOMINAL_STEP_MV = 3.93
CODE_BITS = 5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


class SearchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Return {name: float} for every name, from lines 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SearchError(f"garbled value for {match.group(1)}: {match.group(2)!r}")
        if not math.isfinite(value):
            raise SearchError(f"{match.group(1)} is not finite: {match.group(2)!r}")
        if match.group(1) in found:
            raise SearchError(f"{match.group(1)} printed twice")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError("not printed: " + ", ".join(missing))
    return found


def check_temperature(log, expected):
    """Every analysis in the log must have run at the expected temperature."""
    temps = [float(value) for value in TEMPERATURE.findall(log)]
    if not temps:
        raise SearchError("no analysis temperature in the log")
    wrong = sorted({t for t in temps if abs(t - expected) > 1e-6})
    if wrong:
        raise SearchError(f"analysis ran at {wrong} C, expected {expected} C")


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def nearest_code(falling_trip, target=TARGET_MV, nominal_step=NOMINAL_STEP_MV):
    """Successive approximation over the five trim bits.

    falling_trip(code) returns the falling trip in mV, which must rise with
    the code. A trial bit is kept while its trip stays below the target plus
    half a step, so the result is the code nearest the target. The step is
    taken from the first two probes, eight codes apart.
    Returns (code, {code: trip_mv}) after exactly five probes.
    """
    trips = {}
    code = 0
    step = None
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        trips[trial] = falling_trip(trial)
        if len(trips) == 2:
            first, second = sorted(trips)
            step = (trips[second] - trips[first]) / (second - first)
            if step <= 0:
                raise SearchError(f"trip does not rise with the code ({step:.3f} mV a code)")
        half = (step if step is not None else nominal_step) / 2
        if trips[trial] < target + half:
            code = trial
    return code, trips


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

BENCH = """\
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p
"""

REPORT = """\
.control
foreach trip $trip_fall
  let trip_fall_mv = $trip * 1000
  print trip_fall_mv
end
foreach trip $trip_rise
  let trip_rise_mv = $trip * 1000
  print trip_rise_mv
end
.endc
"""


def build_deck(header, netlists, include, code, rising, temperature=None):
    """One trip deck at one code; temperature replaces the header's .temp."""
    lines = header.splitlines()
    if temperature is not None:
        temps = [i for i, line in enumerate(lines) if line.lower().startswith(".temp")]
        if len(temps) != 1:
            raise SearchError(f"expected one .temp line in the header, found {len(temps)}")
        lines[temps[0]] = f".temp {temperature:g}"
    edges = "-1 1" if rising else "-1"
    # the bracket bench checks the held trips against the free macro
    control = (".control\n"
               f"set trip_codes = ( {int(code)} )\n"
               f"set trip_edges = ( {edges} )\n"
               "set trip_bracket = 0\n"
               ".endc\n")
    return ("trim search deck\n" + "\n".join(lines) + "\n"
            + "".join(f".include {netlist}\n" for netlist in netlists) + BENCH + control
            + f".include {include}\n" + REPORT + ".end\n")


def run_deck(deck, folder, name):
    """Run ngspice in batch mode on one deck and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SearchError(f"ngspice failed on {name} (exit {result.returncode})")
    return log
