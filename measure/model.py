import argparse
import math
import os
import re
import string
import subprocess
import sys

import numpy as np
from scipy import optimize

from measure.loop import loop_gain
from measure.ngspice_data import MeasureError, print_figures, read, run
from measure.noise import NAME_STARTS
from measure.operating_point import dead_analyses, read_levels
from measure.sfdr import spectrum_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23

SFDR_PEAK = 9.35e-3  # per side, 37.4 mVpp differential
FULL_SCALE_PEAK = 20e-3  # per side, 80 mVpp differential, the full scale at gain 10
SFDR_FREQUENCY = 10e3
SENSOR_TAU = 10e-3  # 1 nF and 10 MOhm
SETTLE_PERIODS = 1
PERIODS = 2
# 250 steps a period gave the transistors' HD3 within 0.02 dB and 0.1 degree of 500 at
# 1 kHz and 300 kHz, at two thirds of the CPU time
STEPS_PER_PERIOD = 250
GAINS = (1, 2, 5, 10)
GAIN_FREQUENCY = 1e3
NOISE_FIT_MAX = 20e3  # Hz
LOOP_FIT_MAX = 300e3
POLE_FIT_MAX = 10e6
SOURCE_RESISTANCE = 200  # 100 Ohm per input
PARAMETERS = ("gain_1", "gain_2", "gain_5", "gain_10", "loop_gain", "loop_pole",
              "output_pole", "cubic", "fifth", "feedback_cubic", "feedback_fifth", "noise_white",
              "noise_corner")
ERROR_LINE = re.compile(r"\berror\b|simulation\(s\) aborted|no convergence", re.IGNORECASE)

# Fit runs and comparison runs are separate transistor runs, so that no comparison is made
# against a run the card was fitted from. Each is (name, frequency, peak per side).
FIT_RUNS = (("fit_1.5x", SFDR_FREQUENCY, 1.5 * SFDR_PEAK),
            ("fit_2x", SFDR_FREQUENCY, 2.0 * SFDR_PEAK),
            ("fit_1k_1.5x", 1e3, 1.5 * SFDR_PEAK),
            ("fit_1k_2x", 1e3, 2.0 * SFDR_PEAK))
COMPARISONS = (("fs_10k", SFDR_FREQUENCY, FULL_SCALE_PEAK),
               ("fs_1k", 1e3, FULL_SCALE_PEAK),
               ("100k", 100e3, SFDR_PEAK),
               ("300k", 300e3, SFDR_PEAK))

DESCRIPTION = """\
Fits the Verilog-A model (model/coolina.va) from transistor runs at one corner and compares
the two. Run by signoff as a command bench, it runs the project's decks (the closed loop of
bench/model_ac.sp, bench/loop_diff.sp at gain 10, bench/noise.sp and bench/sfdr.sp) and
bench/model_tran.sp, each in its own folder under $SIGNOFF_DIR with signoff's header and
netlist, and writes the fitted card to model.txt there. The fit takes

  gain_1 to gain_10     closed-loop gain at 1 kHz, less the model's own loop error
  loop_gain, loop_pole  one pole fitted to the outer loop's T up to 300 kHz
  output_pole           one pole fitted to the closed-loop response at gain 10
  noise_white, _corner  white and 1/f parts of the input noise, less the 100 Ohm sources
  cubic, fifth          of the output inside the outer loop, which corrects them by 1 + T
  feedback_cubic, _fifth of the output on the feedback, which the loop does not correct

the last four from the fundamental and third harmonic at 10 kHz and at 1 kHz, each at 56.1
and 74.8 mVpp. The model and further transistor runs are then compared at 10 kHz at
37.4 mVpp (bench/sfdr.sp itself), at 10 kHz and 1 kHz at full scale (80 mVpp), and at 100
and 300 kHz at 37.4 mVpp. With --card the model alone runs from a card at --freq.
"""


class Deck(string.Template):
    delimiter = "@"


# PARAMETERS OF THE MODEL
def closed_loop(params, frequency):
    """The model's linear response over its gain setting, as in model/coolina.va."""
    s = 1j * np.asarray(frequency, dtype=float)
    loop = params["loop_gain"] / (1 + s / params["loop_pole"])
    return loop / (1 + loop) / (1 + s / params["output_pole"])


def harmonic_transfers(params, frequency):
    """Output HD3 phasor over a quarter of the output's fundamental phasor cubed, per unit of a
    cubic of the output inside the loop (the loop's sensitivity at 3f) and per unit of one on
    the feedback (minus the closed loop at 3f), each through the output pole at 3f."""
    loop = params["loop_gain"] / (1 + 3j * frequency / params["loop_pole"])
    pole = 1 / (1 + 3j * frequency / params["output_pole"])
    return pole / (1 + loop), -pole * loop / (1 + loop)


def fit_loop(frequency, gain):
    """loop_gain and loop_pole of one pole fitted to T in log amplitude and phase."""
    keep = np.asarray(frequency) <= LOOP_FIT_MAX
    if np.count_nonzero(keep) < 5:
        raise MeasureError(f"fewer than 5 loop points up to {LOOP_FIT_MAX:g} Hz")
    f, t = np.asarray(frequency)[keep], np.asarray(gain)[keep]
    if abs(t[0]) < 10 or t[0].real <= 0:
        raise MeasureError(f"T is {t[0]:.3g} at {f[0]:g} Hz, not a working loop")

    def residual(x):
        model = np.exp(x[0]) / (1 + 1j * f / np.exp(x[1]))
        difference = np.log(model / t)
        return np.concatenate([difference.real, difference.imag])

    corner = f[np.argmin(np.abs(np.abs(t) - abs(t[0]) / math.sqrt(2)))]
    start = [math.log(abs(t[0])), math.log(corner)]
    result = optimize.least_squares(residual, start)
    if not result.success:
        raise MeasureError(f"the loop fit did not converge ({result.message})")
    return {"loop_gain": float(np.exp(result.x[0])), "loop_pole": float(np.exp(result.x[1]))}


def fit_output_pole(frequency, response, params):
    """output_pole from the closed-loop magnitude at gain 10, normalised at GAIN_FREQUENCY."""
    f = np.asarray(frequency)
    keep = (f >= GAIN_FREQUENCY) & (f <= POLE_FIT_MAX)
    if np.count_nonzero(keep) < 5:
        raise MeasureError("fewer than 5 closed-loop points for the output pole")
    measured = np.abs(response[keep]) / np.abs(np.interp(GAIN_FREQUENCY, f, np.abs(response)))

    def cost(log_pole):
        trial = {**params, "output_pole": math.exp(log_pole)}
        model = np.abs(closed_loop(trial, f[keep])) / np.abs(closed_loop(trial, [GAIN_FREQUENCY]))
        return float(np.sum(np.log(model / measured) ** 2))

    result = optimize.minimize_scalar(cost, bounds=(math.log(1e5), math.log(1e10)), method="bounded")
    pole = math.exp(result.x)
    if pole > 0.99e10 or pole < 1.01e5:
        raise MeasureError(f"the output pole ran to the edge of its range ({pole:.3g} Hz)")
    return pole


def fit_gains(responses, params):
    """gain_N so that the model's closed loop equals the transistors' at GAIN_FREQUENCY."""
    own = abs(closed_loop(params, [GAIN_FREQUENCY])[0])
    gains = {}
    for setting, (frequency, response) in responses.items():
        measured = np.interp(GAIN_FREQUENCY, frequency, np.abs(response))
        if abs(measured / setting - 1) > 0.2:
            raise MeasureError(f"gain {measured:.4g} at setting {setting}")
        gains[f"gain_{setting}"] = float(measured / own)
    return gains


def fit_noise(frequency, density, temperature):
    """noise_white and noise_corner from the input density with the source's share removed."""
    f = np.asarray(frequency, dtype=float)
    source = 4 * BOLTZMANN * (temperature + 273.15) * SOURCE_RESISTANCE
    power = np.asarray(density, dtype=float) ** 2 - source
    if len(f) < 4 or np.any(power <= 0):
        raise MeasureError("the input noise is not above the source's own at every point")
    # Least squares on the relative error, so every point counts alike
    matrix = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"the noise fit gave a negative part ({white:.3g}, {flicker:.3g})")
    spread = np.max(np.abs((white + flicker / f) / power - 1))
    return {"noise_white": float(math.sqrt(white)), "noise_corner": float(flicker / white),
            "noise_fit_error": float(spread)}


def harmonics(time, signal, frequency, periods=PERIODS):
    """Complex amplitudes of the fundamental and of the third harmonic, last whole periods."""
    spectrum_figures(time, signal, frequency, periods)  # checks the record
    count = int(round(periods / (frequency * (time[1] - time[0]))))
    spectrum = np.fft.rfft(signal[-count:]) * 2 / count
    return spectrum[periods], spectrum[3 * periods]


def fit_distortion(records, params):
    """cubic, fifth, feedback_cubic and feedback_fifth from (frequency, fundamental, third
    harmonic) records: 4 a3 / a1^3 = (cubic + 5/4 fifth |a1|^2) H3 + (feedback_cubic +
    5/4 feedback_fifth |a1|^2) G3, all four real. The loop turns H3 by up to 90 degrees against
    G3 above its pole, so records at 10 kHz and 1 kHz set the loop's terms apart from the
    feedback's, and two levels set the fifths."""
    if len(records) < 4:
        raise MeasureError(f"the distortion fit needs at least four records, found {len(records)}")
    rows, data = [], []
    for frequency, a1, a3 in records:
        inner, feedback = harmonic_transfers(params, frequency)
        level = 1.25 * abs(a1) ** 2
        rows.append([inner, level * inner, feedback, level * feedback])
        data.append(4 * a3 / a1 ** 3)
    rows, data = np.array(rows), np.array(data)
    if len(set(np.round(np.abs(rows[:, 1] / rows[:, 0]), 6))) < 2:
        raise MeasureError("the records of the distortion fit have a single level")
    matrix = np.concatenate([rows.real, rows.imag])
    target = np.concatenate([data.real, data.imag])
    scale = np.abs(np.concatenate([data, data]))
    solution, *_ = np.linalg.lstsq(matrix / scale[:, None], target / scale, rcond=None)
    misfit = np.abs(rows @ solution / data - 1)
    names = ("cubic", "fifth", "feedback_cubic", "feedback_fifth")
    return {**{name: float(value) for name, value in zip(names, solution)},
            "distortion_fit_error": float(np.max(misfit))}


def card(params, gain=10, name="coolina_fit"):
    values = " ".join(f"{key}={params[key]:.8g}" for key in PARAMETERS)
    return f".model {name} coolina gain={gain} {values}"


def read_card(path):
    """Parameters from a card written by this bench (model.txt)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    lines = [line for line in text.splitlines() if line.startswith(".model ")]
    if len(lines) != 1:
        raise MeasureError(f"{path}: expected one .model line, found {len(lines)}")
    params = {}
    for field in lines[0].split()[3:]:
        key, equals, value = field.partition("=")
        try:
            params[key] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {field} is not a parameter") from None
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return params


# DECKS
def project_deck(name, header, netlist):
    """A deck of bench/ with signoff's header and netlist and the project's includes."""
    with open(os.path.join(ROOT, "bench", name)) as handle:
        text = handle.read()
    includes = {".include ../spice/amp.spice": f".include {header}\n.include {netlist}\n"
                                               f".include {ROOT}/spice/amp.spice",
                ".include fixture.spice": f".include {ROOT}/bench/fixture.spice"}
    for old, new in includes.items():
        if text.count(old + "\n") != 1:
            raise MeasureError(f"bench/{name}: expected one line {old}")
        text = text.replace(old + "\n", new + "\n")
    return text


def sensor_phase(frequency):
    """Source phase in degrees that starts the sensor network at its AC steady state."""
    return -math.degrees(math.atan(1 / (2 * math.pi * frequency * SENSOR_TAU)))


def tone_deck(includes, dut, peak, frequency, prepare=""):
    with open(os.path.join(ROOT, "bench", "model_tran.sp")) as handle:
        template = Deck(handle.read())
    step = 1 / (frequency * STEPS_PER_PERIOD)
    phase = sensor_phase(frequency)
    return template.substitute(includes=includes, dut=dut, root=ROOT, peak=f"{peak:.12g}",
                               frequency=f"{frequency:.12g}", step=f"{step:.14g}",
                               stop=f"{(SETTLE_PERIODS + PERIODS) / frequency:.14g}",
                               phase=f"{phase:.12g}", antiphase=f"{180 + phase:.12g}",
                               prepare=prepare)


def simulate(folder, name, text):
    """Run one deck in its own folder; any ngspice failure is an error."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(path, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(path, "run.log")) as log:
        bad = [line for line in log if ERROR_LINE.search(line)]
    if status or bad:
        raise MeasureError(f"{name}: ngspice failed (status {status}) {bad[0].strip() if bad else ''}")
    return path


def levels_dead(path, gains):
    count, reasons = dead_analyses(read_levels(os.path.join(path, "levels.txt")), gains)
    for analysis, found in reasons.items():
        print(f"# dead {os.path.basename(path)} {analysis}: {', '.join(found)}")
    return count


def tone(path):
    table = read(os.path.join(path, "sfdr.dat"))
    return table.scale, table.only_vector()[1]


def compared_points(folder, model=True):
    """The compared points of a model bench's run folder, the sfdr bench's first, as dicts of
    name, frequency, peak and the figures of the transistors' run (and of the model's). A
    missing or unreadable run is an error."""
    points = []
    for name, frequency, peak in (("sfdr", SFDR_FREQUENCY, SFDR_PEAK),) + COMPARISONS:
        point = {"name": name, "frequency": frequency, "peak": peak}
        runs = {"transistors": name if name == "sfdr" else f"transistors_{name}"}
        if model:
            runs["model"] = f"model_{name}"
        for side, run_name in runs.items():
            point[side] = spectrum_figures(*tone(os.path.join(folder, run_name)), frequency, PERIODS)
        points.append(point)
    return points


# BENCH
def transistor_fit(folder, header, netlist, temperature):
    dead = 0
    includes = (f".include {header}\n.include {netlist}\n.include {ROOT}/spice/amp.spice")
    amp = "Xdut inp inn outp outn sel0 sel1 sel2 sel3 0 dvdd avdd 0 amp"
    prepare = f"alterparam tnow={temperature:g}\nreset"

    # AC
    path = simulate(folder, "ac", project_deck("model_ac.sp", header, netlist))
    responses = {}
    for setting in GAINS:
        table = read(os.path.join(path, f"ac_g{setting}.dat"), pairs=True)
        responses[setting] = (table.scale, table.vector("gain"))
    dead += levels_dead(path, {f"g{g}": abs(np.interp(GAIN_FREQUENCY, *map(np.abs, responses[g])))
                               for g in GAINS})

    # OUTER LOOP
    deck = project_deck("loop_diff.sp", header, netlist)
    if deck.count("gainset gain=1\n") != 1:
        raise MeasureError("bench/loop_diff.sp: expected one gainset gain=1")
    path = simulate(folder, "loop", deck.replace("gainset gain=1\n", "gainset gain=10\n"))
    table = read(os.path.join(path, "loop.dat"), pairs=True)
    params = fit_loop(table.scale, loop_gain(table.vector("tv"), table.vector("ti")))
    dead += levels_dead(path, {})

    params["output_pole"] = fit_output_pole(*responses[10], params)
    params.update(fit_gains(responses, params))

    # NOISE
    path = simulate(folder, "noise", project_deck("noise.sp", header, netlist))
    table = read(os.path.join(path, "noise.dat"), starts=NAME_STARTS)
    inoise, onoise = table.vector("inoise_spectrum"), table.vector("onoise_spectrum")
    # Above 20 kHz the loop's own roll-off shapes the input-referred density, which the
    # model's poles already carry
    band = table.scale <= NOISE_FIT_MAX
    fitted = fit_noise(table.scale[band], inoise[band], temperature)
    params.update(fitted)
    noise_gain = np.interp(GAIN_FREQUENCY, table.scale, onoise / inoise)
    dead += levels_dead(path, {"noise": noise_gain})

    # DISTORTION
    records = []
    for name, frequency, peak in FIT_RUNS:
        path = simulate(folder, name, tone_deck(includes, amp, peak, frequency, prepare))
        records.append((frequency, *harmonics(*tone(path), frequency)))
        dead += levels_dead(path, {})
    params.update(fit_distortion(records, params))

    # TRANSISTORS AT THE COMPARED POINTS
    path = simulate(folder, "sfdr", project_deck("sfdr.sp", header, netlist))
    dead += levels_dead(path, {})
    for name, frequency, peak in COMPARISONS:
        path = simulate(folder, f"transistors_{name}",
                        tone_deck(includes, amp, peak, frequency, prepare))
        dead += levels_dead(path, {})
    return params, compared_points(folder, model=False), dead


def model_run(folder, name, params, frequency, vdd, peak=SFDR_PEAK, osdi=None):
    """The model at gain 10 under the sfdr bench's stimulus; returns the run folder."""
    includes = f".param vdd={vdd:g} dvdd=1.2"
    dut = card(params) + "\nNdut inp inn outp outn avdd 0 coolina_fit"
    prepare = f"pre_osdi {osdi}" if osdi else ""
    return simulate(folder, name, tone_deck(includes, dut, peak, frequency, prepare))


def model_sfdr(folder, name, params, frequency, vdd, peak=SFDR_PEAK, osdi=None):
    path = model_run(folder, name, params, frequency, vdd, peak, osdi)
    figures = spectrum_figures(*tone(path), frequency, PERIODS)
    return figures, levels_dead(path, {})


def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    params, points, dead = transistor_fit(folder, header, netlist, temperature)
    with open(os.path.join(folder, "model.txt"), "w") as handle:
        handle.write(f"* fitted at {os.environ.get('SIGNOFF_CORNER', '?')} by measure.model\n")
        handle.write(card(params) + "\n")

    figures = {
        "gain_1_vv": params["gain_1"], "gain_2_vv": params["gain_2"],
        "gain_5_vv": params["gain_5"], "gain_10_vv": params["gain_10"],
        "loop_gain_db": 20 * math.log10(params["loop_gain"]),
        "loop_pole_khz": params["loop_pole"] / 1e3,
        "output_pole_mhz": params["output_pole"] / 1e6,
        "noise_white_nv": params["noise_white"] * 1e9,
        "noise_corner_hz": params["noise_corner"],
        "noise_fit_error_pct": 100 * params["noise_fit_error"],
        "cubic_per_v2": params["cubic"],
        "fifth_per_v4": params["fifth"],
        "feedback_cubic_per_v2": params["feedback_cubic"],
        "feedback_fifth_per_v4": params["feedback_fifth"],
        "distortion_fit_error_pct": 100 * params["distortion_fit_error"],
    }

    # MODEL AGAINST THE TRANSISTORS
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    for point in points:
        name, frequency, peak, reference = (point["name"], point["frequency"], point["peak"],
                                            point["transistors"])
        model, found = model_sfdr(folder, f"model_{name}", params, frequency, vdd, peak)
        dead += found
        if name == "sfdr":
            figures.update({
                "sfdr_transistor_db": reference["sfdr_db"],
                "spur_order_transistor": reference["spur_order"],
                "hd3_transistor_db": reference["hd3_db"],
                "sfdr_model_db": model["sfdr_db"],
                "hd3_model_db": model["hd3_db"],
                "hd3_delta_db": abs(model["hd3_db"] - reference["hd3_db"]),
                "sfdr_delta_db": abs(model["sfdr_db"] - reference["sfdr_db"]),
            })
        else:
            figures.update({
                f"sfdr_{name}_transistor_db": reference["sfdr_db"],
                f"spur_order_{name}_transistor": reference["spur_order"],
                f"sfdr_{name}_model_db": model["sfdr_db"],
                f"sfdr_{name}_delta_db": abs(model["sfdr_db"] - reference["sfdr_db"]),
            })
            if name == "100k":
                figures["sfdr_100k_db"] = model["sfdr_db"]
    figures["dead_analyses"] = dead
    print_figures(figures)


def alone(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--card", required=True, help="model.txt written by the bench")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--peak", type=float, default=SFDR_PEAK, help="per side, in V")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--osdi", default=os.path.join(ROOT, "build", "coolina.osdi"))
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    figures, dead = model_sfdr(args.out, f"model_{args.freq:g}", read_card(args.card), args.freq,
                               args.vdd, args.peak, os.path.abspath(args.osdi))
    print_figures({**figures, "dead_analyses": dead})


def main():
    if len(sys.argv) > 1:
        alone(sys.argv[1:])
    else:
        bench()


if __name__ == "__main__":
    run(main)
