import math

import numpy as np

from common import (CLOCK_PERIOD, FIRST_SLOT_EDGE, FRAME, ROWS, SEQUENCER, SLOT, corner, edge_time, ngspice, report, trim,
                    whole_column)
from pappixelcolumn import measure

READY_LIMIT = 200e-6
NOMINAL_GAIN_DB = 42.0
CODE_GAIN_DB = {0: 20 * math.log10(2), 1: 20 * math.log10(4), 2: 20 * math.log10(8)}
PASS_DB = 3.0
FULL_SCALE_AT_COL = 0.032
PIXELS = [str(row) for row in ROWS] + ["r"]

# FRAMES
# Reading starts with the first frame that opens after the ready limit. Each
# gain code takes three frames, before, with and after a step, in one
# transient: the gain pins move between the last sample of a frame and the next
# auto-zero. The input is a square wave of one frame's period, so the middle
# code reads a step up to a step down and its baseline is the frame between.
FIRST_FRAME = next(frame for frame in range(16) if edge_time(FIRST_SLOT_EDGE + frame * FRAME) >= READY_LIMIT)
CODE_FRAMES = {code: [FIRST_FRAME + 3 * code + offset for offset in range(3)] for code in CODE_GAIN_DB}
LAST_FRAME = CODE_FRAMES[2][-1]


def sample_time(frame, row):
    """Falling edge of clock 15 of the row's slot: the ADC's sampling instant."""
    return edge_time(FIRST_SLOT_EDGE + frame * FRAME + row * SLOT + 15.5)


def ladder(row):
    """Input steps doubling up to the in-band full scale, alternating in sign."""
    full_scale = FULL_SCALE_AT_COL / 10 ** (NOMINAL_GAIN_DB / 20)
    return (-1) ** row * full_scale / 2 ** (7 - row)


def electrode_source(row):
    # each level follows the row's previous sample, so it has a whole frame to
    # settle through the 8 kHz anti-alias filter
    points = [(0.0, 0.0)]
    for frame in range(FIRST_FRAME, LAST_FRAME):
        level = ladder(row) if (frame - FIRST_FRAME) % 2 == 0 else 0.0
        start = sample_time(frame, row) + 1e-6
        points += [(start, points[-1][1]), (start + 1e-6, level)]
    text = " ".join(f"{time:.9e} {value:.9e}" for time, value in points)
    return f"vel{row} bath{row} 0 pwl({text})"


def gain_changes():
    """Each code from the end of the previous code's last frame."""
    return [(sample_time(CODE_FRAMES[code][0] - 1, 7) + 0.2e-6, code) for code in (1, 2)]


def transient_deck(where, code):
    stop = sample_time(LAST_FRAME, 7) + 2e-6
    sources = [electrode_source(row) for row in ROWS]
    saved = ["v(smp)", "v(row2)", "v(row1)", "v(row0)", "v(adcp)", "v(adcn)", "i(vsup)"]
    saved += [f"v(e{row})" for row in ROWS]
    saved += [f"v(xdut.xcol.vddp{pixel})" for pixel in PIXELS]
    saved += [f"@r.xdut.xcol.rstub{pixel}[i]" for pixel in PIXELS]
    lines = whole_column(where, code, 0, sources, gain_changes=gain_changes())
    control = [
        ".control",
        "save " + " ".join(saved),
        f"tran 100n {stop:.6e}",
        "wrdata wave.txt " + " ".join(saved),
        ".endc",
    ]
    return "\n".join(["* whole column at every gain code"] + lines + control + [".end", ""]), saved


def read_wave(folder, saved):
    names = [name.replace("@r.xdut.xcol.", "").replace("[i]", "_i") for name in saved]
    return measure.read_wrdata(folder / "wave.txt", names)


def samples(wave, vsup):
    """Each ADC sample: its time, its row label and the held differential output."""
    time = wave["scale"]
    taken = []
    for edge in measure.crossings(time, wave["v(smp)"], vsup / 2, rising=False):
        hold = edge + 50e-9
        label = sum(int(np.interp(edge, time, wave[f"v(row{bit})"]) > vsup / 2) << bit for bit in (2, 1, 0))
        output = np.interp(hold, time, wave["v(adcp)"]) - np.interp(hold, time, wave["v(adcn)"])
        taken.append((edge, label, output))
    return taken


def row_gains(wave, vsup, frames):
    """Gain of each row's sampled step in three frames, or the reason it has none."""
    time = wave["scale"]
    taken = samples(wave, vsup)
    gains = {}
    for row in ROWS:
        outputs, inputs = [], []
        for frame in frames:
            expected = sample_time(frame, row)
            near = [sample for sample in taken if abs(sample[0] - expected) < CLOCK_PERIOD]
            if len(near) != 1 or near[0][1] != row:
                gains[row] = f"no single sample labelled {row} in frame {frame}"
                break
            outputs.append(near[0][2])
            inputs.append(np.interp(near[0][0], time, wave[f"v(e{row})"]))
        else:
            try:
                gains[row] = measure.step_gain_db(outputs, inputs)
            except measure.DataError as error:
                gains[row] = str(error)
    return gains


def idle_power(wave, vsup):
    """Average powers over the frame before the steps: each pixel's from VDDP, the column's from VDD."""
    time = wave["scale"]
    start = edge_time(FIRST_SLOT_EDGE + FIRST_FRAME * FRAME)
    stop = start + FRAME * CLOCK_PERIOD
    pixel_uw = {}
    pixel_current = 0.0
    for pixel in PIXELS:
        current = wave[f"rstub{pixel}_i"]
        pixel_current += measure.mean_over(time, current, start, stop)
        pixel_uw[pixel] = 1e6 * measure.mean_over(time, wave[f"v(xdut.xcol.vddp{pixel})"] * current, start, stop)
    supply = -measure.mean_over(time, wave["i(vsup)"], start, stop)
    # the pixels' regulated current comes from VDD through the pass device
    column_uw = 1e6 * vsup * (supply - pixel_current)
    return pixel_uw, column_uw


def main():
    where = corner()
    search = trim(where)
    report("trim_code", search.code)

    deck, saved = transient_deck(where, search.code)
    folder = where.folder / "column"
    ngspice.run(deck, folder, "column", inputs=[SEQUENCER])
    wave = read_wave(folder, saved)

    passed = {row: True for row in ROWS}
    for gain_code, frames in CODE_FRAMES.items():
        expected = NOMINAL_GAIN_DB + CODE_GAIN_DB[gain_code]
        for row, gain in row_gains(wave, where.vdd, frames).items():
            if isinstance(gain, str):
                print(f"note: gain code {gain_code}, row {row}: {gain}")
                passed[row] = False
                continue
            report(f"row_gain_db_code{gain_code}", gain)
            if abs(gain - expected) > PASS_DB:
                passed[row] = False

    pixel_uw, column_uw = idle_power(wave, where.vdd)
    for pixel in PIXELS[:-1]:
        report("pixel_uw", pixel_uw[pixel])
    report("reference_pixel_uw", pixel_uw["r"])
    report("column_uw", column_uw)
    report("rows_ok", sum(passed.values()))


if __name__ == "__main__":
    main()
