import dataclasses
import re

from common import (
    ROOT, STRIP_INSTANCE, corner, netlist_text, ngspice, preamble, report, row_net, static_column, subckts, trim,
)

STRIP_ROWS = (0, 1, 2, 3)
DRAWN_PIXEL = ROOT / "build" / "layout" / "pixel_distributed.spice"  # make extract
STRIP_SUPPLY = "vddps"


class ColumnError(RuntimeError):
    pass


def strip_column(column, netlist):
    """The column with pixels 0 to 3 and their stubs replaced by the strip on one stub.

    The strip's ports are connected by name: E and SEL of each pixel, VDDP
    through the new stub, and every other port to the net that all four
    pixels share there.
    """
    cells = subckts(netlist)
    for cell in ("pixel", "strip"):
        if cell not in cells:
            raise ColumnError(f"no subckt {cell} in the netlists in use")
    pixel_ports = cells["pixel"].ports

    # PIXELS AND STUBS THAT THE STRIP REPLACES
    lines = column.splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = re.match(r"(xpix|rstub)([0-9a-z]+)\s", line.lower())
        if match and match.group(2) in [str(row) for row in STRIP_ROWS]:
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise ColumnError(f"{match.group(0).strip()} runs onto a second line of the column")
            found.setdefault(match.group(1, 2), []).append(index)
    wanted = [(kind, str(row)) for kind in ("xpix", "rstub") for row in STRIP_ROWS]
    if sorted(found) != sorted(wanted) or any(len(places) != 1 for places in found.values()):
        raise ColumnError(f"the column does not hold exactly xpix0 to xpix3 and rstub0 to rstub3 once each: {found}")

    pixels = {}
    stubs = set()
    for row in STRIP_ROWS:
        words = lines[found[("xpix", str(row))][0]].lower().split()
        if words[-1] != "pixel" or len(words) != len(pixel_ports) + 2:
            raise ColumnError(f"xpix{row} is not a pixel with {len(pixel_ports)} nodes")
        pixels[row] = dict(zip(pixel_ports, words[1:-1]))
        name, near, far, value = lines[found[("rstub", str(row))][0]].lower().split()
        if far != pixels[row]["vddp"]:
            raise ColumnError(f"rstub{row} does not feed xpix{row}")
        stubs.add((near, value))
    if len(stubs) != 1:
        raise ColumnError(f"the four stubs differ: {sorted(stubs)}")
    (near, value), = stubs
    if re.search(rf"\b{STRIP_SUPPLY}\b", column.lower()):
        raise ColumnError(f"the column already has a net {STRIP_SUPPLY}")

    # STRIP PORTS BY NAME
    nodes = []
    for port in cells["strip"].ports:
        match = re.fullmatch(r"(e|sel)(\d+)", port)
        if match and int(match.group(2)) in STRIP_ROWS:
            nodes.append(pixels[int(match.group(2))][match.group(1)])
        elif port == "vddp":
            nodes.append(STRIP_SUPPLY)
        else:
            shared = {pixels[row].get(port) for row in STRIP_ROWS}
            if len(shared) != 1 or None in shared:
                raise ColumnError(f"strip port {port} has no one net among the four pixels: {sorted(map(str, shared))}")
            nodes.append(shared.pop())

    first = min(places[0] for places in found.values())
    kept = [line for index, line in enumerate(lines) if index not in {places[0] for places in found.values()}]
    strip = [f"rstubs {near} {STRIP_SUPPLY} {value}", f"{STRIP_INSTANCE} {' '.join(nodes)} strip"]
    return "\n".join(kept[:first] + strip + kept[first:]) + "\n"


def measure_gains(where, code):
    """1 kHz gain from E to COLB of every strip row on its own, STIM off, at the corner."""
    control = [".control"]
    for row in STRIP_ROWS:
        control += [
            f"alterparam row={row}",
            "reset",
            "op",
            "ac lin 1 1000 1000",
            f"let gain = db(abs(v(xcol.colb)/v(e{row})))",
            "echo RESULT gain $&gain",
        ]
    control.append(".endc")
    lines = preamble(where, production=False) + static_column(code, stimulus=False) + control
    deck = "\n".join(["* strip rows at the corner"] + lines + [".end", ""])
    output = ngspice.run(deck, where.folder / "strip", "rows")
    temperatures = ngspice.analysis_temperatures(output)
    if any(abs(temp - where.temp) > 1e-6 for temp in temperatures):
        raise ngspice.SimulationError(f"analyses ran at {sorted(set(temperatures))} C, expected {where.temp} C")
    gains = ngspice.results(output, ["gain"])["gain"]
    if len(gains) != len(STRIP_ROWS):
        raise ngspice.SimulationError(f"{len(gains)} strip gains instead of {len(STRIP_ROWS)}")
    return gains


def main():
    where = corner()

    # The extracted strip brings no pixel subckt. Pixels 4 to 7 and the reference take the drawn
    # pixel's own extraction, because the schematic pixel reads about 2 dB above the drawn one at
    # a code and would pull the median trim away from the strip's rows.
    if "pixel" not in subckts(netlist_text(where)):
        if not DRAWN_PIXEL.exists():
            raise SystemExit(f"{DRAWN_PIXEL} is missing: run make extract")
        where = dataclasses.replace(where, pixel=DRAWN_PIXEL)
    column = where.folder / "column_strip.spice"
    where.folder.mkdir(parents=True, exist_ok=True)
    column.write_text(strip_column(where.column.read_text(), netlist_text(where)))
    where = dataclasses.replace(where, column=column, strip_rows=STRIP_ROWS)

    # the strip's rows and their probes are checked before the trim spends its runs
    for row in STRIP_ROWS:
        print(f"row {row} anti-alias node: {row_net(where, row, 'aa')}")

    search = trim(where)
    report("trim_code", search.code)
    report("gain_untrimmed_db", search.measured[8])  # the search always starts at code 8
    if not search.in_range:
        print(f"note: {search.note}")

    for gain in measure_gains(where, search.code):
        report("gain_1k_db", gain)


if __name__ == "__main__":
    main()
