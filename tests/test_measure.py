import math

import numpy as np
import pytest

from pappixelcolumn import measure
from pappixelcolumn.measure import DataError

FREQ = np.logspace(0, 6, 601)


def lowpass(freq, corner):
    return 1.0 / (1.0 + 1j * freq / corner)


def highpass(freq, corner):
    return (1j * freq / corner) / (1.0 + 1j * freq / corner)


# GAIN AND CORNERS
def test_gain_at_one_kilohertz():
    gain = 126.0 * lowpass(FREQ, 8000.0)
    value = measure.value_at(FREQ, measure.db(abs(gain)), 1000.0)
    assert value == pytest.approx(20 * math.log10(126.0 / math.hypot(1, 1 / 8)), abs=0.01)


def test_upper_corner_known_answer():
    gain_db = measure.db(abs(lowpass(FREQ, 8000.0)))
    # -3 dB below the 1 kHz gain, not below the DC gain
    expected = 8000.0 * math.sqrt(1 + 2 / 64)
    assert measure.corner_above(FREQ, gain_db, 1000.0) == pytest.approx(expected, rel=0.005)


def test_lower_corner_known_answer():
    gain_db = measure.db(abs(highpass(FREQ, 10.0)))
    expected = 10.0 / math.sqrt(1 + 2 * 1e-4)
    assert measure.corner_below(FREQ, gain_db, 1000.0) == pytest.approx(expected, rel=0.005)


def test_corners_of_a_band_pass_are_not_swapped():
    gain_db = measure.db(abs(highpass(FREQ, 20.0) * lowpass(FREQ, 9000.0)))
    low = measure.corner_below(FREQ, gain_db, 1000.0)
    high = measure.corner_above(FREQ, gain_db, 1000.0)
    assert low == pytest.approx(20.0, rel=0.02)
    assert high == pytest.approx(9000.0, rel=0.05)


def test_corner_missing_raises():
    gain_db = measure.db(abs(lowpass(FREQ, 1e7)))
    with pytest.raises(DataError):
        measure.corner_above(FREQ, gain_db, 1000.0)


def test_frequency_outside_sweep_raises():
    with pytest.raises(DataError):
        measure.value_at(FREQ, np.zeros(FREQ.size), 2e6)


# NOISE
def test_white_noise_in_band():
    density = np.full(FREQ.size, 1e-6)
    gain = np.full(FREQ.size, 10.0)
    expected = 1e-7 * math.sqrt(5000 - 300)
    assert measure.band_noise(FREQ, density, gain) == pytest.approx(expected, rel=0.002)


def test_flicker_noise_in_band():
    density = 1e-6 / np.sqrt(FREQ)
    gain = np.full(FREQ.size, 2.0)
    expected = 0.5e-6 * math.sqrt(math.log(5000 / 300))
    assert measure.band_noise(FREQ, density, gain) == pytest.approx(expected, rel=0.01)


def test_noise_sweep_short_of_band_raises():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(DataError):
        measure.band_noise(freq, np.ones(31), np.ones(31))


def test_noise_with_nan_raises():
    density = np.full(FREQ.size, 1e-6)
    density[100] = np.nan
    with pytest.raises(DataError):
        measure.band_noise(FREQ, density, np.ones(FREQ.size))


# SETTLING
def test_exponential_settling_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    value = 1.0 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6)
    settled = measure.settling_time(time, value, 1.0, 1e-3, 1e-6)
    assert settled == pytest.approx(1e-6 * math.log(1000), rel=0.002)


def test_late_excursion_counts_in_either_order():
    time = np.linspace(0, 10e-6, 10001)
    early = np.where((time > 2e-6) & (time < 3e-6), 0.01, 0.0)
    late = np.where((time > 6e-6) & (time < 7e-6), 0.01, 0.0)
    for glitches in (early + late, late + early):
        settled = measure.settling_time(time, glitches, 0.0, 1e-3, 1e-6)
        assert settled == pytest.approx(6e-6, abs=2e-9)


def test_unsettled_record_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.NotSettled):
        measure.settling_time(time, time * 1e6, 0.0, 1e-3, 0.0)



def test_latest_settling_known_answer_in_either_order():
    time = np.linspace(0, 100e-6, 1001)
    fast = 1.0 + 0.5 * np.exp(-time / 2e-6)  # within 5 mV after 2 us ln(100)
    slow = np.where(time < 40e-6, -0.3, 0.6)  # a step back at 40 us
    traces = [("fast", fast, 1.0, 5e-3), ("slow", slow, 0.6, 5e-3)]
    for order in (traces, traces[::-1]):
        moment, name = measure.latest_settling(time, order)
        assert moment == pytest.approx(40e-6, abs=0.2e-6)
        assert name == "slow"


def test_latest_settling_counts_the_tolerance_of_each_trace():
    time = np.linspace(0, 10e-6, 101)
    value = np.where(time < 5e-6, 0.02, 0.0)
    assert measure.latest_settling(time, [("wide", value, 0.0, 0.05)])[0] == 0.0
    assert measure.latest_settling(time, [("tight", value, 0.0, 0.01)])[0] == pytest.approx(5e-6, abs=0.2e-6)


def test_latest_settling_unsettled_trace_is_named():
    time = np.linspace(0, 10e-6, 101)
    traces = [("vddp", np.full(101, 0.8), 0.8, 8e-3), ("vpr", time * 1e5, 0.0, 5e-3)]
    with pytest.raises(measure.NotSettled, match="vpr"):
        measure.latest_settling(time, traces)


def test_latest_settling_garbled_input_raises():
    time = np.linspace(0, 10e-6, 101)
    value = np.zeros(101)
    value[50] = np.nan
    with pytest.raises(DataError):
        measure.latest_settling(time, [("aa", value, 0.0, 5e-3)])
    with pytest.raises(DataError):
        measure.latest_settling(time, [("aa", np.zeros(100), 0.0, 5e-3)])
    with pytest.raises(DataError):
        measure.latest_settling(time, [("aa", np.zeros(101), float("nan"), 5e-3)])
    with pytest.raises(DataError):
        measure.latest_settling(time, [])

# PHASE MARGIN
def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_phase_margin_known_answer():
    loop = two_pole(FREQ, 1000.0, 1e3, 1e6)
    unity = FREQ[np.argmin(abs(abs(loop) - 1))]
    # near unity the first pole gives 90 deg, the second atan(f/1e6)
    expected = 90.0 - math.degrees(math.atan(unity / 1e6))
    assert measure.phase_margin(FREQ, loop) == pytest.approx(expected, abs=1.0)
    assert 50 < expected < 60


def test_phase_margin_inverted_loop_raises():
    with pytest.raises(DataError):
        measure.phase_margin(FREQ, -two_pole(FREQ, 1000.0, 1e3, 1e6))


def test_phase_margin_without_crossing_raises():
    with pytest.raises(DataError):
        measure.phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))


# WRDATA FILES
def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "ac.txt"
    rows = [f"{f:e} {f * 2:e} {f:e} {f * 3:e}" for f in (1.0, 10.0, 100.0)]
    path.write_text("\n".join(rows) + "\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert list(data["a"]) == [2.0, 20.0, 200.0]
    assert list(data["b"]) == [3.0, 30.0, 300.0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(DataError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1.0 2.0\n3.0 oops\n")
    with pytest.raises(DataError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_wrong_columns(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1.0 2.0\n3.0 4.0\n")
    with pytest.raises(DataError):
        measure.read_wrdata(path, ["a", "b"])


# MISMATCH DRAW
def test_draw_difference_known_answer_and_sign():
    assert measure.draw_difference_uv(0.003, 0.003004, 10.0) == pytest.approx(4.0, abs=1e-6)
    assert measure.draw_difference_uv(0.003004, 0.003, 10.0) == pytest.approx(-4.0, abs=1e-6)


def test_draw_difference_over_tolerance_raises_in_either_order():
    for first, second in ((0.0029, 0.0031), (0.0031, 0.0029)):
        with pytest.raises(DataError):
            measure.draw_difference_uv(first, second, 100.0)


def test_draw_difference_missing_or_garbled_raises():
    for first, second, tolerance in ((None, 0.003, 10.0), (0.003, math.nan, 10.0), ("3m", 0.003, 10.0), (0.003, 0.003, 0.0)):
        with pytest.raises(DataError):
            measure.draw_difference_uv(first, second, tolerance)


# INPUT RANGE
def clipped_buffer(vin, low, high):
    # unity in the middle, compressing smoothly towards each rail
    return np.where(vin < low, low + 0.5 * (vin - low), np.where(vin > high, high + 0.5 * (vin - high), vin))


def test_unity_range_known_answer():
    vin = np.linspace(0.0, 1.2, 1201)
    low, high = measure.unity_range(vin, clipped_buffer(vin, 0.15, 0.85))
    assert low == pytest.approx(0.15, abs=0.002)
    assert high == pytest.approx(0.85, abs=0.002)


def test_unity_range_takes_the_wider_interval_in_either_order():
    vin = np.linspace(0.0, 1.0, 1001)
    narrow = (vin > 0.1) & (vin < 0.2)
    wide = (vin > 0.4) & (vin < 0.9)
    slope = np.where(narrow | wide, 1.0, 0.5)
    vout = np.concatenate(([0.0], np.cumsum(slope[:-1] * np.diff(vin))))
    assert measure.unity_range(vin, vout) == pytest.approx((0.4, 0.9), abs=0.002)
    mirrored = vout[-1] - vout[::-1]
    low, high = measure.unity_range(vin, mirrored)
    assert (low, high) == pytest.approx((0.1, 0.6), abs=0.002)


def test_unity_range_of_a_gain_of_two_raises():
    vin = np.linspace(0.0, 1.0, 101)
    with pytest.raises(DataError):
        measure.unity_range(vin, 2 * vin)


def ramp_record(low, high):
    """A buffer clipped outside low to high, ramped from 0 to 1.5 V and back."""
    time = np.linspace(0.0, 20e-3, 801)
    vin = np.where(time <= 10e-3, time / 10e-3, 2 - time / 10e-3) * 1.5
    return time, vin, clipped_buffer(vin, low, high)


def test_ramp_range_known_answer():
    low, high = measure.ramp_range(*ramp_record(0.1, 1.1), turn=10e-3, step=0.01)
    assert low == pytest.approx(0.1, abs=0.012)
    assert high == pytest.approx(1.1, abs=0.012)


def test_ramp_range_takes_the_narrower_half_in_either_order():
    time, vin, _ = ramp_record(0.1, 1.1)
    wide, narrow = clipped_buffer(vin, 0.1, 1.3), clipped_buffer(vin, 0.2, 1.1)
    rising = time <= 10e-3
    for first, second in ((wide, narrow), (narrow, wide)):
        vout = np.where(rising, first, second)
        low, high = measure.ramp_range(time, vin, vout, turn=10e-3, step=0.01)
        assert (low, high) == pytest.approx((0.2, 1.1), abs=0.012)


def test_ramp_range_ignores_a_lag_that_keeps_the_slope():
    time, vin, vout = ramp_record(0.1, 1.1)
    for lag in (0.005, -0.005):
        shifted = vout + np.where(time > 10e-3, lag, 0.0)
        low, high = measure.ramp_range(time, vin, shifted, turn=10e-3, step=0.01)
        assert (low, high) == pytest.approx((0.1, 1.1), abs=0.012)


def test_ramp_range_missing_turn_or_garbled_raises():
    time, vin, vout = ramp_record(0.1, 1.1)
    with pytest.raises(DataError):
        measure.ramp_range(time, vin, vout, turn=30e-3, step=0.01)
    with pytest.raises(DataError):
        measure.ramp_range(time, vin, 2 * vin, turn=10e-3, step=0.01)
    vout[100] = math.nan
    with pytest.raises(DataError):
        measure.ramp_range(time, vin, vout, turn=10e-3, step=0.01)


# WAVEFORMS
SINE_TIME = np.linspace(0, 2e-3, 20001)
SINE = np.sin(2 * math.pi * 1000 * SINE_TIME)


def test_crossings_known_answer_and_direction():
    up = measure.crossings(SINE_TIME, SINE, 0.5, rising=True)
    down = measure.crossings(SINE_TIME, SINE, 0.5, rising=False)
    # sin = 0.5 at 1/12 and 5/12 of the period
    assert up == pytest.approx([1e-3 / 12, 1e-3 + 1e-3 / 12], abs=2e-7)
    assert down == pytest.approx([5e-3 / 12, 1e-3 + 5e-3 / 12], abs=2e-7)


def test_crossings_garbled_raises():
    value = SINE.copy()
    value[10] = np.inf
    with pytest.raises(DataError):
        measure.crossings(SINE_TIME, value, 0.0, rising=True)


def test_mean_over_known_answer():
    time = np.linspace(0, 1, 1001)
    assert measure.mean_over(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0, rel=1e-9)
    assert measure.mean_over(SINE_TIME, SINE, 0, 1e-3) == pytest.approx(0.0, abs=1e-6)


def test_mean_over_window_outside_raises():
    with pytest.raises(DataError):
        measure.mean_over(SINE_TIME, SINE, 1e-3, 3e-3)


def test_step_gain_known_answer_with_drift():
    # 1 mV in, 100 mV out, on an output drifting 5 mV a frame
    outputs = [0.010, 0.010 + 0.005 + 0.100, 0.010 + 0.010]
    assert measure.step_gain_db(outputs, [0.0, 1e-3, 0.0]) == pytest.approx(40.0, abs=1e-6)


def test_step_gain_negative_steps_in_either_order():
    assert measure.step_gain_db([0.0, -0.2, 0.0], [0.0, -1e-3, 0.0]) == pytest.approx(46.0206, abs=1e-3)
    with pytest.raises(DataError):
        measure.step_gain_db([0.0, -0.2, 0.0], [0.0, 1e-3, 0.0])
    with pytest.raises(DataError):
        measure.step_gain_db([0.0, 0.2, 0.0], [0.0, -1e-3, 0.0])


def test_step_gain_missing_frame_raises():
    with pytest.raises(DataError):
        measure.step_gain_db([0.0, 0.2], [0.0, 1e-3])
    with pytest.raises(DataError):
        measure.step_gain_db([0.0, float("nan"), 0.0], [0.0, 1e-3, 0.0])


def test_thermal_noise_of_ten_kilohm():
    freq = np.linspace(300, 5000, 100)
    expected = math.sqrt(4 * 1.380649e-23 * 300.0 * 1e4 * 4700)
    value = measure.thermal_noise_rms(freq, np.full(100, 1e4), 300.0 - 273.15)
    assert value == pytest.approx(expected, rel=1e-9)
    assert 0.8e-6 < value < 0.9e-6


# SAMPLED STEPS
# An array tracks from 1 us (AMP) to 6.72 us (SMP falls) and holds after it.
START, EDGE, HOLD = 1e-6, 6.72e-6, 6.9e-6
STEP_TIME = np.linspace(0, 8e-6, 8001)


def tracked(previous, final, tau, stored=0.0, held_shift=0.0, drift=0.0):
    """Array voltage: the previous sample, then an exponential towards final plus a stored error.

    drift (V/s) moves the final value itself, as a row whose level still settles.
    """
    target = final + stored + drift * (STEP_TIME - START)
    moving = target + (previous - final - stored) * np.exp(-np.clip(STEP_TIME - START, 0, None) / tau)
    value = np.where(STEP_TIME < START, previous, moving)
    return np.where(STEP_TIME > EDGE, np.interp(EDGE, STEP_TIME, value) + held_shift, value)


def sampled(test, reference, rising=True, minimum=1.0):
    return measure.sampled_step(
        (STEP_TIME, test), (STEP_TIME, reference), START, EDGE, HOLD, 1e-3, 5.4e-6, rising, minimum
    )


def test_sampled_step_known_answer():
    result = sampled(tracked(-0.7, 0.7, 0.5e-6), tracked(0.7, 0.7, 0.5e-6))
    assert result.time == pytest.approx(0.5e-6 * math.log(1400), abs=2e-9)
    assert result.step == pytest.approx(1.4, abs=1e-6)
    assert result.settled
    assert result.error_after == pytest.approx(-1.4 * math.exp(-10.8), rel=0.01)


def test_sampled_step_moving_level_is_not_an_error():
    # 3 mV/us of drift on the row itself, in both records
    result = sampled(tracked(-0.7, 0.7, 0.5e-6, drift=3e3), tracked(0.7, 0.7, 0.5e-6, drift=3e3))
    assert result.time == pytest.approx(0.5e-6 * math.log(1400), abs=2e-9)
    assert result.step == pytest.approx(1.4 + 3e3 * (EDGE - START), abs=1e-6)
    assert result.error_held == pytest.approx(-1.4 * math.exp(-5.72 / 0.5), rel=0.01)


def test_sampled_step_flat_stored_error_fails():
    # 3 mV stored when AZ fell: flat through the whole tracking phase
    result = sampled(tracked(-0.7, 0.7, 0.2e-6, stored=3e-3), tracked(0.7, 0.7, 0.2e-6))
    assert not result.settled
    assert result.time == pytest.approx(EDGE - START)
    assert result.error_after == pytest.approx(3e-3, abs=1e-6)
    assert result.error_held == pytest.approx(3e-3, abs=1e-6)


def test_sampled_step_held_error_fails():
    # tracks well, but the switch leaves 2 mV more on the test array than on the reference
    result = sampled(tracked(-0.7, 0.7, 0.2e-6, held_shift=2e-3), tracked(0.7, 0.7, 0.2e-6))
    assert not result.settled
    assert result.error_after == pytest.approx(0.0, abs=1e-6)
    assert result.error_held == pytest.approx(2e-3, abs=1e-6)


def test_sampled_step_falling_sign():
    result = sampled(tracked(0.7, -0.7, 0.5e-6), tracked(-0.7, -0.7, 0.5e-6), rising=False)
    assert result.step == pytest.approx(-1.4, abs=1e-6)
    assert result.time == pytest.approx(0.5e-6 * math.log(1400), abs=2e-9)


def test_sampled_step_swapped_levels_raise():
    with pytest.raises(DataError):
        sampled(tracked(0.7, -0.7, 0.5e-6), tracked(-0.7, -0.7, 0.5e-6), rising=True)


def test_sampled_step_without_a_full_step_raises():
    # a column that passes no signal: every row at the same level
    with pytest.raises(DataError):
        sampled(tracked(-0.007, -0.0072, 0.5e-6), tracked(-0.007, -0.0072, 0.5e-6), rising=False)
    with pytest.raises(DataError):
        sampled(tracked(-0.35, 0.35, 0.5e-6), tracked(0.35, 0.35, 0.5e-6), minimum=1.0)
    assert sampled(tracked(-0.35, 0.35, 0.5e-6), tracked(0.35, 0.35, 0.5e-6), minimum=0.5).settled


def test_sampled_step_short_or_garbled_record_raises():
    test = tracked(-0.7, 0.7, 0.5e-6)
    reference = tracked(0.7, 0.7, 0.5e-6)
    short = STEP_TIME < 6e-6
    with pytest.raises(DataError):
        measure.sampled_step((STEP_TIME[short], test[short]), (STEP_TIME, reference),
                             START, EDGE, HOLD, 1e-3, 5.4e-6, True, 1.0)
    with pytest.raises(DataError):
        measure.sampled_step((STEP_TIME, test), (STEP_TIME, reference),
                             START, HOLD, EDGE, 1e-3, 5.4e-6, True, 1.0)
    garbled = reference.copy()
    garbled[3000] = np.nan
    with pytest.raises(DataError):
        sampled(test, garbled)


def test_slowest_in_either_order():
    fast = sampled(tracked(-0.7, 0.7, 0.3e-6), tracked(0.7, 0.7, 0.3e-6))
    slow = sampled(tracked(-0.7, 0.7, 0.6e-6), tracked(0.7, 0.7, 0.6e-6))
    assert measure.slowest({"a": fast, "b": slow}) == ("b", slow.time)
    assert measure.slowest({"b": slow, "a": fast}) == ("b", slow.time)
    assert measure.slowest({"a": slow, "b": fast}) == ("a", slow.time)
    with pytest.raises(DataError):
        measure.slowest({})
