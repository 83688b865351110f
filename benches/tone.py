import argparse
import itertools
import math
import os
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from column import samples
from common import (CLOCK_PERIOD, FIRST_SLOT_EDGE, FRAME, GAIN_RISES_WITH_CODE, ROOT, ROWS, SEQUENCER, SLOT, Corner,
                    edge_time, ngspice, production_gain, report, trim, whole_column)
from pappixelcolumn import measure, tone
from pappixelcolumn.trim import TARGET_DB, find_code

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
NETLIST = ROOT / "build" / "layout" / "pixel_distributed.spice"
RUNS = ROOT / "build" / "tone"

GAIN_CODE = 2  # 18 dB
READY = 200e-6  # after the release of RST_N or a TRIM change
WORKERS = 3  # ngspice processes at once
READ_FRAMES = 12  # about 1 ms of reading
DISTORTION_FRAMES = 24
TONE_1K = tone.Tone(frequency=1000.0, amplitude=125e-6)  # about half the in-band full scale at COL
FULL_SCALE_AT_COL = 0.032
STEP_CODES = (7, 8)
STEP_LIMIT_DB = 0.2
DROOP_LIMIT_DB = -3.0


# MODELS AT TYPICAL
def typical_header(folder):
    """The kit's tt models, as signoff includes them, at 27 C and 1.8 V."""
    combined = KIT / "libs.tech" / "combined"
    includes = [
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    missing = [name for name in includes if not (combined / name).is_file()]
    if missing:
        sys.exit(f"the kit at {KIT} lacks {', '.join(missing)}")
    lines = ["* tt"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1)]]
    lines += [f".include {combined / name}" for name in includes]
    lines += [".temp 27", ".param vdd=1.8", ".param vddd=1.8"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def typical(target):
    for needed in (NETLIST, SEQUENCER):
        if not needed.is_file():
            sys.exit(f"{needed} is missing: run make all")
    folder = RUNS / target
    return Corner(name="tt", header=str(typical_header(folder)), netlist=str(NETLIST), folder=folder, vdd=1.8,
                  temp=27.0, sample=None)


# FRAMES
def frame_start(frame):
    return edge_time(FIRST_SLOT_EDGE + frame * FRAME)


def first_frame(after):
    return next(frame for frame in itertools.count() if frame_start(frame) >= after)


def last_sample(frame):
    """Falling edge of SMP in row 7's slot of the frame."""
    return edge_time(FIRST_SLOT_EDGE + frame * FRAME + 7 * SLOT + 15.5)


# TRANSIENT
SAVED = ["v(smp)", "v(row2)", "v(row1)", "v(row0)", "v(adcp)", "v(adcn)", "v(stim)", "v(e0)", "v(xdut.prst_i)"]


def run_tone(where, name, code, stimulus, stop, trim_changes=()):
    """Whole column from reset with the tone on STIM; returns the saved waves."""
    sources = [f"vel{row} bath{row} 0 0" for row in ROWS]
    wave = f"sin(0 {stimulus.amplitude:.6e} {stimulus.frequency:g} 0 0 {math.degrees(stimulus.phase):g})"
    lines = whole_column(where, code, GAIN_CODE, sources, trim_changes=trim_changes, stimulus=wave)
    control = [
        ".control",
        "save " + " ".join(SAVED),
        f"tran 100n {stop:.6e}",
        "wrdata wave.txt " + " ".join(SAVED),
        ".endc",
    ]
    deck = "\n".join([f"* tone {name}"] + lines + control + [".end", ""])
    folder = where.folder / name
    ngspice.run(deck, folder, name, inputs=[SEQUENCER])
    return measure.read_wrdata(folder / "wave.txt", SAVED)


def record(wave, first, frames):
    """ADC samples of the frames from first on, as times, row labels and values."""
    start, stop = frame_start(first), frame_start(first + frames)
    taken = [sample for sample in samples(wave, 1.8) if start <= sample[0] < stop]
    if not taken:
        return [], [], []
    return [list(column) for column in zip(*taken)]


def stim_to_electrode_db(wave, stimulus, first, frames):
    """Loss from the STIM pin to row 0's electrode node over the reading."""
    time = wave["scale"]
    inside = (time >= frame_start(first)) & (time < frame_start(first + frames))
    pin, *_ = tone.fit(time[inside], wave["v(stim)"][inside], [stimulus.frequency])
    node, *_ = tone.fit(time[inside], wave["v(e0)"][inside], [stimulus.frequency])
    return 20 * math.log10(node[0] / pin[0])


def reset_spans(wave, after):
    """Lengths of the PRST pulses that start after the given time."""
    starts = [edge for edge in measure.crossings(wave["scale"], wave["v(xdut.prst_i)"], 0.9, rising=True)
              if edge > after]
    ends = measure.crossings(wave["scale"], wave["v(xdut.prst_i)"], 0.9, rising=False)
    return [min((end for end in ends if end > start), default=math.inf) - start for start in starts]


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def print_gains(fitted, prefix):
    for row in ROWS:
        print(f"{prefix}_row{row}_db = {fitted.rows[row]:.4f}")
    report(f"{prefix}_db", fitted.gain_db)


# SPECULATIVE SEARCH
class Pending(Exception):
    def __init__(self, code):
        self.code = code


def next_code(outcomes):
    """The code that the search asks for next, given which codes read below the target."""
    def known(code):
        if code not in outcomes:
            raise Pending(code)
        below = outcomes[code]
        return TARGET_DB - 1 if below == GAIN_RISES_WITH_CODE else TARGET_DB + 1

    try:
        find_code(known, rising=GAIN_RISES_WITH_CODE)
    except Pending as pending:
        return pending.code
    return None


def upcoming(outcomes, count):
    """Codes that the search can ask for next, nearest first, over both outcomes of each."""
    order, states = [], [dict(outcomes)]
    while states and len(order) < count:
        state = states.pop(0)
        code = next_code(state)
        if code is None:
            continue
        if code not in order:
            order.append(code)
        states += [{**state, code: True}, {**state, code: False}]
    return order


class Speculative:
    """Tone measurements of the codes the search can ask for next, run ahead of it.

    The search itself reads each code once, as with any other measurement; the
    runs only start before it asks for them.
    """

    def __init__(self, measure_code, workers):
        self.measure_code = measure_code
        self.workers = workers
        self.pool = ThreadPoolExecutor(workers)
        self.runs = {}
        self.read = []

    def _outcomes(self):
        done = {code: run for code, run in self.runs.items() if run.done() and run.exception() is None}
        return {code: run.result() < TARGET_DB for code, run in done.items()}

    def _launch(self, needed):
        busy = sum(not run.done() for run in self.runs.values())
        for code in [needed] + upcoming(self._outcomes(), 2 * self.workers):
            if busy >= self.workers:
                break
            if code not in self.runs:
                print(f"note: tone measurement of code {code} started", flush=True)
                self.runs[code] = self.pool.submit(self.measure_code, code)
                busy += 1

    def __call__(self, code):
        self.read.append(code)
        while code not in self.runs or not self.runs[code].done():
            self._launch(code)
            running = [run for run in self.runs.values() if not run.done()]
            if running:
                wait(running, return_when=FIRST_COMPLETED)
        return self.runs[code].result()

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


# TARGETS
def tone_trim():
    where = typical("trim")
    first = first_frame(READY)
    stop = frame_start(first + READ_FRAMES) + 1e-6

    ac = trim(where)
    report("ac_trim_code", ac.code)
    for code, gain in sorted(ac.measured.items()):
        report(f"ac_search_gain_db_code{code}", gain)

    fitted = {}

    def measure_code(code):
        wave = run_tone(where, f"code{code}", code, TONE_1K, stop)
        times, rows, values = record(wave, first, READ_FRAMES)
        fitted[code] = tone.tone_gain(times, rows, values, TONE_1K, GAIN_CODE)
        return fitted[code].gain_db

    print(f"note: the tone search runs the codes it can ask for next ahead of it, up to {WORKERS} transients at once, "
          "and reads each code it needs from them", flush=True)
    runner = Speculative(measure_code, WORKERS)
    try:
        search = find_code(runner, rising=GAIN_RISES_WITH_CODE)
    finally:
        runner.close()

    report("tone_trim_code", search.code)
    report("tone_measurements_read", len(runner.read))
    report("tone_transients_run", len(runner.runs))
    print(f"note: the search read codes {', '.join(map(str, runner.read))}; "
          f"transients were run for codes {', '.join(map(str, sorted(runner.runs)))}")
    for code in sorted(fitted):
        gain = ac.measured[code] if code in ac.measured else production_gain(where, code)
        print_gains(fitted[code], f"tone_gain_code{code}")
        report(f"ac_gain_db_code{code}", gain)
        report(f"tone_minus_ac_db_code{code}", fitted[code].gain_db - gain)
    report("cpu_minutes", cpu_minutes())

    if not (search.in_range and ac.in_range):
        print(f"tone-trim: FAIL, a search left its range ({search.note or ac.note})")
        return 1
    verdict = "PASS" if search.code == ac.code else "FAIL"
    print(f"tone-trim: {verdict}, tone search code {search.code}, .ac search code {ac.code}")
    return 0 if verdict == "PASS" else 1


def tone_step():
    where = typical("step")
    before, after = STEP_CODES
    first = first_frame(READY)
    change = last_sample(first + READ_FRAMES - 1) + 0.2e-6
    second = first_frame(change + READY)
    stop = frame_start(second + READ_FRAMES) + 1e-6

    ac = {code: production_gain(where, code) for code in STEP_CODES}
    wave = run_tone(where, "step", before, TONE_1K, stop, trim_changes=[(change, after)])

    report("trim_change_us", 1e6 * change)
    spans = reset_spans(wave, change)
    if len(spans) != 1:
        print(f"tone-step: FAIL, {len(spans)} PRST pulses after the TRIM change instead of 1")
        return 1
    report("prst_after_change_us", 1e6 * spans[0])

    passed = True
    for code, frame in ((before, first), (after, second)):
        times, rows, values = record(wave, frame, READ_FRAMES)
        fitted = tone.tone_gain(times, rows, values, TONE_1K, GAIN_CODE)
        report(f"reading_start_us_code{code}", 1e6 * frame_start(frame))
        print_gains(fitted, f"tone_gain_code{code}")
        report(f"ac_gain_db_code{code}", ac[code])
        report(f"tone_minus_ac_db_code{code}", fitted.gain_db - ac[code])
        report(f"stim_to_e0_db_code{code}", stim_to_electrode_db(wave, TONE_1K, frame, READ_FRAMES))
        passed &= abs(fitted.gain_db - ac[code]) <= STEP_LIMIT_DB
    report("cpu_minutes", cpu_minutes())

    verdict = "PASS" if passed else "FAIL"
    print(f"tone-step: {verdict}, each reading within {STEP_LIMIT_DB} dB of the .ac gain at its code: "
          f"{'yes' if passed else 'no'}")
    return 0 if passed else 1


def tone_5k():
    where = typical("5k")
    first = first_frame(READY)
    stop = frame_start(first + DISTORTION_FRAMES) + 1e-6

    ac = trim(where)
    report("ac_trim_code", ac.code)
    at_1k = ac.measured[ac.code]
    at_5k = production_gain(where, ac.code, frequency=5000.0)
    report("ac_gain_db_1k", at_1k)
    report("ac_gain_db_5k", at_5k)
    stimulus = tone.Tone(frequency=5000.0, amplitude=FULL_SCALE_AT_COL / 10 ** (at_5k / 20))
    report("stim_amplitude_uv", 1e6 * stimulus.amplitude)

    wave = run_tone(where, "tone5k", ac.code, stimulus, stop)
    times, rows, values = record(wave, first, DISTORTION_FRAMES)
    found = tone.distortion(times, rows, values, stimulus, GAIN_CODE, harmonics=3)
    peak = max(found.fits[row].amplitudes[0] for row in ROWS)
    report("output_amplitude_v_max", peak)
    for row in ROWS:
        print(f"thd_row{row}_db = {20 * math.log10(found.rows[row]):.2f}")
    worst_row, worst = found.worst
    report("thd_db", found.thd_db)
    report("thd_percent", 100 * found.thd)
    report("thd_worst_row", worst_row)
    report("thd_worst_percent", 100 * worst)
    report("tone_gain_db_5k", found.gain_db)
    report("tone_minus_ac_db_5k", found.gain_db - at_5k)
    report("droop_db_5k", found.gain_db - at_1k)
    report("stim_to_e0_db", stim_to_electrode_db(wave, stimulus, first, DISTORTION_FRAMES))
    report("cpu_minutes", cpu_minutes())

    passed = found.gain_db - at_1k >= DROOP_LIMIT_DB
    print(f"tone-5k: {'PASS' if passed else 'FAIL'}, full-scale gain at 5 kHz against the .ac gain at 1 kHz "
          f"within {DROOP_LIMIT_DB} dB; THD recorded, no limit")
    return 0 if passed else 1


TARGETS = {"trim": tone_trim, "step": tone_step, "5k": tone_5k}


def main():
    parser = argparse.ArgumentParser(description="production tone measurement at typical")
    parser.add_argument("target", choices=sorted(TARGETS))
    arguments = parser.parse_args()
    sys.exit(TARGETS[arguments.target]())


if __name__ == "__main__":
    main()
