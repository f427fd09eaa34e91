import argparse
import csv
import os

import numpy as np

from measure.ngspice_data import MeasureError, data_path, interpolate_log, print_figures, read, run
from measure.operating_point import level_figures

BUDGET_FREQUENCY = 1e3
BUDGET_TOLERANCE_PCT = 3
PART_TOLERANCE = 0.01
NAME_STARTS = ("frequency", "onoise_", "inoise_")
KIT_ELEMENTS = {  # model instances inside the kit's device subcircuits
    "nsg13_lv_nmos", "nsg13_lv_pmos", "nsg13_hv_nmos", "nsg13_hv_pmos",
    "nr1", "qnpn13g2", "qnpn13g2l", "qnpn13g2v", "rsub", "rt",
}


def instance(device):
    """The instance that a budget line is named after, from ngspice's flat device name."""
    parts = device.split(".")
    if len(parts) == 1:
        return device
    path = parts[1:]
    if len(path) > 1 and path[-1] in KIT_ELEMENTS:
        path = path[:-1]
    return ".".join(path)


def density_at(frequency, values, target, what):
    return np.sqrt(interpolate_log(frequency, np.asarray(values) ** 2, target, what))


def device_densities(table, target):
    """Output density of every device at target, checked against the sum of its parts."""
    vectors = [(name[len("onoise_"):], values) for name, values in table.columns
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    names = {name for name, _ in vectors}
    totals, parts = {}, {}
    for name, values in vectors:
        owners = [name[:index] for index, letter in enumerate(name) if letter == "_"]
        owners = [owner for owner in owners if owner in names]
        density = density_at(table.scale, values, target, name)
        if owners:
            parts[owners[-1]] = parts.get(owners[-1], 0) + density ** 2
        elif name in totals:
            raise MeasureError(f"{table.path}: device {name} appears twice")
        else:
            totals[name] = density
    if not totals:
        raise MeasureError(f"{table.path}: no per-device vectors (give .noise a points-per-summary "
                           "value and write the noise1 plot with all)")
    for name, power in parts.items():
        if not np.isclose(np.sqrt(power), totals[name], rtol=PART_TOLERANCE, atol=1e-30):
            raise MeasureError(f"{table.path}: the parts of {name} add to {np.sqrt(power):.4g} "
                               f"V/rtHz, its total is {totals[name]:.4g}")
    return totals


def noise_figures(table, target=BUDGET_FREQUENCY):
    frequency = table.scale
    onoise, inoise = table.vector("onoise_spectrum"), table.vector("inoise_spectrum")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError(f"{table.path}: a total noise density is zero or negative")

    # INPUT-REFERRED TOTAL
    figures = {}
    for name, point in (("en_1k_nv", 1e3), ("en_100_nv", 100.0)):
        level = interpolate_log(frequency, np.log(inoise), point, "inoise_spectrum")
        figures[name] = np.exp(level) * 1e9

    # BUDGET BY INSTANCE
    gain = density_at(frequency, onoise, target, "gain") / density_at(frequency, inoise, target, "gain")
    groups = {}
    for device, density in device_densities(table, target).items():
        name = instance(device)
        groups[name] = groups.get(name, 0) + density ** 2
    if len(groups) < 3:
        raise MeasureError(f"{table.path}: {len(groups)} noise sources, the budget names three")
    budget = sorted(((np.sqrt(power) / gain * 1e9, name) for name, power in groups.items()),
                    reverse=True)
    total = density_at(frequency, inoise, target, "inoise_spectrum") * 1e9
    budget_sum = np.sqrt(sum(value ** 2 for value, _ in budget))
    error_pct = (budget_sum / total - 1) * 100
    if abs(error_pct) > BUDGET_TOLERANCE_PCT:
        raise MeasureError(f"the budget adds to {budget_sum:.4g} nV/rtHz at {target:g} Hz, "
                           f"inoise_spectrum is {total:.4g} ({error_pct:+.1f} %)")
    figures["budget_sum_nv"] = budget_sum
    figures["budget_error_pct"] = error_pct
    for rank, (value, _) in enumerate(budget[:3], start=1):
        figures[f"top{rank}_nv"] = value
    return figures, budget, gain


def write_budget(path, budget, gain):
    total_power = sum(value ** 2 for value, _ in budget)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["instance", "input_nv", "output_nv", "share_pct"])
        for value, name in budget:
            writer.writerow([name, f"{value:.4g}", f"{value * gain:.4g}",
                             f"{100 * value ** 2 / total_power:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""\
Input-referred noise at 1 kHz and 100 Hz (en_1k_nv, en_100_nv) and the noise budget by device
at 1 kHz, from the noise1 plot of a .noise run. Every vector is a density in V/rtHz, an
amplitude and not a power, so a deck that sets sqrnoise fails the budget check.
inoise_spectrum is the total referred to the input source, onoise_spectrum the total at the
output, onoise_DEVICE the output share of one device and onoise_DEVICE_PART its parts (thermal,
flicker and so on, some with spaces in the name). DEVICE is ngspice's flat name: r1 at the top
level, n.xm1.nsg13_hv_nmos for the PSP model in the kit's MOS instance xm1, n.xr2.nr1 for the
r3_cmc model in rsil or rppd, and q.xq1.qnpn13g2 beside r.xq1.rsub and r.xq1.rt in npn13G2.

The models inside one kit device are grouped under its instance (xm1), and each group is
referred to the input through the gain onoise_spectrum/inoise_spectrum. The root sum of squares
of the groups (budget_sum_nv) must agree with inoise_spectrum within 3 % (budget_error_pct).
Densities are interpolated as power against log frequency, so that the parts still add up
between sweep points. The three largest groups are printed (top1_nv to top3_nv), and the whole
budget is written to noise_budget.csv in the run folder, or beside FILE when SIGNOFF_DIR is not
set. The gain at 1 kHz (gain_1k), with the levels in levels.txt in the same folder, gives
dead_analyses.""",
        epilog="""\
ngspice keeps the per-device vectors only when the analysis is given a points-per-summary
value (the last 1), and refuses .noise under option KLU, so the deck sets `.options sparse` and
writes

    noise v(outp,outn) vin dec 10 10 10k 1
    setplot noise1
    set wr_singlescale
    set wr_vecnames
    wrdata noise.dat all""")
    parser.add_argument("file", nargs="?", help="the data file (default: $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("--sensor", metavar="NAME",
                        help="a second noise1 plot beside FILE, run with the bench sensor as the "
                             "source; its totals at 1 and 10 kHz (sensor_1k_nv, sensor_10k_nv) and "
                             "its largest group are printed, and its budget goes to "
                             "noise_sensor_budget.csv")
    args = parser.parse_args(argv)

    path = data_path(args.file, "noise.dat")
    figures, budget, gain = noise_figures(read(path, starts=NAME_STARTS))
    folder = os.environ.get("SIGNOFF_DIR") or os.path.dirname(os.path.abspath(path))
    write_budget(os.path.join(folder, "noise_budget.csv"), budget, gain)
    figures["gain_1k"] = gain
    figures.update(level_figures(folder, {"noise": gain}))
    sensor_budget = []
    if args.sensor:
        table = read(os.path.join(os.path.dirname(os.path.abspath(path)), args.sensor),
                     starts=NAME_STARTS)
        sensor, sensor_budget, sensor_gain = noise_figures(table)
        write_budget(os.path.join(folder, "noise_sensor_budget.csv"), sensor_budget, sensor_gain)
        inoise = table.vector("inoise_spectrum")
        for name, point in (("sensor_1k_nv", 1e3), ("sensor_10k_nv", 10e3)):
            figures[name] = np.exp(interpolate_log(table.scale, np.log(inoise), point,
                                                   "inoise_spectrum")) * 1e9
        figures["sensor_top1_nv"] = sensor["top1_nv"]
    print_figures(figures)
    for rank, (value, name) in enumerate(budget[:3], start=1):
        print(f"# top{rank} {name} {value:.3g} nV/rtHz at {BUDGET_FREQUENCY:g} Hz")
    for rank, (value, name) in enumerate(sensor_budget[:3], start=1):
        print(f"# sensor top{rank} {name} {value:.3g} nV/rtHz at {BUDGET_FREQUENCY:g} Hz")


if __name__ == "__main__":
    run(main)
