#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loopgain.py    loop gain and phase margin from two injections
# ------------------------------------------------------------------------------
"""Combines a voltage and a current injection at one loop opening into the
loop gain (Tian's method) and prints each loop's phase margin, pm_deg and
the core loop's gain at the lowest frequency.

The deck puts a series source VI from the driving side to the driven node x
and a current source from ground into x, and writes v(x) and i(VI) once with
each source at 1 (ngspice wrdata: frequency, real, imaginary per vector).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

LOOPS = ("core", "extraction", "conveyor")


def read_wrdata(path):
    """Frequency and the complex vectors of an ngspice wrdata file of an AC run."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: unreadable line: {line.strip()[:60]}") from None
    if len(rows) < 3 or len({len(row) for row in rows}) != 1 or len(rows[0]) % 3:
        raise ValueError(f"{path}: expected rows of frequency, real, imaginary per vector")
    table = np.array(rows)
    vectors = [table[:, column + 1] + 1j * table[:, column + 2] for column in range(0, table.shape[1], 3)]
    return table[:, 0], vectors


def loop_gain(node_voltage_run, probe_current_run):
    """T from v(x) with the voltage injected and i(VI) with the current injected."""
    voltage_ratio = -(node_voltage_run + 1) / node_voltage_run
    current_ratio = -probe_current_run / (1 + probe_current_run)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of |T| going down."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the lowest frequency")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falling):
        raise ValueError("the loop gain never falls through one")
    index = falling[0]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    phase = np.unwrap(np.angle(gain))
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + math.degrees(at_unity - 2 * math.pi * round((phase[0]) / (2 * math.pi)))


def loop_of(folder, name):
    frequency, (voltage, _) = read_wrdata(folder / f"loop_{name}_v.txt")
    other, (_, current) = read_wrdata(folder / f"loop_{name}_i.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise ValueError(f"the two {name} runs have different frequencies")
    return frequency, loop_gain(voltage, current)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    loops = {name: loop_of(folder, name) for name in LOOPS}

    # A core short of headroom has a loop gain below one. Its gain is still
    # printed, and each margin that has no unity crossing is left out, so
    # that its rows fail as unmeasured.
    frequency, core = loops["core"]
    print(f"gain_core_db = {20 * math.log10(abs(core[0])):.3f}")
    margins = {}
    for name, (frequency, gain) in loops.items():
        try:
            margins[name] = phase_margin(frequency, gain)
        except ValueError as error:
            print(f"loopgain: no {name} margin: {error}")
            continue
        print(f"pm_{name}_deg = {margins[name]:.3f}")
    if len(margins) == len(LOOPS):
        print(f"pm_deg = {min(margins.values()):.3f}")
    else:
        print("loopgain: no pm_deg, as a loop has no margin")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"Error: loopgain: {error}", file=sys.stderr)
        sys.exit(1)
