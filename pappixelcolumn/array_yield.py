import math
import statistics
from dataclasses import dataclass

import numba
import numpy as np

from pappixelcolumn import model
from pappixelcolumn.trim import find_code

GAIN_WINDOW_DB = (37.0, 47.0)
IN_BAND_FULL_SCALE_V = 0.032
FREQ = 1000.0
PRODUCTION = model.CONDITIONS.index("production")
CORNER = model.CONDITIONS.index("corner")


class SpreadError(ValueError):
    pass


@dataclass
class Spread:
    """Mean and mismatch deviations of the block figures over the samples.

    A pixel vector runs over conditions, codes and the figures of PixelBlocks.
    A column deviation is a sample's mean over its rows less the mean over the
    samples (regulator, buffer, reference pixel and what the rows share); a
    pixel deviation is a row less its own sample's mean.
    """

    mean: np.ndarray
    columns: np.ndarray  # samples x pixel vector
    pixels: np.ndarray  # samples * rows x pixel vector
    buffer_mean: np.ndarray  # low, high
    buffer_columns: np.ndarray  # samples x 2


def figure_vector(table):
    """One sample's block figures as rows x conditions x codes x figures."""
    vector = np.empty((model.ROWS, len(model.CONDITIONS), model.CODES, len(model.NAMES)))
    for row in range(model.ROWS):
        for position, condition in enumerate(model.CONDITIONS):
            for code in range(model.CODES):
                try:
                    blocks = table[condition, row, code]
                except KeyError:
                    raise SpreadError(f"no block figures for {condition}, row {row}, code {code}") from None
                vector[row, position, code] = [getattr(blocks, name) for name in model.NAMES]
    return vector


def spread(tables, columns):
    """Spread of block figures from samples: tables as model.load gives them, columns as model.load_column."""
    if len(tables) != len(columns):
        raise SpreadError(f"{len(tables)} block tables against {len(columns)} column records")
    if len(tables) < 3:
        raise SpreadError(f"a spread needs three or more samples, got {len(tables)}")
    figures = np.array([figure_vector(table) for table in tables])
    samples = figures.shape[0]
    flat = figures.reshape(samples, model.ROWS, -1)
    column_means = flat.mean(axis=1)
    mean = column_means.mean(axis=0)
    buffers = np.array([[column[name] for name in model.COLUMN_NAMES] for column in columns])
    buffer_mean = buffers.mean(axis=0)
    return Spread(
        mean=mean,
        columns=column_means - mean,
        pixels=(flat - column_means[:, None, :]).reshape(samples * model.ROWS, -1),
        buffer_mean=buffer_mean,
        buffer_columns=buffers - buffer_mean,
    )


# DRAWN ARRAY
@numba.njit(cache=True)
def weighted_sum(weights, deviations):
    """Sum over the rows of deviations, each times its weight (no BLAS in numba without SciPy)."""
    out = np.zeros(deviations.shape[1])
    for index in range(deviations.shape[0]):
        out += weights[index] * deviations[index]
    return out


@numba.njit(cache=True)
def draw_array(mean, columns, pixels, buffer_mean, buffer_columns, column_count, rows, seed, conditions, codes,
               col_index, freq):
    """Gain (dB) and COL level of every drawn pixel at every condition and code, and each column's buffer range.

    A draw sums the sampled deviations, each weighted by a standard normal
    number, so that it has their covariance over every figure, code and
    condition at once. The pixel deviations are taken within their sample,
    which costs one degree of freedom in each.
    """
    np.random.seed(seed)
    samples = columns.shape[0]
    figures = mean.size // (conditions * codes)
    column_scale = 1.0 / math.sqrt(samples - 1)
    pixel_scale = 1.0 / math.sqrt(pixels.shape[0] - samples)
    gains = np.empty((column_count, rows, conditions, codes))
    levels = np.empty((column_count, rows, conditions, codes))
    buffers = np.empty((column_count, 2))
    for column in range(column_count):
        weights = np.random.standard_normal(samples)
        level = mean + column_scale * weighted_sum(weights, columns)
        buffers[column] = buffer_mean + column_scale * weighted_sum(weights, buffer_columns)
        for row in range(rows):
            drawn = level + pixel_scale * weighted_sum(np.random.standard_normal(pixels.shape[0]), pixels)
            table = drawn.reshape(conditions * codes, figures)
            gains[column, row] = model.gains_db(table, freq).reshape(conditions, codes)
            levels[column, row] = table[:, col_index].copy().reshape(conditions, codes)
    return gains, levels, buffers


# PRODUCTION TRIM
def trim_columns(production_gains, rising=True):
    """Code of each column from the median of its rows' gains, as the production search takes it.

    production_gains is columns x rows x codes (dB) at 27 C and 1.8 V.
    """
    gains = np.asarray(production_gains, dtype=float)
    if gains.ndim != 3 or gains.shape[2] != model.CODES:
        raise SpreadError(f"production gains must be columns x rows x {model.CODES} codes, got {gains.shape}")
    codes = np.empty(gains.shape[0], dtype=int)
    for column in range(gains.shape[0]):
        result = find_code(lambda code: statistics.median(gains[column, :, code].tolist()), rising=rising)
        codes[column] = result.code
    return codes


# YIELD
@dataclass
class ArrayYield:
    pixels: int
    in_gain_window: float  # share of pixels
    in_col_range: float
    in_both: float
    columns_all_in: float  # share of columns with every pixel in both
    lowest_gain_db: float
    highest_gain_db: float
    codes: dict  # code: columns


def array_yield(corner_gains, corner_levels, buffers, codes):
    """Shares of pixels inside the gain window and the buffer's input range, at each column's code.

    corner_gains and corner_levels are columns x rows x codes at the corner;
    buffers is columns x (low, high); codes is each column's trim code.
    """
    gains = np.asarray(corner_gains, dtype=float)
    levels = np.asarray(corner_levels, dtype=float)
    buffers = np.asarray(buffers, dtype=float)
    codes = np.asarray(codes)
    columns = gains.shape[0]
    if gains.ndim != 3 or levels.shape != gains.shape or buffers.shape != (columns, 2) or codes.shape != (columns,):
        raise SpreadError("gains, levels, buffer ranges and codes do not agree in shape")
    if columns == 0 or not (np.all(np.isfinite(gains)) and np.all(np.isfinite(levels)) and np.all(np.isfinite(buffers))):
        raise SpreadError("the drawn array is empty or holds a value that is not finite")
    if np.any(codes < 0) or np.any(codes >= gains.shape[2]):
        raise SpreadError("a trim code lies outside the table")
    picked = np.arange(columns)
    gain = gains[picked, :, codes]
    level = levels[picked, :, codes]
    low = buffers[:, 0:1] + IN_BAND_FULL_SCALE_V
    high = buffers[:, 1:2] - IN_BAND_FULL_SCALE_V
    in_window = (gain >= GAIN_WINDOW_DB[0]) & (gain <= GAIN_WINDOW_DB[1])
    in_range = (level >= low) & (level <= high)
    both = in_window & in_range
    counted = np.unique(codes, return_counts=True)
    return ArrayYield(
        pixels=int(gain.size),
        in_gain_window=float(in_window.mean()),
        in_col_range=float(in_range.mean()),
        in_both=float(both.mean()),
        columns_all_in=float(both.all(axis=1).mean()),
        lowest_gain_db=float(gain.min()),
        highest_gain_db=float(gain.max()),
        codes={int(code): int(count) for code, count in zip(*counted)},
    )


def simulate_array(spread_figures, column_count, seed, rows=model.ROWS):
    """Draw an array, trim each column at the production condition and judge it at the corner."""
    if column_count < 1:
        raise SpreadError("the array needs at least one column")
    gains, levels, buffers = draw_array(
        spread_figures.mean, spread_figures.columns, spread_figures.pixels, spread_figures.buffer_mean,
        spread_figures.buffer_columns, column_count, rows, seed, len(model.CONDITIONS), model.CODES,
        model.INDEX["col_v"], FREQ,
    )
    codes = trim_columns(gains[:, :, PRODUCTION, :])
    return array_yield(gains[:, :, CORNER, :], levels[:, :, CORNER, :], buffers, codes)
