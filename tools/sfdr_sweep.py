import argparse
import csv
import math
import os
import sys
import traceback

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model  # noqa: E402
from measure.ngspice_data import MeasureError  # noqa: E402

FREQUENCIES = np.array([mantissa * 10.0 ** decade for decade in range(2, 6)
                        for mantissa in (1, 2, 4, 8)] + [1e6])
LIMIT_DB = 72
CSV_PATH = os.path.join(ROOT, "doc", "sfdr_sweep.csv")
TRANSISTOR_CSV_PATH = os.path.join(ROOT, "doc", "sfdr_sweep_transistors.csv")
PNG_PATH = os.path.join(ROOT, "doc", "sfdr_sweep.png")
CORNER_VDD = {"tt": 3.3, "slow_cold": 3.0, "slow_hot": 3.0, "fast_hot": 3.6}
LEVELS = (model.SFDR_PEAK, model.FULL_SCALE_PEAK)  # per side, 37.4 and 80 mVpp differential

DESCRIPTION = """\
Runs the model bench's fitted card of each corner across the band at gain 10, at 37.4 mVpp
and at full scale (80 mVpp), and sets the transistor runs of the same model bench beside it. Reads
OUT/spec/model/CORNER/model.txt and the run folders beside it, written by
`signoff sim signoff/coolina.toml model --corner CORNER,... --schematic --out OUT`, and writes
doc/sfdr_sweep.csv, doc/sfdr_sweep_transistors.csv and doc/sfdr_sweep.png. A corner without a
card, or a run that fails, is written as a failed row, and the exit status is then 1.
"""


def band_edge(frequency, sfdr):
    """Lowest frequency above which SFDR falls below the limit, by log interpolation."""
    for index in range(1, len(frequency)):
        if sfdr[index - 1] >= LIMIT_DB > sfdr[index]:
            ratio = (sfdr[index - 1] - LIMIT_DB) / (sfdr[index - 1] - sfdr[index])
            return math.exp(math.log(frequency[index - 1])
                            + ratio * math.log(frequency[index] / frequency[index - 1]))
    return None


def sweep(out, corner):
    card_path = os.path.join(out, "spec", "model", corner, "model.txt")
    try:
        params = model.read_card(card_path)
    except MeasureError as error:
        return [(corner, f"{f:.6g}", f"{4e3 * peak:.1f}", "", "", "", f"failed: {error}")
                for peak in LEVELS for f in FREQUENCIES], None
    rows = []
    folder = os.path.join(out, "sweep", corner)
    osdi = os.path.join(ROOT, "build", "coolina.osdi")
    for peak in LEVELS:
        level = f"{4e3 * peak:.1f}"
        for frequency in FREQUENCIES:
            try:
                figures, dead = model.model_sfdr(folder, f"f{frequency:.0f}_{level}", params,
                                                 frequency, CORNER_VDD[corner], peak, osdi=osdi)
                if dead:
                    raise MeasureError("dead operating point")
                rows.append((corner, f"{frequency:.6g}", level, f"{figures['sfdr_db']:.2f}",
                             f"{figures['hd2_db']:.2f}", f"{figures['hd3_db']:.2f}", "ok"))
            except MeasureError as error:
                rows.append((corner, f"{frequency:.6g}", level, "", "", "", f"failed: {error}"))
    return rows, params


def transistor_rows(out, corner):
    """The model bench's own transistor runs and its model runs at the compared points."""
    try:
        points = model.compared_points(os.path.join(out, "spec", "model", corner))
    except MeasureError as error:
        return [(corner, "", "", "", "", "", "", f"failed: {error}")]
    rows = []
    for point in points:
        transistors, fitted = point["transistors"], point["model"]
        rows.append((corner, f"{point['frequency']:.6g}", f"{4e3 * point['peak']:.1f}",
                     f"{transistors['sfdr_db']:.2f}", f"{transistors['hd3_db']:.2f}",
                     f"{transistors['spur_order']:.0f}", f"{fitted['sfdr_db']:.2f}", "ok"))
    return rows


def plot(rows, points, corners):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        for peak, line, marker in zip(LEVELS, ("-", "--"), ("s", "^")):
            level = f"{4e3 * peak:.1f}"
            curve = [(float(row[1]), float(row[3])) for row in rows
                     if row[0] == corner and row[2] == level and row[6] == "ok"]
            if curve:
                axes.semilogx(*zip(*curve), color=colour, linestyle=line, marker="o",
                              markersize=2, label=f"model, {corner}, {level} mVpp")
            measured = [(float(row[1]), float(row[3])) for row in points
                        if row[0] == corner and row[7] == "ok" and row[2] == level]
            if measured:
                axes.semilogx(*zip(*measured), color=colour, linestyle="none", marker=marker,
                              markersize=6, markerfacecolor="none",
                              label=f"transistors, {corner}, {level} mVpp")
    axes.axhline(LIMIT_DB, color="grey", linestyle="--", linewidth=1, label=f"{LIMIT_DB} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("coolina model and transistors, gain 10, 37.4 mVpp (solid) and 80 mVpp "
                   "(dashed)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=5, ncol=2)
    figure.text(0.01, 0.01, "generated by tools/sfdr_sweep.py (make sfdr-sweep)", fontsize=6)
    figure.tight_layout()
    figure.savefig(PNG_PATH)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 tools/sfdr_sweep.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", help="the --out folder of the model bench's runs")
    parser.add_argument("corners", nargs="+", choices=sorted(CORNER_VDD), metavar="CORNER")
    args = parser.parse_args(argv)

    rows, points, notes = [], [], []
    for corner in args.corners:
        found, params = sweep(args.out, corner)
        rows += found
        points += transistor_rows(args.out, corner)
        level = f"{4e3 * model.SFDR_PEAK:.1f}"
        done = [(float(row[1]), float(row[3])) for row in found
                if row[2] == level and row[6] == "ok"]
        failed = len([row for row in found if row[6] != "ok"])
        if done:
            edge = band_edge(*map(np.array, zip(*done)))
            where = (f"falls below {LIMIT_DB} dB at {edge / 1e3:.0f} kHz" if edge
                     else f"stays at or above {LIMIT_DB} dB across the sweep")
            notes.append(f"# {corner}: SFDR at {level} mVpp {where}; {failed} failed points")
        else:
            notes.append(f"# {corner}: no point ran")
        if params:
            notes.append(f"# {corner} card: " + model.card(params))

    with open(CSV_PATH, "w", newline="") as handle:
        handle.write("# Generated by tools/sfdr_sweep.py (make sfdr-sweep) from the model bench's "
                     "cards; do not edit.\n")
        handle.write("# Verilog-A model, gain 10, 37.4 and 80 mVpp through the sensor network, "
                     "5 pF loads.\n")
        for note in notes:
            handle.write(note + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "frequency_hz", "input_mvpp", "sfdr_db", "hd2_db", "hd3_db",
                         "status"])
        writer.writerows(rows)

    with open(TRANSISTOR_CSV_PATH, "w", newline="") as handle:
        handle.write("# Generated by tools/sfdr_sweep.py (make sfdr-sweep) from the model bench's "
                     "transistor and model runs; do not edit.\n")
        handle.write("# Gain 10 through the sensor network, 5 pF loads; spur_order 0 is a bin "
                     "between harmonics.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "frequency_hz", "input_mvpp", "sfdr_db", "hd3_db", "spur_order",
                         "model_sfdr_db", "status"])
        writer.writerows(points)

    plot(rows, points, args.corners)
    for note in notes:
        print(note)
    failed = [row for row in rows if row[6] != "ok"] + [row for row in points if row[7] != "ok"]
    for row in failed:
        print(f"error: {row[0]} {row[1]} Hz: {row[-1]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception:
        traceback.print_exc()
        sys.exit(1)
