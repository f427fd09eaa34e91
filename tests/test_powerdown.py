import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import powerdown  # noqa: E402
from measure.ngspice_data import write  # noqa: E402
from measure.operating_point import write_levels  # noqa: E402
import printed  # noqa: E402

FREQUENCY = 100e3
STEP = 20e-9
RISE, FALL, END = 20e-6, 50e-6, 130e-6
RTL = ROOT / "tests" / "cases" / "powerdown_gainctl.sv"  # WAKE_CYCLES = 2500, 50 us
LIVE = ("tran", 10, 1.69, 1.65, 3.3)


def record(folder, bad=((0, 12e-6),), gain=10.0, settled_db=0.0, current=0.45e-6,
           current_slope=0.0, levels=(LIVE,), pd_pulses=((RISE, FALL),), name="powerdown.dat"):
    """A 100 kHz tone at gain 10 that pd cuts between RISE and FALL. After the fall the gain
    is half its value in each (start, stop) span from the fall and settled_db off elsewhere,
    and the input carries a slow offset and slope, as after a wake-up."""
    time = np.arange(0, END + STEP / 2, STEP)
    tone = 0.0187 * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    inputs = tone + 0.002 + 40.0 * (time - 60e-6) * (time > FALL)
    pd = np.zeros_like(time)
    for start, stop in pd_pulses:
        pd[(time >= start) & (time < stop)] = 1.2
    scale = np.where(time < RISE, gain, gain * 10 ** (settled_db / 20))
    scale[(time >= RISE) & (time < FALL)] = 0.001
    for start, stop in bad:
        scale[(time >= FALL + start) & (time < FALL + stop)] *= 0.5
    outputs = scale * tone + 0.003 - 25.0 * (time - 60e-6) * (time > FALL)

    # SUPPLY CURRENT
    # 425 uA running, and in power-down a settling tail, a ripple at the tone and a slope
    supply = np.full_like(time, 425e-6)
    down = (time >= RISE) & (time < FALL)
    since = time[down] - RISE
    supply[down] = (current + 3e-6 * np.exp(-since / 1e-6) + current_slope * since
                    + 6e-9 * np.sin(2 * np.pi * FREQUENCY * time[down]))
    path = folder / name
    write(path, "time", time, {"v(inp,inn)": inputs, "v(outp,outn)": outputs, "v(pd)": pd,
                               "avdd_a": supply})
    write_levels(folder / "levels.txt", list(levels))
    return path


def figures(capsys, path, rtl=RTL):
    return printed.figures(capsys, powerdown.main, "--freq", FREQUENCY, "--rtl", rtl, path)[0]


def fails(capsys, path, rtl=RTL):
    return printed.fails(capsys, powerdown.main, "--freq", FREQUENCY, "--rtl", rtl, path)


# KNOWN ANSWERS
def test_wake_after_a_known_time(tmp_path, capsys):
    result = figures(capsys, record(tmp_path))
    assert result["wake_us"] == pytest.approx(12, abs=0.51)
    assert result["pd_current_ua"] == pytest.approx(0.45, abs=1e-3)
    assert abs(result["pd_current_drift_ua"]) < 1e-3
    assert result["wake_cycles"] == 2500
    assert result["wake_margin_us"] == pytest.approx(50 - result["wake_us"], abs=1e-9)
    assert result["dead_analyses"] == 0


def test_twice_the_wake_time_shows(tmp_path, capsys):
    result = figures(capsys, record(tmp_path, bad=((0, 24e-6),)))
    assert result["wake_us"] == pytest.approx(24, abs=0.51)
    assert result["wake_margin_us"] == pytest.approx(26, abs=0.51)


def test_wake_beyond_the_count_gives_a_negative_margin(tmp_path, capsys):
    rtl = tmp_path / "gainctl.sv"
    rtl.write_text("module gainctl #(\n    parameter int WAKE_CYCLES = 400\n) ();\nendmodule\n")
    result = figures(capsys, record(tmp_path), rtl=rtl)
    assert result["wake_us"] == pytest.approx(12, abs=0.51)
    assert result["wake_margin_us"] == pytest.approx(8 - result["wake_us"], abs=1e-9)


@pytest.mark.parametrize("bad, expected", [(((0, 10e-6), (30e-6, 31e-6)), 31),
                                           (((0, 1e-6), (20e-6, 30e-6)), 30)])
def test_the_last_excursion_sets_the_wake(tmp_path, capsys, bad, expected):
    result = figures(capsys, record(tmp_path, bad=bad))
    assert result["wake_us"] == pytest.approx(expected, abs=0.51)


def test_small_settled_error_passes(tmp_path, capsys):
    result = figures(capsys, record(tmp_path, settled_db=0.05))
    assert result["wake_us"] == pytest.approx(12, abs=0.51)


def test_gain_that_never_settles_fails(tmp_path, capsys):
    assert "has not finished" in fails(capsys, record(tmp_path, settled_db=0.2))


def test_wake_too_late_for_the_record_fails(tmp_path, capsys):
    assert "does not hold" in fails(capsys, record(tmp_path, bad=((0, 60e-6),)))


# SUPPLY CURRENT
def test_current_doubles(tmp_path, capsys):
    result = figures(capsys, record(tmp_path, current=0.9e-6))
    assert result["pd_current_ua"] == pytest.approx(0.9, abs=1e-3)


def test_current_still_moving_fails(tmp_path, capsys):
    assert "still moving" in fails(capsys, record(tmp_path, current_slope=-5e-9 / 1e-6))


# OPERATING POINT
@pytest.mark.parametrize("levels, gain", [(("tran", 10, 1.30, 1.65, 3.3), 10.0), (LIVE, 7.0)])
def test_dead_start_counts(tmp_path, capsys, levels, gain):
    result, names = printed.figures(capsys, powerdown.main, "--freq", FREQUENCY, "--rtl", RTL,
                                    record(tmp_path, levels=(levels,), gain=gain))
    assert result["dead_analyses"] == 1
    assert names == ["tran:"]


# WAKE_CYCLES
@pytest.mark.parametrize("text, count", [("    parameter int WAKE_CYCLES = 700,\n", 700),
                                         ("parameter int WAKE_CYCLES=64  // 1.28 us\n", 64)])
def test_wake_cycles_line(tmp_path, text, count):
    path = tmp_path / "gainctl.sv"
    path.write_text("module gainctl #(\n" + text + ") ();\nendmodule\n")
    assert powerdown.wake_cycles(path) == count


@pytest.mark.parametrize("text", ["    parameter int SETTLE_CYCLES = 128\n",
                                  "    // parameter int WAKE_CYCLES = 700\n",
                                  "    parameter int WAKE_CYCLES = 700,\n    parameter int WAKE_CYCLES = 9\n"])
def test_missing_or_repeated_wake_cycles_fails(tmp_path, capsys, text):
    rtl = tmp_path / "gainctl.sv"
    rtl.write_text("module gainctl #(\n" + text + ") ();\nendmodule\n")
    data = tmp_path / "data"
    data.mkdir()
    assert "WAKE_CYCLES" in fails(capsys, record(data), rtl=rtl)


def test_missing_rtl_fails(tmp_path, capsys):
    assert "cannot read" in fails(capsys, record(tmp_path), rtl=tmp_path / "none.sv")


# BROKEN INPUTS
def test_missing_record_fails(tmp_path, capsys):
    assert "cannot read" in fails(capsys, tmp_path / "none.dat")


def test_garbled_record_fails(tmp_path, capsys):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30]
    path.write_text("\n".join(lines) + "\n")
    assert "fields" in fails(capsys, path)


def test_missing_current_fails(tmp_path, capsys):
    path = tmp_path / "powerdown.dat"
    time = np.arange(0, END, STEP)
    write(path, "time", time, {"v(inp,inn)": time, "v(outp,outn)": time, "v(pd)": time})
    assert "avdd_a" in fails(capsys, path)


@pytest.mark.parametrize("pulses", [(), ((RISE, 30e-6), (40e-6, FALL))])
def test_pd_that_does_not_pulse_once_fails(tmp_path, capsys, pulses):
    assert "pd" in fails(capsys, record(tmp_path, pd_pulses=pulses))


def test_missing_levels_fail(tmp_path, capsys):
    path = record(tmp_path)
    (tmp_path / "levels.txt").unlink()
    assert "levels.txt" in fails(capsys, path)
