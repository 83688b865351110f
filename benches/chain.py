import math

import numpy as np

from common import ROWS, corner, ngspice, preamble, report, static_column, trim
from pappixelcolumn import measure

GAIN_WINDOW_DB = (37.0, 47.0)
IN_BAND_FULL_SCALE_V = 0.032


def measure_rows(where, code, full):
    """Operating point, AC sweep and noise of every row at the corner.

    Without full only the operating point and the 1 kHz gain are taken, which
    is all that a mismatch sample's in_range needs.
    """
    sweep = "ac dec 20 0.01 200k" if full else "ac lin 1 1000 1000"
    control = [".control"]
    for row in ROWS:
        control += [
            f"alterparam row={row}",
            "reset",
            "op",
            "let col = v(xcol.col)",
            "let offset = v(xcol.colb) - v(xcol.refl)",
            f"let inv1 = v(xcol.xpix{row}.xamp.y) - v(xcol.xpix{row}.xamp.x)",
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
                f"wrdata noise{row}.txt noise{2 * row + 1}.onoise_spectrum",
            ]
    control.append(".endc")
    lines = preamble(where, production=False, noise=full) + static_column(code, stimulus=False) + control
    deck = "\n".join(["* chain at the corner"] + lines + [".end", ""])
    folder = where.folder / "chain"
    output = ngspice.run(deck, folder, "rows")
    found = ngspice.results(output, ["col", "colb_refl", "inv1"] + ([] if full else ["gain"]))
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
    return rows


def colbuf_range(where):
    """Input range of the column buffer: DC sweep, slope within 1 % of unity.

    The buffer here is a separate instance, so in a mismatch sample it has its
    own draw, not the column's. The range's ends are set by headroom, which
    mismatch moves by a few mV against margins of hundreds.
    """
    lines = preamble(where, production=False) + [
        "vsup vdd 0 {vsup}",
        "ibias 0 ibias 1u",
        "rbias ibias 0 100meg",
        "xbias ibias nb pb pba vdd 0 bias",
        "vin in 0 0.5",
        "xbuf in out nb vdd 0 colbuf",
        "cload out 0 2p",
        ".control",
        "dc vin 0 1.2 0.01",
        "wrdata sweep.txt v(out)",
        ".endc",
    ]
    deck = "\n".join(["* column buffer input range"] + lines + [".end", ""])
    folder = where.folder / "range"
    ngspice.run(deck, folder, "sweep")
    sweep = measure.read_wrdata(folder / "sweep.txt", ["out"])
    return measure.unity_range(sweep["scale"], sweep["out"])


def electrode_noise_uvrms(temp_c):
    """Thermal noise of the electrode model itself, 300 Hz to 5 kHz."""
    freq = np.linspace(300.0, 5000.0, 2000)
    impedance = 10e3 + 100e6 / (1 + 2j * math.pi * freq * 100e6 * 1e-9)
    return 1e6 * measure.thermal_noise_rms(freq, impedance.real, temp_c)


def main():
    where = corner()
    search = trim(where)
    report("trim_code", search.code)
    report("gain_untrimmed_db", search.measured[8])  # the search always starts at code 8
    if not search.in_range:
        print(f"note: {search.note}")

    low, high = colbuf_range(where)
    report("colbuf_low_v", low)
    report("colbuf_high_v", high)

    # a mismatch sample only needs in_range; the corner's nominal run takes every figure
    full = where.sample is None
    rows = measure_rows(where, search.code, full)
    names = ["gain_1k_db", "col_v", "offset_mv", "inv1_out_minus_in_mv"]
    if full:
        names += ["gain_5k_rel_db", "f3db_upper_khz", "noise_uvrms", "hpf_hz"]
    for name in names:
        for row in rows:
            report(name, row[name])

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
