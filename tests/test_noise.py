import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402
from measure.ngspice_data import read, write  # noqa: E402
from measure.operating_point import write_levels  # noqa: E402
import printed  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C
FREQUENCY = np.logspace(1, 4, 31)


def figures(capsys, path):
    return printed.figures(capsys, noise.main, path)


def fails(capsys, path):
    return printed.fails(capsys, noise.main, path)


def thermal(resistance):
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance)


def noise_file(path, devices, gain=2.0, parts=None):
    """A noise1 plot from input-referred device densities (name to V/rtHz, flat or per point)."""
    vectors = {}
    total = 0
    for name, density in devices.items():
        output = gain * density * np.ones(len(FREQUENCY))
        vectors[f"onoise_{name}"] = output
        total = total + output ** 2
        for part, share in (parts or {}).get(name, {}).items():
            vectors[f"onoise_{name}_{part}"] = np.sqrt(share) * output
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / gain
    write(path, "frequency", FREQUENCY, dict(sorted(vectors.items())))
    return path


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path / "levels.txt", [("noise", None, 1.73, 1.657, 3.3)])


# REAL NGSPICE OUTPUT
def test_divider_resistors_give_4ktr(capsys):
    result, names = figures(capsys, CASES / "noise_divider.dat")
    assert names == ["r1", "xr2", "r3"]
    assert result["top1_nv"] == pytest.approx(thermal(1e3) * 1e9, rel=0.002)  # 4.07 nV/rtHz
    assert result["top3_nv"] == pytest.approx(thermal(10e3) * 1e9 / 10, rel=0.002)
    assert result["budget_error_pct"] == pytest.approx(0, abs=0.01)
    assert result["en_1k_nv"] == pytest.approx(result["budget_sum_nv"], rel=1e-4)


def test_divider_rsil_is_as_noisy_as_its_resistance(capsys):
    table = read(CASES / "noise_divider.dat", starts=noise.NAME_STARTS)
    index = np.argmin(abs(table.scale - 1e3))
    gain = table.vector("onoise_spectrum")[index] / table.vector("inoise_spectrum")[index]
    parallel = 1e3 * gain / (1 - gain)
    rsil = 1 / (1 / parallel - 1 / 10e3)
    result, _ = figures(capsys, CASES / "noise_divider.dat")
    assert result["top2_nv"] == pytest.approx(thermal(rsil) * 1e3 / rsil * 1e9, rel=0.002)


def test_budget_csv_in_run_folder(tmp_path, capsys):
    figures(capsys, CASES / "noise_divider.dat")
    with open(tmp_path / "noise_budget.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["instance"] for row in rows] == ["r1", "xr2", "r3"]
    assert sum(float(row["share_pct"]) for row in rows) == pytest.approx(100, abs=0.05)


def test_run_folder_from_environment(tmp_path):
    (tmp_path / "noise.dat").write_text((CASES / "noise_divider.dat").read_text())
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "top1_nv = 4.07" in result.stdout


# KNOWN ANSWERS
def test_known_resistor_and_factor_of_two(tmp_path, capsys):
    devices = {"r1": thermal(1e3), "r2": 2e-9, "r3": 1e-9}
    result, _ = figures(capsys, noise_file(tmp_path / "noise.dat", devices))
    assert result["top1_nv"] == pytest.approx(4.0714, abs=0.001)

    doubled = noise_file(tmp_path / "doubled.dat", devices)
    text = doubled.read_text().splitlines()
    header = text[0].split()
    column = header.index("onoise_r1")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = f"{2 * float(row[column]):.8e}"
    doubled.write_text(text[0] + "\n" + "\n".join(" " + "  ".join(row) for row in rows) + "\n")
    assert "budget adds" in fails(capsys, doubled)


def test_power_written_as_amplitude_fails(tmp_path, capsys):
    path = noise_file(tmp_path / "noise.dat", {"r1": thermal(1e3), "r2": 2e-9, "r3": 1e-9})
    table = read(path, starts=noise.NAME_STARTS)
    vectors = {name: values ** 2 if name.startswith("onoise_r") else values
               for name, values in table.columns}
    write(path, "frequency", table.scale, vectors)
    fails(capsys, path)


@pytest.mark.parametrize("values", [(3e-9, 2e-9, 1e-9), (1e-9, 2e-9, 3e-9)])
def test_top_three_in_either_order(tmp_path, capsys, values):
    devices = dict(zip(["ra", "rb", "rc"], values))
    devices["rd"] = 0.5e-9
    result, names = figures(capsys, noise_file(tmp_path / "noise.dat", devices))
    expected = sorted(devices, key=devices.get, reverse=True)[:3]
    assert names == expected
    assert [result[f"top{rank}_nv"] for rank in (1, 2, 3)] == pytest.approx([3, 2, 1], abs=1e-4)


def test_kit_devices_group_by_instance(tmp_path, capsys):
    devices = {"q.xdut.xq1.qnpn13g2": 3e-9, "r.xdut.xq1.rsub": 4e-9,
               "n.xdut.xm1.nsg13_hv_nmos": 4e-9, "n.xdut.xr1.nr1": 1e-9, "r.xdut.rwire": 0.1e-9}
    parts = {"n.xdut.xm1.nsg13_hv_nmos": {"flicker": 0.64, "idid": 0.36},
             "n.xdut.xr1.nr1": {"body thermal noise": 0.9, "end 1 resistance thermal noise": 0.1}}
    result, names = figures(capsys, noise_file(tmp_path / "noise.dat", devices, parts=parts))
    assert names == ["xdut.xq1", "xdut.xm1", "xdut.xr1"]
    assert result["top1_nv"] == pytest.approx(5, abs=1e-4)
    assert noise.instance("r.xdut.rwire") == "xdut.rwire"
    assert noise.instance("r1") == "r1"


def test_flicker_interpolates_log_log(tmp_path, capsys):
    flicker = 40e-9 * np.sqrt(100 / FREQUENCY)
    devices = {"n.xm1.nsg13_hv_nmos": flicker, "r1": 1e-9, "r2": 0.5e-9}
    path = noise_file(tmp_path / "noise.dat", devices)
    result, _ = figures(capsys, path)
    assert result["en_100_nv"] == pytest.approx(np.sqrt(40 ** 2 + 1 + 0.25), rel=1e-4)
    assert result["en_1k_nv"] == pytest.approx(np.sqrt(40 ** 2 / 10 + 1 + 0.25), rel=1e-3)


# REFUSED INPUTS
def test_parts_that_do_not_add_fail(tmp_path, capsys):
    parts = {"r1": {"thermal": 1.0, "1overf": 0.5}}
    path = noise_file(tmp_path / "noise.dat", {"r1": 4e-9, "r2": 2e-9, "r3": 1e-9}, parts=parts)
    assert "parts of r1" in fails(capsys, path)


def test_no_device_vectors_fails(tmp_path, capsys):
    path = tmp_path / "noise.dat"
    write(path, "frequency", FREQUENCY, {"inoise_spectrum": np.full(31, 1e-9),
                                         "onoise_spectrum": np.full(31, 2e-9)})
    assert "points-per-summary" in fails(capsys, path)


def test_fewer_than_three_sources_fails(tmp_path, capsys):
    fails(capsys, noise_file(tmp_path / "noise.dat", {"r1": 4e-9, "r2": 2e-9}))


def test_sweep_without_100_hz_fails(tmp_path, capsys):
    path = noise_file(tmp_path / "noise.dat", {"r1": 4e-9, "r2": 2e-9, "r3": 1e-9})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[12:]) + "\n")
    assert "outside the sweep" in fails(capsys, path)


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in fails(capsys, tmp_path / "none.dat")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "noise.dat"
    lines = (CASES / "noise_divider.dat").read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [lines[10][:100]] + lines[11:]) + "\n")
    fails(capsys, path)
    path.write_text("\n".join([lines[0].replace("onoise_r3 ", "")] + lines[1:]) + "\n")
    fails(capsys, path)


# BENCH SENSOR
def sensor_figures(capsys, folder, sensor_density):
    main = noise_file(folder / "noise.dat", {"r1": thermal(1e3), "r2": 2e-9, "r3": 1e-9})
    noise_file(folder / "sensor.dat", {"xq1": sensor_density, "xmr1": 2e-9, "r3": 1e-9})
    return printed.figures(capsys, noise.main, main, "--sensor", "sensor.dat")


def test_sensor_totals_and_largest(tmp_path, capsys):
    result, _ = sensor_figures(capsys, tmp_path, 30e-9)
    assert result["sensor_1k_nv"] == pytest.approx(np.sqrt(30 ** 2 + 2 ** 2 + 1), rel=1e-3)
    assert result["sensor_10k_nv"] == pytest.approx(result["sensor_1k_nv"], rel=1e-3)
    assert result["sensor_top1_nv"] == pytest.approx(30, rel=1e-3)
    assert result["en_1k_nv"] == pytest.approx(np.sqrt(4.0714 ** 2 + 4 + 1), rel=1e-3)
    assert (tmp_path / "noise_sensor_budget.csv").exists()


def test_sensor_falls_as_one_over_f(tmp_path, capsys):
    flicker = 30e-9 * np.sqrt(1e3 / FREQUENCY)
    result, _ = sensor_figures(capsys, tmp_path, flicker)
    assert result["sensor_10k_nv"] < result["sensor_1k_nv"] / 2.5


def test_missing_sensor_file_fails(tmp_path, capsys):
    main = noise_file(tmp_path / "noise.dat", {"r1": thermal(1e3), "r2": 2e-9, "r3": 1e-9})
    printed.fails(capsys, noise.main, main, "--sensor", "absent.dat")
