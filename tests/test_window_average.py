# ============================================================================
# test_window_average.py  Known answers for the curvature-corrected average
# ============================================================================

import math
import re
import subprocess

import pytest

from conftest import ROOT

AVERAGE = re.compile(r"^average\s*=\s*([-+0-9.eE]+)\s*$", re.M)
FOUND = re.compile(r"^found\s*=\s*([01])\s*$", re.M)

# A rectified sine whose kinks fall on the edges of a 10 kHz reference, as
# the chain's output does, sampled at the rectify bench's step limit.
DECK = """window average test
vref  ref 0 pulse(0 1 0 10n 10n {{0.5/{freq}-10n}} {{1/{freq}}})
rref  ref 0 1k
bsig  sig 0 v = {sign} * {peak} * abs(sin(2 * pi * {freq} * time))
rsig  sig 0 1k
.control
tran {step} {stop} 0 {step}
let d = {vector}
set window_from = {start}
.include {include}
echo "average = $&window_average"
echo "found = $window_found"
.endc
.end
"""


def run(tmp_path, freq=10e3, peak=0.1, sign=1, points=50, start_periods=5,
        vector="v(sig)"):
    period = 1 / freq
    deck = DECK.format(freq=freq, peak=peak, sign=sign, step=period / points,
                       stop=25 * period, start=start_periods * period, vector=vector,
                       include=ROOT / "benches" / "include" / "window_average.ctl")
    path = tmp_path / "window.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    average = AVERAGE.search(result.stdout)
    found = FOUND.search(result.stdout)
    return (float(average.group(1)) if average else None,
            int(found.group(1)) if found else None, result)


def test_rectified_sine_known_answer(tmp_path):
    average, found, result = run(tmp_path)
    assert found == 1, result.stdout + result.stderr
    # the plain trapezoid reads 0.13% low at 50 points a period
    assert average == pytest.approx(2 * 0.1 / math.pi, rel=2e-4)


def test_negative_sine_and_other_frequency(tmp_path):
    average, found, result = run(tmp_path, freq=100e3, peak=0.03, sign=-1)
    assert found == 1, result.stdout + result.stderr
    assert average == pytest.approx(-2 * 0.03 / math.pi, rel=2e-4)


def test_window_start_off_the_time_points(tmp_path):
    average, found, result = run(tmp_path, start_periods=5.01)
    assert found == 0


def test_missing_vector_fails(tmp_path):
    average, found, result = run(tmp_path, vector="v(nothing)")
    assert average is None
