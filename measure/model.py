"""Fit of the Verilog-A model (model/coolina.va) from transistor runs, and its SFDR.

Run by signoff as a command bench at one corner. The transistor decks are the project's own
(bench/gain.sp's closed loop in bench/model_ac.sp, bench/loop_diff.sp at gain 10,
bench/noise.sp and bench/sfdr.sp), each run in its own folder under $SIGNOFF_DIR with
signoff's header and netlist. The fit takes

    gain_1 to gain_10     closed-loop gain at 1 kHz, less the model's own loop error
    loop_gain, loop_pole  one pole fitted to the outer loop's T up to 300 kHz
    output_pole           one pole fitted to the closed-loop response at gain 10
    noise_white, corner   white and 1/f parts of the input noise, less the 100 Ohm sources
    cubic                 from the third harmonic at 10 kHz and 1.5 and 2 times the SFDR level

and the model then runs the SFDR stimulus at 10 kHz, to be compared with bench/sfdr.sp on the
transistors, and at 100 kHz. The fitted card is written to model.txt in $SIGNOFF_DIR.

    python3 -m measure.model                    the bench
    python3 -m measure.model --card FILE        the model alone from a card, at --freq
"""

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
SFDR_FREQUENCY = 10e3
STRETCH_FREQUENCY = 100e3
FIT_LEVELS = (1.5, 2.0)  # times the SFDR level, fitted at SFDR_FREQUENCY
PERIODS = 4
STEPS_PER_PERIOD = 1000
GAINS = (1, 2, 5, 10)
GAIN_FREQUENCY = 1e3
NOISE_FIT_MAX = 20e3  # Hz
LOOP_FIT_MAX = 300e3
POLE_FIT_MAX = 10e6
SOURCE_RESISTANCE = 200  # 100 Ohm per input
PARAMETERS = ("gain_1", "gain_2", "gain_5", "gain_10", "loop_gain", "loop_pole",
              "output_pole", "cubic", "noise_white", "noise_corner")
ERROR_LINE = re.compile(r"\berror\b|simulation\(s\) aborted|no convergence", re.IGNORECASE)


class Deck(string.Template):
    delimiter = "@"


# PARAMETERS OF THE MODEL
def closed_loop(params, frequency):
    """The model's linear response over its gain setting, as in model/coolina.va."""
    s = 1j * np.asarray(frequency, dtype=float)
    loop = params["loop_gain"] / (1 + s / params["loop_pole"])
    return loop / (1 + loop) / (1 + s / params["output_pole"])


def third_harmonic_transfer(params, frequency):
    """Output HD3 phasor over (cubic/4 times the fundamental phasor cubed), for a cubic on the
    loop's forward output: the loop's sensitivity at 3f, and the output pole at 3f over f cubed."""
    s1 = 1j * frequency
    s3 = 3j * frequency
    loop3 = params["loop_gain"] / (1 + s3 / params["loop_pole"])
    pole = lambda s: 1 / (1 + s / params["output_pole"])
    return 1 / (1 + loop3) * pole(s3) / pole(s1) ** 3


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


def fit_cubic(records, frequency, params):
    """cubic (and the fifth-order part, not in the model) from the fundamental and third
    harmonic at two or more levels: 4 a3 / a1^3 = (cubic + 5/4 fifth |x|^2) H3."""
    if len(records) < 2:
        raise MeasureError("the cubic needs at least two levels")
    transfer = third_harmonic_transfer(params, frequency)
    pole = 1 / (1 + 1j * frequency / params["output_pole"])
    amplitudes = np.array([abs(a1 / pole) for a1, _ in records])
    if len(set(np.round(amplitudes, 6))) < len(records):
        raise MeasureError("the levels of the cubic fit are not distinct")
    effective = np.array([4 * a3 / a1 ** 3 / transfer for a1, a3 in records])
    matrix = np.column_stack([np.ones_like(amplitudes), 1.25 * amplitudes ** 2]).astype(complex)
    (cubic, fifth), *_ = np.linalg.lstsq(matrix, effective, rcond=None)
    sign = -1.0 if cubic.real < 0 else 1.0
    return {"cubic": sign * abs(cubic), "fifth": sign * abs(fifth),
            "cubic_phase_deg": float(np.degrees(np.angle(cubic * sign)))}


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


def tone_deck(includes, dut, peak, frequency, prepare="", settle=None):
    with open(os.path.join(ROOT, "bench", "model_tran.sp")) as handle:
        template = Deck(handle.read())
    step = 1 / (frequency * STEPS_PER_PERIOD)
    return template.substitute(includes=includes, dut=dut, root=ROOT, peak=f"{peak:.12g}",
                               frequency=f"{frequency:.12g}", step=f"{step:.12g}",
                               stop=f"{(settle or 1 / frequency) + PERIODS / frequency:.12g}",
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


def tone(path, frequency):
    table = read(os.path.join(path, "sfdr.dat"))
    return table.scale, table.only_vector()[1]


# BENCH
def transistor_fit(folder, header, netlist, temperature):
    dead = 0
    includes = (f".include {header}\n.include {netlist}\n.include {ROOT}/spice/amp.spice")
    amp = "Xdut inp inn outp outn sel0 sel1 sel2 sel3 dvdd avdd 0 amp"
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

    # CUBIC
    records = []
    for scale in FIT_LEVELS:
        path = simulate(folder, f"fit_{scale:g}x", tone_deck(includes, amp, scale * SFDR_PEAK,
                                                             SFDR_FREQUENCY, prepare))
        records.append(harmonics(*tone(path, SFDR_FREQUENCY), SFDR_FREQUENCY))
        dead += levels_dead(path, {})
    params.update(fit_cubic(records, SFDR_FREQUENCY, params))

    # TRANSISTORS AT THE SFDR POINT
    path = simulate(folder, "sfdr", project_deck("sfdr.sp", header, netlist))
    reference = spectrum_figures(*tone(path, SFDR_FREQUENCY), SFDR_FREQUENCY, PERIODS)
    dead += levels_dead(path, {})
    return params, reference, dead


def model_run(folder, name, params, frequency, vdd, peak=SFDR_PEAK, osdi=None, settle=None):
    """The model at gain 10 under the sfdr bench's stimulus; returns the run folder."""
    includes = f".param vdd={vdd:g} dvdd=1.2"
    dut = card(params) + "\nNdut inp inn outp outn avdd 0 coolina_fit"
    prepare = f"pre_osdi {osdi}" if osdi else ""
    return simulate(folder, name, tone_deck(includes, dut, peak, frequency, prepare, settle))


def model_sfdr(folder, name, params, frequency, vdd, peak=SFDR_PEAK, osdi=None, settle=None):
    path = model_run(folder, name, params, frequency, vdd, peak, osdi, settle)
    figures = spectrum_figures(*tone(path, frequency), frequency, PERIODS)
    return figures, levels_dead(path, {})


def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    params, reference, dead = transistor_fit(folder, header, netlist, temperature)
    with open(os.path.join(folder, "model.txt"), "w") as handle:
        handle.write(f"* fitted at {os.environ.get('SIGNOFF_CORNER', '?')} by measure.model\n")
        handle.write(card(params) + "\n")

    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    model, dead_model = model_sfdr(folder, "model_10k", params, SFDR_FREQUENCY, vdd)
    stretch, dead_stretch = model_sfdr(folder, "model_100k", params, STRETCH_FREQUENCY, vdd)

    print_figures({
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
        "cubic_phase_deg": params["cubic_phase_deg"],
        "sfdr_transistor_db": reference["sfdr_db"],
        "hd3_transistor_db": reference["hd3_db"],
        "sfdr_model_db": model["sfdr_db"],
        "hd3_model_db": model["hd3_db"],
        "hd3_delta_db": abs(model["hd3_db"] - reference["hd3_db"]),
        "sfdr_delta_db": abs(model["sfdr_db"] - reference["sfdr_db"]),
        "sfdr_100k_db": stretch["sfdr_db"],
        "dead_analyses": dead + dead_model + dead_stretch,
    })


def alone(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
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
