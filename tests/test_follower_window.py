# ============================================================================
# test_follower_window.py  Known answers for the follower window measurement
# ============================================================================

import pytest

# The window ends are read at 5 mV steps; the known answers are met to
# better than 0.5 mV, and a slope criterion of 0.85 instead of 0.9, or a gate
# criterion of -0.05 instead of -0.1, moves an end by 8 mV or more.
WINDOW_MV = 0.5


def test_follower_window_known_answer(run_deck):
    result, figures = run_deck(
        "transconductor",
        {"lia_transconductor": "tests/cases/follower_window/lia_transconductor.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vb_window_mv"] == pytest.approx([254.19, 256.06], abs=WINDOW_MV)
    assert figures["follower_n"] == pytest.approx([1.27451], rel=1e-4)
