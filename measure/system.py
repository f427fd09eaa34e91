import argparse

import numpy as np
from scipy import linalg

from measure.gain import error_db
from measure.ngspice_data import MeasureError, data_path, print_figures, read, run

MIN_SAMPLES_PER_PERIOD = 16
RESIDUAL_LIMIT = 0.05  # fit residual over amplitude, beyond which the window is no tone


def fit_tone(time, signal, frequency, slope=False):
    """Complex amplitude of the tone at frequency, with an offset (and a slope if asked) fitted
    beside it, and the RMS residual over its amplitude."""
    phase = 2 * np.pi * frequency * time
    columns = [np.cos(phase), np.sin(phase), np.ones_like(time)]
    if slope:
        columns.append(time - np.mean(time))
    basis = np.column_stack(columns)
    solution, *_ = linalg.lstsq(basis, signal)
    amplitude = complex(solution[0], -solution[1])
    residual = signal - basis @ solution
    if abs(amplitude) == 0:
        raise MeasureError("the fitted tone has zero amplitude")
    return amplitude, np.sqrt(np.mean(residual ** 2)) / abs(amplitude)


def window_gains(time, inputs, outputs, frequency, periods, windows):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("the time step is not uniform (linearize the transient before wrdata)")
    length = periods / frequency
    if length / step < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"{length / step / periods:g} samples a period, at least "
                           f"{MIN_SAMPLES_PER_PERIOD} are needed")
    figures = {}
    for start, nominal in windows:
        if start < time[0] or start + length > time[-1] + step / 2:
            raise MeasureError(f"the window at {start:g} s runs outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")
        inside = (time >= start - step / 2) & (time < start + length - step / 2)
        tone_in, residual_in = fit_tone(time[inside], inputs[inside], frequency)
        tone_out, residual_out = fit_tone(time[inside], outputs[inside], frequency)
        worst = max(residual_in, residual_out)
        if worst > RESIDUAL_LIMIT:
            raise MeasureError(f"the window at {start:g} s is not a clean tone "
                               f"(residual {100 * worst:.1f} % of the amplitude)")
        figures[f"gain_err_db_g{nominal:g}"] = error_db(tone_out / tone_in, nominal)
    worst = max(abs(value) for value in figures.values())
    return {"gain_err_db": worst, **figures}


def parse_window(text):
    try:
        start, nominal = text.split(":")
        return float(start), float(nominal)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:GAIN") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.system",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""\
Gain error of each setting from one transient of the whole amplifier (gain_err_db_gN), and the
worst of them (gain_err_db). Each window holds whole periods of the tone and is named by its
start time and the gain that the logic has selected by then. A sine and cosine at the tone's
frequency, with an offset, are fitted by least squares to the input and to the output over the
window, and the gain is the ratio of the fitted amplitudes. A window whose fit leaves more than
5 % of the amplitude is refused.""",
        epilog="""\
The deck writes system.dat after the transient with

    linearize v(inp) v(inn) v(outp) v(outn)
    set wr_singlescale
    set wr_vecnames
    wrdata system.dat v(inp,inn) v(outp,outn)

Example: python3 -m measure.system --freq 10e3 --periods 1 --window 60e-6:1 --window 200e-6:2""")
    parser.add_argument("--freq", type=float, required=True, help="tone in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods a window")
    parser.add_argument("--window", type=parse_window, action="append", required=True,
                        help="START:GAIN, start time in s and the nominal gain")
    parser.add_argument("file", nargs="?", help="the data file (default: $SIGNOFF_DIR/system.dat)")
    args = parser.parse_args(argv)

    table = read(data_path(args.file, "system.dat"))
    if len(table.columns) != 2:
        raise MeasureError(f"{table.path}: expected the input and the output, "
                           f"found {', '.join(table.names)}")
    inputs, outputs = (values for _, values in table.columns)
    print_figures(window_gains(table.scale, inputs, outputs, args.freq, args.periods, args.window))


if __name__ == "__main__":
    run(main)
