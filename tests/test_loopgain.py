# ------------------------------------------------------------------------------
# test_loopgain.py    loop gain from two injections, phase margin
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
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


def write_loops(folder, gains):
    for name, gain in gains.items():
        voltage, current = injections(two_pole_loop(gain=gain), 2.0)
        write_wrdata(folder / f"loop_{name}_v.txt", [voltage, current])
        write_wrdata(folder / f"loop_{name}_i.txt", [voltage, current])


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    loopgain.main()
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line), lines


@pytest.mark.parametrize("gains, smallest", [
    ({"core": 25.0, "extraction": 400.0, "conveyor": 100.0}, "extraction"),
    ({"core": 400.0, "extraction": 25.0, "conveyor": 100.0}, "core"),
    ({"core": 100.0, "extraction": 25.0, "conveyor": 400.0}, "conveyor"),
])
def test_main_prints_the_smallest_margin(tmp_path, monkeypatch, capsys, gains, smallest):
    write_loops(tmp_path, gains)
    printed, _ = run_main(tmp_path, monkeypatch, capsys)
    for name, gain in gains.items():
        expected = expected_margin(two_pole_loop(gain=gain))
        assert float(printed[f"pm_{name}_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["pm_deg"]) == pytest.approx(float(printed[f"pm_{smallest}_deg"]))
    assert float(printed["gain_core_db"]) == pytest.approx(20 * math.log10(gains["core"]), abs=0.01)


def test_core_below_unity_gives_its_gain_and_no_margin(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path, {"core": 0.1, "extraction": 400.0, "conveyor": 100.0})
    printed, lines = run_main(tmp_path, monkeypatch, capsys)
    assert float(printed["gain_core_db"]) == pytest.approx(-20.0, abs=0.01)
    assert "pm_core_deg" not in printed and "pm_deg" not in printed
    assert "pm_extraction_deg" in printed and "pm_conveyor_deg" in printed
    assert any("no core margin" in line for line in lines)


def test_missing_conveyor_run_fails(tmp_path, monkeypatch):
    write_loops(tmp_path, {"core": 100.0, "extraction": 400.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        loopgain.main()


def test_command_exits_one_on_a_garbled_run(tmp_path):
    write_loops(tmp_path, {"core": 100.0, "extraction": 400.0, "conveyor": 100.0})
    (tmp_path / "loop_conveyor_i.txt").write_text("1 2 3\nnot a number\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCHES / "loopgain.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "pm_deg" not in result.stdout


def test_garbled_or_missing_data_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1 2 3\nnot a number\n")
    with pytest.raises(ValueError):
        loopgain.read_wrdata(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("1 2\n3 4\n5 6\n")
    with pytest.raises(ValueError):
        loopgain.read_wrdata(tmp_path / "short.txt")
    with pytest.raises(OSError):
        loopgain.loop_of(tmp_path, "core")
