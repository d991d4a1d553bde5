# ============================================================================
# test_stability.py  Known answers for the loop-gain benches
# ============================================================================

import pytest

# The margins are held to 0.3 deg and the unity frequencies to 1 %. Twice or
# half the loop gain moves a margin by at least 7 deg and a unity frequency
# by at least 40 %, and reading the phase at the crossing of any other loop
# of the same cell moves a margin by at least 6 deg. A swapped injection (the
# second probe's phase, the sign of either probe, or the sign of a term of
# the Tian or Middlebrook formula) moves a margin by 20 deg or more, or
# leaves no crossing at all. The benches meet the known answers to 0.04 deg
# and 0.1 %.
MARGIN_DEG = 0.3
UNITY_REL = 0.01

# unity (Hz), margin (deg), loop gain at 1 kHz (dB)
PREAMP_LOOPS = {
    "cmfb":    (953.06e3, 72.382, 59.957),
    "gm2":     (265.06e3, 62.093, 49.499),
    "cascode": (8.6598e6, 60.663, 40.000),
}

# follower A and B at code 000, then at code 111: unity (Hz), margin (deg)
FOLLOWER_LOOPS = [
    (971.69e3, 76.936),
    (196.01e3, 81.831),
    (2.5342e6, 57.870),
    (530.04e3, 63.155),
]


def test_preamp_loops_known_answer(run_deck):
    result, figures = run_deck(
        "stability_preamp", {"lia_preamp": "tests/cases/three_loop_preamp/lia_preamp.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    for loop, (unity, margin, gain) in PREAMP_LOOPS.items():
        assert figures[f"pm_{loop}_deg"] == pytest.approx([margin, margin], abs=MARGIN_DEG)
        for tag in ("bw0", "bw1"):
            assert figures[f"fu_{loop}_{tag}_hz"] == pytest.approx([unity], rel=UNITY_REL)
            assert figures[f"t0_{loop}_{tag}_db"] == pytest.approx([gain], abs=0.1)


# tuning loop at code 000, then at code 111: unity (Hz), margin (deg)
TUNING_LOOPS = [
    (48.577e3, 77.527),
    (126.71e3, 58.096),
]


def test_follower_loops_known_answer(run_deck):
    result, figures = run_deck(
        "stability_transconductor",
        {"lia_transconductor": "tests/cases/two_pole_follower/lia_transconductor.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    unities, margins = zip(*FOLLOWER_LOOPS)
    assert figures["fu"] == pytest.approx(list(unities), rel=UNITY_REL)
    assert figures["pm_follower_deg"] == pytest.approx(list(margins), abs=MARGIN_DEG)


# A loop that never reaches unity must void the run. The loops measured
# before it print their own margins, and none may be reprinted in its place.
def test_preamp_loop_below_unity_fails(run_deck):
    result, figures = run_deck(
        "stability_preamp", {"lia_preamp": "tests/cases/weak_gm2_preamp/lia_preamp.spice"})
    assert result.returncode != 0
    assert "pm_gm2_deg" not in figures
    assert not any(name.startswith("fu_gm2_") for name in figures)
    for loop in ("cmfb", "cascode"):
        margin = PREAMP_LOOPS[loop][1]
        assert figures[f"pm_{loop}_deg"] == pytest.approx([margin, margin], abs=MARGIN_DEG)


def test_follower_loop_below_unity_fails(run_deck):
    result, figures = run_deck(
        "stability_transconductor",
        {"lia_transconductor": "tests/cases/weak_follower/lia_transconductor.spice"})
    assert result.returncode != 0
    assert figures["pm_follower_deg"] == pytest.approx(
        [FOLLOWER_LOOPS[0][1], FOLLOWER_LOOPS[2][1]], abs=MARGIN_DEG)


def test_tuning_loop_known_answer(run_deck):
    result, figures = run_deck(
        "stability_tuning",
        {"lia_transconductor": "tests/cases/two_pole_follower/lia_transconductor.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    unities, margins = zip(*TUNING_LOOPS)
    assert figures["ugf_tuning_khz"] == pytest.approx([unity / 1e3 for unity in unities], rel=UNITY_REL)
    assert figures["pm_tuning_deg"] == pytest.approx(list(margins), abs=MARGIN_DEG)
