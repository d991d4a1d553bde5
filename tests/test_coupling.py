# ============================================================================
# test_coupling.py  Known answers for the coupling bench
# ============================================================================

import pytest


# The test cell's 4 pF and the top cell's 10 fF on each coupled node put the
# corner at 997.5 Hz, so the coupling leads by 11.28 deg at 5 kHz and
# 100 (cos(phase) - 1) = -1.932 %. The bench takes the corner 3 dB below the
# 10 kHz transfer, 0.995 of the passband, which is 990.0 Hz.
def test_coupling_known_answer(run_deck):
    result, figures = run_deck(
        "coupling", {"lia_highpass": "tests/cases/khz_highpass/lia_highpass.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["phase_5k_deg"] == pytest.approx([11.28], abs=0.01)
    assert figures["inphase_error_5k_pct"] == pytest.approx([-1.932], abs=0.003)
    assert figures["f_hp_hz"] == pytest.approx([990.0], rel=0.003)
    assert figures["coupling_bias_mv"] == pytest.approx([0, 0], abs=0.01)
    assert figures["coupling_difference_mv"] == pytest.approx([0], abs=0.001)


# outp sits 0.4 mV and outn 0.1 mV below vb, so the difference is -0.3 mV.
# A swapped sign reads +0.3 mV, one side alone -0.4 or +0.1 mV, and a factor
# of two -0.6 or -0.15 mV.
def test_coupling_difference_known_answer(run_deck):
    result, figures = run_deck(
        "coupling", {"lia_highpass": "tests/cases/leaky_highpass/lia_highpass.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["coupling_bias_mv"] == pytest.approx([-0.4, -0.1], abs=0.002)
    assert figures["coupling_difference_mv"] == pytest.approx([-0.3], abs=0.002)


def test_coupling_fails_on_missing_cell(run_deck):
    result, figures = run_deck(
        "coupling", {"lia_highpass": "tests/cases/missing/lia_highpass.spice"})
    assert result.returncode != 0 or "inphase_error_5k_pct" not in figures
