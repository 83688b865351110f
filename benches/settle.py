from common import CLOCK_PERIOD, FIRST_SLOT_EDGE, FRAME, SEQUENCER, SLOT, corner, edge_time, ngspice, report, whole_column
from pappixelcolumn import measure

CODE = 8
GAIN_CODE = 2  # 18 dB
STEP_AT_COL = 0.1  # each row 100 mV off centre: a 200 mV step between rows
NOMINAL_GAIN = 10 ** (42.0 / 20)
LEVEL = STEP_AT_COL / NOMINAL_GAIN
MINIMUM_STEP = 0.85 * 2 * STEP_AT_COL * 8  # V at the array; the untrimmed code and the follower's slew leave 90 to 97 %
TOLERANCE = 1e-3
LIMIT_AFTER_AMP = 5.4e-6
READ_FRAME = 3  # the first frame that starts after the 200 us ready limit
LEAD_SLOTS = 8  # levels set a frame before their rows are read

# Two runs with the same sequence and the same levels on the odd rows, which
# are read. In the test run each odd row follows a row at the opposite full
# scale, in the reference run a row at its own level, so the runs differ only
# in the preceding row. Every row's level is set at clock 1 of its own slot a
# frame before it is read, from 177 us on, when the column is ready at every
# corner. The anti-alias follower slews a rising level at only about 2 mV/us,
# so a full-scale level needs most of a frame.
TEST = [-1, +1, +1, -1, -1, +1, +1, -1]
REFERENCE = [+1, +1, -1, -1, +1, +1, -1, -1]
CASES = {"rising1": 1, "falling3": 3, "rising5": 5, "falling7": 7}


def slot_edge(frame, row, clock):
    return FIRST_SLOT_EDGE + frame * FRAME + row * SLOT + clock


def electrode_sources(signs):
    lines = []
    for row, sign in enumerate(signs):
        start = edge_time(slot_edge(READ_FRAME, row - LEAD_SLOTS, 1))
        points = f"0 0 {start:.9e} 0 {start + 1e-6:.9e} {sign * LEVEL:.9e}"
        lines.append(f"vel{row} bath{row} 0 pwl({points})")
    return lines


def array_voltage(where, name, signs):
    """Differential voltage on the ADC's sampling array over the read frame."""
    stop = edge_time(slot_edge(READ_FRAME + 1, 0, 0)) + 1e-6
    saved = ["v(adcp)", "v(adcn)"]
    lines = whole_column(where, CODE, GAIN_CODE, electrode_sources(signs))
    control = [".control", "save " + " ".join(saved), f"tran 50n {stop:.6e}",
               "wrdata wave.txt " + " ".join(saved), ".endc"]
    deck = "\n".join([f"* settling after a full-scale row step, {name} run"] + lines + control + [".end", ""])
    folder = where.folder / "settle" / name
    ngspice.run(deck, folder, name, inputs=[SEQUENCER])
    wave = measure.read_wrdata(folder / "wave.txt", ["adcp", "adcn"])
    return wave["scale"], wave["adcp"] - wave["adcn"]


def main():
    where = corner()
    test = array_voltage(where, "test", TEST)
    reference = array_voltage(where, "reference", REFERENCE)

    steps = {}
    failed = []
    for name, row in CASES.items():
        # The array holds from the falling edge of SMP, and the held sample is
        # read a quarter clock later, before the next slot starts.
        amp_rise = edge_time(slot_edge(READ_FRAME, row, 7))
        sample = edge_time(slot_edge(READ_FRAME, row, 15)) + CLOCK_PERIOD / 2
        try:
            step = measure.sampled_step(
                test, reference, amp_rise, sample, sample + CLOCK_PERIOD / 4,
                TOLERANCE, LIMIT_AFTER_AMP, rising=TEST[row] > 0, minimum=MINIMUM_STEP,
            )
        except measure.DataError as error:
            print(f"note: {name}: {error}")
            failed.append(name)
            continue
        steps[name] = step
        report(f"step_{name}_v", step.step)  # from the previous sample
        report(f"error_at_5p4us_{name}_mv", 1e3 * step.error_after)
        report(f"error_at_sample_{name}_mv", 1e3 * step.error_held)
        report(f"settle_{name}_us", 1e6 * step.time)
        if not step.settled:
            print(f"note: {name} step not within {TOLERANCE * 1e3:g} mV by the sampling edge")

    if failed:
        raise measure.DataError(f"no full-scale step in {', '.join(failed)}")
    slowest, time = measure.slowest(steps)
    print(f"note: slowest case {slowest}")
    report("settle_us", time * 1e6)


if __name__ == "__main__":
    main()
