import argparse
import os

import numpy as np

from measure.ngspice_data import MeasureError, interpolate_log, print_figures, read, run
from measure.operating_point import level_figures

SETTINGS = (1, 2, 5, 10)
FREQUENCY = 10e3


def gain_at(table, frequency=FREQUENCY):
    name, gain = table.only_vector()
    if not np.iscomplexobj(gain):
        raise MeasureError(f"{table.path}: {name} must be complex (two columns)")
    if len(table.scale) == 1:
        if not np.isclose(table.scale[0], frequency, rtol=1e-6):
            raise MeasureError(f"{table.path}: its one point is at {table.scale[0]:g} Hz")
        return gain[0]
    level = interpolate_log(table.scale, 20 * np.log10(np.abs(gain)), frequency, table.path)
    phase = interpolate_log(table.scale, np.unwrap(np.angle(gain)), frequency, table.path)
    return 10 ** (level / 20) * np.exp(1j * phase)


def error_db(gain, nominal):
    phase = np.angle(gain, deg=True)
    if abs(phase) > 90:
        raise MeasureError(f"gain {nominal:g} has a phase of {phase:.0f} degrees (inverted output)")
    return 20 * np.log10(abs(gain) / nominal)


def error_figures(gains):
    figures = {f"err_db_g{setting}": error_db(gains[setting], setting) for setting in SETTINGS}
    worst = max(abs(value) for value in figures.values())
    return {"err_db": worst, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.gain",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""\
Gain error of each setting at 10 kHz in dB against its nominal ratio (err_db_gN), and the
worst of the four (err_db). Each setting is an AC run of its own that writes gain_gN.dat
(N is 1, 2, 5 or 10), with one point at 10 kHz or a sweep across it, which is interpolated in
dB against log frequency. dead_analyses counts the settings on a dead or false operating point,
from the deck's levels.txt.""",
        epilog="""\
The deck writes each file as

    let gain = v(outp,outn)/v(inp,inn)
    set wr_singlescale
    set wr_vecnames
    wrdata gain_gN.dat gain""")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given and SIGNOFF_DIR is not set")
    gains = {setting: gain_at(read(os.path.join(folder, f"gain_g{setting}.dat"), pairs=True))
             for setting in SETTINGS}
    # Count first, so that the dead settings are named even when one of them is refused below
    dead = level_figures(folder, {f"g{setting}": abs(gains[setting]) for setting in SETTINGS})
    figures = error_figures(gains)
    print_figures({**figures, **dead})


if __name__ == "__main__":
    run(main)
