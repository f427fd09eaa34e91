import argparse

import numpy as np
from scipy import fft

from measure.ngspice_data import MeasureError, data_path, print_figures, read, run
from measure.operating_point import level_figures, run_folder

STEP_TOLERANCE = 1e-6  # relative spread of the time step
SAMPLE_TOLERANCE = 1e-3  # samples left over after the whole periods
MIN_SAMPLES_PER_PERIOD = 8

DESCRIPTION = """\
Coherent SFDR of transient records written after the transient by

    linearize v(outp) v(outn)
    set wr_singlescale
    set wr_vecnames
    wrdata sfdr.dat v(outp,outn)

The last PERIODS whole periods are transformed with no window, which is exact only when they
hold a whole number of time steps, so any other record is refused. SFDR is the fundamental's
bin over the largest other bin, DC excluded, and spur_order is that bin's harmonic number, or 0
for a bin between harmonics (a start-up tail). HD2 and HD3 are in dB below the fundamental.
dead_analyses counts the dead or false operating points listed in levels.txt in the run folder.
"""


def spectrum_figures(time, signal, frequency, periods):
    if periods < 1:
        raise MeasureError("at least one period is needed")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise MeasureError("the time step is not uniform (linearize the transient before wrdata)")

    # WHOLE PERIODS
    exact = periods / (frequency * step)
    count = int(round(exact))
    if abs(exact - count) > SAMPLE_TOLERANCE:
        raise MeasureError(f"{periods} periods of {frequency:g} Hz are {exact:.4f} steps of "
                           f"{step:g} s, not a whole number, so the record is not coherent")
    if count > len(signal):
        raise MeasureError(f"the record holds {len(signal)} samples, {periods} periods need {count}")
    if count < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{count / periods:g} samples a period, at least "
                           f"{MIN_SAMPLES_PER_PERIOD} are needed")

    # SPECTRUM
    power = np.abs(fft.rfft(signal[-count:])) ** 2
    fundamental = power[periods]
    others = power.copy()
    others[[0, periods]] = 0
    spur = int(np.argmax(others))
    if others[spur] >= fundamental:
        raise MeasureError(f"bin {spur} is larger than the fundamental's bin {periods}")
    harmonic2, harmonic3 = power[2 * periods], power[3 * periods]
    if min(harmonic2, harmonic3) <= 0:
        raise MeasureError("a harmonic bin is exactly zero")
    return {
        "sfdr_db": 10 * np.log10(fundamental / others[spur]),
        "hd2_db": 10 * np.log10(fundamental / harmonic2),
        "hd3_db": 10 * np.log10(fundamental / harmonic3),
        "spur_order": float(spur // periods if spur % periods == 0 else 0),
    }


def named(figures, name):
    """sfdr_db of tone 300k becomes sfdr_300k_db."""
    result = {}
    for figure, value in figures.items():
        stem, unit = (figure[:-3], "_db") if figure.endswith("_db") else (figure, "")
        result[f"{stem}_{name}{unit}"] = value
    return result


def record_figures(path, frequency, periods, vector=None):
    table = read(path)
    signal = table.vector(vector) if vector else table.only_vector()[1]
    return spectrum_figures(table.scale, signal, frequency, periods), table.path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.sfdr", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="examples: python3 -m measure.sfdr --freq 10e3 --periods 4 [FILE]\n"
               "          python3 -m measure.sfdr --tone 300k 300e3 2 --tone fs_100k 100e3 2")
    parser.add_argument("--freq", type=float, help="fundamental of FILE or sfdr.dat, in Hz")
    parser.add_argument("--periods", type=int, help="whole periods analysed")
    parser.add_argument("--tone", nargs=3, action="append", default=[],
                        metavar=("NAME", "FREQ", "PERIODS"),
                        help="a further record, sfdr_NAME.dat in the run folder, whose figures "
                             "carry NAME (sfdr_NAME_db, spur_order_NAME)")
    parser.add_argument("--vector", help="output vector, when the file holds more than one")
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)
    if (args.freq is None) != (args.periods is None):
        parser.error("--freq and --periods go together")
    if args.freq is None and (args.file or not args.tone):
        parser.error("give --freq and --periods, or --tone")

    figures, folder = {}, None
    if args.freq is not None:
        found, path = record_figures(data_path(args.file, "sfdr.dat"), args.freq, args.periods,
                                     args.vector)
        figures.update(found)
        folder = run_folder(path)
    for name, frequency, periods in args.tone:
        try:
            frequency, periods = float(frequency), int(periods)
        except ValueError:
            raise MeasureError(f"tone {name}: {frequency} Hz and {periods} periods are not numbers") from None
        found, path = record_figures(data_path(None, f"sfdr_{name}.dat"), frequency, periods,
                                     args.vector)
        figures.update(named(found, name))
        folder = folder or run_folder(path)
    print_figures({**figures, **level_figures(folder, {})})


if __name__ == "__main__":
    run(main)
