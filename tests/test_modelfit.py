# ============================================================================
# test_modelfit.py  Model fit, readout and model equations
# ============================================================================

import math
import os
import subprocess

import numpy as np
import pytest

from modelfit import fit, readout, spice
from modelfit.bench import DECKS, MODELS, ROOT, write_model_cards

FREQUENCY = np.logspace(1, 8, 71)


# ----------------------------------------------------------------------------
# Fits with known answers
# ----------------------------------------------------------------------------

def test_preamp_poles_known_answer():
    h0 = fit.two_pole(FREQUENCY, 100, 60e3, 10e6)
    h1 = fit.two_pole(FREQUENCY, 100, 500e3, 10e6)
    result = fit.fit_preamp_poles(FREQUENCY, h0, FREQUENCY, h1)
    assert result["gain"] == pytest.approx(100, rel=1e-3)
    assert result["f_bw0"] == pytest.approx(60e3, rel=0.01)
    assert result["f_bw1"] == pytest.approx(500e3, rel=0.01)
    assert result["f_second"] == pytest.approx(10e6, rel=0.01)


def test_preamp_inverted_fails():
    h = fit.two_pole(FREQUENCY, 100, 500e3, 10e6)
    with pytest.raises(fit.FitError):
        fit.fit_preamp_poles(FREQUENCY, -h, FREQUENCY, -h)


def test_noise_known_answer():
    frequency = np.logspace(1, 5, 41)
    density = 8e-9 * np.sqrt(1 + 5e3 / frequency)
    result = fit.fit_noise(frequency, density)
    assert result["vn_white"] == pytest.approx(8e-9, rel=1e-3)
    assert result["f_flicker"] == pytest.approx(5e3, rel=1e-3)


def test_clip_known_answer_and_no_saturation():
    vin = np.linspace(-0.1, 0.1, 201)
    assert fit.fit_clip(vin, 1.6 * np.tanh(100 * vin / 1.6), 100)["vclip"] == pytest.approx(1.6, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_clip(vin, 10 * vin, 100)


def test_highpass_known_answer():
    vaj = 0.42 + np.array([0.04, 0.02, 0, -0.02, -0.04, -0.06, -0.08])
    corner = fit.highpass_corner(vaj, 0.5, 20, 0.42, 0.045)
    result = fit.fit_highpass(vaj, corner, 0.42)
    assert result["f_vaj"] == pytest.approx(20, rel=0.02)
    assert result["v_slope"] == pytest.approx(0.045, rel=0.02)
    assert result["f_floor"] == pytest.approx(0.5, abs=0.05)


def test_highpass_reversed_slope_fails():
    vaj = 0.42 + np.array([0.04, 0.02, 0, -0.02, -0.04, -0.06, -0.08])
    corner = fit.highpass_corner(vaj, 0, 20, 0.42, 0.045)
    with pytest.raises(fit.FitError):
        fit.fit_highpass(vaj, corner[::-1], 0.42)


def test_degeneration_known_answer():
    code = np.arange(8)
    conductance = fit.code_law(code, 1.7e3)
    r_deg, departure = fit.fit_degeneration(code, conductance)
    assert r_deg == pytest.approx(1.7e3, rel=1e-9)
    assert np.max(np.abs(departure)) < 1e-9


def test_degeneration_missing_unit_departs():
    # one of the four gain2 units missing: codes 0 to 3 lose one unit
    code = np.arange(8)
    units = np.where(code < 4, 7 - code, 8 - code)
    conductance = units * 2 / (8 * 1.7e3)
    _, departure = fit.fit_degeneration(code, conductance)
    assert abs(readout.worst(departure)) > 8


def test_degeneration_needs_every_code():
    with pytest.raises(fit.FitError):
        fit.fit_degeneration([0, 1, 2], [1e-3, 0.9e-3, 0.8e-3])


def test_tia_known_answer():
    frequency = np.logspace(2, 8, 61)
    result = fit.fit_tia(frequency, 100e3 / (1 + 1j * frequency / 800e3))
    assert result["r_f"] == pytest.approx(100e3, rel=1e-3)
    assert result["f_pole"] == pytest.approx(800e3, rel=0.02)


def test_tia_inverted_fails():
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(fit.FitError):
        fit.fit_tia(frequency, -100e3 / (1 + 1j * frequency / 800e3))


def test_swing_known_answer():
    current = np.linspace(-12e-6, 12e-6, 97)
    vout = 0.9 + 0.85 * np.tanh(400e3 * current / 0.85)
    result = fit.fit_swing(current, vout, 0.9)
    assert result["out_max"] == pytest.approx(1.75, abs=1e-3)
    assert result["out_min"] == pytest.approx(0.05, abs=1e-3)


def test_range_check():
    assert fit.check_range("x", 5, 1, 10) == 5
    for value in (0.5, 11, float("nan")):
        with pytest.raises(fit.FitError):
            fit.check_range("x", value, 1, 10)


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert readout.worst([1, -3, 2]) == -3
    assert readout.worst([2, 1, -3]) == -3
    assert readout.worst([-1, 2]) == 2
    assert readout.worst([2, -1]) == 2
    with pytest.raises(readout.ReadoutError):
        readout.worst([])


def test_rectified_error_known_answer():
    expected = 2 * 1e4 * 200e-9 / math.pi
    assert readout.rectified_error_pct(0.9 + expected, 0.9, 1e4, 200e-9) == pytest.approx(0, abs=1e-9)
    assert readout.rectified_error_pct(0.9 + 1.1 * expected, 0.9, 1e4, 200e-9) == pytest.approx(10)
    assert readout.rectified_error_pct(0.9, 0.9 + expected, 1e4, 200e-9) == pytest.approx(-200)


def test_sensor_errors_known_answer():
    sensors = [100, 1000, 10000]
    readings = [0.2 + 0.5 * r / (1000 + r) for r in sensors]
    errors = readout.sensor_errors_pct(sensors, readings, 0.2, 1000, 1000)
    assert all(abs(error) < 1e-9 for error in errors.values())

    # 10 kOhm read 1% high: ratio 0.918, which is 11.2 kOhm
    readings[2] = 0.2 + 1.01 * 0.5 * 10000 / 11000
    errors = readout.sensor_errors_pct(sensors, readings, 0.2, 1000, 1000)
    assert errors[10000] == pytest.approx(100 * (1000 * 0.91818181 / (1 - 0.91818181) / 10000 - 1), rel=1e-5)


def test_sensor_readout_bad_input():
    with pytest.raises(readout.ReadoutError):
        readout.sensor_errors_pct([100, 10000], [0.1, 0.2], 0, 1000, 1000)
    with pytest.raises(readout.ReadoutError):
        readout.sensor_errors_pct([100, 1000], [0.1], 0, 1000, 1000)
    with pytest.raises(readout.ReadoutError):
        readout.sensor_errors_pct([1000, 10000], [0.5, 1.2], 0, 1000, 1000)


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_figures_parse_and_repeat():
    figures = spice.parse_figures("a = 1\nnoise\nb = 2e-3\na = 3\n")
    assert figures == {"a": [1.0, 3.0], "b": [0.002]}


@pytest.mark.parametrize("text", ["a = abc", "a = nan", "a = inf"])
def test_garbled_figure_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(text)


def test_tables_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.dat", 2)
    (tmp_path / "short.dat").write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "short.dat", 2)
    (tmp_path / "garbled.dat").write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "garbled.dat", 2)


def test_run_fails_on_error_and_missing_figure(tmp_path):
    good = "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"x = 1\"\n.endc\n.end\n"
    assert spice.run(good, tmp_path, "good", ["x"])["x"] == [1.0]
    with pytest.raises(spice.SimulationError):
        spice.run(good, tmp_path, "missing", ["y"])
    broken = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(broken, tmp_path, "broken", [])


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

PARAMS = {
    "lia_bias":           {"vcm_ratio": 0.5},
    "lia_preamp":         {"gain": 100, "f_bw0": 60e3, "f_bw1": 500e3, "f_second": 10e6,
                           "vn_white": 8e-9, "f_flicker": 5e3, "vos": 0, "vclip": 1.6, "vocm": 0.85},
    "lia_highpass":       {"f_floor": 0, "f_vaj": 20, "vaj_ref": 0.42, "v_slope": 0.045, "passband": 0.86},
    "lia_transconductor": {"r_deg": 1.6e3, "i_offset": 0, "vb_level": 1.05},
    "lia_tia":            {"r_f": 100e3, "f_pole": 800e3, "out_max": 1.78, "out_min": 0.01,
                           "out_offset": 0},
}


def test_model_gain_step_and_noise(tmp_path, monkeypatch):
    subprocess.run(["make", "-s", "models"], cwd=ROOT, check=True)
    init = [f"osdi {ROOT / 'build' / 'models' / block}.osdi" for block in MODELS]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(init) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.temp 27\n")
    write_model_cards(tmp_path / "cards.spice", PARAMS)

    deck = spice.assemble(DECKS / "model_gain.sp", [tmp_path / "header.spice", tmp_path / "cards.spice",
                                                    ROOT / "models" / "lia_model.spice"])
    figures = spice.run(deck, tmp_path, "model_gain", ["model_gain_000_db", "model_gain_111_db"])

    s = 1j * 10e3
    preamp = 100 / ((1 + s / 500e3) * (1 + s / 10e6))
    highpass = 0.86 * s / (s + 20)
    expected = abs(preamp * highpass * (2 / 1.6e3) * 100e3 / (1 + s / 800e3))
    assert figures["model_gain_000_db"][0] == pytest.approx(20 * math.log10(expected), abs=0.02)
    assert figures["model_gain_000_db"][0] - figures["model_gain_111_db"][0] == pytest.approx(
        20 * math.log10(8), abs=0.02)
    assert figures["model_vn_10k_nv"][0] == pytest.approx(8 * math.sqrt(1.5), rel=0.01)
