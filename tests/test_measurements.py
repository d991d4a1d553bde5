# ============================================================================
# test_measurements.py  Known answers for the chain benches' measurements
# ============================================================================

import math

import pytest

A_IDEAL = 100 * 2 / 1780 * 100e3


def test_gain_known_answer(run_deck):
    result, figures = run_deck("gain")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["gain_000_db"][0] == pytest.approx(20 * math.log10(A_IDEAL), abs=0.05)
    assert figures["step_111_db"][0] == pytest.approx(20 * math.log10(8), abs=0.05)
    assert figures["pin_uv_per_40uv"][0] == pytest.approx(20, abs=0.1)


def test_rectify_known_answer(run_deck):
    result, figures = run_deck("rectify")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["pin_uv"][0] == pytest.approx(20, abs=0.1)
    assert figures["avg_signal_mv"][0] == pytest.approx(2 * A_IDEAL * 20e-6 / math.pi * 1e3, rel=0.01)
    assert abs(figures["error_pct"][0]) < 0.5


def test_rectify_catches_swapped_reference(run_deck):
    result, figures = run_deck(
        "rectify", {"lia_transconductor": "tests/cases/inverted/lia_transconductor.spice"})
    assert figures["error_pct"][0] == pytest.approx(-200, abs=2)


def test_rectify_range_prints_each_frequency(run_deck):
    result, figures = run_deck("rectify_range")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["freq_hz"] == [5000, 100000]
    assert all(abs(error) < 0.5 for error in figures["error_pct"])


def test_rectify_fails_on_missing_cell(run_deck):
    result, figures = run_deck(
        "rectify", {"lia_transconductor": "tests/cases/missing/lia_transconductor.spice"})
    assert result.returncode != 0 or "error_pct" not in figures


def test_startup_settles_with_fast_coupling(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert 19 < figures["settle_us"][0] < 40


def test_startup_reports_slow_coupling_unsettled(run_deck):
    result, figures = run_deck("startup")
    assert figures["late_highpass_us"][0] > figures["late_supply_us"][0]
    assert figures["settle_us"][0] == 600


def test_startup_picks_the_supply_when_it_settles_last(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_bias": "tests/cases/late_supply/lia_bias.spice"})
    assert figures["late_supply_us"][0] == pytest.approx(100, abs=1)
    assert figures["late_highpass_us"][0] < figures["late_supply_us"][0]
    assert figures["settle_us"][0] == pytest.approx(figures["late_supply_us"][0])


def test_tia_phase_margin_known_answer(run_deck):
    result, figures = run_deck(
        "stability_tia", {"lia_tia": "tests/cases/two_pole_tia/lia_tia.spice"})
    assert figures["pm_deg"][0] == pytest.approx(65.5, abs=1.0)
    assert figures["ugf_khz"][0] == pytest.approx(910, rel=0.03)


def test_tia_phase_margin_folds_a_rising_phase(run_deck):
    result, figures = run_deck(
        "stability_tia", {"lia_tia": "tests/cases/rhp_tia/lia_tia.spice"})
    assert figures["pm_deg"][0] == pytest.approx(-114.5, abs=1.0)
    assert figures["ugf_khz"][0] == pytest.approx(910, rel=0.03)


def test_tia_loop_known_answer(run_deck):
    result, figures = run_deck(
        "tia_loop", {"lia_tia": "tests/cases/two_pole_tia/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["pm_deg"] == pytest.approx([61.8], abs=0.3)
    assert figures["ugf_khz"] == pytest.approx([894], rel=0.01)


def test_tia_loop_folds_a_rising_phase(run_deck):
    result, figures = run_deck(
        "tia_loop", {"lia_tia": "tests/cases/rhp_tia/lia_tia.spice"})
    assert figures["pm_deg"] == pytest.approx([-118.2], abs=0.3)
    assert figures["ugf_khz"] == pytest.approx([894], rel=0.01)


def test_tia_loop_fails_on_missing_cell(run_deck):
    result, figures = run_deck(
        "tia_loop", {"lia_tia": "tests/cases/missing/lia_tia.spice"})
    assert result.returncode != 0 or "pm_deg" not in figures
