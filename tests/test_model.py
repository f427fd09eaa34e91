import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402
from measure.ngspice_data import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "coolina.osdi"
VDD = 3.3
ROW_DB = 3  # the specification's limit on the model's SFDR difference


def card_case():
    text = (CASES / "model_tt.txt").read_text()
    reference = float(re.search(r"hd3_db = ([0-9.]+)", text).group(1))
    return model.read_card(CASES / "model_tt.txt"), reference


def model_hd3(tmp_path, name, params, peak=model.SFDR_PEAK):
    figures, dead = model.model_sfdr(str(tmp_path), name, params, model.SFDR_FREQUENCY, VDD,
                                     peak, str(OSDI))
    assert dead == 0
    return figures["hd3_db"]


# FITTING
def test_cubic_of_known_size_is_recovered(tmp_path):
    params, _ = card_case()
    params["cubic"] = -0.3
    records = []
    for scale in model.FIT_LEVELS:
        path = model.model_run(str(tmp_path), f"fit_{scale:g}x", params, model.SFDR_FREQUENCY,
                               VDD, scale * model.SFDR_PEAK, str(OSDI))
        records.append(model.harmonics(*model.tone(path, model.SFDR_FREQUENCY), model.SFDR_FREQUENCY))
    # The sensor network's start-up drift leaks into the third harmonic's bin at about
    # -30 dB of it, so the fit is good to a few per cent.
    fitted = model.fit_cubic(records, model.SFDR_FREQUENCY, params)
    assert fitted["cubic"] == pytest.approx(-0.3, rel=0.05)


def test_one_pole_loop_is_recovered():
    frequency = np.logspace(2, 8, 121)
    gain = 900 / (1 + 1j * frequency / 4e3) / (1 + 1j * frequency / 40e6)
    fitted = model.fit_loop(frequency, gain)
    assert fitted["loop_gain"] == pytest.approx(900, rel=0.02)
    assert fitted["loop_pole"] == pytest.approx(4e3, rel=0.02)


def test_white_and_flicker_noise_are_recovered():
    frequency = np.logspace(np.log10(50), np.log10(20e3), 27)
    source = 4 * model.BOLTZMANN * 300.15 * model.SOURCE_RESISTANCE
    density = np.sqrt((8e-9) ** 2 * (1 + 1500 / frequency) + source)
    fitted = model.fit_noise(frequency, density, 27)
    assert fitted["noise_white"] == pytest.approx(8e-9, rel=1e-3)
    assert fitted["noise_corner"] == pytest.approx(1500, rel=1e-3)


# COMPARISON
def test_fitted_card_meets_the_transistors(tmp_path):
    params, reference = card_case()
    assert abs(model_hd3(tmp_path, "fitted", params) - reference) < ROW_DB


@pytest.mark.parametrize("name, factor", [("cubic", 2), ("loop_gain", 0.5)])
def test_factor_of_two_is_caught(tmp_path, name, factor):
    params, reference = card_case()
    params[name] *= factor
    assert abs(model_hd3(tmp_path, name, params) - reference) > ROW_DB


# BAD INPUTS
def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_card(tmp_path / "model.txt")


def test_garbled_card_fails():
    with pytest.raises(MeasureError, match="not a parameter"):
        model.read_card(CASES / "model_garbled.txt")


def test_noise_below_the_source_fails():
    frequency = np.logspace(2, 4, 9)
    with pytest.raises(MeasureError, match="source"):
        model.fit_noise(frequency, np.full(9, 1e-9), 27)


def test_single_level_cubic_fails():
    with pytest.raises(MeasureError, match="two levels"):
        model.fit_cubic([(0.28 + 0j, 1e-6 + 0j)], model.SFDR_FREQUENCY, card_case()[0])


def test_failed_simulation_fails(tmp_path):
    params, _ = card_case()
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.model_sfdr(str(tmp_path), "no_model", params, model.SFDR_FREQUENCY, VDD,
                         osdi=str(tmp_path / "nokit.osdi"))
