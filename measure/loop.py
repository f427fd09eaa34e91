import argparse

import numpy as np

from measure.ngspice_data import MeasureError, data_path, print_figures, read, run
from measure.operating_point import level_figures, run_folder

MAX_PHASE_STEP = 45  # degrees between sweep points, beyond which unwrapping is a guess


def loop_gain(tv, ti):
    """Middlebrook's T = (tv ti - 1)/(tv + ti + 2), which is exact for a break of any
    impedances, rearranged to stay exact when ti is infinite."""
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
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""\
Phase margin of a loop broken at one point and probed by double injection (Middlebrook, 1975).
Node y is on the driving side of the break and node x on the loaded side, and the loop is
measured twice:

    tv = -v(y)/v(x)   an AC voltage source in series, v(x) - v(y) across it
    ti = -i(y)/i(x)   an AC current source into x, i(y) flowing from y into the break and
                      i(x) from the break into x

T is positive at low frequency for negative feedback. The margin is 180 degrees plus the phase
of T, unwrapped from the lowest frequency, where |T| crosses 1. Where it crosses more than
once, the worst margin is given with its own crossing (pm_deg, ugf_mhz), with dc_gain_db and
the number of crossings. dead_analyses counts the two runs on a dead or false operating point,
from the deck's levels.txt.""",
        epilog="""\
The deck computes tv and ti in one AC plot and writes

    set wr_singlescale
    set wr_vecnames
    wrdata loop.dat tv ti

ngspice's i(vinj) flows from its first node to its second, so with `vinj x y` and 1 A from
`iinj 0 x`, i(y) is -i(vinj) and ti = i(vinj)/(1 - i(vinj)).""")
    parser.add_argument("file", nargs="?", help="the data file (default: $SIGNOFF_DIR/loop.dat)")
    args = parser.parse_args(argv)

    table = read(data_path(args.file, "loop.dat"), pairs=True)
    tv, ti = table.vector("tv"), table.vector("ti")
    if not (np.iscomplexobj(tv) and np.iscomplexobj(ti)):
        raise MeasureError(f"{table.path}: tv and ti must be complex (two columns each)")
    figures = margin_figures(table.scale, loop_gain(tv, ti))
    print_figures({**figures, **level_figures(run_folder(table.path), {})})


if __name__ == "__main__":
    run(main)
