import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sfdr  # noqa: E402
from measure.ngspice_data import write  # noqa: E402
from measure.operating_point import write_levels  # noqa: E402
import printed  # noqa: E402

FREQUENCY = 10e3
STEP = 1e-6  # 100 samples a period

def figures(capsys, *argv):
    return printed.figures(capsys, sfdr.main, *argv)[0]


def fails(capsys, *argv):
    return printed.fails(capsys, sfdr.main, *argv)


def record(path, harmonics, periods=6, frequency=FREQUENCY, step=STEP, offset=0.0, tail=0.0,
           levels=(("tran", None, 1.73, 1.657, 3.3),)):
    """A tone of 0.2 V with harmonics given as {order: level in dBc}, and a tail decaying
    with the sensor network's 10 ms."""
    time = np.arange(int(round(periods / (frequency * step))) + 1) * step
    signal = offset + tail * np.exp(-time / 10e-3) + 0.2 * np.sin(2 * np.pi * frequency * time)
    for order, level in harmonics.items():
        signal += 0.2 * 10 ** (level / 20) * np.sin(2 * np.pi * order * frequency * time + 0.3 * order)
    write(path, "time", time, {"v(outp,outn)": signal})
    write_levels(path.parent / "levels.txt", list(levels))
    return path


# KNOWN ANSWERS
def test_third_harmonic_at_80_dbc(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {2: -100, 3: -80})
    result = figures(capsys, "--freq", FREQUENCY, "--periods", 4, path)
    assert result["sfdr_db"] == pytest.approx(80, abs=0.1)
    assert result["hd3_db"] == pytest.approx(80, abs=0.1)
    assert result["hd2_db"] == pytest.approx(100, abs=0.1)
    assert result["spur_order"] == 3
    assert result["dead_analyses"] == 0


def test_double_harmonic_moves_six_db(tmp_path, capsys):
    small = figures(capsys, "--freq", FREQUENCY, "--periods", 4, record(tmp_path / "a.dat", {3: -80}))
    large = figures(capsys, "--freq", FREQUENCY, "--periods", 4,
                    record(tmp_path / "b.dat", {3: -80 + 20 * np.log10(2)}))
    assert small["sfdr_db"] - large["sfdr_db"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("levels, larger", [((-75, -85), "hd2_db"), ((-85, -75), "hd3_db")])
def test_larger_spur_sets_sfdr(tmp_path, capsys, levels, larger):
    path = record(tmp_path / "sfdr.dat", {2: levels[0], 3: levels[1]})
    result = figures(capsys, "--freq", FREQUENCY, "--periods", 4, path)
    assert result["sfdr_db"] == pytest.approx(75, abs=0.1)
    assert result[larger] == pytest.approx(75, abs=0.1)
    assert result["hd2_db"] == pytest.approx(-levels[0], abs=0.1)
    assert result["hd3_db"] == pytest.approx(-levels[1], abs=0.1)
    assert result["spur_order"] == int(larger[2])


def test_spur_below_fundamental_counts_and_dc_does_not(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {0.5: -70, 3: -80}, offset=0.5)
    result = figures(capsys, "--freq", FREQUENCY, "--periods", 4, path)
    assert result["sfdr_db"] == pytest.approx(70, abs=0.1)
    assert result["hd3_db"] == pytest.approx(80, abs=0.1)
    assert result["spur_order"] == 0


def test_start_up_tail_is_no_harmonic(tmp_path, capsys):
    # 300 uV of the sensor network's tail at the output, as the sfdr bench gave from a zero
    # phase, sits near -94 dB in the first bin, over an HD3 of -100 dBc
    path = record(tmp_path / "sfdr.dat", {3: -100}, tail=300e-6)
    result = figures(capsys, "--freq", FREQUENCY, "--periods", 4, path)
    assert 85 < result["sfdr_db"] < 98
    assert result["spur_order"] == 0
    assert result["hd3_db"] == pytest.approx(100, abs=1)
    settled = figures(capsys, "--freq", FREQUENCY, "--periods", 4,
                      record(tmp_path / "settled.dat", {3: -100}))
    assert settled["spur_order"] == 3
    assert settled["sfdr_db"] == pytest.approx(100, abs=0.1)


# NAMED TONES
@pytest.mark.parametrize("levels", [(-70, -80), (-80, -70)])
def test_each_tone_keeps_its_own_figures(tmp_path, capsys, monkeypatch, levels):
    record(tmp_path / "sfdr_200k.dat", {3: levels[0]}, frequency=200e3, step=1e-8, periods=3)
    record(tmp_path / "sfdr_fs_100k.dat", {2: levels[1]}, frequency=100e3, step=1e-8, periods=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = figures(capsys, "--tone", "200k", 200e3, 2, "--tone", "fs_100k", 100e3, 2)
    assert result["sfdr_200k_db"] == pytest.approx(-levels[0], abs=0.1)
    assert result["hd3_200k_db"] == pytest.approx(-levels[0], abs=0.1)
    assert result["spur_order_200k"] == 3
    assert result["sfdr_fs_100k_db"] == pytest.approx(-levels[1], abs=0.1)
    assert result["hd2_fs_100k_db"] == pytest.approx(-levels[1], abs=0.1)
    assert result["spur_order_fs_100k"] == 2
    assert "sfdr_db" not in result
    assert result["dead_analyses"] == 0


def test_tone_on_a_dead_point_counts(tmp_path, capsys, monkeypatch):
    levels = [("sfdr_200k", None, 1.73, 1.657, 3.3), ("fs_100k", None, 0.40, 1.657, 3.3)]
    record(tmp_path / "sfdr_200k.dat", {3: -70}, frequency=200e3, step=1e-8, periods=3,
           levels=levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result, names = printed.figures(capsys, sfdr.main, "--tone", "200k", 200e3, 2)
    assert result["dead_analyses"] == 1
    assert names == ["fs_100k:"]


def test_missing_tone_fails(tmp_path, capsys, monkeypatch):
    record(tmp_path / "sfdr_200k.dat", {3: -70}, frequency=200e3, step=1e-8, periods=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert "cannot read" in fails(capsys, "--tone", "200k", 200e3, 2, "--tone", "fs_100k", 100e3, 2)


def test_garbled_tone_fails(tmp_path, capsys, monkeypatch):
    record(tmp_path / "sfdr_200k.dat", {3: -70}, frequency=200e3, step=1e-8, periods=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert "not numbers" in fails(capsys, "--tone", "200k", "200k", 2)
    fails(capsys, "--tone", "200k", 200e3)


def test_frequency_without_periods_fails(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {3: -80})
    fails(capsys, "--freq", FREQUENCY, path)
    fails(capsys, path)


def test_run_folder_from_environment(tmp_path):
    record(tmp_path / "sfdr.dat", {3: -80})
    result = subprocess.run([sys.executable, "-m", "measure.sfdr", "--freq", "10e3", "--periods", "4"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "sfdr_db = 80" in result.stdout


# REFUSED INPUTS
def test_non_coherent_record_fails(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {3: -80})
    assert "not coherent" in fails(capsys, "--freq", 10.1e3, "--periods", 4, path)


def test_non_uniform_step_fails(tmp_path, capsys):
    path = tmp_path / "sfdr.dat"
    time = np.sort(np.concatenate([np.arange(601) * STEP, [0.5 * STEP]]))
    write(path, "time", time, {"v(outp,outn)": np.sin(2 * np.pi * FREQUENCY * time)})
    assert "linearize" in fails(capsys, "--freq", FREQUENCY, "--periods", 4, path)


def test_record_shorter_than_periods_fails(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {3: -80}, periods=3)
    fails(capsys, "--freq", FREQUENCY, "--periods", 4, path)


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in fails(capsys, "--freq", FREQUENCY, "--periods", 4, tmp_path / "none.dat")


def test_garbled_file_fails(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {3: -80})
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:20]
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "--freq", FREQUENCY, "--periods", 4, path)
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    fails(capsys, "--freq", FREQUENCY, "--periods", 4, path)


def test_file_without_header_fails(tmp_path, capsys):
    path = record(tmp_path / "sfdr.dat", {3: -80})
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert "wr_vecnames" in fails(capsys, "--freq", FREQUENCY, "--periods", 4, path)
