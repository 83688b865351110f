import numpy as np

from common import CLOCK_PERIOD, FIRST_SLOT_EDGE, FRAME, SEQUENCER, SLOT, corner, edge_time, ngspice, report, whole_column
from pappixelcolumn import measure

CODE = 8
GAIN_CODE = 2  # 18 dB
STEP_AT_COL = 0.1  # each row 100 mV off centre: a 200 mV step between rows
NOMINAL_GAIN = 10 ** (42.0 / 20)
LEVEL = STEP_AT_COL / NOMINAL_GAIN
TOLERANCE = 1e-3
LIMIT_AFTER_AMP = 5.4e-6
LEVEL_FRAME = 4  # the pseudo-resistor bias is back from FAST by then
FRAME_READ = 5

# Rows in pairs, each pair's levels set two slots after the previous pair's, so
# that every pair is read at the same time after its levels were set: the
# levels decay with the high-pass time constant by several mV a frame at the
# output, and equal delays take that out. The final value of a test row is the
# sample of a reference row with the same level, whose preceding row sits at
# that level too; the test row's preceding row sits at the opposite full scale.
# The pixels are identical at a corner without mismatch.
PAIRS = [(+LEVEL, +LEVEL), (-LEVEL, +LEVEL), (-LEVEL, -LEVEL), (+LEVEL, -LEVEL)]
CASES = {"rising": {"reference": 1, "test": 3}, "falling": {"reference": 5, "test": 7}}


def slot_edge(frame, row, clock):
    return FIRST_SLOT_EDGE + frame * FRAME + row * SLOT + clock


def electrode_sources():
    lines = []
    for pair, levels in enumerate(PAIRS):
        start = edge_time(slot_edge(LEVEL_FRAME, 2 * pair, 1))
        for offset, level in enumerate(levels):
            row = 2 * pair + offset
            points = f"0 0 {start:.9e} 0 {start + 1e-6:.9e} {level:.9e}"
            lines.append(f"vel{row} bath{row} 0 pwl({points})")
    return lines


def main():
    where = corner()
    stop = edge_time(slot_edge(FRAME_READ + 1, 0, 0)) + 1e-6
    saved = ["v(adcp)", "v(adcn)"]
    lines = whole_column(where, CODE, GAIN_CODE, electrode_sources())
    control = [".control", "save " + " ".join(saved), f"tran 50n {stop:.6e}",
               "wrdata wave.txt " + " ".join(saved), ".endc"]
    deck = "\n".join(["* settling after a full-scale row step"] + lines + control + [".end", ""])
    folder = where.folder / "settle"
    ngspice.run(deck, folder, "settle", inputs=[SEQUENCER])
    wave = measure.read_wrdata(folder / "wave.txt", ["adcp", "adcn"])
    time = wave["scale"]
    output = wave["adcp"] - wave["adcn"]  # the ADC's sampling array

    def sample_time(row):
        return edge_time(slot_edge(FRAME_READ, row, 15)) + CLOCK_PERIOD / 2

    for name, case in CASES.items():
        row = case["test"]
        amp_rise = edge_time(slot_edge(FRAME_READ, row, 7))
        sample = sample_time(row)
        final = float(np.interp(sample_time(case["reference"]), time, output))
        window = (time > amp_rise) & (time <= sample)
        at_sample = float(np.interp(sample, time, output))
        if abs(at_sample - final) > TOLERANCE:
            print(f"note: {name} step not within {TOLERANCE * 1e3:g} mV by the sampling edge")
            settled = sample - amp_rise
        else:
            settled = measure.settling_time(
                np.concatenate(([amp_rise], time[window])),
                np.concatenate(([np.interp(amp_rise, time, output)], output[window])),
                final, TOLERANCE, amp_rise,
            )
        report("settle_us", settled * 1e6)
        report(f"step_{name}_v", final - float(np.interp(amp_rise, time, output)))  # from the previous sample
        report(f"error_at_5p4us_{name}_mv", 1e3 * (np.interp(amp_rise + LIMIT_AFTER_AMP, time, output) - final))
        report(f"error_at_sample_{name}_mv", 1e3 * (at_sample - final))


if __name__ == "__main__":
    main()
