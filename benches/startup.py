import numpy as np

from common import CLOCK_PERIOD, ROWS, SEQUENCER, corner, ngspice, preamble, report, static_column, whole_column
from pappixelcolumn import measure

CODE = 8
RAMP = 10e-6
WINDOW = 400e-6  # longer than the 200 us limit and the pseudo-resistor bias's return
VDDP_TOLERANCE = 0.01
AA_TOLERANCE = 5e-3
AA_NODE = "aa"  # the anti-alias node inside each pixel
PIXELS = [f"xpix{row}" for row in ROWS] + ["xpref"]
PROBES = ["vddp"] + [f"{pixel}.{AA_NODE}" for pixel in PIXELS] + ["vpr"]  # inside the column


def final_values(where):
    """Operating point with PRST and FAST deasserted: the values the start-up must reach."""
    probes = [f"v(xcol.{probe})" for probe in PROBES]
    control = [".control", "op"]
    for index, probe in enumerate(probes):
        control += [f"let value{index} = {probe}", f"echo RESULT final{index} $&value{index}"]
    control.append(".endc")
    lines = preamble(where, production=False) + static_column(CODE, stimulus=False) + control
    deck = "\n".join(["* start-up final values"] + lines + [".end", ""])
    output = ngspice.run(deck, where.folder / "final", "op")
    found = ngspice.results(output, [f"final{index}" for index in range(len(probes))])
    return [found[f"final{index}"][0] for index in range(len(probes))]


def ramp_up(where):
    """Supply ramp with RST_N released at 90 %, through reset, PRST and FAST."""
    sources = [f"vel{row} bath{row} 0 0" for row in ROWS]
    probes = [f"v(xdut.xcol.{probe})" for probe in PROBES]
    saved = probes + ["v(xdut.xcol.fast)"]
    lines = whole_column(where, CODE, 2, sources, ramp=RAMP)
    control = [".control", "save " + " ".join(saved), f"tran 100n {WINDOW:.6e}",
               "wrdata wave.txt " + " ".join(saved), ".endc"]
    deck = "\n".join(["* start-up from the supply ramp"] + lines + control + [".end", ""])
    folder = where.folder / "ramp"
    ngspice.run(deck, folder, "ramp", inputs=[SEQUENCER])
    names = [f"p{index}" for index in range(len(probes))] + ["fast"]
    return measure.read_wrdata(folder / "wave.txt", names), len(probes)


def settled_at(time, value, final, tolerance):
    """Time after which value stays within tolerance of final, or None.

    The value is read in the middle of every clock's high phase. The row
    follower kicks its anti-alias node for a few ns at each clock edge that
    selects it, and a pixel is read well away from those edges.
    """
    instants = np.arange(0.75 * CLOCK_PERIOD, time[-1], CLOCK_PERIOD)
    values = np.interp(instants, time, value)
    try:
        return instants[0] + measure.settling_time(instants, values, final, tolerance, instants[0])
    except measure.NotSettled:
        return None


def main():
    where = corner()
    finals = final_values(where)
    wave, count = ramp_up(where)
    time = wave["scale"]

    # VDDP and every anti-alias node, the reference pixel's too
    ready = 0.0
    settled = True
    for index in range(count - 1):
        tolerance = VDDP_TOLERANCE * finals[0] if index == 0 else AA_TOLERANCE
        moment = settled_at(time, wave[f"p{index}"], finals[index], tolerance)
        if moment is None:
            settled = False
            print(f"note: probe {index} is not within tolerance at {WINDOW * 1e6:.0f} us")
        else:
            ready = max(ready, moment)
    report("ready_us", (ready if settled else WINDOW) * 1e6)

    # the high-pass corner is back to normal once VPR is
    vpr = settled_at(time, wave[f"p{count - 1}"], finals[count - 1], AA_TOLERANCE)
    if vpr is None:
        print(f"note: VPR is not within {AA_TOLERANCE * 1e3:g} mV of its final value at {WINDOW * 1e6:.0f} us")
    else:
        report("vpr_settled_us", vpr * 1e6)

    ends = measure.crossings(time, wave["fast"], 0.5 * where.vdd, rising=False)
    if not ends:
        print("note: FAST never ended within the window")
        return
    fast_end = ends[0]
    report("fast_end_us", fast_end * 1e6)
    report("vddp_error_at_fast_end_uv", 1e6 * (np.interp(fast_end, time, wave["p0"]) - finals[0]))
    for index in range(1, count - 1):
        report("aa_error_at_fast_end_mv", 1e3 * (np.interp(fast_end, time, wave[f"p{index}"]) - finals[index]))


if __name__ == "__main__":
    main()
