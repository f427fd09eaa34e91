import argparse

import numpy as np
from scipy import linalg

from measure.gain import error_db
from measure.ngspice_data import MeasureError, data_path, print_figures, read, run
from measure.system import fit_tone

GAINS = (1, 2, 5, 10)
SETTLE_TOLERANCE = 1e-3  # of the settled tone's amplitude
HARMONICS = 3  # in the settled tone, so that its own distortion is not taken as unsettled


def edges(time, wave, level, direction):
    above = wave > level
    if direction == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    return [time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
            for k in found]


def tone_basis(time, frequency):
    columns = [np.ones_like(time)]
    for harmonic in range(1, HARMONICS + 1):
        phase = 2 * np.pi * harmonic * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def tone_model(time, signal, frequency):
    solution, *_ = linalg.lstsq(tone_basis(time, frequency), signal)
    return solution


def evaluate(solution, time, frequency):
    return tone_basis(time, frequency) @ solution


def change_figures(time, inputs, outputs, ready, gain0, gain1, frequency, periods):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("the time step is not uniform (linearize the transient before wrdata)")
    level = 0.5 * np.max(ready)
    if level < 0.3:
        raise MeasureError(f"ready never rises above {2 * level:.3f} V")
    changes = sorted(set(edges(time, gain0, level, "rise") + edges(time, gain0, level, "fall")
                         + edges(time, gain1, level, "rise") + edges(time, gain1, level, "fall")))
    if not changes:
        raise MeasureError("the gain pins never change")
    length = periods / frequency
    rises = edges(time, ready, level, "rise")

    figures = {}
    settle, margin, errors = [], [], []
    for number, start in enumerate(changes, 1):
        stop = changes[number] if number < len(changes) else time[-1]
        after = time > start + 2 * step
        code = int(gain1[after][0] > level) * 2 + int(gain0[after][0] > level)
        nominal = GAINS[code]

        # SETTLED TONE
        settled = (time >= stop - length) & (time < stop - step / 2)
        if stop - length < start + length:
            raise MeasureError(f"change {number} at {start:g} s leaves under two periods before "
                               f"{stop:g} s")
        solution = tone_model(time[settled], outputs[settled], frequency)
        amplitude = np.hypot(solution[1], solution[2])
        inside = (time > start) & (time < stop)
        residual = np.abs(outputs[inside] - evaluate(solution, time[inside], frequency))
        strays = np.nonzero(residual > SETTLE_TOLERANCE * amplitude)[0]
        settled_at = time[inside][strays[-1]] if len(strays) else start
        if settled_at > stop - length - step:
            raise MeasureError(f"change {number} at {start:g} s has not settled to "
                               f"{100 * SETTLE_TOLERANCE:g} % before its last period")

        # READY
        # A rise after the change means that ready was low after it, whether it fell with
        # the change or was still counting from reset
        rise = next((t for t in rises if t > start), None)
        if rise is None or rise + length > stop:
            raise MeasureError(f"ready does not rise again a period before the end of change "
                               f"{number} at {start:g} s")
        window = (time >= rise) & (time < rise + length)
        tone_in, _ = fit_tone(time[window], inputs[window], frequency)
        tone_out, _ = fit_tone(time[window], outputs[window], frequency)
        error = error_db(tone_out / tone_in, nominal)

        figures[f"settle_us_{number}"] = 1e6 * (settled_at - start)
        figures[f"ready_us_{number}"] = 1e6 * (rise - start)
        figures[f"ready_gain_err_db_{number}"] = error
        settle.append(1e6 * (settled_at - start))
        margin.append(1e6 * (rise - settled_at))
        errors.append(abs(error))
    return {"settle_us": max(settle), "ready_margin_us": min(margin),
            "ready_gain_err_db": max(errors), **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.gainstep",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""\
Settling and ready timing of the gain changes in one transient of the whole amplifier. A change
is a step of the gain pins. The settled tone of each change, with its second and third
harmonics and an offset, is fitted over the last --periods periods before the next change or
the end of the record. The output is settled after the last time it strays from that tone by
more than 0.1 % of the fundamental's amplitude. ready must rise again after each change, and
the gain error is fitted over the --periods periods that follow its rise.

Figures: settle_us (slowest settling), ready_margin_us (least time from settling to ready),
ready_gain_err_db (worst gain error after ready), and settle_us_N, ready_us_N and
ready_gain_err_db_N of each change N, all times from the change.""",
        epilog="""\
The deck writes gainstep.dat after the transient with

    linearize v(inp) v(inn) v(outp) v(outn) v(ready) v(gain0) v(gain1)
    set wr_singlescale
    set wr_vecnames
    wrdata gainstep.dat v(inp,inn) v(outp,outn) v(ready) v(gain0) v(gain1)""")
    parser.add_argument("--freq", type=float, required=True, help="tone in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods a window")
    parser.add_argument("file", nargs="?", help="the data file (default: $SIGNOFF_DIR/gainstep.dat)")
    args = parser.parse_args(argv)

    table = read(data_path(args.file, "gainstep.dat"))
    if len(table.columns) != 5:
        raise MeasureError(f"{table.path}: expected input, output, ready and the two gain pins, "
                           f"found {', '.join(table.names)}")
    vectors = [values for _, values in table.columns]
    print_figures(change_figures(table.scale, *vectors, args.freq, args.periods))


if __name__ == "__main__":
    run(main)
