import argparse
import re

import numpy as np

from measure.ngspice_data import MeasureError, data_path, print_figures, read, run
from measure.gainstep import edges
from measure.operating_point import level_figures, run_folder
from measure.system import fit_tone

CLOCK_PERIOD = 20e-9  # 50 MHz host clock
GAIN_TOLERANCE_DB = 0.1
STEPS_PER_PERIOD = 20  # of the sliding window
SETTLED_PERIODS = 2  # of gain within tolerance that must follow the wake-up in the record
DRIFT_LIMIT = 0.05  # of the power-down current, between its last two periods
DRIFT_FLOOR = 2e-9  # A, below which a drift is not counted
RESIDUAL_LIMIT = 0.05  # of the reference tone's amplitude
MIN_SAMPLES_PER_PERIOD = 16
WAKE_LINE = re.compile(r"^\s*parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)\b", re.MULTILINE)

VECTORS = ("v(inp,inn)", "v(outp,outn)", "v(pd)", "avdd_a")

DESCRIPTION = """\
Power-down current, wake-up time and wake-up margin from one transient of the amplifier with
pd driven through its level shifter. pd must rise once (entry) and fall once (exit).

pd_current_ua is the mean avdd current over the last tone period before pd falls, and
pd_current_drift_ua its change from the period before that. A drift larger than 5 % of the
current (or 2 nA) is refused, because the current has not settled.

The gain is the ratio of the fitted input and output tones, each fitted with a sine, a cosine,
an offset and a slope over one period, because the input offset re-settles slowly after the
wake-up. The reference is the gain over the last period before pd rises. After pd falls, the
window slides by a twentieth of a period, and wake_us is the time from pd's fall to the start of
the first window after which every window keeps its gain within 0.1 dB of the reference. A
wake-up that is not followed by two periods within 0.1 dB before the end of the record is
refused.

wake_margin_us is WAKE_CYCLES clocks of 20 ns (50 MHz) less wake_us, with WAKE_CYCLES read from
the line 'parameter int WAKE_CYCLES = N' of the RTL file given with --rtl. The other figures are
printed first, and a missing or repeated line then fails the run.

dead_analyses counts the dead or false operating points listed in levels.txt in the run folder,
with the reference gain as the gain of the analysis."""


def uniform_step(time):
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("the time step is not uniform (linearize the transient before wrdata)")
    return step


def pd_edges(time, pd):
    level = 0.5 * np.max(pd)
    if level < 0.3:
        raise MeasureError(f"pd never rises above {2 * level:.3f} V")
    if pd[0] > level:
        raise MeasureError("pd is high at the start, so the starting point is not running")
    rises, falls = edges(time, pd, level, "rise"), edges(time, pd, level, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"pd must rise once and then fall once, it rises {len(rises)} and "
                           f"falls {len(falls)} times")
    return rises[0], falls[0]


def window_gain(time, inputs, outputs, start, length, frequency):
    step = time[1] - time[0]
    inside = (time >= start - step / 2) & (time < start + length - step / 2)
    tone_in, residual_in = fit_tone(time[inside], inputs[inside], frequency, slope=True)
    tone_out, residual_out = fit_tone(time[inside], outputs[inside], frequency, slope=True)
    return abs(tone_out / tone_in), max(residual_in, residual_out)


def current_figures(time, current, rise, fall, length):
    if fall - 2 * length < rise:
        raise MeasureError(f"power-down lasts {1e6 * (fall - rise):g} us, at least two tone "
                           f"periods ({2e6 * length:g} us) are needed to show its current settled")
    step = time[1] - time[0]

    def mean(start):
        inside = (time >= start - step / 2) & (time < start + length - step / 2)
        return np.mean(current[inside])
    last = mean(fall - length)
    drift = last - mean(fall - 2 * length)
    if abs(drift) > max(DRIFT_LIMIT * abs(last), DRIFT_FLOOR):
        raise MeasureError(f"the power-down current is still moving: {1e9 * last:.1f} nA, "
                           f"{1e9 * drift:+.1f} nA over the last period")
    return {"pd_current_ua": 1e6 * last, "pd_current_drift_ua": 1e6 * drift}


def wake_figures(time, inputs, outputs, rise, fall, frequency):
    length = 1 / frequency
    step = uniform_step(time)
    if length / step < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"{length / step:g} samples a period, at least "
                           f"{MIN_SAMPLES_PER_PERIOD} are needed")

    # REFERENCE BEFORE ENTRY
    if rise - length < time[0]:
        raise MeasureError("the record holds no whole period before pd rises")
    reference, residual = window_gain(time, inputs, outputs, rise - length, length, frequency)
    if residual > RESIDUAL_LIMIT:
        raise MeasureError(f"the period before pd rises is not a clean tone (residual "
                           f"{100 * residual:.1f} % of the amplitude)")

    # SLIDING WINDOWS AFTER EXIT
    starts = fall + np.arange(0, time[-1] - fall - length + step / 2, length / STEPS_PER_PERIOD)
    if len(starts) == 0:
        raise MeasureError("the record ends within a period of pd's fall")
    errors = np.array([20 * np.log10(window_gain(time, inputs, outputs, start, length,
                                                 frequency)[0] / reference)
                       for start in starts])
    outside = np.nonzero(np.abs(errors) > GAIN_TOLERANCE_DB)[0]
    if len(outside) and outside[-1] == len(starts) - 1:
        raise MeasureError(f"the gain is {errors[-1]:+.3f} dB off in the last period of the "
                           f"record, so the wake-up has not finished")
    settled = starts[outside[-1] + 1] if len(outside) else starts[0]
    if settled + (SETTLED_PERIODS + 1) * length > time[-1] + step / 2:
        raise MeasureError(f"the gain settles {1e6 * (settled - fall):.2f} us after pd falls, "
                           f"but the record does not hold {SETTLED_PERIODS} periods after that")
    return {"wake_us": 1e6 * (settled - fall), "gain_before": reference}


def wake_cycles(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    found = WAKE_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line 'parameter int WAKE_CYCLES = N', "
                           f"found {len(found)}")
    cycles = int(found[0])
    if cycles <= 0:
        raise MeasureError(f"{path}: WAKE_CYCLES is {cycles}")
    return cycles


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.powerdown", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="""\
The deck writes powerdown.dat after the transient with

    let avdd_a = -i(vdd)
    linearize v(inp) v(inn) v(outp) v(outn) v(pd) avdd_a
    set wr_singlescale
    set wr_vecnames
    wrdata powerdown.dat v(inp,inn) v(outp,outn) v(pd) avdd_a

Example: python3 -m measure.powerdown --freq 100e3 --rtl rtl/gainctl.sv""")
    parser.add_argument("--freq", type=float, required=True, help="tone in Hz")
    parser.add_argument("--rtl", required=True,
                        help="the RTL file that holds 'parameter int WAKE_CYCLES = N'")
    parser.add_argument("file", nargs="?",
                        help="the data file (default: $SIGNOFF_DIR/powerdown.dat)")
    args = parser.parse_args(argv)
    if not args.freq > 0:
        parser.error("--freq must be positive")

    table = read(data_path(args.file, "powerdown.dat"))
    inputs, outputs, pd, current = (table.vector(name) for name in VECTORS)
    time = table.scale
    uniform_step(time)
    rise, fall = pd_edges(time, pd)

    figures = current_figures(time, current, rise, fall, 1 / args.freq)
    wake = wake_figures(time, inputs, outputs, rise, fall, args.freq)
    figures["wake_us"] = wake["wake_us"]
    figures.update(level_figures(run_folder(table.path), {"tran": wake["gain_before"]}))
    print_figures(figures)

    cycles = wake_cycles(args.rtl)
    print_figures({"wake_cycles": cycles,
                   "wake_margin_us": 1e6 * cycles * CLOCK_PERIOD - figures["wake_us"]})


if __name__ == "__main__":
    run(main)
