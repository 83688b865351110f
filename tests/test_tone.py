import math
import statistics

import numpy as np
import pytest

from pappixelcolumn.tone import FRAME_RATE, Tone, ToneError, distortion, split_rows, tone_gain

CLOCK = 1 / 1.4848e6
STIMULUS = Tone(frequency=1000.0, amplitude=125e-6)
GAIN_CODE = 2  # 18 dB, nominal 8


# SYNTHETIC RECORDS
# Each row is sampled at the falling edge of clock 15 of its slot, once a frame,
# and reads the tone with the anti-alias filter's lag, an offset and a drift.
def sampled(gains_db, frames=14, stimulus=STIMULUS, lag_deg=-8.0, harmonics=(), sc_gain=8.0, start=262e-6):
    times, rows, values = [], [], []
    for frame in range(frames):
        for row in range(8):
            time = start + frame / FRAME_RATE + (row * 16 + 15.5) * CLOCK
            gain = 10 ** (gains_db[row] / 20) * sc_gain
            angle = 2 * math.pi * stimulus.frequency * time + stimulus.phase + math.radians(lag_deg)
            value = gain * stimulus.amplitude * math.sin(angle)
            for order, ratio in harmonics:
                value += ratio * gain * stimulus.amplitude * math.sin(order * angle + 0.3 * order)
            value += 0.004 * (row - 3.5) + 2.0 * (time - start)
            times.append(time)
            rows.append(row)
            values.append(value)
    return times, rows, values


def typical(frames=14):
    return sampled([42.0] * 8, frames=frames)


# GAIN
def test_known_gain_is_recovered():
    found = tone_gain(*typical(), STIMULUS, GAIN_CODE)
    assert found.gain_db == pytest.approx(42.0, abs=0.01)
    assert all(gain == pytest.approx(42.0, abs=0.01) for gain in found.rows.values())
    assert all(fit.phase_deg == pytest.approx(-8.0, abs=0.5) for fit in found.fits.values())


def test_twice_the_output_reads_6_02_db_more():
    times, rows, values = typical()
    found = tone_gain(times, rows, 2 * np.asarray(values), STIMULUS, GAIN_CODE)
    assert found.gain_db == pytest.approx(42.0 + 20 * math.log10(2), abs=0.01)


def test_gain_code_divides_by_its_nominal_gain():
    times, rows, values = sampled([42.0] * 8, sc_gain=2.0)
    assert tone_gain(times, rows, values, STIMULUS, 0).gain_db == pytest.approx(42.0, abs=0.01)
    assert tone_gain(times, rows, values, STIMULUS, 2).gain_db == pytest.approx(42.0 - 12.04, abs=0.01)
    with pytest.raises(ToneError, match="gain code"):
        tone_gain(times, rows, values, STIMULUS, 3)


def test_stimulus_phase_is_honoured():
    shifted = Tone(STIMULUS.frequency, STIMULUS.amplitude, phase=math.pi / 3)
    found = tone_gain(*sampled([42.0] * 8, stimulus=shifted), shifted, GAIN_CODE)
    assert found.gain_db == pytest.approx(42.0, abs=0.01)
    with pytest.raises(ToneError, match="wrong sign"):
        tone_gain(*sampled([42.0] * 8, stimulus=shifted), Tone(1000.0, 125e-6, phase=math.pi / 3 + math.pi), 2)


def test_swapped_sign_raises():
    times, rows, values = typical()
    with pytest.raises(ToneError, match="wrong sign"):
        tone_gain(times, rows, -np.asarray(values), STIMULUS, GAIN_CODE)


def test_unequal_rows_give_the_median_in_either_order():
    gains = [40.0, 40.5, 41.0, 41.8, 42.2, 43.0, 43.5, 47.0]
    expected = statistics.median(gains)
    for order in (gains, gains[::-1]):
        found = tone_gain(*sampled(order), STIMULUS, GAIN_CODE)
        assert found.gain_db == pytest.approx(expected, abs=0.01)
        assert [found.rows[row] for row in range(8)] == pytest.approx(order, abs=0.01)


# BAD RECORDS
def test_missing_row_raises():
    times, rows, values = typical()
    kept = [index for index, row in enumerate(rows) if row != 5]
    with pytest.raises(ToneError, match="row 5"):
        tone_gain(*([column[i] for i in kept] for column in (times, rows, values)), STIMULUS, GAIN_CODE)


@pytest.mark.parametrize("record", [None, ([], [], [])])
def test_missing_record_raises(record):
    times, rows, values = record if record else (None, None, None)
    with pytest.raises(ToneError):
        tone_gain(times, rows, values, STIMULUS, GAIN_CODE)


def garble(kind):
    times, rows, values = (list(column) for column in typical())
    if kind == "text":
        values[17] = "0.1 V"
    elif kind == "nan":
        values[17] = float("nan")
    elif kind == "infinite":
        times[17] = math.inf
    elif kind == "row 8":
        rows[17] = 8
    elif kind == "row -1":
        rows[17] = -1
    elif kind == "row 2.5":
        rows[17] = 2.5
    elif kind == "times back":
        times[16], times[17] = times[17], times[16]
    elif kind == "times repeat":
        times[17] = times[16]
    elif kind == "short":
        values.pop()
    return times, rows, values


@pytest.mark.parametrize(
    "kind", ["text", "nan", "infinite", "row 8", "row -1", "row 2.5", "times back", "times repeat", "short"]
)
def test_garbled_record_raises(kind):
    with pytest.raises(ToneError):
        tone_gain(*garble(kind), STIMULUS, GAIN_CODE)


def test_too_few_samples_raise():
    with pytest.raises(ToneError, match="too few"):
        tone_gain(*typical(frames=6), STIMULUS, GAIN_CODE)


def test_samples_at_the_output_limit_raise():
    loud = Tone(STIMULUS.frequency, 20 * STIMULUS.amplitude)
    times, rows, values = sampled([42.0] * 8, stimulus=loud)
    clipped = np.clip(values, -1.6, 1.6)
    with pytest.raises(ToneError, match="clipped"):
        tone_gain(times, rows, clipped, loud, GAIN_CODE)


def test_clipping_inside_the_chain_shows_in_the_residual():
    times, rows, values = sampled([42.0] * 8)
    records = split_rows(times, rows, values)
    level = 0.6 * 8 * 10 ** (42 / 20) * STIMULUS.amplitude
    clipped = []
    for time, row, value in zip(times, rows, values):
        middle = float(np.mean(records[row][1]))
        clipped.append(middle + np.clip(value - middle, -level, level))
    with pytest.raises(ToneError, match="clipped or distorted"):
        tone_gain(times, rows, clipped, STIMULUS, GAIN_CODE)


# DISTORTION
FIVE_KHZ = Tone(frequency=5000.0, amplitude=254e-6)


def test_distortion_of_known_harmonics():
    times, rows, values = sampled([40.6] * 8, frames=24, stimulus=FIVE_KHZ, lag_deg=-40.0,
                                  harmonics=[(2, 0.01), (3, 0.005)])
    found = distortion(times, rows, values, FIVE_KHZ, GAIN_CODE)
    assert found.thd == pytest.approx(math.hypot(0.01, 0.005), rel=0.01)
    assert found.thd_db == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.1)
    assert found.gain_db == pytest.approx(40.6, abs=0.01)


def test_distortion_worst_row_in_either_order():
    ratios = [0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007, 0.02]
    fundamental = 10 ** (40.6 / 20) * 8 * FIVE_KHZ.amplitude
    for order in (ratios, ratios[::-1]):
        record = sampled([40.6] * 8, frames=24, stimulus=FIVE_KHZ, lag_deg=-40.0)
        times, rows, values = (np.asarray(column, dtype=float) for column in record)
        for row, ratio in enumerate(order):
            taken = rows == row
            angle = 2 * math.pi * 10e3 * times[taken]
            values[taken] += ratio * fundamental * np.sin(angle)
        found = distortion(times, rows, values, FIVE_KHZ, GAIN_CODE)
        worst_row, worst = found.worst
        assert worst_row == order.index(0.02)
        assert worst == pytest.approx(0.02, rel=0.02)
        assert found.thd == pytest.approx(statistics.median(ratios), rel=0.02)


def test_distortion_sign_and_clipping_raise():
    times, rows, values = sampled([40.6] * 8, frames=24, stimulus=FIVE_KHZ, lag_deg=-40.0)
    with pytest.raises(ToneError, match="wrong sign"):
        distortion(times, rows, -np.asarray(values), FIVE_KHZ, GAIN_CODE)
    with pytest.raises(ToneError, match="clipped"):
        distortion(times, rows, np.clip(values, -0.2, 0.2), FIVE_KHZ, GAIN_CODE, limit=0.2)


def test_harmonic_on_an_alias_of_another_raises():
    # at 2.9 kHz the third harmonic aliases onto the fundamental of a 11.6 kHz row rate
    tone = Tone(frequency=FRAME_RATE / 4, amplitude=125e-6)
    times, rows, values = sampled([42.0] * 8, frames=24, stimulus=tone)
    with pytest.raises(ToneError, match="aliases"):
        distortion(times, rows, values, tone, GAIN_CODE)
