import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import loop  # noqa: E402
from measure.ngspice_data import write  # noqa: E402
from measure.operating_point import write_levels  # noqa: E402
import printed  # noqa: E402

FREQUENCY = np.logspace(1, 9, 401)  # 50 points a decade

def figures(capsys, path):
    return printed.figures(capsys, loop.main, path)[0]


def fails(capsys, path):
    return printed.fails(capsys, loop.main, path)


def two_poles(margin, unity=1e6, pole1=1e3):
    """T with two poles, crossing 1 at unity with the given phase margin."""
    pole2 = unity / np.tan(np.radians(180 - margin) - np.arctan(unity / pole1))
    shape = lambda frequency: (1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2)
    return abs(shape(unity)) / shape(FREQUENCY)


def probe(gain, ratio):
    """tv and ti seen through a break where driving over loaded impedance is ratio."""
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


IMPEDANCE_RATIO = 0.3 * (1 + 1j * FREQUENCY / 3e6)  # output capacitance loads the break


def write_probe(path, tv, ti, frequency=FREQUENCY):
    write(path, "frequency", frequency, {"tv": tv, "ti": ti})
    write_levels(path.parent / "levels.txt", [("tv", None, 1.73, 1.657, 3.3), ("ti", None, 1.73, 1.657, 3.3)])
    return path


# KNOWN ANSWERS
def test_two_poles_at_60_degrees(tmp_path, capsys):
    path = write_probe(tmp_path / "loop.dat", *probe(two_poles(60), IMPEDANCE_RATIO))
    result = figures(capsys, path)
    assert result["pm_deg"] == pytest.approx(60, abs=0.5)
    assert result["ugf_mhz"] == pytest.approx(1, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(abs(two_poles(60)[0])), abs=0.01)
    assert result["crossings"] == 1
    assert result["dead_analyses"] == 0


def test_voltage_injection_alone_is_wrong_here():
    tv, _ = probe(two_poles(60), IMPEDANCE_RATIO)
    assert abs(loop.margin_figures(FREQUENCY, tv)["pm_deg"] - 60) > 2


def test_ideal_current_injection_reduces_to_tv(tmp_path, capsys):
    tv = two_poles(45) * (1 + 0.1j * FREQUENCY / 1e7)
    assert np.array_equal(loop.loop_gain(tv, np.full(len(tv), np.inf)), tv)
    path = write_probe(tmp_path / "loop.dat", tv, np.full(len(tv), 1e15 + 0j))
    assert figures(capsys, path)["pm_deg"] == pytest.approx(loop.margin_figures(FREQUENCY, tv)["pm_deg"],
                                                           abs=1e-3)


@pytest.mark.parametrize("margins, worst_at", [((40, 70), 1e3), ((70, 40), 1e5)])
def test_worst_of_several_crossings(tmp_path, capsys, margins, worst_at):
    frequency = np.logspace(2, 6, 201)
    decade = np.log10(frequency)
    level = -20 * (decade - 3) * (decade - 4) * (decade - 5)  # crosses 0 dB at 1, 10 and 100 kHz
    margin = np.interp(decade, [2, 3, 4, 5], [170, margins[0], 90, margins[1]])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(margin - 180))
    path = write_probe(tmp_path / "loop.dat", *probe(gain, 0.3), frequency)
    result = figures(capsys, path)
    assert result["crossings"] == 3
    assert result["pm_deg"] == pytest.approx(40, abs=0.5)
    assert result["ugf_mhz"] * 1e6 == pytest.approx(worst_at, rel=0.01)


def test_run_folder_from_environment(tmp_path):
    write_probe(tmp_path / "loop.dat", *probe(two_poles(60), IMPEDANCE_RATIO))
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "pm_deg = 60" in result.stdout


def test_dead_run_is_counted(tmp_path, capsys):
    path = write_probe(tmp_path / "loop.dat", *probe(two_poles(60), IMPEDANCE_RATIO))
    write_levels(tmp_path / "levels.txt", [("tv", None, 1.73, 1.657, 3.3), ("ti", None, 1.73, 0.2, 3.3)])
    assert figures(capsys, path)["dead_analyses"] == 1


# REFUSED INPUTS
def test_no_crossing_fails(tmp_path, capsys):
    gain = 1e3 / (1 + 1j * FREQUENCY / 1e3) * 1e6  # above 1 across the whole sweep
    assert "never crosses" in fails(capsys, write_probe(tmp_path / "loop.dat", *probe(gain, IMPEDANCE_RATIO)))


def test_inverted_loop_fails(tmp_path, capsys):
    path = write_probe(tmp_path / "loop.dat", *probe(-two_poles(60), IMPEDANCE_RATIO))
    assert "negative feedback" in fails(capsys, path)


def test_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "loop.dat"
    write(path, "frequency", FREQUENCY, {"tv": probe(two_poles(60), IMPEDANCE_RATIO)[0]})
    assert "no vector ti" in fails(capsys, path)


def test_real_vectors_fail(tmp_path, capsys):
    tv, ti = probe(two_poles(60), IMPEDANCE_RATIO)
    path = write_probe(tmp_path / "loop.dat", abs(tv), abs(ti))
    assert "complex" in fails(capsys, path)


def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, tmp_path / "none.dat")


def test_garbled_file_fails(tmp_path, capsys):
    path = write_probe(tmp_path / "loop.dat", *probe(two_poles(60), IMPEDANCE_RATIO))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e+0", "e+", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, path)
    path.write_text("\n".join(lines[:50] + [lines[50][:40]]) + "\n")
    fails(capsys, path)
