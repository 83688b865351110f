import math
from dataclasses import dataclass

import numpy as np

from common import (
    COLUMN_DRIVE_ON, COLUMN_RAMP_TIME, NO_ROW, PRODUCTION_TEMP, PRODUCTION_VDD, ROWS,
    corner, ngspice, preamble, report, row_net, static_column, trim,
)
from pappixelcolumn import measure

GAIN_WINDOW_DB = (37.0, 47.0)
IN_BAND_FULL_SCALE_V = 0.032
RANGE_STEP_V = 0.01
RAMP_POINTS = 200
DRAW_TOLERANCE_UV = 20.0  # solvers agree within 1 uV, another draw differs by mV


@dataclass
class ChainResult:
    rows: list
    production_offset_v: float
    buffer_range_v: tuple


def measure_rows(where, code, full):
    """Operating point, AC sweep and noise of every row at the corner.

    Without full only the operating point and the 1 kHz gain are taken, which
    is all that a mismatch sample's in_range needs. The deck also takes COLB -
    REFL at 27 C and 1.8 V as the trim deck does, and sweeps the column's own
    buffer for its input range, so that every figure comes from one draw.
    """
    sweep = "ac dec 20 0.01 200k" if full else "ac lin 1 1000 1000"

    # SAME POINT AS THE TRIM DECK
    # option temp holds until the next reset, which goes back to the header's .temp.
    control = [
        ".control",
        f"alterparam vsup={PRODUCTION_VDD:g}",
        "alterparam stimon=1",
        "reset",
        f"option temp={PRODUCTION_TEMP:g}",
        "op",
        "let offset = v(xcol.colb) - v(xcol.refl)",
        "echo RESULT production_colb_refl $&offset",
        f"alterparam vsup={where.vdd}",
        "alterparam stimon=0",
    ]

    # ROWS
    for row in ROWS:
        control += [
            f"alterparam row={row}",
            "reset",
            "op",
            "let col = v(xcol.col)",
            "let offset = v(xcol.colb) - v(xcol.refl)",
            f"let inv1 = v({row_net(where, row, 'xamp.y')}) - v({row_net(where, row, 'xamp.x')})",
            "echo RESULT col $&col",
            "echo RESULT colb_refl $&offset",
            "echo RESULT inv1 $&inv1",
            sweep,
            f"let h = abs(v(xcol.colb)/v(e{row}))",
        ]
        if not full:
            control += ["let gain = db(h)", "echo RESULT gain $&gain"]
        else:
            control += [
                f"wrdata ac{row}.txt h",
                f"noise v(xcol.colb) vel{row} dec 20 200 10k",
                "setplot previous",  # the spectrum; plot numbers depend on every analysis before
                f"wrdata noise{row}.txt onoise_spectrum",
            ]

    # BUFFER INPUT RANGE
    # Every row is deselected and COL follows the slow ramp of vcoldrive, up and
    # back down. A DC sweep of the whole column takes about 5 min because every
    # point needs gmin stepping. The ramp gives the same range at 10 and 30 ms.
    # Above about 1.1 V a leakage-held node of the SC amplifier's capacitor
    # select lags the ramp, and the two halves can differ there.
    step = COLUMN_RAMP_TIME / RAMP_POINTS
    control += [
        f"alterparam row={NO_ROW}",
        f"alterparam rcoldrive={COLUMN_DRIVE_ON}",
        "reset",
        f"tran {step:g} {2 * COLUMN_RAMP_TIME:g} 0 {step:g}",
        "wrdata range.txt v(xcol.col) v(xcol.colb)",
        ".endc",
    ]

    lines = preamble(where, production=False, noise=full) + static_column(code, stimulus=False) + control
    deck = "\n".join(["* chain at the corner"] + lines + [".end", ""])
    folder = where.folder / "chain"
    output = ngspice.run(deck, folder, "rows")
    temperatures = ngspice.analysis_temperatures(output)
    if abs(temperatures[0] - PRODUCTION_TEMP) > 1e-6 or any(abs(t - where.temp) > 1e-6 for t in temperatures[1:]):
        raise ngspice.SimulationError(
            f"analyses ran at {sorted(set(temperatures))} C, expected {PRODUCTION_TEMP} C first and then {where.temp} C"
        )
    names = ["production_colb_refl", "col", "colb_refl", "inv1"] + ([] if full else ["gain"])
    found = ngspice.results(output, names)
    if len(found["production_colb_refl"]) != 1 or any(len(found[name]) != len(ROWS) for name in names[1:]):
        raise ngspice.SimulationError("the chain deck printed a wrong number of results")

    rows = []
    for row in ROWS:
        levels = {
            "col_v": found["col"][row],
            "offset_mv": 1000.0 * found["colb_refl"][row],
            "inv1_out_minus_in_mv": 1000.0 * found["inv1"][row],
        }
        if not full:
            rows.append(dict(levels, gain_1k_db=found["gain"][row]))
            continue
        ac = measure.read_wrdata(folder / f"ac{row}.txt", ["gain"])
        noise = measure.read_wrdata(folder / f"noise{row}.txt", ["onoise"])
        gain_db = measure.db(ac["gain"])
        freq = ac["scale"]
        gain_at_noise = np.interp(np.log10(noise["scale"]), np.log10(freq), ac["gain"])
        rows.append(dict(
            levels,
            gain_1k_db=measure.value_at(freq, gain_db, 1000.0),
            gain_5k_rel_db=measure.value_at(freq, gain_db, 5000.0) - measure.value_at(freq, gain_db, 1000.0),
            f3db_upper_khz=measure.corner_above(freq, gain_db, 1000.0) / 1000.0,
            hpf_hz=measure.corner_below(freq, gain_db, 1000.0),
            noise_uvrms=1e6 * measure.band_noise(noise["scale"], noise["onoise"], gain_at_noise),
        ))

    # slope of COLB against COL itself, so the drop across rcoldrive does not count
    ramp = measure.read_wrdata(folder / "range.txt", ["col", "colb"])
    buffer_range = measure.ramp_range(
        ramp["scale"], ramp["col"], ramp["colb"], COLUMN_RAMP_TIME, RANGE_STEP_V
    )
    return ChainResult(rows, found["production_colb_refl"][0], buffer_range)


# LIGHT MEASUREMENT
# node ratios of the pixel chain at 1 kHz, stage by stage: (output, input)
STAGE_NODES = {
    "input_divider": ("xamp.x", "E"),
    "inv1": ("xamp.y", "xamp.x"),
    "c2_cf": ("out", "xamp.y"),
    "anti_alias": ("aa", "out"),
    "row_follower": ("COL", "aa"),
    "column_buffer": ("COLB", "COL"),
}
TAIL_STAGES = ("row_follower", "column_buffer")  # row 0's follower and the buffer serve every row


def stage_net(where, row, node):
    if node == "E":
        return f"e{row}"
    if node in ("COL", "COLB"):
        return f"xcol.{node.lower()}"
    return row_net(where, row, node)


def light_rows(where, code):
    """1 kHz gain of every row and of its stages at the corner, from one operating point.

    Every electrode is driven and row 0 is selected, as in the production
    trim: a row's gain is its pixel's own gain from E to its anti-alias node
    times the gain of row 0's follower and the column buffer. Without
    mismatch the rows' followers are one circuit. There is no noise analysis
    and no buffer sweep, so this costs one operating point and one frequency.
    """
    aa = {row: row_net(where, row, "aa") for row in ROWS}
    control = [
        ".control",
        "op",
        "let col = v(xcol.col)",
        "let offset = v(xcol.colb) - v(xcol.refl)",
        "echo RESULT col $&col",
        "echo RESULT colb_refl $&offset",
        "ac lin 1 1000 1000",
        f"let tail = abs(v(xcol.colb)/v({aa[0]}))",
    ]
    for row in ROWS:
        control += [f"let gain = db(abs(v({aa[row]})/v(e{row})) * tail)", "echo RESULT gain $&gain"]
        for name, nodes in STAGE_NODES.items():
            output, source = (stage_net(where, 0 if name in TAIL_STAGES else row, node) for node in nodes)
            control += [f"let stage = db(abs(v({output})/v({source})))", f"echo RESULT stage_{name} $&stage"]
    control.append(".endc")

    lines = preamble(where, production=False) + static_column(code, stimulus=False) + control
    deck = "\n".join(["* chain at the corner, one operating point"] + lines + [".end", ""])
    output = ngspice.run(deck, where.folder / "chain", "light")
    temperatures = ngspice.analysis_temperatures(output)
    if any(abs(t - where.temp) > 1e-6 for t in temperatures):
        raise ngspice.SimulationError(f"analyses ran at {sorted(set(temperatures))} C, expected {where.temp} C")
    return light_figures(ngspice.results(output))


def light_figures(found):
    """Rows (gain and stages), COL (V) and COLB - REFL (mV) from the light deck's results."""
    names = ["col", "colb_refl", "gain"] + [f"stage_{name}" for name in STAGE_NODES]
    counts = {"col": 1, "colb_refl": 1}
    for name in names:
        if len(found.get(name, [])) != counts.get(name, len(ROWS)):
            raise ngspice.SimulationError(f"the light chain deck printed {len(found.get(name, []))} of {name}")
    rows = []
    for row in ROWS:
        stages = {name: found[f"stage_{name}"][row] for name in STAGE_NODES}
        rows.append(dict(gain_1k_db=found["gain"][row], stages=stages))
    return rows, found["col"][0], 1000.0 * found["colb_refl"][0]


def electrode_noise_uvrms(temp_c):
    """Thermal noise of the electrode model itself, 300 Hz to 5 kHz."""
    freq = np.linspace(300.0, 5000.0, 2000)
    impedance = 10e3 + 100e6 / (1 + 2j * math.pi * freq * 100e6 * 1e-9)
    return 1e6 * measure.thermal_noise_rms(freq, impedance.real, temp_c)


def main():
    where = corner()
    trim_offsets = {}
    search = trim(where, trim_offsets)
    report("trim_code", search.code)
    report("gain_untrimmed_db", search.measured[8])  # the search always starts at code 8
    if not search.in_range:
        print(f"note: {search.note}")

    # a mismatch sample only needs in_range; the corner's nominal run takes every figure
    full = where.sample is None
    result = measure_rows(where, search.code, full)
    low, high = result.buffer_range_v
    report("colbuf_low_v", low)
    report("colbuf_high_v", high)

    # one draw in the trim and the measurement
    report("offset_trim_deck_mv", 1000.0 * trim_offsets[search.code])
    report("offset_chain_deck_mv", 1000.0 * result.production_offset_v)
    report("draw_difference_uv", measure.draw_difference_uv(
        trim_offsets[search.code], result.production_offset_v, DRAW_TOLERANCE_UV))

    rows = result.rows
    names = ["gain_1k_db", "col_v", "inv1_out_minus_in_mv"]
    if full:
        names += ["gain_5k_rel_db", "f3db_upper_khz", "noise_uvrms", "hpf_hz"]
    for name in names:
        for row in rows:
            report(name, row[name])
    for row in rows:
        report("row_offset_mv", row["offset_mv"])

    # A statistic over samples takes one value a sample, so each sample gives
    # the offset of one row, the next row in turn.
    offset_row = (where.sample or 0) % len(ROWS)
    report("offset_row", offset_row)
    report("offset_mv", rows[offset_row]["offset_mv"])

    inside = all(
        GAIN_WINDOW_DB[0] <= row["gain_1k_db"] <= GAIN_WINDOW_DB[1]
        and low + IN_BAND_FULL_SCALE_V <= row["col_v"] <= high - IN_BAND_FULL_SCALE_V
        for row in rows
    )
    report("in_range", 1 if inside else 0)
    if full:
        report("electrode_noise_uvrms", electrode_noise_uvrms(where.temp))


if __name__ == "__main__":
    main()
