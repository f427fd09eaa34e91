"""Coherent SFDR of a transient record.

Reads sfdr.dat in the run folder (or FILE), written after the transient by

    linearize
    set wr_singlescale
    set wr_vecnames
    wrdata sfdr.dat v(outp,outn)

so its columns are time, on a uniform step, and the differential output. The last PERIODS whole
periods of the fundamental are transformed with no window. That is exact only when those periods
hold a whole number of time steps, so any other record is refused rather than measured. SFDR is
the fundamental's bin over the largest other bin, DC excluded. HD2 and HD3 are given in dB below
the fundamental. dead_analyses counts a dead or false operating point under the transient,
from levels.txt in the run folder (measure.operating_point).

    python3 -m measure.sfdr --freq 10e3 --periods 4 [FILE]
"""

import argparse

import numpy as np
from scipy import fft

from measure.ngspice_data import MeasureError, data_path, print_figures, read, run
from measure.operating_point import level_figures, run_folder

STEP_TOLERANCE = 1e-6  # relative spread of the time step
SAMPLE_TOLERANCE = 1e-3  # samples left over after the whole periods
MIN_SAMPLES_PER_PERIOD = 8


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
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sfdr")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods analysed")
    parser.add_argument("--vector", help="output vector, when the file holds more than one")
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)

    table = read(data_path(args.file, "sfdr.dat"))
    signal = table.vector(args.vector) if args.vector else table.only_vector()[1]
    figures = spectrum_figures(table.scale, signal, args.freq, args.periods)
    print_figures({**figures, **level_figures(run_folder(table.path), {})})


if __name__ == "__main__":
    run(main)
