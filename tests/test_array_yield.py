import json
import math

import numpy as np
import pytest

from pappixelcolumn import array_yield, model
from test_model import synthetic

BUFFER = {"buffer_low_v": 0.1, "buffer_high_v": 1.0}


def table(figure=lambda condition, row, code: {}):
    """A sample's block figures: synthetic pixels changed by figure(condition, row, code)."""
    return {
        (condition, row, code): synthetic(**figure(condition, row, code))
        for condition in model.CONDITIONS for row in range(model.ROWS) for code in range(model.CODES)
    }


# PRODUCTION TRIM
def ramp(offsets):
    """Gains of one column, rows x codes, 38 dB at code 0 rising 0.5 dB a code, plus each row's offset."""
    return [[38.0 + 0.5 * code + offset for code in range(model.CODES)] for offset in offsets]


def test_trim_takes_the_median_row():
    centred = ramp([0.0, -3.0, 0.0, 3.0, 0.2, -0.2, 0.1, -0.1])
    high = ramp([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 9.0, -9.0])
    assert array_yield.trim_columns([centred, high]).tolist() == [8, 6]
    assert array_yield.trim_columns([high, centred]).tolist() == [6, 8]


def test_trim_refuses_a_short_table():
    with pytest.raises(array_yield.SpreadError):
        array_yield.trim_columns([[[42.0] * 15] * 8])


# YIELD
def judged(gains, levels):
    """One column of four pixels at code 0 inside a 0.1 to 1.0 V buffer range."""
    as_table = lambda values: [[[value] + [0.0] * (model.CODES - 1) for value in values]]  # noqa: E731
    return array_yield.array_yield(as_table(gains), as_table(levels), [[0.1, 1.0]], [0])


def test_gain_window_edges_in_both_orders():
    for gains in ([36.9, 37.0, 47.0, 47.1], [47.1, 47.0, 37.0, 36.9]):
        result = judged(gains, [0.5] * 4)
        assert result.in_gain_window == 0.5
        assert result.in_col_range == 1.0
        assert result.in_both == 0.5
        assert result.columns_all_in == 0.0
        assert (result.lowest_gain_db, result.highest_gain_db) == (36.9, 47.1)


def test_col_range_keeps_the_full_scale_from_each_end():
    for levels in ([0.131, 0.133, 0.967, 0.969], [0.969, 0.967, 0.133, 0.131]):
        result = judged([42.0] * 4, levels)
        assert result.in_col_range == 0.5
        assert result.in_gain_window == 1.0


def test_yield_reads_each_column_at_its_own_code():
    gains = np.full((2, 1, model.CODES), 30.0)
    gains[0, 0, 3] = 42.0
    gains[1, 0, 5] = 42.0
    levels = np.full((2, 1, model.CODES), 0.5)
    result = array_yield.array_yield(gains, levels, [[0.1, 1.0], [0.1, 1.0]], [3, 5])
    assert result.in_both == 1.0
    assert result.codes == {3: 1, 5: 1}
    swapped = array_yield.array_yield(gains, levels, [[0.1, 1.0], [0.1, 1.0]], [5, 3])
    assert swapped.in_both == 0.0


@pytest.mark.parametrize("damage", ["nan", "shape", "code"])
def test_garbled_array_is_refused(damage):
    gains = np.full((1, 2, model.CODES), 42.0)
    levels = np.full((1, 2, model.CODES), 0.5)
    codes = [0]
    if damage == "nan":
        gains[0, 1, 4] = math.nan
    elif damage == "shape":
        levels = levels[:, :1]
    else:
        codes = [model.CODES]
    with pytest.raises(array_yield.SpreadError):
        array_yield.array_yield(gains, levels, [[0.1, 1.0]], codes)


# SPREAD
def test_spread_splits_columns_and_pixels():
    # sample s moves gm1 by s uS in every row; row r moves it by +-0.1 uS more
    samples = [
        table(lambda condition, row, code, s=s: {"gm1": 2e-6 + s * 1e-6 + (0.1e-6 if row % 2 else -0.1e-6)})
        for s in range(3)
    ]
    figures = array_yield.spread(samples, [BUFFER] * 3)
    index = model.INDEX["gm1"]
    assert figures.mean[index] == pytest.approx(3e-6, rel=1e-12)
    assert figures.columns[:, index] == pytest.approx([-1e-6, 0.0, 1e-6], abs=1e-18)
    assert figures.pixels[:, index] == pytest.approx([-0.1e-6, 0.1e-6] * 12, abs=1e-18)
    assert figures.buffer_columns == pytest.approx(np.zeros((3, 2)))


def test_spread_refuses_a_missing_record():
    damaged = table()
    del damaged["corner", 5, 9]
    with pytest.raises(array_yield.SpreadError, match="corner, row 5, code 9"):
        array_yield.spread([table(), table(), damaged], [BUFFER] * 3)


def test_spread_needs_samples_with_their_columns():
    with pytest.raises(array_yield.SpreadError):
        array_yield.spread([table(), table()], [BUFFER] * 2)
    with pytest.raises(array_yield.SpreadError):
        array_yield.spread([table()] * 3, [BUFFER] * 2)


# DRAWN ARRAY
def test_draw_without_spread_is_the_mean():
    figures = array_yield.spread([table()] * 3, [BUFFER] * 3)
    result = array_yield.simulate_array(figures, column_count=4, seed=1)
    assert result.pixels == 32
    expected = model.gain_db(synthetic())
    assert result.lowest_gain_db == pytest.approx(expected, abs=1e-9)
    assert result.highest_gain_db == pytest.approx(expected, abs=1e-9)


def test_draw_has_the_sampled_pixel_sigma():
    # pixel deviations of +-10 mV on COL, pooled over 10 samples x 8 rows with 70 degrees of freedom
    samples = [
        table(lambda condition, row, code, s=s: {"col_v": 0.4 + 0.01 * (-1) ** (row + s)}) for s in range(10)
    ]
    figures = array_yield.spread(samples, [BUFFER] * 10)
    _, levels, _ = array_yield.draw_array(
        figures.mean, figures.columns, figures.pixels, figures.buffer_mean, figures.buffer_columns,
        400, 8, 7, len(model.CONDITIONS), model.CODES, model.INDEX["col_v"], 1000.0,
    )
    sigma = np.std(levels[:, :, 1, 9])
    assert sigma == pytest.approx(0.01 * math.sqrt(80 / 70), rel=0.05)
    assert np.mean(levels) == pytest.approx(0.4, abs=1e-3)


def test_draw_repeats_with_its_seed():
    samples = [table(lambda condition, row, code, s=s: {"gm1": 2e-6 * (1 + 0.01 * (row - s))}) for s in range(4)]
    figures = array_yield.spread(samples, [BUFFER] * 4)
    first = array_yield.simulate_array(figures, column_count=3, seed=5)
    assert array_yield.simulate_array(figures, column_count=3, seed=5) == first
    assert array_yield.simulate_array(figures, column_count=3, seed=6) != first


# COLUMN FIGURES FILE
def test_column_figures_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    model.dump(path, "ss_cold", 3, {("corner", 0, 9): synthetic()}, BUFFER)
    assert model.load_column(path) == BUFFER


@pytest.mark.parametrize("column", [None, {"buffer_low_v": 0.1}, {"buffer_low_v": 0.1, "buffer_high_v": "x"},
                                    {"buffer_low_v": 1.0, "buffer_high_v": 0.1}])
def test_garbled_column_figures_are_refused(tmp_path, column):
    path = tmp_path / "blocks.json"
    model.dump(path, "ss_cold", 3, {("corner", 0, 9): synthetic()}, column)
    with pytest.raises(model.BlockError):
        model.load_column(path)
    path.write_text(json.dumps({"format": model.FORMAT}))
    with pytest.raises(model.BlockError):
        model.load_column(path)
