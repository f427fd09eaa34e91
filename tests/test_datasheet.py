import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

GAIN_CHANGE = ["ready_count", "gain_change_50mhz", "gain_change_taps"]


def values_file(folder, records):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},,layout" for row, where, value in records]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def sample_logs(folder, values, corner="tt", bench="cmrr", figure="output_cm_error_mv"):
    for sample, value in enumerate(values, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = 12.5\n{figure} = {value}\ndead_analyses = 0\n")
    return folder


# ROWS WITH AT CONDITIONS
def test_gain_change_rows_from_a_run(tmp_path):
    # values.csv as signoff sim wrote it for the gain-change bench at slow_cold
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "datasheet_gainstep_values.csv").read_text())
    values = datasheet.read_values(tmp_path)
    rows = datasheet.rows_of(ROOT / "signoff" / "coolina.toml")
    lines, missing = datasheet.table(rows, GAIN_CHANGE, values, tmp_path, "schematic", "test")
    assert missing == []
    assert "no figure" not in "\n".join(lines)
    for name in GAIN_CHANGE:
        figures = [value for where, value in values[name]]
        assert len(figures) == 2
        least, typical, greatest, where = datasheet.spread(values[name])
        assert (least, greatest) == (min(figures), max(figures))
        assert typical is None
        assert where == "slow_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_every_condition(order):
    records = [("slow_cold upward=1", 0.74), ("slow_cold upward=0", 1.9),
               ("slow_hot upward=1", -0.2), ("slow_hot upward=0", 0.9)][::order]
    assert datasheet.spread(records) == (-0.2, None, 1.9, "slow_cold, slow_hot")


def test_spread_of_corners_and_samples():
    corners = [("tt", 2.0), ("slow_cold", 1.0), ("slow_hot", 4.0), ("fast_hot", 3.0)]
    assert datasheet.spread(corners) == (1.0, 2.0, 4.0, "every corner")
    samples = [("tt", 50.0)] + [(f"tt sample {n}", value) for n, value in enumerate([3.0, -1.0, 2.0], 1)]
    assert datasheet.spread(samples) == (-1.0, 2.0, 3.0, "3 samples at tt")
    assert datasheet.spread([]) is None


@pytest.mark.parametrize("where", ["fast_cold_3v0_fast_rc", "tt upward", "slow_cold, upward=1"])
def test_unknown_run_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([(where, 1.0)])


@pytest.mark.parametrize("value", ["", "fast", "nan"])
def test_garbled_value_fails(tmp_path, value):
    values_file(tmp_path, [("power", "tt", 1.355), ("ready_count", "slow_cold upward=1", value)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


# FIGURES WITHOUT A ROW
def test_sampled_spread(tmp_path):
    sample_logs(tmp_path, [4.2, -11.5, 6.8, 0.5, 2.0])
    assert datasheet.sampled(tmp_path, "cmrr", "output_cm_error_mv") == (-11.5, 2.0, 6.8, "5 samples at tt")


def test_sampled_line_follows_its_row(tmp_path):
    sample_logs(tmp_path, [4.2, -11.5, 6.8])
    values = {"output_common_mode": [("tt", 3.1), ("slow_cold", 2.2), ("slow_hot", 6.8), ("fast_hot", 5.5)]}
    rows = datasheet.rows_of(ROOT / "signoff" / "coolina.toml")
    lines, missing = datasheet.table(rows, ["output_common_mode"], values, tmp_path, "extracted", "test")
    assert missing == []
    starts = [index for index, line in enumerate(lines) if line.startswith("   * - ")]
    row, spread = lines[starts[1]:starts[2]], lines[starts[2]:]
    assert row[0].startswith("   * - output common mode less avdd/2 without mismatch")
    assert [line.split("- ", 1)[1] for line in row[1:4]] == ["2.20", "3.10", "6.80"]
    assert spread[0].endswith("(3 samples at tt)")
    assert [line.split("- ", 1)[1] for line in spread[1:6]] == ["-11.5", "4.20", "6.80", "mV", "no row"]


def test_sampled_figure_missing_fails(tmp_path):
    sample_logs(tmp_path, [4.2, 1.0])
    (tmp_path / "spec" / "cmrr" / "tt_sample_2" / "run.log").write_text("offset_mv = 12.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sampled(tmp_path, "cmrr", "output_cm_error_mv")


def test_sampled_figure_twice_or_garbled_fails(tmp_path):
    sample_logs(tmp_path, [4.2])
    log = tmp_path / "spec" / "cmrr" / "tt_sample_1" / "run.log"
    log.write_text("output_cm_error_mv = 1.0\noutput_cm_error_mv = 2.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sampled(tmp_path, "cmrr", "output_cm_error_mv")
    log.write_text("output_cm_error_mv = 1.0.2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sampled(tmp_path, "cmrr", "output_cm_error_mv")


def test_no_samples_fail(tmp_path):
    (tmp_path / "spec" / "cmrr" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sampled(tmp_path, "cmrr", "output_cm_error_mv")
