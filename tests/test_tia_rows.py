# ============================================================================
# test_tia_rows.py  Known answers for the tia droop bench
# ============================================================================

import pytest


# The ideal tia has no feedback capacitor, so its transimpedance is flat.
def test_tia_droop_flat(run_deck):
    result, figures = run_deck("tia_droop")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["rt_1k_kohm"] == pytest.approx([100, 100], rel=1e-4)
    assert figures["droop_100k_pct"] == pytest.approx([0, 0], abs=0.001)


# A single feedback pole at 492.5 kHz leaves 0.980 of the 1 kHz transimpedance
# at 100 kHz, a droop of 2.000%. A swapped sign reads -2.00, the power ratio
# 3.96 and a 10 kHz reference 1.98.
def test_tia_droop_known_answer(run_deck):
    result, figures = run_deck(
        "tia_droop", {"lia_tia": "tests/cases/droop_tia/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["rt_1k_kohm"] == pytest.approx([100, 100], rel=1e-4)
    assert figures["rt_100k_kohm"] == pytest.approx([98.0, 98.0], rel=1e-4)
    assert figures["droop_100k_pct"] == pytest.approx([2.000, 2.000], abs=0.005)


# The transimpedance is the source beside 200 kOhm, so the first pass reads
# the fixture's 6.2 MOhm and 0.194 pF and the second the smallest source of
# 5.56 MOhm and 0.183 pF.
def test_tia_droop_reads_both_sources(run_deck):
    result, figures = run_deck(
        "tia_droop", {"lia_tia": "tests/cases/passive_tia/lia_tia.spice"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["rt_1k_kohm"] == pytest.approx([193.750, 193.056], abs=0.005)
    assert figures["droop_100k_pct"] == pytest.approx([0.0279, 0.0246], abs=0.0005)


def test_tia_droop_fails_on_missing_cell(run_deck):
    result, figures = run_deck(
        "tia_droop", {"lia_tia": "tests/cases/missing/lia_tia.spice"})
    assert result.returncode != 0 or "droop_100k_pct" not in figures
