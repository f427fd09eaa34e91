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
ROW_DB = 3  # the limit on the model's SFDR difference


def card_case(name, figure):
    path = CASES / name
    reference = float(re.search(rf"{figure} = ([0-9.]+)", path.read_text()).group(1))
    return model.read_card(path), reference


def model_hd3(tmp_path, name, params, frequency=model.SFDR_FREQUENCY, peak=model.SFDR_PEAK):
    figures, dead = model.model_sfdr(str(tmp_path), name, params, frequency, VDD, peak, str(OSDI))
    assert dead == 0
    return figures["hd3_db"]


def fit_records(tmp_path, params):
    records = []
    for name, frequency, peak in model.FIT_RUNS:
        path = model.model_run(str(tmp_path), name, params, frequency, VDD, peak, str(OSDI))
        records.append((frequency, *model.harmonics(*model.tone(path), frequency)))
    return records


def formula_records(params, cubic, fifth, feedback, feedback_fifth):
    records = []
    for _, frequency, peak in model.FIT_RUNS:
        inner, outer = model.harmonic_transfers(params, frequency)
        a1 = 20 * peak * np.exp(0.4j)
        level = 1.25 * abs(a1) ** 2
        a3 = ((cubic + level * fifth) * inner + (feedback + level * feedback_fifth) * outer) * a1 ** 3 / 4
        records.append((frequency, a1, a3))
    return records


# FITTING
@pytest.mark.parametrize("cubic, fifth, feedback, feedback_fifth",
                         [(-0.6, -1.0, -1e-4, 4e-3), (-0.15, -0.3, 6e-4, 0.0)])
def test_distortion_of_known_size_is_recovered(tmp_path, cubic, fifth, feedback, feedback_fifth):
    params, _ = card_case("model_card_tt.txt", "hd3_db")
    params.update(cubic=cubic, fifth=fifth, feedback_cubic=feedback, feedback_fifth=feedback_fifth)
    fitted = model.fit_distortion(fit_records(tmp_path, params), params)
    assert fitted["cubic"] == pytest.approx(cubic, rel=0.03)
    assert fitted["fifth"] == pytest.approx(fifth, rel=0.15)
    assert fitted["feedback_cubic"] == pytest.approx(feedback, rel=0.1, abs=3e-5)
    assert fitted["feedback_fifth"] == pytest.approx(feedback_fifth, rel=0.2, abs=5e-4)
    assert fitted["distortion_fit_error"] < 0.03


@pytest.mark.parametrize("cubic, feedback, feedback_fifth",
                         [(-0.3, 0.0, 0.0), (0.0, 1e-3, 0.0), (-0.3, -1e-3, 4e-3)])
def test_loop_and_feedback_terms_are_told_apart(cubic, feedback, feedback_fifth):
    params, _ = card_case("model_card_tt.txt", "hd3_db")
    records = formula_records(params, cubic, -0.5, feedback, feedback_fifth)
    fitted = model.fit_distortion(records, params)
    assert fitted["cubic"] == pytest.approx(cubic, abs=1e-6)
    assert fitted["fifth"] == pytest.approx(-0.5, abs=1e-4)
    assert fitted["feedback_cubic"] == pytest.approx(feedback, abs=1e-8)
    assert fitted["feedback_fifth"] == pytest.approx(feedback_fifth, abs=1e-7)
    assert fitted["distortion_fit_error"] < 1e-6


def test_transfers_at_low_frequency():
    params = {"loop_gain": 1000.0, "loop_pole": 4e3, "output_pole": 7e6}
    inner, feedback = model.harmonic_transfers(params, 1.0)
    assert abs(inner) == pytest.approx(1 / 1001, rel=1e-4)
    assert abs(np.angle(inner)) < 1e-3
    assert feedback.real == pytest.approx(-1000 / 1001, rel=1e-4)
    inner, feedback = model.harmonic_transfers(params, 40e3)
    assert abs(inner) == pytest.approx(30 / 1000, rel=0.01)
    assert np.degrees(np.angle(inner)) == pytest.approx(85.39, abs=0.05)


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


# STEADY-STATE START
def test_sensor_phase():
    assert model.sensor_phase(10e3) == pytest.approx(-0.09119, rel=1e-3)
    assert model.sensor_phase(1e3) == pytest.approx(-0.9119, rel=1e-3)


def test_largest_spur_of_the_model_is_a_harmonic(tmp_path):
    # From a zero phase the sensor network's tail sets the spur at 1 kHz
    params, _ = card_case("model_card_tt.txt", "hd3_db")
    figures, dead = model.model_sfdr(str(tmp_path), "start", params, 1e3, VDD, model.SFDR_PEAK,
                                     str(OSDI))
    assert dead == 0
    assert figures["spur_order"] == 3
    assert figures["sfdr_db"] == pytest.approx(figures["hd3_db"])


# COMPARISON
def test_fitted_card_meets_the_transistors(tmp_path):
    params, reference = card_case("model_card_tt.txt", "hd3_db")
    assert abs(model_hd3(tmp_path, "fitted", params) - reference) < ROW_DB


def test_feedback_cubic_meets_full_scale_at_1khz(tmp_path):
    params, reference = card_case("model_card_previous.txt", "hd3_fs_1k_db")
    fitted = model_hd3(tmp_path, "fitted", params, 1e3, model.FULL_SCALE_PEAK)
    assert abs(fitted - reference) < ROW_DB
    params.update(feedback_cubic=0, feedback_fifth=0)
    assert model_hd3(tmp_path, "none", params, 1e3, model.FULL_SCALE_PEAK) - reference > ROW_DB


@pytest.mark.parametrize("name, factor", [("cubic", 2), ("loop_gain", 0.5)])
def test_factor_of_two_is_caught(tmp_path, name, factor):
    params, reference = card_case("model_card_tt.txt", "hd3_db")
    params[name] *= factor
    assert abs(model_hd3(tmp_path, name, params) - reference) > ROW_DB


# BAD INPUTS
def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.read_card(tmp_path / "model.txt")


def test_garbled_card_fails():
    with pytest.raises(MeasureError, match="not a parameter"):
        model.read_card(CASES / "model_garbled.txt")


def test_card_without_the_new_terms_fails():
    with pytest.raises(MeasureError, match="no fifth, feedback_cubic, feedback_fifth"):
        model.read_card(CASES / "model_tt.txt")


def test_noise_below_the_source_fails():
    frequency = np.logspace(2, 4, 9)
    with pytest.raises(MeasureError, match="source"):
        model.fit_noise(frequency, np.full(9, 1e-9), 27)


def test_too_few_records_fail():
    params, _ = card_case("model_card_tt.txt", "hd3_db")
    records = formula_records(params, -0.3, -0.5, 1e-4, 1e-3)
    with pytest.raises(MeasureError, match="four records"):
        model.fit_distortion(records[:3], params)
    single = [(frequency, records[0][1], a3) for frequency, _, a3 in records]
    with pytest.raises(MeasureError, match="single level"):
        model.fit_distortion(single, params)


def test_failed_simulation_fails(tmp_path):
    params, _ = card_case("model_card_tt.txt", "hd3_db")
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.model_sfdr(str(tmp_path), "no_model", params, model.SFDR_FREQUENCY, VDD,
                         osdi=str(tmp_path / "nokit.osdi"))


def test_missing_compared_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.compared_points(str(tmp_path))
