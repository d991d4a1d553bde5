# ============================================================================
# test_records.py  Grids, searches and readings of the model records
# ============================================================================

import math

import pytest

from modelfit import records

TRUE_TONE = 73e-6


def crossing_error(tone):
    """Reading error that passes 10% exactly at TRUE_TONE."""
    return -10 * (tone / TRUE_TONE) ** 2


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

def test_amplitude_grid_four_a_decade():
    grid = [records.amplitude(step) for step in range(9)]
    assert grid[0] == 1e-7
    assert grid[4] == pytest.approx(1e-6, rel=1e-6)
    assert grid[8] == pytest.approx(1e-5, rel=1e-6)
    ratios = [high / low for low, high in zip(grid, grid[1:])]
    assert all(ratio == pytest.approx(10 ** 0.25, rel=1e-5) for ratio in ratios)


def test_sensor_grid_holds_calibration_sensor():
    grid = records.sensor_grid()
    assert len(grid) == 11
    assert grid[0] == 100 and grid[-1] == 10000
    assert records.R_CAL in grid
    assert grid == sorted(grid)


def test_tone_ladder_decades_and_halves():
    assert records.tone_ladder(1e-6, 1e-4) == [1e-6, 5e-6, 1e-5, 5e-5, 1e-4]
    assert records.tone_ladder(1e-6, 3e-6) == [1e-6]


# ----------------------------------------------------------------------------
# Reserve search
# ----------------------------------------------------------------------------

def test_reserve_search_known_answer():
    largest, tried = records.search_reserve(crossing_error, records.tone_ladder())
    assert TRUE_TONE / records.RESERVE_RESOLUTION <= largest <= TRUE_TONE
    assert all(abs(error) > 10 for tone, error in tried if tone > largest)
    assert [tone for tone, _ in tried][:5] == [1e-6, 5e-6, 1e-5, 5e-5, 1e-4]


def test_reserve_search_stops_at_first_failure():
    # fails only from 40 to 60 uV and passes above, so the answer stays below 40 uV
    def window(tone):
        return 50.0 if 40e-6 <= tone <= 60e-6 else 0.0

    largest, tried = records.search_reserve(window, records.tone_ladder())
    assert 40e-6 / records.RESERVE_RESOLUTION <= largest < 40e-6
    assert max(tone for tone, _ in tried) == 50e-6


def test_reserve_search_positive_error_fails_too():
    largest, _ = records.search_reserve(lambda tone: -crossing_error(tone), records.tone_ladder())
    assert TRUE_TONE / records.RESERVE_RESOLUTION <= largest <= TRUE_TONE


def test_reserve_search_without_a_bracket_fails():
    with pytest.raises(records.RecordError):
        records.search_reserve(lambda tone: 20.0, records.tone_ladder())
    with pytest.raises(records.RecordError):
        records.search_reserve(lambda tone: 0.0, records.tone_ladder())
    with pytest.raises(records.RecordError):
        records.search_reserve(lambda tone: math.nan, records.tone_ladder())
    with pytest.raises(records.RecordError):
        records.search_reserve(crossing_error, [1e-5, 1e-6, 1e-4])


def test_reserve_db():
    assert records.reserve_db(200e-6) == pytest.approx(60)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

POINTS = [(1e-7, -0.5), (1e-6, -0.1), (1e-5, -0.2), (1e-4, -3.0), (2e-4, -12.0), (4e-4, -40.0)]


def test_ranges_in_both_orders():
    for points in (POINTS, POINTS[::-1]):
        assert records.within_range(points, 1) == (1e-7, 1e-5)
        assert records.within_range(points, 10) == (1e-7, 1e-4)
        assert records.compression_point(points) == 2e-4


def test_range_starts_at_the_lowest_point():
    points = [(1e-7, 2.0), (1e-6, 0.1), (1e-5, 0.1)]
    assert records.within_range(points, 1) is None
    assert records.within_range(points, 10) == (1e-7, 1e-5)
    with pytest.raises(records.RecordError):
        records.within_range([], 1)


def test_sweep_needs_twice_the_compression_point():
    assert records.sweep_complete(POINTS)
    assert not records.sweep_complete(POINTS[:5])
    assert not records.sweep_complete(POINTS[:4])
    assert records.compression_point(POINTS[:4]) is None


def test_error_against_ideal():
    gain, vin = 9886.0, 1e-6
    ideal = records.ideal_output(gain, vin)
    assert ideal == pytest.approx(2 * gain * vin / math.pi)
    assert records.error_pct(0.9 * ideal, gain, vin) == pytest.approx(-10)


def test_settling_shift():
    assert records.settling_shift_pct(0.0625, 0.0625625) == pytest.approx(0.1)
    with pytest.raises(records.RecordError):
        records.settling_shift_pct(0.0, 0.1)


# ----------------------------------------------------------------------------
# Sensor
# ----------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    errors = {100: -0.3, 1000: 5.0, 10000: 0.4}
    assert records.worst_error(errors, 1000) == (10000, 0.4)
    assert records.worst_error(dict(reversed(list(errors.items()))), 1000) == (10000, 0.4)
    errors = {100: 0.4, 1000: 5.0, 10000: -0.3}
    assert records.worst_error(errors, 1000) == (100, 0.4)
    assert records.worst_error(dict(reversed(list(errors.items()))), 1000) == (100, 0.4)
    with pytest.raises(records.RecordError):
        records.worst_error({1000: 0.0}, 1000)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def test_paired_readings():
    figures = {"vin_v": [0.0, 1e-7, 1e-6], "lp_v": [0.0018, 0.0024, 0.0081]}
    assert records.paired(figures, "vin_v", [0.0, 1e-7, 1e-6]) == {0.0: 0.0018, 1e-7: 0.0024, 1e-6: 0.0081}


@pytest.mark.parametrize("figures", [
    {"vin_v": [0.0, 1e-7], "lp_v": [0.0018, 0.0024, 0.0081]},
    {"vin_v": [0.0, 1e-7, 1e-6], "lp_v": [0.0018, 0.0024]},
    {"vin_v": [0.0, 1e-7, 2e-6], "lp_v": [0.0018, 0.0024, 0.0081]},
    {"lp_v": [0.0018, 0.0024, 0.0081]},
    {},
])
def test_paired_readings_missing_or_garbled(figures):
    with pytest.raises(records.RecordError):
        records.paired(figures, "vin_v", [0.0, 1e-7, 1e-6])


def test_single_figure():
    assert records.single({"gain": [9886.0]}, "gain") == 9886.0
    for figures in ({}, {"gain": [1.0, 2.0]}):
        with pytest.raises(records.RecordError):
            records.single(figures, "gain")


def test_cards_found_and_checked(tmp_path):
    corner = tmp_path / "spec" / "model" / "tt"
    corner.mkdir(parents=True)
    with pytest.raises(records.RecordError):
        records.find_cards(tmp_path)

    cards = "\n".join(f".model {block}_fit {block}_model x=1" for block in records.MODELS)
    (corner / "model_fit.spice").write_text(cards + "\n")
    with pytest.raises(records.RecordError):
        records.find_cards(tmp_path)

    (corner / "header.spice").write_text("* tt\n")
    assert records.find_cards(tmp_path) == (corner / "model_fit.spice", corner / "header.spice")

    (corner / "model_fit.spice").write_text(cards.replace(".model lia_tia_fit", "* lia_tia_fit") + "\n")
    with pytest.raises(records.RecordError):
        records.find_cards(tmp_path)


def test_missing_fit_exits_non_zero(tmp_path, capsys):
    assert records.main(["reserve", "--fit", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "reserve.csv").exists()
    assert "largest" not in capsys.readouterr().out
