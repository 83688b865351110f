import math
import statistics
from dataclasses import dataclass

import numpy as np

ROWS = range(8)
SC_GAIN = {0: 2.0, 1: 4.0, 2: 8.0}  # nominal OUTP - OUTN over COLB - REFL, by gain code
FRAME_RATE = 1.4848e6 / 128  # Hz, each row is sampled once a frame
OUTPUT_LIMIT = 1.6  # V, |OUTP - OUTN| at full swing
MAX_PHASE_DEG = 90.0  # the chain is non-inverting from STIM to OUTP - OUTN
MAX_RESIDUAL = 0.1  # peak fit residual over the fitted amplitude
GRID_TOLERANCE = 0.02  # of a sampling period


class ToneError(ValueError):
    pass


@dataclass
class Tone:
    frequency: float  # Hz
    amplitude: float  # V peak at STIM
    phase: float = 0.0  # rad, STIM = amplitude * sin(2 pi frequency t + phase)


@dataclass
class RowFit:
    amplitudes: list  # V peak at the output, fundamental first, then each harmonic
    phase_deg: float  # fundamental against the stimulus
    residual: float  # peak, V
    samples: int


@dataclass
class ToneGain:
    gain_db: float  # median over the rows
    rows: dict  # row: gain (dB)
    fits: dict  # row: RowFit


@dataclass
class Distortion:
    thd: float  # median over the rows, a ratio
    gain_db: float  # median over the rows, of the fundamental
    rows: dict  # row: THD
    gains: dict  # row: gain (dB)
    fits: dict  # row: RowFit

    @property
    def thd_db(self):
        return 20 * math.log10(self.thd) if self.thd > 0 else -math.inf

    @property
    def worst(self):
        row = max(self.rows, key=lambda key: (self.rows[key], key))
        return row, self.rows[row]


# RECORD
def _numbers(name, values):
    if values is None:
        raise ToneError(f"the record has no {name}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ToneError(f"the {name} hold a value that is not a number") from None
    if array.ndim != 1:
        raise ToneError(f"the {name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ToneError(f"the {name} hold a value that is not finite")
    return array


def split_rows(times, rows, values):
    """Each row's sample times and values, from a record of labelled samples."""
    times = _numbers("times", times)
    labels = _numbers("row labels", rows)
    values = _numbers("values", values)
    if times.size == 0:
        raise ToneError("the record is empty")
    if not times.size == labels.size == values.size:
        raise ToneError(f"times, row labels and values differ in length ({times.size}, {labels.size}, {values.size})")
    if np.any(np.diff(times) <= 0):
        raise ToneError("the sample times do not increase")
    bad = labels[(labels != np.round(labels)) | (labels < min(ROWS)) | (labels > max(ROWS))]
    if bad.size:
        raise ToneError(f"row label {bad[0]:g} lies outside {min(ROWS)} to {max(ROWS)}")
    found = {}
    for row in ROWS:
        taken = labels == row
        if not np.any(taken):
            raise ToneError(f"the record has no sample of row {row}")
        found[row] = (times[taken], values[taken])
    return found


def aliased(frequency, rate):
    """Frequency at which a tone appears when sampled at rate."""
    return abs(frequency - round(frequency / rate) * rate)


def _check_grid(times, rate, row):
    periods = (times - times[0]) * rate
    if np.any(np.abs(periods - np.round(periods)) > GRID_TOLERANCE):
        raise ToneError(f"row {row} is not sampled on a grid of {rate:g} Hz, so its aliases are unknown")


# FIT
def fit(times, values, frequencies, phase=0.0):
    """Least-squares fit of tones at the given frequencies, with an offset and a slope.

    Returns each tone's amplitude, the first tone's phase in degrees against
    sin(2 pi f t + phase), and the peak residual.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    middle = (times[0] + times[-1]) / 2
    span = max(times[-1] - times[0], 1e-30)
    columns = [np.ones_like(times), (times - middle) / span]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    if times.size < 2 * matrix.shape[1]:
        raise ToneError(f"{times.size} samples are too few for a fit of {matrix.shape[1]} terms")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ToneError("the samples cannot separate the fitted terms")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.max(np.abs(values - matrix @ coefficients)))
    amplitudes = [float(math.hypot(*coefficients[2 + 2 * k:4 + 2 * k])) for k in range(len(frequencies))]

    # a cos + b sin is R sin(angle + atan2(a, b))
    cosine, sine = coefficients[2:4]
    phase_deg = math.degrees(math.atan2(cosine, sine) - phase)
    phase_deg = (phase_deg + 180.0) % 360.0 - 180.0
    return amplitudes, phase_deg, residual


def fit_row(times, values, tone, harmonics=1, rate=FRAME_RATE, row=None, limit=OUTPUT_LIMIT):
    """Fit of one row's samples at the tone and its harmonics, at their aliases.

    A clipped record, a tone of the wrong sign and a fit that leaves a large
    residual are errors.
    """
    name = "the record" if row is None else f"row {row}"
    if not 0 < tone.frequency < rate / 2:
        raise ToneError(f"the tone at {tone.frequency:g} Hz must lie between 0 and half the row rate {rate / 2:g} Hz")
    if not tone.amplitude > 0:
        raise ToneError(f"the stimulus amplitude {tone.amplitude!r} must be positive")

    frequencies = [aliased(k * tone.frequency, rate) for k in range(1, harmonics + 1)]
    if harmonics > 1:
        _check_grid(times, rate, row)
    for k, frequency in enumerate(frequencies, start=1):
        if frequency < 1e-3 * rate or frequency > 0.499 * rate:
            raise ToneError(f"harmonic {k} aliases to {frequency:g} Hz, onto the offset or half the row rate")
        if any(abs(frequency - other) < 1e-3 * rate for other in frequencies[:k - 1]):
            raise ToneError(f"harmonic {k} aliases onto a lower one at {frequency:g} Hz")

    at_limit = int(np.sum(np.abs(values) >= limit))
    if at_limit:
        raise ToneError(f"{name} is clipped: {at_limit} samples at the output limit of {limit:g} V")

    amplitudes, phase_deg, residual = fit(times, values, frequencies, tone.phase)
    if amplitudes[0] == 0:
        raise ToneError(f"{name} carries no tone")
    if residual > MAX_RESIDUAL * amplitudes[0]:
        raise ToneError(
            f"{name} is clipped or distorted: the fit leaves {residual:.4g} V against a tone of {amplitudes[0]:.4g} V"
        )
    if abs(phase_deg) >= MAX_PHASE_DEG:
        raise ToneError(f"{name} carries the tone with the wrong sign ({phase_deg:.1f} deg from the stimulus)")
    return RowFit(amplitudes, phase_deg, residual, len(times))


def _gain_db(amplitude, tone, gain_code):
    if gain_code not in SC_GAIN:
        raise ToneError(f"gain code {gain_code!r} is not one of {sorted(SC_GAIN)}")
    return 20 * math.log10(amplitude / tone.amplitude / SC_GAIN[gain_code])


# MEASUREMENTS
def tone_gain(times, rows, values, tone, gain_code, rate=FRAME_RATE, limit=OUTPUT_LIMIT):
    """Median over the rows of the gain from STIM to the pixel chain's output.

    times, rows and values are the ADC samples of OUTP - OUTN, each labelled by
    ROW2..0. Each row's tone is divided by the stimulus amplitude and by the
    nominal switched-capacitor gain of gain_code.
    """
    fits = {row: fit_row(*record, tone, rate=rate, row=row, limit=limit)
            for row, record in split_rows(times, rows, values).items()}
    gains = {row: _gain_db(found.amplitudes[0], tone, gain_code) for row, found in fits.items()}
    return ToneGain(statistics.median(gains.values()), gains, fits)


def distortion(times, rows, values, tone, gain_code, harmonics=3, rate=FRAME_RATE, limit=OUTPUT_LIMIT):
    """THD from the harmonics 2 to harmonics, each row fitted at their aliases."""
    if harmonics < 2:
        raise ToneError("distortion needs the second harmonic at least")
    fits = {row: fit_row(*record, tone, harmonics=harmonics, rate=rate, row=row, limit=limit)
            for row, record in split_rows(times, rows, values).items()}
    thd = {row: math.sqrt(sum(a * a for a in found.amplitudes[1:])) / found.amplitudes[0] for row, found in fits.items()}
    gains = {row: _gain_db(found.amplitudes[0], tone, gain_code) for row, found in fits.items()}
    return Distortion(statistics.median(thd.values()), statistics.median(gains.values()), thd, gains, fits)
