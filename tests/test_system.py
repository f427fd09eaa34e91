import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import system  # noqa: E402
from measure.ngspice_data import write  # noqa: E402
import printed  # noqa: E402

FREQUENCY = 10e3
STEP = 100e-9
WINDOWS = [(20e-6, 1), (240e-6, 2), (460e-6, 5), (680e-6, 10)]


def figures(capsys, words):
    return printed.figures(capsys, system.main, *words)[0]


def fails(capsys, words):
    return printed.fails(capsys, system.main, *words)


def record(folder, errors_db, amplitude=0.0187, sign=1, noise=0.0, name="system.dat"):
    """A tone whose gain steps through the four settings, each with its error in dB."""
    time = np.arange(0, 900e-6 + STEP / 2, STEP)
    tone = amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    gain = np.zeros_like(time)
    for (start, nominal), error in zip(WINDOWS, errors_db):
        gain[time >= start - 10e-6] = sign * nominal * 10 ** (error / 20)
    rng = np.random.default_rng(7)
    output = gain * tone + 0.01 + noise * rng.standard_normal(len(time))
    path = folder / name
    write(path, "time", time, {"v(inp,inn)": tone, "v(outp,outn)": output})
    return path


def arguments(path, windows=WINDOWS):
    words = ["--freq", "10e3", "--periods", "2"]
    for start, nominal in windows:
        words += ["--window", f"{start}:{nominal}"]
    return words + [str(path)]


def test_known_errors(tmp_path, capsys):
    values = figures(capsys, arguments(record(tmp_path, [0.01, -0.02, 0.03, -0.05])))
    assert values["gain_err_db_g1"] == pytest.approx(0.01, abs=1e-4)
    assert values["gain_err_db_g2"] == pytest.approx(-0.02, abs=1e-4)
    assert values["gain_err_db_g5"] == pytest.approx(0.03, abs=1e-4)
    assert values["gain_err_db_g10"] == pytest.approx(-0.05, abs=1e-4)


def test_factor_of_two_shows(tmp_path, capsys):
    values = figures(capsys, arguments(record(tmp_path, [20 * np.log10(2), 0, 0, 0])))
    assert values["gain_err_db_g1"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("errors, worst", [([0.08, 0.01, 0, -0.02], 0.08),
                                           ([-0.02, 0, 0.01, 0.08], 0.08),
                                           ([0.03, -0.09, 0.02, 0], 0.09)])
def test_worst_in_either_order(tmp_path, capsys, errors, worst):
    values = figures(capsys, arguments(record(tmp_path, errors)))
    assert values["gain_err_db"] == pytest.approx(worst, abs=1e-4)


def test_noise_averages_out(tmp_path, capsys):
    values = figures(capsys, arguments(record(tmp_path, [0, 0, 0, 0], noise=1e-4)))
    assert values["gain_err_db"] < 0.01


def test_inverted_output_fails(tmp_path, capsys):
    assert "inverted" in fails(capsys, arguments(record(tmp_path, [0, 0, 0, 0], sign=-1)))


def test_window_outside_record_fails(tmp_path, capsys):
    path = record(tmp_path, [0, 0, 0, 0])
    assert "outside" in fails(capsys, arguments(path, WINDOWS + [(800e-6, 10)]))


def test_no_tone_fails(tmp_path, capsys):
    path = record(tmp_path, [0, 0, 0, 0], noise=0.5)
    assert "not a clean tone" in fails(capsys, arguments(path))


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in fails(capsys, arguments(tmp_path / "absent.dat"))


def test_garbled_file_fails(tmp_path, capsys):
    path = record(tmp_path, [0, 0, 0, 0])
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:20]
    path.write_text("\n".join(lines) + "\n")
    assert "fields" in fails(capsys, arguments(path))
