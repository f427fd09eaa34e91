import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.ngspice_data import MeasureError, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ranges = load("ranges", "tools/ranges.py")
datasheet = load("datasheet", "doc/datasheet.py")
ROWS = ranges.headroom_rows()
IDLE = 45e-6
SLOPE = 72e-6  # A per V of differential output


# SYNTHETIC SWEEPS
def common_mode_sweep(path, setting, biases, gain_db=lambda shift: 0.0,
                      replica=lambda shift: 0.02, margin=lambda shift: 0.3):
    """A sweep as bench/ranges.sp writes it. Each figure is a function of the bias's distance
    from 1.65 V, and the gain is the setting times 10^(gain_db/20)."""
    steps = ranges.FULL_SCALE / 4 / setting * np.arange(-2, 3)
    columns = {name: [] for name in ["bias_v", "input_sweep_v", "input_v", "output_v",
                                     "input_cm_v", "vce_max_v", "vbc_max_v",
                                     "replica_vce_diff_v", "residual_ib_na", "output_cm_error_mv",
                                     "current_m1", "current_m2", "current_m3", "current_m4",
                                     "margin_f1", "margin_kc1"]}
    for bias in biases:
        shift = abs(bias - ranges.BIAS)
        gain = setting * 10 ** (gain_db(shift) / 20)
        for step in steps:
            output = gain * 2 * step
            values = {"bias_v": bias, "input_sweep_v": step, "input_v": 2 * step,
                      "output_v": output, "input_cm_v": bias + 0.04, "vce_max_v": 0.8,
                      "vbc_max_v": 0.3, "replica_vce_diff_v": replica(shift),
                      "residual_ib_na": 4.5, "output_cm_error_mv": 0.7,
                      "current_m1": IDLE + SLOPE * output, "current_m2": IDLE - SLOPE * output,
                      "current_m3": IDLE + SLOPE * output, "current_m4": IDLE - SLOPE * output,
                      "margin_f1": 0.4, "margin_kc1": margin(shift)}
            for name, value in values.items():
                columns[name].append(value)
    write(path, "point", np.arange(len(columns["bias_v"])), columns)
    return path


def output_sweep(path, sign, setting, limit, points=241):
    """Half of an output sweep whose output is limit * tanh(setting * input / limit), so that
    the incremental gain falls 1 % below the setting at exactly a tenth of the limit's
    tanh(atanh(0.1))."""
    level = sign * np.linspace(0, 1.2 / setting, points) / 2
    output = limit * np.tanh(setting * 2 * level / limit)
    write(path, "point", np.arange(points),
          {"input_sweep_v": level, "input_v": 2 * level, "output_v": output})
    return path


def lows(end=0.75):
    return ranges.BIAS - 0.025 * np.arange(0, round((ranges.BIAS - end) / 0.025) + 1)


def highs(end=2.4):
    return ranges.BIAS + 0.025 * np.arange(0, round((end - ranges.BIAS) / 0.025) + 1)


def run_folder(root, corner="tt", start_cm=1.69, transient=(), stopped=(), high_end=2.4):
    """One corner of a range run with both gains, with its levels and its log, in which the
    analyses named in transient fall back on a transient operating point and the sweeps named
    in stopped end on an analysis without a solution. high_end bounds the high sweeps, whose
    margin row is missed at 2.15 V."""
    folder = root / "spec" / "ranges" / corner
    folder.mkdir(parents=True)
    levels = ["analysis setting input_cm_v output_cm_v avdd_v"]
    log = ["Note: Optran step size set to 2.000000e-11, (stepsize = finaltime / 50)."]
    for setting in ranges.GAINS:
        common_mode_sweep(folder / f"cm_low_g{setting}.dat", setting, lows(),
                          replica=lambda shift: 0.22 * shift)
        common_mode_sweep(folder / f"cm_high_g{setting}.dat", setting, highs(high_end),
                          margin=lambda shift: 0.3 - 0.5 * shift)
        output_sweep(folder / f"out_neg_g{setting}.dat", -1, setting, 5.0)
        output_sweep(folder / f"out_pos_g{setting}.dat", 1, setting, 6.0)
        counts = {"cm_low": len(lows()), "cm_high": len(highs(high_end)), "out_neg": 1,
                  "out_pos": 1}
        for sweep, count in counts.items():
            name = f"{sweep}_g{setting}"
            levels.append(f"{name} {setting} {start_cm} 1.65 3.3")
            for index in range(count):
                log += [f"range analysis {name} {index}",
                        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
                if (name, index) in transient:
                    log += ["Warning: source stepping failed", "Note: Transient op started",
                            "Note: Transient op finished successfully"]
            if name in stopped:
                log += [f"range analysis {name} {count}", "Note: Transient op started",
                        "Error: Transient op failed, timestep too small",
                        f"range stopped {name} {count}"]
    (folder / "levels.txt").write_text("\n".join(levels) + "\n")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


# COMMON-MODE RANGE
@pytest.mark.parametrize("setting", [10, 1])
def test_gain_and_folding_ratio_of_a_known_sweep(tmp_path, setting):
    table = ranges.read(common_mode_sweep(tmp_path / "cm.dat", setting, lows()))
    points = ranges.bias_points(table, setting)
    assert len(points) == len(lows())
    first = points[0]
    assert first["bias_v"] == pytest.approx(1.65)
    assert first["gain"] == pytest.approx(setting, rel=1e-9)
    # 72 uA/V over 0.4 V is a 28.8 uA peak against 45 uA idle
    assert first["m14_current_ratio"] == pytest.approx(45 / 28.8, rel=1e-6)
    assert first["margin_min_v"] == pytest.approx(0.3)
    assert first["margin_device"] == "kc1"


@pytest.mark.parametrize("replica_slope, margin_slope, end, limit", [
    (0.22, 0.4, 1.65 - 0.1 / 0.22, "replica_vce"),
    (0.1, 0.5, 1.65 - 0.25 / 0.5, "headroom_margin"),
])
def test_nearest_missed_row_ends_the_range(tmp_path, replica_slope, margin_slope, end, limit):
    table = ranges.read(common_mode_sweep(
        tmp_path / "cm.dat", 10, lows(),
        replica=lambda shift: replica_slope * shift,
        margin=lambda shift: 0.3 - margin_slope * shift))
    found = ranges.range_end(ranges.bias_points(table, 10), ROWS)
    assert found[0] == pytest.approx(end, abs=1e-6)
    assert found[1] == limit


def test_gain_window_ends_the_range_above(tmp_path):
    # 0.4 dB per volt of bias leaves the 0.1 dB window 0.25 V above 1.65 V
    table = ranges.read(common_mode_sweep(tmp_path / "cm.dat", 1, highs(),
                                          gain_db=lambda shift: -0.4 * shift))
    assert ranges.range_end(ranges.bias_points(table, 1), ROWS) == \
        pytest.approx((1.90, ranges.GAIN_LIMIT), abs=1e-6)


def test_sweep_that_meets_every_bound_says_so(tmp_path):
    table = ranges.read(common_mode_sweep(tmp_path / "cm.dat", 10, highs()))
    assert ranges.range_end(ranges.bias_points(table, 10), ROWS) == \
        pytest.approx((2.4, ranges.SWEEP_END))


def test_missed_at_the_start_gives_no_range(tmp_path):
    table = ranges.read(common_mode_sweep(tmp_path / "cm.dat", 10, lows(),
                                          replica=lambda shift: 0.15))
    assert ranges.range_end(ranges.bias_points(table, 10), ROWS) == \
        pytest.approx((1.65, "replica_vce"))


def test_rows_come_from_the_configuration():
    names = {row["name"]: row for row in ROWS}
    assert {"headroom_margin", "replica_vce", "hbt_vbc", "input_bias_residual",
            "output_common_mode", "folding_current", "hbt_vce"} <= set(names)
    assert "operating_point_headroom" not in names
    assert ranges.excess(names["headroom_margin"], 0.04) == pytest.approx(0.01)
    assert ranges.excess(names["headroom_margin"], 0.06) == pytest.approx(-0.01)
    assert ranges.excess(names["hbt_vbc"], 0.6) == pytest.approx(0.1)


def test_row_the_sweep_cannot_give_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "f3"\nfigure = "headroom.f3_vsd_min_v"\nmin = 0.1\n')
    table = ranges.read(common_mode_sweep(tmp_path / "cm.dat", 10, lows()))
    with pytest.raises(MeasureError, match="f3_vsd_min_v"):
        ranges.range_end(ranges.bias_points(table, 10), ranges.headroom_rows(config))


def test_moving_bias_in_a_group_fails(tmp_path):
    path = common_mode_sweep(tmp_path / "cm.dat", 10, lows())
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[1] = f"{float(fields[1]) + 0.01:.8e}"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="bias moves"):
        ranges.bias_points(ranges.read(path), 10)


def test_sweep_of_another_gain_fails(tmp_path):
    table = ranges.read(common_mode_sweep(tmp_path / "cm.dat", 1, lows()))
    with pytest.raises(MeasureError, match="input steps"):
        ranges.bias_points(table, 10)


def test_cut_sweep_fails(tmp_path):
    path = common_mode_sweep(tmp_path / "cm.dat", 10, lows())
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(MeasureError, match="groups of 5"):
        ranges.bias_points(ranges.read(path), 10)


def test_garbled_data_file_fails():
    with pytest.raises(MeasureError):
        ranges.read(CASES / "ranges_garbled.dat")


# OUTPUT LINEAR RANGE
@pytest.mark.parametrize("setting", [10, 1])
def test_clip_levels_of_a_known_transfer(tmp_path, setting):
    negative = ranges.read(output_sweep(tmp_path / "neg.dat", -1, setting, 5.0))
    positive = ranges.read(output_sweep(tmp_path / "pos.dat", 1, setting, 6.0))
    gain, below, above = ranges.output_range(negative, positive)
    assert gain == pytest.approx(setting, rel=1e-4)
    # sech^2 = 0.99 where tanh = 0.1, so at a tenth of each limit
    assert below[0] == pytest.approx(-0.5, abs=2e-3)
    assert above[0] == pytest.approx(0.6, abs=2e-3)
    assert below[1] == above[1] == ranges.LINEAR_LIMIT


def test_output_sweep_without_clipping_says_so(tmp_path):
    negative = ranges.read(output_sweep(tmp_path / "neg.dat", -1, 10, 50.0))
    positive = ranges.read(output_sweep(tmp_path / "pos.dat", 1, 10, 6.0))
    _, below, above = ranges.output_range(negative, positive)
    assert below == pytest.approx((-50 * np.tanh(1.2 / 50), ranges.SWEEP_END))
    assert above[1] == ranges.LINEAR_LIMIT


def test_swapped_output_sweeps_fail(tmp_path):
    negative = ranges.read(output_sweep(tmp_path / "neg.dat", -1, 10, 5.0))
    positive = ranges.read(output_sweep(tmp_path / "pos.dat", 1, 10, 6.0))
    with pytest.raises(MeasureError):
        ranges.output_range(positive, negative)


# RUN FOLDERS AND FILES
def test_corner_from_a_run_folder(tmp_path):
    run_folder(tmp_path)
    inputs, points, outputs = ranges.corner_rows(tmp_path, "tt", ROWS)
    assert [row[-1] for row in inputs + outputs] == ["ok"] * 4
    low = dict(zip(ranges.INPUT_COLUMNS, inputs[0]))
    assert float(low["low_bias_v"]) == pytest.approx(1.65 - 0.1 / 0.22, abs=1e-3)
    assert low["low_limit"] == "replica_vce"
    assert float(low["high_bias_v"]) == pytest.approx(1.65 + 0.25 / 0.5, abs=1e-3)
    assert low["high_limit"] == "headroom_margin"
    assert float(outputs[0][3]) == pytest.approx(-0.5, abs=2e-3)
    assert len(points) == 2 * (len(lows()) + len(highs()))


def test_dead_start_fails_the_corner(tmp_path):
    run_folder(tmp_path, start_cm=1.2)
    inputs, _, outputs = ranges.corner_rows(tmp_path, "tt", ROWS)
    assert all(row[-1].startswith("failed: dead operating point") for row in inputs + outputs)


def test_missing_sweep_fails_the_corner(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "out_pos_g1.dat").unlink()
    inputs, _, outputs = ranges.corner_rows(tmp_path, "tt", ROWS)
    assert [row[-1] for row in inputs][0] == "ok"
    assert inputs[1][-1].startswith("failed") and outputs[1][-1].startswith("failed")


def test_transient_point_ends_the_range_before_it(tmp_path):
    # Bias 1.40 V (the eleventh below 1.65 V) had no DC solution; the replica row alone
    # would end the range at 1.195 V
    run_folder(tmp_path, transient=[("cm_low_g10", 10)])
    inputs, points, outputs = ranges.corner_rows(tmp_path, "tt", ROWS)
    low = dict(zip(ranges.INPUT_COLUMNS, inputs[0]))
    assert (float(low["low_bias_v"]), low["low_limit"]) == (1.425, ranges.NO_SOLUTION)
    assert low["high_limit"] == "headroom_margin"
    assert dict(zip(ranges.INPUT_COLUMNS, inputs[1]))["low_limit"] == "replica_vce"
    assert ranges.NO_SOLUTION in points[10][-1]
    assert [row[-1] for row in outputs] == ["ok", "ok"]


@pytest.mark.parametrize("stopped, limit", [([], ranges.SWEEP_END),
                                             (["cm_high_g10", "cm_high_g1"], ranges.NO_SOLUTION)])
def test_sweep_that_ends_inside_the_range(tmp_path, stopped, limit):
    # The high sweeps end at 2.0 V, before the margin row is missed
    run_folder(tmp_path, stopped=stopped, high_end=2.0)
    inputs, _, _ = ranges.corner_rows(tmp_path, "tt", ROWS)
    for row in inputs:
        high = dict(zip(ranges.INPUT_COLUMNS, row))
        assert (float(high["high_bias_v"]), high["high_limit"]) == (2.0, limit)
        assert high["low_limit"] == "replica_vce"


def test_transient_point_in_an_output_sweep_fails_that_gain(tmp_path):
    run_folder(tmp_path, transient=[("out_pos_g1", 0)])
    inputs, _, outputs = ranges.corner_rows(tmp_path, "tt", ROWS)
    assert [row[-1] for row in inputs] == ["ok", "ok"]
    assert outputs[0][-1] == "ok"
    assert outputs[1][-1] == "failed: a transient operating point in out_pos_g1"


def test_log_without_every_analysis_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("range analysis cm_high_g10 5\n", ""))
    inputs, _, outputs = ranges.corner_rows(tmp_path, "tt", ROWS)
    assert inputs[0][-1].startswith("failed") and "cm_high_g10" in inputs[0][-1]
    assert outputs[0][-1].startswith("failed")
    assert inputs[1][-1] == "ok"


def test_main_writes_what_it_reads_back(tmp_path):
    run_folder(tmp_path / "runs")
    assert ranges.main([str(tmp_path / "runs"), "tt", "--revision", "abc1234",
                        "--into", str(tmp_path)]) == 0
    first, rows = ranges.read_csv(tmp_path / ranges.INPUT_CSV, ranges.INPUT_COLUMNS)
    assert "make ranges (tools/ranges.py) at abc1234" in first
    assert [row["gain"] for row in rows] == ["10", "1"]
    (tmp_path / "runs" / "spec" / "ranges" / "tt" / "levels.txt").unlink()
    assert ranges.main([str(tmp_path / "runs"), "tt", "--revision", "abc1234",
                        "--into", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "corner,gain\ntt,10\n",
                                  "# Generated by make ranges at x\ncorner,gain\ntt,10\n"])
def test_foreign_csv_fails(tmp_path, text):
    path = tmp_path / "input_range.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        ranges.read_csv(path, ranges.INPUT_COLUMNS)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(MeasureError):
        ranges.read_csv(tmp_path / "input_range.csv", ranges.INPUT_COLUMNS)


# DATASHEET
def rejection_run(folder, sample, cmrr_db, psrr_db, input_cm=1.69):
    run = folder / "spec" / "cmrr" / f"tt_sample_{sample}"
    run.mkdir(parents=True)
    frequency = 100 * 10 ** (np.arange(41) / 10)
    differential = np.full(41, 10.0)
    write(run / "rejection.dat", "frequency", frequency,
          {"differential_gain": differential,
           "common_gain": differential * 10 ** (-np.asarray(cmrr_db) / 20),
           "supply_gain": differential * 10 ** (-np.asarray(psrr_db) / 20)})
    (run / "levels.txt").write_text(
        "analysis setting input_cm_v output_cm_v avdd_v\n"
        f"differential 10 {input_cm} 1.65 3.3\n"
        f"common - {input_cm} 1.65 3.3\n"
        f"supply - {input_cm} 1.65 3.3\n"
        "op - 1.69 1.65 3.3\n")
    return run


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_each_rejection(tmp_path, order):
    # The worst CMRR and the worst PSRR come from different samples
    first, second = [(100.0, 90.0), (95.0, 97.0)][::order]
    rejection_run(tmp_path, 1, *first)
    rejection_run(tmp_path, 2, *second)
    frequency, curves = datasheet.rejection(tmp_path)
    assert curves["tt sample 1"][0] == pytest.approx(np.full(41, first[0]))
    text = "\n".join(datasheet.rejection_lines(frequency, curves, "extracted", "test"))
    cmrr_sample, psrr_sample = (2, 1) if order == 1 else (1, 2)
    row = text.split("   * - 1 MHz\n")[1].splitlines()
    assert row[:2] == ["     - 95.0", f"     - {cmrr_sample}"]
    assert row[3:5] == ["     - 90.0", f"     - {psrr_sample}"]
    assert row[2] == "     - 97.5"


def test_rejection_on_a_dead_point_fails(tmp_path):
    rejection_run(tmp_path, 1, 100.0, 90.0)
    rejection_run(tmp_path, 2, 100.0, 90.0, input_cm=0.9)
    with pytest.raises(datasheet.DatasheetError, match="dead"):
        datasheet.rejection(tmp_path)


def test_rejection_without_its_file_fails(tmp_path):
    run = rejection_run(tmp_path, 1, 100.0, 90.0)
    (run / "rejection.dat").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rejection(tmp_path)


@pytest.mark.parametrize("offsets, left", [((-56.0, 53.0), 0.444), ((-53.0, 56.0), 0.447)])
def test_range_left_after_the_worst_offset(offsets, left):
    lines = datasheet.range_lines(CASES / "ranges_input.csv", CASES / "ranges_output.csv",
                                  (offsets[0], 0.0, offsets[1], "30 samples at tt"), "test")
    text = "\n".join(lines)
    assert "make ranges at abc1234" in text
    row = text.split("   * - slow_hot\n")[-1].splitlines()
    assert row == ["     - 10", "     - -0.500", "     - 0.600", f"     - {left:.3f}"]
    assert text.split("   * - tt\n")[1].splitlines()[:5] == [
        "     - 1", "     - 1.26", "     - gain, 0.1 dB", "     - beyond 2.40",
        "     - none in the sweep"]
    assert "     - ``replica_vce``\n     - 2.11\n     - ``headroom_margin``" in text


def test_failed_range_row_fails_the_datasheet():
    with pytest.raises(datasheet.DatasheetError, match="failed"):
        datasheet.range_lines(CASES / "ranges_input_failed.csv", CASES / "ranges_output.csv",
                              (-56.0, 0.0, 53.0, "30 samples at tt"), "test")
