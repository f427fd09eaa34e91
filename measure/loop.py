"""Phase margin from a double-injection loop probe.

The loop is broken at one point, with node y on the driving side and node x on the loaded side,
and is measured twice (Middlebrook's double injection, 1975):

    tv = -v(y)/v(x)   an AC voltage source in series, v(x) - v(y) across it
    ti = -i(y)/i(x)   an AC current source into x, where i(y) flows from y into the break and
                      i(x) from the break into x, both in the loop's forward direction

Neither ratio alone is the loop gain when the driving side has finite output impedance or the
loaded side finite input impedance. Their combination is exact for a loop of any impedances:

    T = (tv*ti - 1)/(tv + ti + 2)

T is positive at low frequency for negative feedback, and the margin is 180 degrees plus its
phase, unwrapped from the lowest frequency, where |T| crosses 1. Where it crosses more than once,
the worst margin is reported with its own crossing. The deck computes tv and ti in one AC plot
and writes loop.dat in the run folder (or FILE) with

    set wr_singlescale
    set wr_vecnames
    wrdata loop.dat tv ti

so its columns are frequency, then the real and imaginary parts of tv and of ti. Note that
ngspice's i(vinj) flows from its first node to its second, so with `vinj x y` and 1 A from
`iinj 0 x`, i(y) is -i(vinj) and ti = i(vinj)/(1 - i(vinj)). dead_analyses counts the two
runs whose operating point is dead or false, from levels.txt in the run folder
(measure.operating_point).

    python3 -m measure.loop [FILE]
"""

import argparse

import numpy as np

from measure.ngspice_data import MeasureError, data_path, print_figures, read, run
from measure.operating_point import level_figures, run_folder

MAX_PHASE_STEP = 45  # degrees between sweep points, beyond which unwrapping is a guess


def loop_gain(tv, ti):
    """Middlebrook's combination, written to stay exact when ti is infinite."""
    inverse = 1 / np.asarray(ti, dtype=complex)
    return (tv - inverse) / (1 + (tv + 2) * inverse)


def margin_figures(frequency, gain):
    if len(frequency) < 10:
        raise MeasureError(f"{len(frequency)} sweep points, at least 10 are needed")
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if np.max(np.abs(np.diff(phase))) > MAX_PHASE_STEP:
        raise MeasureError(f"the phase moves more than {MAX_PHASE_STEP} degrees between two "
                           "sweep points, so use more points per decade")

    if abs(phase[0]) > 135:
        raise MeasureError(f"T has a phase of {phase[0]:.0f} degrees at {frequency[0]:g} Hz, "
                           "so the loop is not negative feedback there (check the signs of tv and ti)")

    # UNITY-GAIN CROSSINGS
    above = level >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"|T| never crosses 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
                           f"(|T| from {np.exp(level.min()):.3g} to {np.exp(level.max()):.3g})")
    results = []
    for index in crossings:
        weight = level[index] / (level[index] - level[index + 1])
        log_frequency = np.log(frequency[index]) + weight * np.log(frequency[index + 1] / frequency[index])
        margin = 180 + phase[index] + weight * (phase[index + 1] - phase[index])
        results.append((margin, np.exp(log_frequency)))
    margin, unity = min(results)
    return {
        "pm_deg": margin,
        "ugf_mhz": unity / 1e6,
        "dc_gain_db": 20 * np.log10(np.abs(gain[0])),
        "crossings": len(results),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop")
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)

    table = read(data_path(args.file, "loop.dat"), pairs=True)
    tv, ti = table.vector("tv"), table.vector("ti")
    if not (np.iscomplexobj(tv) and np.iscomplexobj(ti)):
        raise MeasureError(f"{table.path}: tv and ti must be complex (two columns each)")
    figures = margin_figures(table.scale, loop_gain(tv, ti))
    print_figures({**figures, **level_figures(run_folder(table.path), {})})


if __name__ == "__main__":
    run(main)
