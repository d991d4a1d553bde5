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


# The test bias holds settle at vdd (1 - t/400 us), which falls through half
# the supply at 200 us.
def test_startup_waits_for_the_settle_pulse(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_bias": "tests/cases/long_settle/lia_bias.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["late_pulse_us"][0] == pytest.approx(200, abs=0.5)
    assert figures["late_highpass_us"][0] < 40
    assert figures["late_output_us"][0] == 0
    assert figures["settle_us"][0] == pytest.approx(200, abs=0.5)


def test_startup_picks_the_output_when_it_settles_last(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_tia": "tests/cases/late_output/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["late_output_us"][0] == pytest.approx(150, abs=0.5)
    assert figures["late_pulse_us"][0] == 0
    assert figures["settle_us"][0] == pytest.approx(150, abs=0.5)


# The pulse ends at 200 us. The output is 20 mV off until 150 us in the first
# case and falls linearly from 40 mV to 10 mV at 300 us in the second.
@pytest.mark.parametrize("tia, late_output_us, settle_us", [
    ("late_output", 150, 200),
    ("decaying_output", 300, 300),
])
def test_startup_picks_the_later_of_pulse_and_output(run_deck, tia, late_output_us, settle_us):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_bias": "tests/cases/long_settle/lia_bias.spice",
                    "lia_tia": f"tests/cases/{tia}/lia_tia.spice"})
    assert "Error" not in result.stdout, result.stdout
    assert figures["late_pulse_us"][0] == pytest.approx(200, abs=0.5)
    assert figures["late_output_us"][0] == pytest.approx(late_output_us, abs=0.5)
    assert figures["settle_us"][0] == pytest.approx(settle_us, abs=0.5)


# An output that steps away from its operating point and stays there would
# look settled against its own end value.
def test_startup_judges_the_output_against_its_operating_point(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_tia": "tests/cases/stepped_output/lia_tia.spice"})
    assert "Error" not in result.stdout, result.stdout
    assert figures["late_output_us"][0] == 600
    assert figures["settle_us"][0] == 600


# A steady 30 mV offset is the operating point's own, so it is never late.
def test_startup_subtracts_the_output_offset_of_the_operating_point(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_tia": "tests/cases/offset_output/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["output_dc_mv"] == pytest.approx([30, 30], abs=0.01)
    assert figures["late_output_us"] == [0, 0]
    assert figures["settle_us"][0] == pytest.approx(figures["late_highpass_us"][0])


def test_startup_fails_on_missing_cell(run_deck):
    result, figures = run_deck(
        "startup", {"lia_tia": "tests/cases/missing/lia_tia.spice"})
    assert result.returncode != 0 or "settle_us" not in figures


# Every case reads the output against the one operating point before them, so
# an output stepped at 150 us is still off at the end of each.
def test_startup_cases_judge_the_output(run_deck):
    result, figures = run_deck(
        "startup_cases", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                          "lia_bias": "tests/cases/timer_bias/lia_bias.spice",
                          "lia_tia": "tests/cases/stepped_output/lia_tia.spice"})
    assert "Error" not in result.stdout, result.stdout
    assert figures["late_output_us"] == [600, 600, 600]
    assert figures["settle_late_ibias_us"] == [600]
    assert figures["settle_slow_ramp_us"] == [600]
    assert figures["settle_power_cycle_us"] == [600]


def test_startup_cases_subtract_the_output_offset(run_deck):
    result, figures = run_deck(
        "startup_cases", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                          "lia_bias": "tests/cases/timer_bias/lia_bias.spice",
                          "lia_tia": "tests/cases/offset_output/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["output_dc_mv"] == pytest.approx([30, 30, 30], abs=0.01)
    assert figures["late_output_us"] == [-1000, -10000, -491]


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


# In the tia fixture the two-pole cell's loop also carries the pole of R_f
# with the 0.194 pF source and the low-pass behind 100 Ohm, which by hand
# puts unity at 891.5 kHz with 59.55 degrees, and 180 degrees less with the
# unstable pole.
def test_tia_loop_known_answer(run_deck):
    result, figures = run_deck(
        "tia_loop", {"lia_tia": "tests/cases/two_pole_tia/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["pm_deg"] == pytest.approx([59.55], abs=0.3)
    assert figures["ugf_khz"] == pytest.approx([891.5], rel=0.01)


def test_tia_loop_folds_a_rising_phase(run_deck):
    result, figures = run_deck(
        "tia_loop", {"lia_tia": "tests/cases/rhp_tia/lia_tia.spice"})
    assert figures["pm_deg"] == pytest.approx([-120.45], abs=0.3)
    assert figures["ugf_khz"] == pytest.approx([891.5], rel=0.01)


def test_tia_loop_fails_on_missing_cell(run_deck):
    result, figures = run_deck(
        "tia_loop", {"lia_tia": "tests/cases/missing/lia_tia.spice"})
    assert result.returncode != 0 or "pm_deg" not in figures


# The ideal preamplifier has one bandwidth, so the narrow-bandwidth ramp must
# read exactly as the wide one.
def test_startup_runs_both_bandwidths(run_deck):
    result, figures = run_deck(
        "startup", {"lia_highpass": "tests/cases/fast_highpass/lia_highpass.spice",
                    "lia_tia": "tests/cases/late_output/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["settle_us"] == pytest.approx([150], abs=0.5)
    assert figures["settle_bw0_us"] == pytest.approx([150], abs=0.5)


# The test detector closes at 1.55 V of rising supply and opens at 1.50 V of
# falling supply, and with vcm driven from the bench its 1 MOhm pull-up at
# 1.9 V is the block's only supply current.
def test_supply_valid_known_answer(run_deck):
    result, figures = run_deck(
        "supply_valid", {"lia_bias": "tests/cases/supply_switch/lia_bias.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["supply_valid_trip_v"] == pytest.approx([1.55], abs=0.002)
    assert figures["supply_valid_fall_v"] == pytest.approx([1.50], abs=0.002)
    assert figures["supply_valid_hysteresis_mv"] == pytest.approx([50], abs=2)
    assert figures["supply_valid_current_ua"] == pytest.approx([1.9], rel=0.01)


def test_supply_valid_fails_on_a_detector_that_never_trips(run_deck):
    result, figures = run_deck(
        "supply_valid", {"lia_bias": "tests/cases/stuck_detector/lia_bias.spice"})
    assert result.returncode != 0 or "supply_valid_trip_v" not in figures


def test_supply_valid_fails_without_a_detector(run_deck):
    result, figures = run_deck("supply_valid")
    assert result.returncode != 0 or "supply_valid_trip_v" not in figures


# The test bias pulses settle once in every trough below 1.69 V, ten at each
# frequency.
def test_startup_ripple_counts_pulses(run_deck):
    result, figures = run_deck(
        "startup_ripple", {"lia_bias": "tests/cases/ripple_settle/lia_bias.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vdd_ripple_mv"] == pytest.approx([20, 20], abs=0.2)
    assert figures["ripple_pulses"] == [20]


def test_startup_ripple_quiet_bias_gives_no_pulse(run_deck):
    result, figures = run_deck("startup_ripple")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["ripple_pulses"] == [0]


# The test bias holds settle at vdd (1 - t/400 us), which falls through half
# the supply at 200 us.
def test_bias_startup_waits_for_the_settle_pulse(run_deck):
    result, figures = run_deck(
        "bias", {"lia_bias": "tests/cases/long_settle/lia_bias.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["settle_us"] == pytest.approx([200], abs=0.5)
    assert figures["startup_us"] == pytest.approx([200], abs=0.5)


def test_bias_startup_picks_a_copy_that_moves_last(run_deck):
    result, figures = run_deck(
        "bias", {"lia_bias": "tests/cases/late_copy/lia_bias.spice"})
    assert figures["settle_us"] == pytest.approx([150], abs=0.5)
    assert figures["startup_us"] == [400]


def test_bias_startup_needs_a_settle_pulse(run_deck):
    result, figures = run_deck("bias")
    assert figures["settle_us"] == [0]
    assert figures["startup_us"] == [400]
