# ------------------------------------------------------------------------------
# test_loopgain.py    loop gain from two injections, phase margin
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(0, 8, 801)


def two_pole_loop(gain=100.0, first=1.6e3, second=160e3):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(loop, ratio):
    """v(x) with the voltage injected and i(VI) with the current injected, for a
    loop T with the impedance ratio Zy/Zx at the opening (Middlebrook)."""
    voltage_ratio = loop * (1 + ratio) + ratio
    current_ratio = loop * (1 + 1 / ratio) + 1 / ratio
    node_voltage = -1 / (voltage_ratio + 1)
    probe_current = -current_ratio / (1 + current_ratio)
    return node_voltage, probe_current


def expected_margin(loop):
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.angle(loop[index], deg=True)


def write_wrdata(path, vectors):
    columns = []
    for vector in vectors:
        columns += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_two_injections_give_the_loop_back():
    loop = two_pole_loop()
    for ratio in (0.01, 1.0, 50.0):
        voltage, current = injections(loop, ratio)
        assert np.allclose(loopgain.loop_gain(voltage, current), loop, rtol=1e-9)


def test_margin_of_a_known_two_pole_loop():
    loop = two_pole_loop()
    assert loopgain.phase_margin(FREQUENCY, loop) == pytest.approx(52.56, abs=0.3)


def test_margin_tells_a_stiffer_loop_from_a_softer_one():
    soft = loopgain.phase_margin(FREQUENCY, two_pole_loop(gain=400.0))
    stiff = loopgain.phase_margin(FREQUENCY, two_pole_loop(gain=25.0))
    assert soft == pytest.approx(expected_margin(two_pole_loop(gain=400.0)), abs=0.5)
    assert stiff == pytest.approx(expected_margin(two_pole_loop(gain=25.0)), abs=0.5)
    assert stiff > soft + 20


def test_a_loop_below_unity_has_no_margin():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, -two_pole_loop() / 1000)


def test_main_prints_the_smaller_margin(tmp_path, monkeypatch, capsys):
    for name, gain in (("core", 25.0), ("extraction", 400.0)):
        voltage, current = injections(two_pole_loop(gain=gain), 2.0)
        write_wrdata(tmp_path / f"loop_{name}_v.txt", [voltage, current])
        write_wrdata(tmp_path / f"loop_{name}_i.txt", [voltage, current])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loopgain.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(float(printed["pm_extraction_deg"]))
    assert float(printed["pm_core_deg"]) > float(printed["pm_extraction_deg"]) + 20


def test_garbled_or_missing_data_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1 2 3\nnot a number\n")
    with pytest.raises(ValueError):
        loopgain.read_wrdata(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("1 2\n3 4\n5 6\n")
    with pytest.raises(ValueError):
        loopgain.read_wrdata(tmp_path / "short.txt")
    with pytest.raises(OSError):
        loopgain.margin_of(tmp_path, "core")
