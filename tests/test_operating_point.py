import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import operating_point  # noqa: E402
from measure.ngspice_data import MeasureError  # noqa: E402
from measure.operating_point import dead_analyses, read_levels, write_levels  # noqa: E402

LIVE = (1.73, 1.657, 3.3)


def levels(tmp_path, rows):
    write_levels(tmp_path / "levels.txt", rows)
    return read_levels(tmp_path / "levels.txt")


# KNOWN ANSWERS
def test_live_points_count_none(tmp_path):
    found = levels(tmp_path, [("g1", 1, *LIVE), ("g10", 10, 1.56, 1.5, 3.0)])
    assert dead_analyses(found, {"g1": 0.9945, "g10": 9.48}) == (0, {})


@pytest.mark.parametrize("row, gain, reason", [
    (("g10", 10, 1.9999, 1.9287, 3.0), 0.04, "input common mode"),
    (("g10", 10, 1.72, 1.929, 3.0), 9.9, "output common mode"),
    (("g10", 10, *LIVE), 0.04, "gain"),
])
def test_dead_point_is_counted(tmp_path, row, gain, reason):
    count, reasons = dead_analyses(levels(tmp_path, [("g1", 1, *LIVE), row]), {"g1": 1, "g10": gain})
    assert count == 1
    assert reason in reasons["g10"][0]


def test_gain_is_not_judged_without_setting(tmp_path):
    assert dead_analyses(levels(tmp_path, [("tv", None, *LIVE)]), {"tv": 1e-3})[0] == 0


def test_figure_from_folder(tmp_path, capsys):
    write_levels(tmp_path / "levels.txt", [("tv", None, *LIVE), ("ti", None, 0.46, 0.2, 3.3)])
    assert operating_point.level_figures(tmp_path, {}) == {"dead_analyses": 1}
    assert capsys.readouterr().out.startswith("# dead ti: input common mode 0.460 V")


# REFUSED INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_levels(tmp_path / "levels.txt")


def test_missing_analysis_or_gain_fails(tmp_path):
    found = levels(tmp_path, [("g1", 1, *LIVE)])
    with pytest.raises(MeasureError, match="no line for g10"):
        dead_analyses(found, {"g1": 1, "g10": 10})
    with pytest.raises(MeasureError, match="no measured gain"):
        dead_analyses(found, {})


@pytest.mark.parametrize("text", [
    "",
    "analysis setting input_cm_v output_cm_v avdd_v\n",
    "g1 1 1.73 1.657 3.3\n",
    "analysis setting input_cm_v output_cm_v avdd_v\ng1 1 1.73 1.657\n",
    "analysis setting input_cm_v output_cm_v avdd_v\ng1 1 1.73 nan 3.3\n",
    "analysis setting input_cm_v output_cm_v avdd_v\ng1 1 1.73 1.657 3.3\ng1 1 1.73 1.657 3.3\n",
    "analysis setting input_cm_v output_cm_v avdd_v\ng1 1 1.73 1.6e 3.3\n",
])
def test_malformed_file_fails(tmp_path, text):
    (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_levels(tmp_path / "levels.txt")
