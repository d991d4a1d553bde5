# ============================================================================
# test_operating_point.py  Failed operating points void the run
# ============================================================================

import re
import subprocess
import tomllib

import pytest

from conftest import FIGURE, ROOT, write_config

DECKS = "tests/cases/no_operating_point"
PROJECT_INIT = tomllib.loads((ROOT / "signoff" / "lia.toml").read_text())["spice"]["init"]


@pytest.fixture
def run_small_deck(tmp_path, request):
    """Run a small deck at tt under a [spice] init list; return the result, log and figures."""

    def run(deck, init):
        name = "test_" + re.sub(r"\W", "_", request.node.name)
        config = tmp_path / f"{name}.toml"
        write_config(config, deck, {}, deck=f"{DECKS}/{deck}.sp", init=init)
        result = subprocess.run(
            ["signoff", "sim", str(config), deck, "--corner", "tt"],
            cwd=ROOT, capture_output=True, text=True, timeout=600,
        )
        log_path = ROOT / "build" / "signoff" / f"{name}.sim.{deck}" / "spec" / deck / "tt" / "run.log"
        log = log_path.read_text() if log_path.exists() else ""
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
        return result, log, figures

    return run


def test_project_init_turns_the_transient_fallback_off():
    assert "optran 1 1 1 0 10u 0" in PROJECT_INIT


# Without the line ngspice reaches the unsolvable node through a transient
# and the run passes with the node near 33 kV.
def test_fallback_is_silent_without_the_line(run_small_deck):
    result, log, figures = run_small_deck("unsolvable_op", ["set num_threads=1"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Transient op started" in log
    assert figures["node_v"][0] > 1e3


def test_failed_operating_point_voids_the_run(run_small_deck):
    result, log, figures = run_small_deck("unsolvable_op", PROJECT_INIT)
    assert result.returncode != 0
    assert "Transient op started" not in log
    assert "operating point could not be simulated" in log


def test_failed_sweep_point_voids_the_run(run_small_deck):
    result, log, figures = run_small_deck("unsolvable_sweep", PROJECT_INIT)
    assert result.returncode != 0
    assert "Transient op started" not in log
    assert "dc simulation(s) aborted" in log


def test_solvable_operating_point_is_kept(run_small_deck):
    result, log, figures = run_small_deck("divider_op", PROJECT_INIT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["node_v"] == pytest.approx([0.75], abs=1e-9)


# A bias whose settle output follows the supply gives an operating point with
# the coupling shorted, which every chain deck must refuse.
@pytest.mark.parametrize("bench", ["gain", "noise"])
def test_settle_high_at_the_operating_point_voids_the_run(run_deck, bench):
    result, figures = run_deck(bench, {"lia_bias": "tests/cases/settle_high/lia_bias.spice"})
    assert result.returncode != 0
    assert "operating point holds the settle pulse high" in result.stdout


def test_settle_low_at_the_operating_point_passes(run_deck):
    result, figures = run_deck("gain")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "settle pulse high" not in result.stdout
