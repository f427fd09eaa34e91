import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import gain  # noqa: E402
from measure.ngspice_data import write  # noqa: E402
from measure.operating_point import write_levels  # noqa: E402
import printed  # noqa: E402

SETTINGS = (1, 2, 5, 10)

def figures(capsys, folder):
    return printed.figures(capsys, gain.main, folder)[0]


def fails(capsys, folder):
    return printed.fails(capsys, gain.main, folder)


def write_settings(folder, errors_db, frequency=(10e3,), pole=None, sign=1):
    """One file a setting, holding its nominal gain with the given error in dB."""
    frequency = np.asarray(frequency)
    for setting, error in zip(SETTINGS, errors_db):
        value = sign * setting * 10 ** (error / 20) * np.ones(len(frequency), dtype=complex)
        if pole:
            value = value / (1 + 1j * frequency / pole) * abs(1 + 1j * 10e3 / pole)
        write(folder / f"gain_g{setting}.dat", "frequency", frequency, {"gain": value})
    write_levels(folder / "levels.txt", [(f"g{setting}", setting, 1.73, 1.657, 3.3) for setting in SETTINGS])
    return folder


# KNOWN ANSWERS
def test_known_errors(tmp_path, capsys):
    errors = (0.01, -0.02, 0.03, -0.05)
    result = figures(capsys, write_settings(tmp_path, errors))
    for setting, error in zip(SETTINGS, errors):
        assert result[f"err_db_g{setting}"] == pytest.approx(error, abs=1e-5)
    assert result["err_db"] == pytest.approx(0.05, abs=1e-5)
    assert result["dead_analyses"] == 0


def test_exact_ratios_give_zero(tmp_path, capsys):
    result = figures(capsys, write_settings(tmp_path, (0, 0, 0, 0)))
    assert result["err_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.08, 0.01, 0.01, 0.01), (0.01, 0.01, 0.01, 0.08)])
def test_worst_error_in_either_order(tmp_path, capsys, errors):
    assert figures(capsys, write_settings(tmp_path, errors))["err_db"] == pytest.approx(0.08, abs=1e-5)


@pytest.mark.parametrize("errors", [(0.0, -0.09, 0.06, 0.0), (0.0, 0.06, -0.09, 0.0)])
def test_larger_negative_error_wins(tmp_path, capsys, errors):
    assert figures(capsys, write_settings(tmp_path, errors))["err_db"] == pytest.approx(0.09, abs=1e-5)


def test_sweep_is_interpolated_at_10_khz(tmp_path, capsys):
    sweep = np.logspace(3.05, 5.05, 21)  # no point at 10 kHz
    result = figures(capsys, write_settings(tmp_path, (0.01, 0.02, 0.03, 0.04), sweep, pole=300e3))
    assert result["err_db_g10"] == pytest.approx(0.04, abs=1e-3)


def test_run_folder_from_environment(tmp_path):
    write_settings(tmp_path, (0.01, -0.02, 0.03, -0.05))
    result = subprocess.run([sys.executable, "-m", "measure.gain"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "err_db = 0.05" in result.stdout


def test_dead_setting_is_counted(tmp_path, capsys):
    write_settings(tmp_path, (0, 0, 0, 0))
    write_levels(tmp_path / "levels.txt", [(f"g{setting}", setting, 1.73, 1.657, 3.3) for setting in (1, 2, 5)]
                 + [("g10", 10, 0.46, 1.657, 3.3)])
    assert figures(capsys, tmp_path)["dead_analyses"] == 1


# REFUSED INPUTS
def test_missing_levels_fail(tmp_path, capsys):
    write_settings(tmp_path, (0, 0, 0, 0))
    (tmp_path / "levels.txt").unlink()
    assert "levels.txt" in fails(capsys, tmp_path)


def test_missing_setting_fails(tmp_path, capsys):
    write_settings(tmp_path, (0, 0, 0, 0))
    (tmp_path / "gain_g5.dat").unlink()
    assert "gain_g5.dat" in fails(capsys, tmp_path)


def test_garbled_file_fails(tmp_path, capsys):
    write_settings(tmp_path, (0, 0, 0, 0))
    path = tmp_path / "gain_g2.dat"
    path.write_text(path.read_text().replace("2.00000000e+00", "2.00000000e+0"))
    fails(capsys, tmp_path)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    fails(capsys, tmp_path)


def test_point_away_from_10_khz_fails(tmp_path, capsys):
    write_settings(tmp_path, (0, 0, 0, 0), frequency=(20e3,))
    fails(capsys, tmp_path)
    write_settings(tmp_path, (0, 0, 0, 0), frequency=(20e3, 30e3))
    assert "outside the sweep" in fails(capsys, tmp_path)


def test_inverted_output_fails(tmp_path, capsys):
    assert "inverted" in fails(capsys, write_settings(tmp_path, (0, 0, 0, 0), sign=-1))


def test_magnitude_only_fails(tmp_path, capsys):
    write_settings(tmp_path, (0, 0, 0, 0))
    write(tmp_path / "gain_g1.dat", "frequency", [10e3], {"gain": np.array([1.0])})
    assert "complex" in fails(capsys, tmp_path)
