import json
import math
from dataclasses import asdict, dataclass, fields

import numba
import numpy as np

TWO_PI = 2.0 * math.pi
ROWS = 8
CODES = 16
CONDITIONS = ("production", "corner")  # 27 C and 1.8 V with the corner's process; the corner itself
FORMAT = "pappixelcolumn block figures 1"


class BlockError(ValueError):
    pass


# STAGES
# Every gain is a small-signal ratio of node voltages at freq (Hz). A coupling
# c_ab is the capacitance that moves charge on node a when node b moves
# (minus the off-diagonal entry of the capacitance matrix), and c_a is the
# whole capacitance on node a, its couplings included.
@numba.njit(cache=True)
def pseudo_resistor(g_a, g_b, c_am, c_ma, c_mb, c_bm, c_m, freq):
    """What a pseudo-resistor sets at its ends a and b, with its middle node m eliminated.

    g_a and g_b are the channels of its two devices. The current leaving a is
    y_aa va - y_ab vb and the current leaving b is y_bb vb - y_ba va. The
    middle node's junctions face the wells on b, so it follows b, and its
    wiring to a acts there through the gain from a to b.
    """
    s = 1j * TWO_PI * freq
    from_a = g_a + s * c_ma
    from_b = g_b + s * c_mb
    total = g_a + g_b + s * c_m
    to_a = g_a + s * c_am
    to_b = g_b + s * c_bm
    return g_a - to_a * from_a / total, to_a * from_b / total, g_b - to_b * from_b / total, to_b * from_a / total


@numba.njit(cache=True)
def input_divider(c_in, c_x, c_xy, pr_xx, pr_xy, feedback, a1, freq):
    """X against E: Cin into INV1's input, Cgd and the pseudo-resistor seen through INV1's gain a1.

    pr_xx and pr_xy are the pseudo-resistor's admittances at X. feedback is
    the charge per volt on X that the later nodes put there, relative to X
    (wiring from Z, OUT and AA times their gains from X).
    """
    s = 1j * TWO_PI * freq
    return s * c_in / (s * c_x + pr_xx - (s * c_xy + pr_xy) * a1 - s * feedback)


@numba.njit(cache=True)
def inverter_gain(gm, gds, c_y, c_yx, pr_yy, pr_yx, load, freq):
    """Y against X: INV1's NMOS and PMOS together against their own gds and the pseudo-resistor.

    c_yx carries the gate-to-drain feed-forward; load is the current per volt
    of Y that C2 and the wiring return from Z and OUT, relative to Y.
    """
    s = 1j * TWO_PI * freq
    return (s * c_yx + pr_yx - gm) / (gds + pr_yy + s * c_y - load)


@numba.njit(cache=True)
def charge_amplifier(gm, gds, c_z, c_zy, c_zout, c_zaa, c_out, c_outz, c_outy, c_outaa,
                     pr_zz, pr_zout, pr_outout, pr_outz, a_aa, freq):
    """OUT against Y, and Z against Y: -C2/CF reduced by INV2's finite loop gain.

    The wiring from AA into Z acts as feedback through the anti-alias
    follower's gain a_aa, so it adds to CF there. pr_* are the
    pseudo-resistor's admittances at Z and OUT.
    """
    s = 1j * TWO_PI * freq
    y_zz = s * c_z + pr_zz
    y_zy = s * c_zy
    y_zout = s * (c_zout + c_zaa * a_aa) + pr_zout
    y_outout = gds + pr_outout + s * (c_out - c_outaa * a_aa)
    y_outz = s * c_outz + pr_outz
    y_outy = s * c_outy

    ideal = -y_zy / y_zout
    loop = (gm - y_outz) * y_zout / (y_zz * y_outout)
    feedthrough = y_outy * y_zz / ((gm - y_outz) * y_zy)
    gain = ideal * (1.0 - feedthrough) / (1.0 + 1.0 / loop)
    z_ratio = (y_zy + y_zout * gain) / y_zz
    return gain, z_ratio


@numba.njit(cache=True)
def anti_alias_follower(gm, gds, g_load, c_aa, c_aaout, c_aas, a_row, freq):
    """AA against OUT: PMOS follower with its body on its own source, into Clp.

    The body term drops out because the body moves with the source. c_aas is
    the row follower's gate-to-source part, bootstrapped by a_row.
    """
    s = 1j * TWO_PI * freq
    return (gm + s * c_aaout) / (gm + gds + g_load + s * (c_aa - c_aas * a_row))


@numba.njit(cache=True)
def row_follower(gm, gmb, gds, g_switch, gm_switch, g_col):
    """COL against AA: NMOS follower with its body at VSS, through the select switch into the sink.

    The switch conducts the follower's current with its source on COL, so
    besides its channel conductance g_switch its own gm and gmb (gm_switch,
    summed) act when COL moves under its fixed gate and body.
    """
    line = g_switch / (g_switch + gm_switch + g_col)
    return gm / (gm + gmb + gds + g_col * line) * line


@numba.njit(cache=True)
def cascode_conductance(gds_source, gm_cascode, gmb_cascode, gds_cascode):
    return gds_source * gds_cascode / (gm_cascode + gmb_cascode + gds_cascode + gds_source)


# PARAMETERS
@dataclass
class PixelBlocks:
    """Block figures of one row at one trim code, in SI units (S, F, V)."""

    vddp: float  # regulator output at the code
    c_in: float  # E to X: Cin and its wiring
    c_x: float
    c_xy: float  # INV1's gate-to-drain, wiring, reset switch
    c_xz: float
    c_xout: float
    c_xaa: float
    g_pr1x: float  # pseudo-resistor from X to Y, channel of the device at X
    g_pr1y: float
    c_xm1: float  # its middle node m1
    c_m1x: float
    c_m1y: float
    c_ym1: float
    c_m1: float
    gm1: float  # INV1, NMOS plus PMOS
    gds1: float
    c_y: float
    c_yx: float
    c_yz: float  # C2 and its wiring
    c_yout: float
    c_yaa: float
    gm2: float  # INV2, NMOS plus PMOS
    gds2: float
    g_pr2z: float  # pseudo-resistor from Z to OUT, channel of the device at Z
    g_pr2out: float
    c_zm2: float  # its middle node m2
    c_m2z: float
    c_m2out: float
    c_outm2: float
    c_m2: float
    c_z: float
    c_zy: float
    c_zout: float  # CF and its wiring
    c_zaa: float
    c_out: float
    c_outz: float
    c_outy: float
    c_outaa: float
    gm_aa: float  # anti-alias follower
    gds_aa: float
    g_aa_load: float  # its cascoded current sources
    c_aa: float  # Clp, wiring, the row follower's gate
    c_aaout: float
    c_aas: float
    gm_row: float  # row follower
    gmb_row: float
    gds_row: float
    g_switch: float  # select switch, channel
    gm_switch: float  # select switch, gm plus gmb from its source on COL
    g_col: float  # column-line sink
    buffer_slope: float  # column buffer, dCOLB/dCOL at the COL level
    out_v: float  # levels of the row and of the reference pixel, for the offset
    aa_v: float
    col_v: float
    colb_v: float
    ref_out_v: float
    ref_aa_v: float
    refl_v: float


NAMES = [item.name for item in fields(PixelBlocks)]
INDEX = {name: index for index, name in enumerate(NAMES)}
POSITIVE = {
    "vddp", "c_in", "c_x", "gm1", "gds1", "c_y", "c_yz", "gm2", "gds2", "c_z", "c_zy", "c_zout", "c_out",
    "gm_aa", "c_aa", "gm_row", "gmb_row", "gds_row", "g_switch", "g_col", "buffer_slope", "c_m1", "c_m2",
}
NOT_NEGATIVE = {"g_pr1x", "g_pr1y", "g_pr2z", "g_pr2out", "gds_aa", "g_aa_load", "gm_switch"}


def checked(values):
    """PixelBlocks from a mapping, refusing a missing, extra, non-numeric or implausible figure."""
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in INDEX]
    if missing or extra:
        raise BlockError(f"block figures: missing {missing}, unknown {extra}")
    clean = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BlockError(f"block figure {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise BlockError(f"block figure {name} is not finite: {value!r}")
        if name in POSITIVE and value <= 0 or name in NOT_NEGATIVE and value < 0:
            raise BlockError(f"block figure {name} has the wrong sign: {value!r}")
        clean[name] = value
    return PixelBlocks(**clean)


def as_array(blocks):
    """Rows of parameters, one a PixelBlocks, in the order of NAMES."""
    return np.array([[getattr(item, name) for name in NAMES] for item in blocks], dtype=np.float64)


# GAIN
(VDDP, C_IN, C_X, C_XY, C_XZ, C_XOUT, C_XAA, G_PR1X, G_PR1Y, C_XM1, C_M1X, C_M1Y, C_YM1, C_M1, GM1, GDS1,
 C_Y, C_YX, C_YZ, C_YOUT, C_YAA, GM2, GDS2, G_PR2Z, G_PR2OUT, C_ZM2, C_M2Z, C_M2OUT, C_OUTM2, C_M2, C_Z, C_ZY,
 C_ZOUT, C_ZAA, C_OUT, C_OUTZ, C_OUTY, C_OUTAA, GM_AA, GDS_AA, G_AA_LOAD, C_AA, C_AAOUT, C_AAS, GM_ROW,
 GMB_ROW, GDS_ROW, G_SWITCH, GM_SWITCH, G_COL, BUFFER_SLOPE) = range(51)


@numba.njit(cache=True)
def stage_gains(p, freq):
    """Complex gains of the stages from E to COLB, in signal order."""
    s = 1j * TWO_PI * freq
    a_row = row_follower(p[GM_ROW], p[GMB_ROW], p[GDS_ROW], p[G_SWITCH], p[GM_SWITCH], p[G_COL])
    a_aa = anti_alias_follower(p[GM_AA], p[GDS_AA], p[G_AA_LOAD], p[C_AA], p[C_AAOUT], p[C_AAS], a_row, freq)
    pr_zz, pr_zout, pr_outout, pr_outz = pseudo_resistor(
        p[G_PR2Z], p[G_PR2OUT], p[C_ZM2], p[C_M2Z], p[C_M2OUT], p[C_OUTM2], p[C_M2], freq)
    g2, z_ratio = charge_amplifier(
        p[GM2], p[GDS2], p[C_Z], p[C_ZY], p[C_ZOUT], p[C_ZAA], p[C_OUT], p[C_OUTZ], p[C_OUTY], p[C_OUTAA],
        pr_zz, pr_zout, pr_outout, pr_outz, a_aa, freq,
    )
    pr_xx, pr_xy, pr_yy, pr_yx = pseudo_resistor(
        p[G_PR1X], p[G_PR1Y], p[C_XM1], p[C_M1X], p[C_M1Y], p[C_YM1], p[C_M1], freq)
    load = s * (p[C_YZ] * z_ratio + p[C_YOUT] * g2 + p[C_YAA] * g2 * a_aa)
    a1 = inverter_gain(p[GM1], p[GDS1], p[C_Y], p[C_YX], pr_yy, pr_yx, load, freq)
    feedback = (p[C_XZ] * z_ratio + p[C_XOUT] * g2 + p[C_XAA] * g2 * a_aa) * a1
    divider = input_divider(p[C_IN], p[C_X], p[C_XY], pr_xx, pr_xy, feedback, a1, freq)
    result = np.empty(6, dtype=np.complex128)
    result[0] = divider
    result[1] = a1
    result[2] = g2
    result[3] = a_aa
    result[4] = a_row
    result[5] = p[BUFFER_SLOPE]
    return result


STAGES = ["input_divider", "inv1", "c2_cf", "anti_alias", "row_follower", "column_buffer"]


@numba.njit(cache=True)
def gain(p, freq):
    """E to COLB, complex."""
    total = 1.0 + 0.0j
    for stage in stage_gains(p, freq):
        total *= stage
    return total


@numba.njit(cache=True)
def gains_db(table, freq):
    """Gain in dB of every row of a parameter table (pixels, codes or samples) at freq."""
    out = np.empty(table.shape[0])
    for index in range(table.shape[0]):
        out[index] = 20.0 * math.log10(abs(gain(table[index], freq)))
    return out


def gain_db(blocks, freq=1000.0):
    return float(gains_db(as_array([blocks]), freq)[0])


def stage_gains_db(blocks, freq=1000.0):
    values = stage_gains(as_array([blocks])[0], freq)
    return {name: 20.0 * math.log10(abs(value)) for name, value in zip(STAGES, values)}


# OFFSET
def offset_v(blocks):
    """COLB - REFL as the sum of its stages, row pixel against the reference pixel.

    The pixel's output level, the anti-alias follower's shift, the row
    follower's shift and the column buffer's own offset.
    """
    level = blocks.out_v - blocks.ref_out_v
    anti_alias = (blocks.aa_v - blocks.out_v) - (blocks.ref_aa_v - blocks.ref_out_v)
    row = (blocks.aa_v - blocks.col_v) - (blocks.ref_aa_v - blocks.refl_v)
    buffer = blocks.colb_v - blocks.col_v
    return level + anti_alias - row + buffer


# NOISE
def spectrum(freq, gain_magnitude, output_density, low_hz=300.0, high_hz=5000.0):
    """Frequency, gain and output noise density (V/sqrt(Hz)) as arrays that cover the band."""
    freq = np.asarray(freq, dtype=float)
    gain_magnitude = np.asarray(gain_magnitude, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or gain_magnitude.shape != freq.shape or output_density.shape != freq.shape:
        raise BlockError("noise: frequency, gain and density must be vectors of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_magnitude)) and np.all(np.isfinite(output_density))):
        raise BlockError("noise: a value is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or freq[0] > low_hz or freq[-1] < high_hz:
        raise BlockError("noise: the frequencies must rise and cover the band")
    if np.any(gain_magnitude <= 0) or np.any(output_density < 0):
        raise BlockError("noise: gain must be positive and density not negative")
    return freq, gain_magnitude, output_density


def input_noise_rms(freq, gain_magnitude, output_density, low_hz=300.0, high_hz=5000.0):
    """rms input noise over the band from an output noise density (V/sqrt(Hz)) and the gain."""
    freq, gain_magnitude, output_density = spectrum(freq, gain_magnitude, output_density, low_hz, high_hz)
    grid = np.geomspace(low_hz, high_hz, 200)
    density = np.interp(np.log10(grid), np.log10(freq), output_density / gain_magnitude)
    return float(math.sqrt(np.trapezoid(density**2, grid)))


# SAMPLED NOISE
# Each row is sampled once a frame, 16 clock periods a row slot and eight slots.
CLOCK_HZ = 1.4848e6
FRAME_HZ = CLOCK_HZ / (16 * ROWS)
BOLTZMANN = 1.380649e-23
ALIAS_DROP_DB = 40.0  # aliases are summed up to where the gain is this far below its 1 kHz value
ADC_ARRAY_F = 2e-12  # ADC sampling array on each of OUTP and OUTN
SC_GAINS = {"6db": 2.0, "12db": 4.0, "18db": 8.0}  # OUTP - OUTN against COLB - REFL


def alias_limit_hz(freq, gain_magnitude, drop_db=ALIAS_DROP_DB, reference_hz=1000.0):
    """Lowest frequency above reference_hz where the gain has fallen drop_db below its value there."""
    freq, gain_magnitude, _ = spectrum(freq, gain_magnitude, np.zeros(np.shape(freq)), reference_hz, reference_hz)
    reference = np.interp(math.log10(reference_hz), np.log10(freq), gain_magnitude)
    floor = reference * 10.0 ** (-drop_db / 20.0)
    below = np.flatnonzero((freq > reference_hz) & (gain_magnitude <= floor))
    if below.size == 0:
        raise BlockError(f"noise: the spectrum stops at {freq[-1]:.4g} Hz, before the gain has fallen "
                         f"{drop_db:g} dB below its {reference_hz:g} Hz value")
    index = below[0]
    low_freq, high_freq = freq[index - 1], freq[index]
    above, under = gain_magnitude[index - 1], gain_magnitude[index]
    if above <= floor:
        return float(high_freq)
    share = math.log(above / floor) / math.log(above / under)
    return float(low_freq * (high_freq / low_freq) ** share)


def sampled_density(freq, output_density, fs, limit_hz, at):
    """S_sampled(f) = sum over k of S(|f + k fs|) at each f of at, with S = output_density^2 (V^2/Hz).

    Every alias up to limit_hz counts, and at must lie within the spectrum and
    within 0 to fs/2.
    """
    at = np.asarray(at, dtype=float)
    if not (math.isfinite(fs) and fs > 0):
        raise BlockError(f"noise: the sampling rate is not a positive number: {fs!r}")
    if at.ndim != 1 or at.size == 0 or not np.all(np.isfinite(at)) or at.max() > fs / 2:
        raise BlockError(f"noise: the sampled density is wanted outside 0 to fs/2 = {fs / 2:.4g} Hz")
    freq, _, output_density = spectrum(freq, np.ones(np.shape(freq)), output_density, at.min(), at.max())
    if not (math.isfinite(limit_hz) and fs / 2 <= limit_hz <= freq[-1]):
        raise BlockError(f"noise: the spectrum stops at {freq[-1]:.4g} Hz, short of the alias limit {limit_hz!r} Hz")
    count = math.ceil(limit_hz / fs)
    k = np.arange(-count, count + 1)
    aliases = np.abs(at[np.newaxis, :] + fs * k[:, np.newaxis])
    power = np.interp(np.log10(aliases), np.log10(freq), output_density**2)
    return np.sum(np.where(aliases <= limit_hz, power, 0.0), axis=0)


def sampled_noise_rms(freq, gain_magnitude, output_density, fs=FRAME_HZ, low_hz=300.0, high_hz=5000.0):
    """rms input noise over the band of the sequence sampled at fs, from an output noise density and the gain.

    The output density folds into 0 to fs/2 with its aliases up to
    alias_limit_hz, and the sampled density at each frequency of the band is
    referred to the input through the gain there.
    """
    freq, gain_magnitude, output_density = spectrum(freq, gain_magnitude, output_density, low_hz, high_hz)
    if not (math.isfinite(fs) and high_hz <= fs / 2):
        raise BlockError(f"noise: the band up to {high_hz:g} Hz does not fit below half the sampling rate {fs!r} Hz")
    grid = np.geomspace(low_hz, high_hz, 200)
    folded = sampled_density(freq, output_density, fs, alias_limit_hz(freq, gain_magnitude), grid)
    gain_band = np.interp(np.log10(grid), np.log10(freq), gain_magnitude)
    return float(math.sqrt(np.trapezoid(folded / gain_band**2, grid)))


def ktc_v2(capacitance, temp_c):
    """Variance (V^2) that a capacitance keeps when its switch opens at temp_c."""
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(temp_c) and temp_c > -273.15):
        raise BlockError(f"kT/C: capacitance {capacitance!r} F or temperature {temp_c!r} C is not physical")
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def band_share(fs=FRAME_HZ, low_hz=300.0, high_hz=5000.0):
    """Share of a sampled white noise that falls in the band; it spreads evenly from 0 to fs/2."""
    if not (math.isfinite(fs) and 0 <= low_hz < high_hz <= fs / 2):
        raise BlockError(f"noise: the band {low_hz:g} to {high_hz:g} Hz does not fit below half of {fs!r} Hz")
    return (high_hz - low_hz) / (fs / 2)


def sc_ktc_input_rms(halves, sc_gain, gain_1k, temp_c, c_array=ADC_ARRAY_F, fs=FRAME_HZ, low_hz=300.0,
                     high_hz=5000.0):
    """In-band kT/C of the SC amplifier and of the ADC's arrays, referred to the pixel input (Vrms).

    halves holds (c_summing, c_feedback) of each half. The reset switch opens
    at AZ's falling edge and freezes the charge on the summing node VX, with
    kT c_summing of variance, where c_summing is every capacitor on VX: the
    units in use, the units switched to VSS and CF. AMP moves that charge onto
    CF, so OUT carries kT c_summing / CF^2 at every gain code. SMP's falling
    edge leaves kT / c_array on the ADC's array of each output. The halves are
    independent, and OUTP - OUTN = G (COLB - REFL) with G = sc_gain.
    """
    if len(halves) != 2:
        raise BlockError(f"kT/C: the SC amplifier has two halves, not {len(halves)}")
    if not (sc_gain > 0 and gain_1k > 0):
        raise BlockError(f"kT/C: SC gain {sc_gain!r} or chain gain {gain_1k!r} is not positive")
    variance = 0.0
    for c_summing, c_feedback in halves:
        if not c_summing > c_feedback > 0:
            raise BlockError(f"kT/C: CF {c_feedback!r} F must be positive and below the summing node's {c_summing!r} F")
        variance += ktc_v2(c_feedback, temp_c) * c_summing / c_feedback + ktc_v2(c_array, temp_c)
    return math.sqrt(band_share(fs, low_hz, high_hz) * variance) / (sc_gain * gain_1k)


# BLOCK FIGURES FILE
# A JSON object: format (FORMAT), corner, sample (null without mismatch),
# units (name: unit), records, a list of flat objects with condition, row,
# code and every name of PixelBlocks, and column, an object holding the
# column's own figures (COLUMN_NAMES, at the corner) where they were taken.
UNITS = {name: ("V" if name == "vddp" or name.endswith("_v") else "F" if name.startswith("c_") else
                "" if name == "buffer_slope" else "S") for name in NAMES}


COLUMN_NAMES = ("buffer_low_v", "buffer_high_v")  # column buffer's input range, slope within 1 % of one


def dump(path, corner, sample, table, column=None):
    """Write block figures; table maps (condition, row, code) to PixelBlocks."""
    records = [
        dict(condition=condition, row=row, code=code, **asdict(blocks))
        for (condition, row, code), blocks in sorted(table.items())
    ]
    document = dict(format=FORMAT, corner=corner, sample=sample, units=UNITS, records=records)
    if column is not None:
        document["column"] = dict(column)
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)


def load(path):
    """Block figures from a file written by dump, as {(condition, row, code): PixelBlocks}."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if not isinstance(document, dict) or document.get("format") != FORMAT:
        raise BlockError(f"{path} is not a block figures file of format {FORMAT!r}")
    records = document.get("records")
    if not isinstance(records, list) or not records:
        raise BlockError(f"{path} holds no records")
    table = {}
    for record in records:
        if not isinstance(record, dict):
            raise BlockError(f"{path}: a record is not an object")
        figures = dict(record)
        key = (figures.pop("condition", None), figures.pop("row", None), figures.pop("code", None))
        condition, row, code = key
        if condition not in CONDITIONS or row not in range(ROWS) or code not in range(CODES) \
                or isinstance(row, bool) or isinstance(code, bool):
            raise BlockError(f"{path}: bad record key {key!r}")
        if key in table:
            raise BlockError(f"{path}: record {key!r} appears twice")
        table[key] = checked(figures)
    return table


def load_column(path):
    """The column's own figures from a block figures file, as {name: value}."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    column = document.get("column") if isinstance(document, dict) else None
    if not isinstance(column, dict) or sorted(column) != sorted(COLUMN_NAMES):
        raise BlockError(f"{path} holds no column figures {list(COLUMN_NAMES)}")
    values = {}
    for name in COLUMN_NAMES:
        value = column[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{path}: column figure {name} is not a finite number: {value!r}")
        values[name] = float(value)
    if not values["buffer_low_v"] < values["buffer_high_v"]:
        raise BlockError(f"{path}: the buffer's range is empty")
    return values
