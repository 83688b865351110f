import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from pappixelcolumn import model  # noqa: E402

N0 = 1e-14  # V^2/Hz, 100 nV/sqrt(Hz)
FS = 11.6e3
KT_300K = 1.380649e-23 * 300.0


def one_pole(fp, top_hz=1e7, points_per_decade=200):
    """White noise N0 through one pole at fp: frequencies, gain and output density."""
    freq = np.geomspace(0.1, top_hz, int(8 * points_per_decade) + 1)
    gain = 1.0 / np.sqrt(1.0 + (freq / fp) ** 2)
    return freq, gain, math.sqrt(N0) * gain


def closed_form(f, fp, fs):
    a = 2 * math.pi * fp / fs
    return N0 * (math.pi * fp / fs) * math.sinh(a) / (math.cosh(a) - np.cos(2 * math.pi * f / fs))


# FOLDING
def test_frame_rate():
    assert model.FRAME_HZ == pytest.approx(11600.0, rel=1e-12)


@pytest.mark.parametrize("fp, fs", [(7e3, FS), (1e3, FS), (6.4e3, 2 * FS)])
def test_one_pole_folds_to_the_closed_form(fp, fs):
    freq, _, density = one_pole(fp)
    at = np.linspace(300.0, fs / 2, 25)
    folded = model.sampled_density(freq, density, fs, 1000 * fp, at)
    assert folded == pytest.approx(closed_form(at, fp, fs), rel=5e-3)


def test_sampled_one_pole_keeps_its_total():
    fp = 7e3
    at = np.linspace(0.0, FS / 2, 4001)
    assert np.trapezoid(closed_form(at, fp, FS), at) == pytest.approx(N0 * math.pi * fp / 2, rel=1e-6)

    freq, _, density = one_pole(fp)
    limit = 1000 * fp
    folded = model.sampled_density(freq, density, FS, limit, at[1:])
    assert np.trapezoid(folded, at[1:]) == pytest.approx(N0 * fp * math.atan(limit / fp), rel=5e-3)


@pytest.mark.parametrize("fp", [7e3, 1e3])
def test_band_noise_of_one_pole_sampled(fp):
    freq, gain, density = one_pole(fp)
    band = np.linspace(300.0, 5000.0, 4001)
    referred = closed_form(band, fp, FS) * (1.0 + (band / fp) ** 2)
    expected = math.sqrt(np.trapezoid(referred, band))
    assert model.sampled_noise_rms(freq, gain, density, FS) == pytest.approx(expected, rel=0.01)


def test_alias_limit_of_one_pole():
    fp = 7e3
    freq, gain, _ = one_pole(fp)
    floor = 0.01 / math.sqrt(1 + (1e3 / fp) ** 2)
    assert model.alias_limit_hz(freq, gain) == pytest.approx(fp * math.sqrt(1 / floor**2 - 1), rel=1e-3)


# FAILURES
def test_spectrum_cut_short_fails():
    freq, gain, density = one_pole(7e3, top_hz=300e3)
    with pytest.raises(model.BlockError, match="stops"):
        model.sampled_noise_rms(freq, gain, density, FS)
    with pytest.raises(model.BlockError, match="stops"):
        model.sampled_density(freq, density, FS, 1e6, [1000.0])


@pytest.mark.parametrize("vector, index, value", [
    ("density", 500, float("nan")),
    ("density", 900, float("inf")),
    ("density", 1200, -1e-9),
    ("gain", 700, float("nan")),
    ("gain", 700, -0.5),
    ("freq", 3, float("nan")),
])
def test_bad_value_fails(vector, index, value):
    freq, gain, density = one_pole(7e3)
    vectors = dict(freq=freq, gain=gain, density=density)
    vectors[vector] = vectors[vector].copy()
    vectors[vector][index] = value
    with pytest.raises(model.BlockError):
        model.sampled_noise_rms(vectors["freq"], vectors["gain"], vectors["density"], FS)


@pytest.mark.parametrize("fs", [FS / 1e3, 0.0, -FS, float("nan"), float("inf")])
def test_wrong_sampling_rate_fails(fs):
    freq, gain, density = one_pole(7e3)
    with pytest.raises(model.BlockError):
        model.sampled_noise_rms(freq, gain, density, fs)


def test_density_wanted_above_half_the_rate_fails():
    freq, _, density = one_pole(7e3)
    with pytest.raises(model.BlockError):
        model.sampled_density(freq, density, FS, 1e6, [FS / 2 + 1.0])


# KT/C
def test_ktc_of_one_picofarad():
    assert math.sqrt(model.ktc_v2(1e-12, 26.85)) == pytest.approx(64.36e-6, rel=1e-3)
    assert model.ktc_v2(1e-12, -273.15 + 600.0) == pytest.approx(2 * KT_300K / 1e-12, rel=1e-9)


def test_band_share_of_sampled_white_noise():
    assert model.band_share(FS) == pytest.approx(4700 / 5800, rel=1e-12)


def test_sc_amplifier_ktc():
    halves = [(500e-15, 100e-15), (500e-15, 100e-15)]
    expected = math.sqrt(2 * KT_300K * (500e-15 / 100e-15**2 + 1 / 2e-12) * 4700 / 5800) / (2 * 100)
    six_db = model.sc_ktc_input_rms(halves, 2.0, 100.0, 26.85)
    assert six_db == pytest.approx(expected, rel=1e-3)
    assert model.sc_ktc_input_rms(halves, 8.0, 100.0, 26.85) == pytest.approx(six_db / 4, rel=1e-9)


def test_sc_amplifier_halves_add():
    quiet, loud = (500e-15, 100e-15), (2000e-15, 100e-15)
    both_loud = model.sc_ktc_input_rms([loud, loud], 2.0, 100.0, 26.85)
    mixed = model.sc_ktc_input_rms([quiet, loud], 2.0, 100.0, 26.85)
    assert mixed == pytest.approx(model.sc_ktc_input_rms([loud, quiet], 2.0, 100.0, 26.85), rel=1e-12)
    assert mixed < both_loud


@pytest.mark.parametrize("halves, sc_gain, capacitance", [
    ([(500e-15, 100e-15)], 2.0, 1e-12),
    ([(100e-15, 500e-15)] * 2, 2.0, 1e-12),
    ([(500e-15, 0.0)] * 2, 2.0, 1e-12),
    ([(500e-15, 100e-15)] * 2, 0.0, 1e-12),
    ([(500e-15, 100e-15)] * 2, 2.0, 0.0),
    ([(500e-15, 100e-15)] * 2, 2.0, float("nan")),
])
def test_bad_ktc_input_fails(halves, sc_gain, capacitance):
    with pytest.raises(model.BlockError):
        model.sc_ktc_input_rms(halves, sc_gain, 100.0, 26.85, c_array=capacitance)


# SC AMPLIFIER CAPACITORS
SCAMP = (ROOT / "blocks" / "scamp.spice").read_text()


def test_capacitors_on_the_summing_node():
    names, feedback = bench.summing_capacitors(SCAMP)
    assert names == ["xc0", "xc1", "xc2", "xc3", "xcf"] and feedback == "xcf"


@pytest.mark.parametrize("old, new", [
    ("xcf VX CF", "xcf VY CF"),
    ("xc0 VX VI", "xcf2 VX CF"),
    (".subckt scamp_half", ".subckt scamp_nokit"),
])
def test_summing_node_without_one_cf_fails(old, new):
    with pytest.raises(bench.NetlistError):
        bench.summing_capacitors(SCAMP.replace(old, new))


def test_sampled_figures_add_in_quadrature():
    freq, gain, density = one_pole(7e3)
    halves = [(500e-15, 100e-15)] * 2
    figures = bench.sampled_figures(freq, 100 * gain, 100 * density, 10 * density, halves, 100.0, 26.85)
    assert figures["refl_folded_noise_uvrms"] == pytest.approx(figures["folded_noise_uvrms"] / 10, rel=1e-9)
    for code in ("6db", "12db", "18db"):
        total = math.hypot(figures["folded_noise_uvrms"], figures["refl_folded_noise_uvrms"],
                           figures[f"ktc_noise_uvrms_{code}"])
        assert figures[f"sampled_noise_uvrms_{code}"] == pytest.approx(total, rel=1e-12)
    assert figures["ktc_noise_uvrms_6db"] == pytest.approx(4 * figures["ktc_noise_uvrms_18db"], rel=1e-9)
