import numpy as np

from common import (CLOCK_PERIOD, ROWS, SEQUENCER, corner, netlist_text, ngspice, pixel_net, preamble, report,
                    static_column, whole_column)
from pappixelcolumn import measure

CODE = 8
RAMP = 10e-6
# The window runs 400 us past the 200 us limit. After start-up the anti-alias
# nodes still drift with the high-pass tail, by about 0.7 mV from 300 to 600 us
# at ss_cold_hv, and a 300 us window once hid a node there that left its
# tolerance at 490 us.
WINDOW = 600e-6
VDDP_TOLERANCE = 0.01
AA_TOLERANCE = 5e-3
VPR_TOLERANCE = 5e-3
PIXELS = [f"xpix{row}" for row in ROWS] + ["xpref"]


def column_probes(where):
    """VDDP, the anti-alias node of every pixel and VPR, inside the column."""
    aa = pixel_net(netlist_text(where), "aa")
    return ["vddp"] + [f"{pixel}.{aa}" for pixel in PIXELS] + ["vpr"]


def final_values(where):
    """Operating point with PRST and FAST deasserted: the values the start-up must reach."""
    probes = [f"v(xcol.{probe})" for probe in column_probes(where)]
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
    probes = [f"v(xdut.xcol.{probe})" for probe in column_probes(where)]
    saved = probes + ["v(xdut.xcol.fast)"]
    lines = whole_column(where, CODE, 2, sources, ramp=RAMP)
    control = [".control", "save " + " ".join(saved), f"tran 100n {WINDOW:.6e}",
               "wrdata wave.txt " + " ".join(saved), ".endc"]
    deck = "\n".join(["* start-up from the supply ramp"] + lines + control + [".end", ""])
    folder = where.folder / "ramp"
    ngspice.run(deck, folder, "ramp", inputs=[SEQUENCER])
    names = [f"p{index}" for index in range(len(probes))] + ["fast"]
    return measure.read_wrdata(folder / "wave.txt", names), len(probes)


def clock_samples(time, value):
    """The value in the middle of every clock's high phase.

    The row follower kicks its anti-alias node for a few ns at each clock edge
    that selects it, and a pixel is read well away from those edges.
    """
    instants = np.arange(0.75 * CLOCK_PERIOD, time[-1], CLOCK_PERIOD)
    return instants, np.interp(instants, time, value)


def main():
    where = corner()
    finals = final_values(where)
    wave, count = ramp_up(where)
    time = wave["scale"]

    # VDDP, every anti-alias node (the reference pixel's too) and VPR
    traces = []
    for index, probe in enumerate(column_probes(where)):
        if probe == "vddp":
            tolerance = VDDP_TOLERANCE * finals[index]
        elif probe == "vpr":
            tolerance = VPR_TOLERANCE
        else:
            tolerance = AA_TOLERANCE
        instants, values = clock_samples(time, wave[f"p{index}"])
        traces.append((probe, values, finals[index], tolerance))
    try:
        ready, last = measure.latest_settling(instants, traces)
        print(f"ready is set by {last}")
        report("ready_us", ready * 1e6)
    except measure.NotSettled as error:
        # the window is longer than the limit, so this figure fails the row
        print(f"note: {error} at {WINDOW * 1e6:.0f} us")
        report("ready_us", WINDOW * 1e6)

    # the high-pass corner is back to normal once VPR is
    try:
        vpr = measure.latest_settling(instants, traces[-1:])[0]
        report("vpr_settled_us", vpr * 1e6)
    except measure.NotSettled:
        print(f"note: VPR is not within {VPR_TOLERANCE * 1e3:g} mV of its final value at {WINDOW * 1e6:.0f} us")

    ends = measure.crossings(time, wave["fast"], 0.5 * where.vdd, rising=False)
    if not ends:
        raise SystemExit("FAST never ended within the window")
    fast_end = ends[0]
    report("fast_end_us", fast_end * 1e6)
    # VDDP over the clock before FAST ends: the VPR step at the edge itself
    # glitches it by up to 0.8 mV for 0.3 us, and the clock ripples it by 0.15 mV
    vddp = measure.mean_over(time, wave["p0"], fast_end - CLOCK_PERIOD, fast_end)
    report("vddp_error_at_fast_end_uv", 1e6 * (vddp - finals[0]))
    for index in range(1, count - 1):
        report("aa_error_at_fast_end_mv", 1e3 * (np.interp(fast_end, time, wave[f"p{index}"]) - finals[index]))


if __name__ == "__main__":
    main()
