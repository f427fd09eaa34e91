import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ngspice_data import MeasureError, read  # noqa: E402
from measure.operating_point import faults, read_levels  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
GAINS = (10, 1)
BIAS = 1.65
FULL_SCALE = 0.4  # differential output peak, V
GAIN_WINDOW_DB = 0.1  # from the gain at 1.65 V
LINEAR_DROP = 0.01  # incremental gain below its value at zero input
STEPS_PER_BIAS = 5  # one end of full scale to the other in halves
CONFIG = ROOT / "signoff" / "coolina.toml"
INPUT_CSV = "input_range.csv"
POINTS_CSV = "input_range_points.csv"
OUTPUT_CSV = "output_range.csv"
SWEEP_END = "sweep end"
GAIN_LIMIT = "gain"
NO_SOLUTION = "no DC solution"
ANALYSIS = re.compile(r"^range (analysis|stopped) (\w+) (\d+)$")
LINEAR_LIMIT = "incremental gain 1 % low"

DESCRIPTION = """\
Reads the range sweeps of bench/ranges.sp from OUT/spec/ranges/CORNER/, as
`signoff sim tools/ranges.toml ranges --corner CORNER,... --out OUT` leaves them, and writes
input_range.csv, input_range_points.csv and output_range.csv in doc/ (or --into).

Input common-mode range: the sensor's bias is swept from 1.65 V down and up, and at every bias
the differential input runs from one end of full scale (0.4 V of differential output) to the
other. The gain is the change of differential output over the change of differential input
between the two ends, as the headroom bench takes it, and every figure of a headroom row is the
worst over the five points. The folding-current ratio takes the idle current at zero input and
the largest change to either end, scaled to 0.4 V. The range ends where the gain leaves a
0.1 dB window about its value at 1.65 V or a headroom row of the configuration is missed,
interpolated between the last bias that meets all and the first that does not.

Output linear range: the differential input is swept from zero to either side at 1.65 V, and
the range ends where the incremental gain falls 1 % below its value at zero input.

The bench announces every analysis in run.log. A bias at which ngspice fell back on a transient
operating point, or found no solution at all, ends the range at the bias before it (no DC
solution). A sweep that starts on a dead operating point, an output sweep with a transient
operating point, or data or a log that cannot be read is written as a failed row, and the exit
status is then 1.
"""


# ROWS
def headroom_rows(config=CONFIG):
    """Every row of the configuration that reads the headroom bench, but its dead count."""
    rows = []

    def load(path):
        data = tomllib.loads(Path(path).read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(ROOT / name)
        for row in data.get("spec", []):
            bench, _, figure = row.get("figure", "").partition(".")
            if bench == "headroom" and figure != "dead_analyses":
                rows.append({"name": row["name"], "figure": figure,
                             "min": row.get("min"), "max": row.get("max")})

    load(config)
    if not rows:
        raise MeasureError(f"{config} holds no headroom row")
    return rows


def excess(row, value):
    """How far a figure is past its row's bound, positive when the row is missed."""
    over = []
    if row["min"] is not None:
        over.append(row["min"] - value)
    if row["max"] is not None:
        over.append(value - row["max"])
    return max(over)


# COMMON-MODE SWEEPS
def bias_points(table, setting):
    """The figures at every bias of one common-mode sweep, in sweep order."""
    vectors = {name: table.vector(name) for name in table.names}
    count = len(table.scale)
    if count == 0 or count % STEPS_PER_BIAS:
        raise MeasureError(f"{table.path}: {count} points are not groups of {STEPS_PER_BIAS}")
    half = FULL_SCALE / 4 / setting
    steps = half * np.arange(-2, 3)
    margins = sorted(name for name in table.names if name.startswith("margin_"))
    if not margins:
        raise MeasureError(f"{table.path}: no margin_ vector")
    currents = [vectors[f"current_m{index}"] for index in range(1, 5)]

    points = []
    for start in range(0, count, STEPS_PER_BIAS):
        group = slice(start, start + STEPS_PER_BIAS)
        bias = vectors["bias_v"][group]
        level = vectors["input_sweep_v"][group]
        if np.ptp(bias) > 1e-9:
            raise MeasureError(f"{table.path}: the bias moves within the group at point {start}")
        if not np.allclose(level, steps, rtol=0, atol=1e-9):
            raise MeasureError(f"{table.path}: the input steps at point {start} are not "
                               f"{', '.join(f'{step:g}' for step in steps)}")
        input_v = vectors["input_v"][group]
        output_v = vectors["output_v"][group]
        change = input_v[-1] - input_v[0]
        gain = (output_v[-1] - output_v[0]) / change if change > 0 else math.nan

        margin = np.array([vectors[name][group] for name in margins])
        least = np.unravel_index(np.argmin(margin), margin.shape)
        flows = [current[group] for current in currents]
        idle = min(flow[2] for flow in flows)
        peaks = []
        for end in (0, -1):
            swing = abs(output_v[end] - output_v[2])
            largest = max(abs(flow[end] - flow[2]) for flow in flows)
            peaks.append(largest * FULL_SCALE / swing if swing > 0 else math.inf)
        points.append({
            "bias_v": float(bias[2]),
            "input_cm_v": float(vectors["input_cm_v"][group][2]),
            "gain": gain,
            "vce_max_v": float(np.max(vectors["vce_max_v"][group])),
            "vbc_max_v": float(np.max(vectors["vbc_max_v"][group])),
            "replica_vce_diff_v": float(np.max(vectors["replica_vce_diff_v"][group])),
            "residual_ib_na": float(np.max(vectors["residual_ib_na"][group])),
            "output_cm_error_mv": float(np.max(vectors["output_cm_error_mv"][group])),
            "margin_min_v": float(margin[least]),
            "margin_device": margins[least[0]][len("margin_"):],
            "m14_current_ratio": idle / max(peaks),
        })
    return points


def criteria(point, reference_db, rows):
    """(name, excess) of the DC solution, the gain window and every headroom row at one bias."""
    gain = point["gain"]
    window = (abs(20 * math.log10(gain) - reference_db) - GAIN_WINDOW_DB
              if gain > 0 else math.inf)
    found = [(NO_SOLUTION, math.inf if point.get("transient") else -1.0), (GAIN_LIMIT, window)]
    for row in rows:
        if row["figure"] not in point:
            raise MeasureError(f"row {row['name']} reads headroom.{row['figure']}, which the "
                               "range sweep does not give")
        found.append((row["name"], excess(row, point[row["figure"]])))
    return found


def reference_db(points):
    if abs(points[0]["bias_v"] - BIAS) > 1e-9:
        raise MeasureError(f"the sweep starts at {points[0]['bias_v']:g} V, not at {BIAS} V")
    if not points[0]["gain"] > 0:
        raise MeasureError(f"no gain at {BIAS} V")
    return 20 * math.log10(points[0]["gain"])


def range_end(points, rows, stopped=False):
    """Where one sweep, which starts at 1.65 V, first misses the gain window or a row:
    (bias, what is missed). A sweep that meets every bound gives its last bias and SWEEP_END,
    or NO_SOLUTION when it stopped on an analysis without a solution."""
    reference = reference_db(points)
    previous = None
    for point in points:
        found = criteria(point, reference, rows)
        missed = [(name, value) for name, value in found if value > 0]
        if not missed:
            previous = (point, dict(found))
            continue
        if previous is None:
            return point["bias_v"], " and ".join(name for name, _ in missed)
        # The crossing of each missed bound, by linear interpolation; the nearest one ends it.
        # A bound missed without a number (no solution, no gain) ends it at the last bias met.
        last, before = previous
        ends = []
        for name, value in missed:
            past = before[name]
            share = -past / (value - past) if math.isfinite(value) else 0.0
            ends.append((last["bias_v"] + share * (point["bias_v"] - last["bias_v"]), name))
        ends.sort(key=lambda end: abs(end[0] - BIAS))
        return ends[0]
    return points[-1]["bias_v"], NO_SOLUTION if stopped else SWEEP_END


# OUTPUT SWEEPS
def output_range(negative, positive):
    """Centre gain and the differential output at which the incremental gain first falls
    LINEAR_DROP below it, each side: (gain, (output, limit) below, (output, limit) above)."""
    low_in, low_out = negative.vector("input_v"), negative.vector("output_v")
    high_in, high_out = positive.vector("input_v"), positive.vector("output_v")
    if len(low_in) < 3 or len(high_in) < 3:
        raise MeasureError("an output sweep has fewer than three points")
    for table, sign in ((negative, -1), (positive, 1)):
        level = sign * table.vector("input_sweep_v")
        if abs(level[0]) > 1e-9 or np.any(np.diff(level) <= 0):
            raise MeasureError(f"{table.path}: the input does not step away from zero")
    if abs(low_out[0] - high_out[0]) > 1e-6 or abs(low_in[0] - high_in[0]) > 1e-6:
        raise MeasureError("the two output sweeps do not start at the same point")
    inputs = np.concatenate([low_in[::-1], high_in[1:]])
    outputs = np.concatenate([low_out[::-1], high_out[1:]])
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the differential input does not rise through the output sweeps")
    slope = np.gradient(outputs, inputs)
    centre = len(low_in) - 1
    gain = slope[centre]
    if not gain > 0:
        raise MeasureError(f"the gain at zero input is {gain:g}")
    floor = (1 - LINEAR_DROP) * gain

    def edge(order):
        for previous, index in zip(order, order[1:]):
            if slope[index] < floor:
                share = (slope[previous] - floor) / (slope[previous] - slope[index])
                return float(outputs[previous] + share * (outputs[index] - outputs[previous])), \
                    LINEAR_LIMIT
        return float(outputs[order[-1]]), SWEEP_END

    below = edge(list(range(centre, -1, -1)))
    above = edge(list(range(centre, len(outputs))))
    return float(gain), below, above


# RUN FOLDERS
def start_gain(table, common_mode):
    inputs, outputs = table.vector("input_v"), table.vector("output_v")
    first, last = (0, STEPS_PER_BIAS - 1) if common_mode else (0, 1)
    return (outputs[last] - outputs[first]) / (inputs[last] - inputs[first])


def read_log(log, expected):
    """What the log says of each sweep's analyses, which it must announce in order: the
    analyses in which ngspice fell back on a transient operating point, as (sweep, index), and
    the sweeps that stopped on an analysis without a solution. expected gives the number of
    analyses with data of each sweep."""
    try:
        lines = Path(log).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{log}: cannot read ({error})") from None
    announced = {name: 0 for name in expected}
    transient, stopped, current = set(), set(), None
    for line in lines:
        match = ANALYSIS.match(line.strip())
        if match and match[2] in expected:
            kind, name, index = match[1], match[2], int(match[3])
            if kind == "stopped":
                if index == announced[name] - 1 == expected[name]:
                    stopped.add(name)
                current = None
                continue
            if index != announced[name]:
                raise MeasureError(f"{log}: analysis {index} of {name} out of order")
            announced[name] += 1
            current = (name, index)
        elif match:
            current = None
        elif "Transient op" in line and current is not None:
            transient.add(current)
    for name, count in expected.items():
        if announced[name] != count + (name in stopped):
            raise MeasureError(f"{log} announces {announced[name]} analyses of {name}, "
                               f"and {count} have data")
    return transient, stopped


def check_levels(folder, tables):
    """Reasons for which a sweep starts on a dead or false operating point."""
    levels = read_levels(folder / "levels.txt")
    found = []
    for name, table in tables.items():
        if name not in levels:
            raise MeasureError(f"{folder / 'levels.txt'} has no line for {name}")
        setting, input_cm, output_cm, avdd = levels[name]
        gain = abs(start_gain(table, name.startswith("cm_")))
        reasons = faults(setting, input_cm, output_cm, avdd, gain)
        found += [f"{name}: {reason}" for reason in reasons]
    return found


def common_mode_rows(corner, setting, tables, transient, stopped, rows):
    """The input range of one gain, and a line of figures for every bias."""
    ends, references, points = {}, [], []
    for side in ("low", "high"):
        sweep = f"cm_{side}_g{setting}"
        found = bias_points(tables[sweep], setting)
        for index, point in enumerate(found):
            point["transient"] = (sweep, index) in transient
        references.append(reference_db(found))
        if abs(references[-1] - references[0]) > 1e-6:
            raise MeasureError("the two common-mode sweeps start at different gains")
        ends[side] = range_end(found, rows, sweep in stopped)
        for point in found:
            missed = [name for name, value in criteria(point, references[0], rows) if value > 0]
            change = (20 * math.log10(point["gain"]) - references[0]
                      if point["gain"] > 0 else math.nan)
            points.append([corner, setting, side, f"{point['bias_v']:.4f}",
                           f"{point['input_cm_v']:.4f}", f"{point['gain']:.6g}",
                           "" if math.isnan(change) else f"{change:.4f}"]
                          + [f"{point[name]:.4g}" for name in POINT_FIGURES]
                          + [point["margin_device"], " ".join(missed)])
    summary = [corner, setting, f"{references[0]:.4f}", f"{ends['low'][0]:.3f}", ends["low"][1],
               f"{ends['high'][0]:.3f}", ends["high"][1], "ok"]
    return summary, points


def corner_rows(out, corner, rows):
    folder = Path(out) / "spec" / "ranges" / corner
    inputs, points, outputs = [], [], []
    for setting in GAINS:
        sweeps = [f"{sweep}_g{setting}" for sweep in ("cm_low", "cm_high", "out_neg", "out_pos")]
        try:
            tables = {sweep: read(folder / f"{sweep}.dat") for sweep in sweeps}
            dead = check_levels(folder, tables)
            if dead:
                raise MeasureError("dead operating point, " + "; ".join(dead))
            expected = {sweep: (len(tables[sweep].scale) // STEPS_PER_BIAS
                                if sweep.startswith("cm_") else 1) for sweep in sweeps}
            transient, stopped = read_log(folder / "run.log", expected)
        except MeasureError as error:
            inputs.append([corner, setting] + [""] * 5 + [f"failed: {error}"])
            outputs.append([corner, setting] + [""] * 5 + [f"failed: {error}"])
            continue

        try:
            summary, found = common_mode_rows(corner, setting, tables, transient, stopped, rows)
            inputs.append(summary)
            points += found
        except MeasureError as error:
            inputs.append([corner, setting] + [""] * 5 + [f"failed: {error}"])

        # A transient point cannot be placed within an output sweep, which is one analysis
        try:
            swept = sorted(sweep for sweep, _ in transient if sweep.startswith("out_"))
            if swept:
                raise MeasureError(f"a transient operating point in {', '.join(swept)}")
            gain, below, above = output_range(tables[f"out_neg_g{setting}"],
                                              tables[f"out_pos_g{setting}"])
            outputs.append([corner, setting, f"{gain:.5f}", f"{below[0]:.4f}", below[1],
                            f"{above[0]:.4f}", above[1], "ok"])
        except MeasureError as error:
            outputs.append([corner, setting] + [""] * 5 + [f"failed: {error}"])
    return inputs, points, outputs


# CSV FILES
POINT_FIGURES = ["vce_max_v", "vbc_max_v", "replica_vce_diff_v", "residual_ib_na",
                 "output_cm_error_mv", "margin_min_v", "m14_current_ratio"]
INPUT_COLUMNS = ["corner", "gain", "gain_db", "low_bias_v", "low_limit", "high_bias_v",
                 "high_limit", "status"]
POINT_COLUMNS = (["corner", "gain", "side", "bias_v", "input_cm_v", "gain_v_per_v",
                  "gain_change_db"] + POINT_FIGURES + ["margin_device", "missed"])
OUTPUT_COLUMNS = ["corner", "gain", "centre_gain", "negative_v", "negative_limit", "positive_v",
                  "positive_limit", "status"]


def write_csv(path, columns, rows, generated, notes):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generated}\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def read_csv(path, columns):
    """The rows of a CSV written here, after its # lines. A missing or foreign file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run make ranges")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by make ranges"):
        raise MeasureError(f"{path} does not begin with the line that says how it was made")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != columns:
        raise MeasureError(f"{path}: columns {reader.fieldnames}, not {columns}")
    rows = list(reader)
    if not rows:
        raise MeasureError(f"{path} holds no row")
    for row in rows:
        if None in row or None in row.values():
            raise MeasureError(f"{path}: a row has {len(row)} fields, not {len(columns)}")
    return lines[0][2:], rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/ranges.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", help="the --out folder of the range bench's runs")
    parser.add_argument("corners", nargs="+", choices=CORNERS, metavar="CORNER")
    parser.add_argument("--revision", required=True,
                        help="revision of the sources that the runs simulated")
    parser.add_argument("--into", default=str(ROOT / "doc"), help="folder for the CSV files")
    args = parser.parse_args(argv)
    into = Path(args.into)

    rows = headroom_rows()
    inputs, points, outputs = [], [], []
    for corner in args.corners:
        found = corner_rows(args.out, corner, rows)
        inputs += found[0]
        points += found[1]
        outputs += found[2]

    generated = (f"Generated by make ranges (tools/ranges.py) at {args.revision} from the "
                 "range bench; do not edit.")
    conditions = "10 MOhm bias resistors, 5 pF loads, core extracted, no mismatch."
    bounds = ("Limits are the gain window of 0.1 dB and the rows "
              + ", ".join(row["name"] for row in rows) + ".")
    write_csv(into / INPUT_CSV, INPUT_COLUMNS, inputs, generated,
              [conditions + " Bias of both inputs, full scale at every bias.", bounds])
    write_csv(into / POINTS_CSV, POINT_COLUMNS, points, generated,
              [conditions + " Figures are the worst from one end of full scale to the other.",
               bounds])
    write_csv(into / OUTPUT_CSV, OUTPUT_COLUMNS, outputs, generated,
              [conditions + " Differential output where the incremental gain is 1 % below "
               "its value at zero input, bias 1.65 V."])

    for row in inputs:
        print(f"{row[0]} gain {row[1]}: input common mode {row[3]} V ({row[4]}) to {row[5]} V "
              f"({row[6]}), {row[7]}")
    for row in outputs:
        print(f"{row[0]} gain {row[1]}: output linear from {row[3]} V to {row[5]} V, {row[7]}")
    failed = [row for row in inputs + outputs if row[-1] != "ok"]
    for row in failed:
        print(f"error: {row[0]} gain {row[1]}: {row[-1]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
