# ============================================================================
# test_stuck_sense.py  Settle pulse ends with the common-mode sense stuck
# ============================================================================

import shutil
import subprocess

import pytest

from conftest import ROOT

PATCH = ROOT / "tests" / "cases" / "stuck_sense" / "lia_bias.patch"
PRODUCT = {cell: f"cells/{cell}.spice"
           for cell in ["lia_preamp", "lia_highpass", "lia_transconductor", "lia_tia"]}


@pytest.fixture
def stuck_bias(tmp_path):
    copy = tmp_path / "lia_bias.spice"
    shutil.copy(ROOT / "cells" / "lia_bias.spice", copy)
    subprocess.run(["patch", "-s", str(copy), str(PATCH)], check=True)
    assert "rstuck" in copy.read_text()
    return str(copy)


# The product's pulse ends 60 to 75 us after the ramp starts at these corners,
# and the pulse limit ends a stuck one about 230 to 270 us after it.
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_pulse_limit_ends_a_stuck_sense(run_deck, stuck_bias, corner):
    result, product = run_deck("bias", {"lia_bias": "cells/lia_bias.spice"}, corner)
    assert result.returncode == 0, result.stdout + result.stderr
    result, stuck = run_deck("bias", {"lia_bias": stuck_bias}, corner)
    assert result.returncode == 0, result.stdout + result.stderr
    assert product["settle_us"][0] < 120
    assert 150 < stuck["settle_us"][0] < 390
    assert stuck["settle_us"][0] > product["settle_us"][0] + 100


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_chain_keeps_its_gain_with_a_stuck_sense(run_deck, stuck_bias, corner):
    result, figures = run_deck("gain", {"lia_bias": stuck_bias, **PRODUCT}, corner)
    assert result.returncode == 0, result.stdout + result.stderr
    assert 76 < figures["gain_000_db"][0] < 86
