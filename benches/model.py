import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from common import PRODUCTION_TEMP, PRODUCTION_VDD, ROOT, ROWS, code_bits, corner, ngspice, report, subckts, trim
from pappixelcolumn.trim import TARGET_DB

sys.path.insert(0, str(ROOT))
from pappixelcolumn import measure, model  # noqa: E402

import chain  # noqa: E402

FREQ = 1000.0
# The sampled noise folds every alias up to where the chain is 40 dB below its
# 1 kHz gain, 125 kHz at ss_cold but 1.7 MHz at ff_hot. The anti-alias follower
# levels off 27 to 29 dB down through its feed-forward from OUT to AA, so INV1's
# own pole sets the rest.
NOISE_SWEEP = "dec 20 200 10meg"
PIXELS_ON_VDDP = 9  # eight rows and the reference pixel
SUPPLY_LINES = ("vddp", "vpr", "pba", "nb")
SAMPLE_FIGURES = ["gm1", "gds1", "gm2", "gds2", "c_x", "c_zout", "gm_aa", "gm_row", "buffer_slope"]

# ngspice writes its notes to stderr unbuffered, which can split a printed line
# in the log, so the figures go to a file of their own.
FIGURES = "figures.txt"
BUFFER_STEP_V = 0.01


class NetlistError(ValueError):
    pass


# PIXEL DEVICES
@dataclass
class Device:
    name: str
    kind: str  # kit device without its library prefix: nfet_01v8_lvt, cap_mim_m3_1
    nets: list  # d g s b for a transistor, both plates for a capacitor


@dataclass
class Pixel:
    devices: dict = field(default_factory=dict)  # name: Device
    wiring: list = field(default_factory=list)  # (net, net, farad)


LIBRARY = "sky130_fd_pr__"
TRANSISTORS = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"}
CAPACITORS = {"cap_mim_m3_1"}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def read_pixel(text, cell="pixel"):
    """Devices and wiring capacitors of a flat extracted pixel, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$ ")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    pixel, inside, found = Pixel(), False, False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0]
        if name.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            kind = nodes.pop().removeprefix(LIBRARY)
            if name in pixel.devices:
                raise NetlistError(f"{cell}: {name} appears twice")
            if kind in TRANSISTORS and len(nodes) == 4 or kind in CAPACITORS and len(nodes) == 2:
                pixel.devices[name] = Device(name, kind, nodes)
            else:
                raise NetlistError(f"{cell}: {name} is neither a kit transistor nor a MIM capacitor: {line!r}")
        elif name.startswith("c") and len(words) == 4:
            pixel.wiring.append((words[1], words[2], spice_number(words[3])))
        else:
            raise NetlistError(f"{cell}: unexpected line {line!r}; the model reads a flat extracted pixel")
    if not found:
        raise NetlistError(f"the netlist defines no subckt {cell}")
    return pixel


def _matches(device, kind, gate=None, ends=(), body=None):
    if device.kind != kind:
        return False
    if kind in CAPACITORS:
        return sorted(device.nets) == sorted(ends)
    drain, gate_net, source, body_net = device.nets
    if gate is not None and gate_net != gate or body is not None and body_net != body:
        return False
    pair = [drain, source]
    for end in ends:
        if end not in pair:
            return False
        pair.remove(end)
    return True


def find(pixel, role, count=1, **signature):
    found = [device for device in pixel.devices.values() if _matches(device, **signature)]
    if len(found) != count:
        names = ", ".join(device.name for device in found) or "none"
        raise NetlistError(f"pixel: {role} needs {count} device(s) {signature}, found {names}")
    return found


def other_end(device, net):
    drain, _, source, _ = device.nets
    return source if drain == net else drain


@dataclass
class Roles:
    inv1: list
    inv2: list
    pr1: list
    pr2: list
    aa_follower: Device
    aa_cascodes: list
    aa_sources: list
    row_follower: Device
    row_switch: Device
    row_source: str  # net between the row follower and its switch
    capacitors: dict


def pixel_roles(pixel):
    """Each device of the signal path, found by its connections."""
    mim = "cap_mim_m3_1"
    roles = dict(
        inv1=find(pixel, "INV1 NMOS", kind="nfet_01v8_lvt", gate="xamp_x", ends=("xamp_y", "vss"))
        + find(pixel, "INV1 PMOS", kind="pfet_01v8_lvt", gate="xamp_x", ends=("xamp_y", "vddp")),
        inv2=find(pixel, "INV2 NMOS", kind="nfet_01v8_lvt", gate="xamp_z", ends=("out", "vss"))
        + find(pixel, "INV2 PMOS", kind="pfet_01v8_lvt", gate="xamp_z", ends=("out", "vddp")),
        aa_follower=find(pixel, "anti-alias follower", kind="pfet_01v8", gate="out", ends=("aa", "vss"),
                         body="aa")[0],
        aa_cascodes=find(pixel, "anti-alias load cascodes", count=2, kind="pfet_01v8", gate="pba", ends=("aa",)),
        row_follower=find(pixel, "row follower", kind="nfet_01v8", gate="aa", ends=("vdd",), body="vss")[0],
    )
    roles["aa_sources"] = [
        find(pixel, "anti-alias load source", kind="pfet_01v8", gate="pba", ends=("vdd", other_end(cascode, "aa")))[0]
        for cascode in roles["aa_cascodes"]
    ]
    roles["row_source"] = other_end(roles["row_follower"], "vdd")
    roles["row_switch"] = find(pixel, "row select switch", kind="nfet_01v8", gate="sel",
                               ends=(roles["row_source"], "col"))[0]

    # the pseudo-resistors are two PMOS in series with their wells on Y or OUT
    pr1_x = find(pixel, "pseudo-resistor at X", kind="pfet_01v8_lvt", gate="vpr", ends=("xamp_x",), body="xamp_y")[0]
    pr1_y = find(pixel, "pseudo-resistor at Y", kind="pfet_01v8_lvt", gate="vpr",
                 ends=("xamp_y", other_end(pr1_x, "xamp_x")), body="xamp_y")[0]
    pr2_z = find(pixel, "pseudo-resistor at Z", kind="pfet_01v8_lvt", gate="vpr", ends=("xamp_z",), body="out")[0]
    pr2_out = find(pixel, "pseudo-resistor at OUT", kind="pfet_01v8_lvt", gate="vpr",
                   ends=("out", other_end(pr2_z, "xamp_z")), body="out")[0]
    roles["pr1"], roles["pr2"] = [pr1_x, pr1_y], [pr2_z, pr2_out]
    roles["capacitors"] = {
        "cin": find(pixel, "Cin", kind=mim, ends=("xamp_x", "e"))[0],
        "c2": find(pixel, "C2", kind=mim, ends=("xamp_z", "xamp_y"))[0],
        "cf": find(pixel, "CF", kind=mim, ends=("xamp_z", "out"))[0],
        "clp": find(pixel, "Clp", kind=mim, ends=("aa", "vss"))[0],
    }
    return Roles(**roles)


# CAPACITANCE MATRIX
# BSIM4 reports its intrinsic capacitances dQ_i/dV_j in the frame of the
# conducting direction, so a device that the extraction drew with drain and
# source the other way round has them swapped against the netlist. The
# overlap and junction parts are in the netlist's frame.
TERMINALS = "dgsb"
INTRINSIC = ["c" + a + b for a in TERMINALS for b in TERMINALS]
EXTRA = ["cgso", "cgdo", "cgbo", "capbd", "capbs"]
OPERATING = ["gm", "gds", "gmbs", "vds"]
SWAP = {"d": "s", "s": "d", "g": "g", "b": "b"}


def key_nets(roles):
    return {"xamp_x", "xamp_y", "xamp_z", "out", "aa", roles.row_source}


def transistor_matrix(figures, reverse):
    """dQ/dV between the netlist terminals d, g, s, b of one transistor."""
    matrix = {}
    for a in TERMINALS:
        for b in TERMINALS:
            source_a, source_b = (SWAP[a], SWAP[b]) if reverse else (a, b)
            matrix[a, b] = figures["c" + source_a + source_b]
    overlaps = {("g", "s"): figures["cgso"], ("g", "d"): figures["cgdo"], ("g", "b"): figures["cgbo"],
                ("d", "b"): figures["capbd"], ("s", "b"): figures["capbs"]}
    for (a, b), value in overlaps.items():
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    return matrix


def is_reverse(vds):
    """BSIM4 reports vds with the PMOS sign folded in, so either type conducts backwards when it is negative."""
    return vds < 0


def capacitance(pixel, figures, capacitors):
    """Net matrix dQ/dV of the pixel: transistors, MIM capacitors and wiring.

    figures maps a transistor name to its reported figures and capacitors maps
    a MIM capacitor's name to its value.
    """
    matrix = {}

    def add(a, b, value):
        matrix[a, b] = matrix.get((a, b), 0.0) + value

    for name, device in pixel.devices.items():
        if device.kind in CAPACITORS:
            a, b = device.nets
            value = capacitors[name]
            add(a, a, value), add(b, b, value), add(a, b, -value), add(b, a, -value)
        elif name in figures:
            nets = dict(zip(TERMINALS, device.nets))
            for (a, b), value in transistor_matrix(figures[name], is_reverse(figures[name]["vds"])).items():
                add(nets[a], nets[b], value)
    for a, b, value in pixel.wiring:
        add(a, a, value), add(b, b, value), add(a, b, -value), add(b, a, -value)
    return matrix


def measured_transistors(pixel, roles):
    """Transistors with a terminal on a node of the signal path; their charges set the couplings."""
    nets = key_nets(roles)
    return [d for d in pixel.devices.values() if d.kind in TRANSISTORS and nets & set(d.nets)]


# DECKS
def instance(device):
    return f"m{LIBRARY}{device.kind}" if device.kind in TRANSISTORS else "c1"


def probe(top, device, figure):
    return f"@{'m' if device.kind in TRANSISTORS else 'c'}.{top}.{device.name}.{instance(device)}[{figure}]"


def supply_voltage(where, condition):
    return PRODUCTION_VDD if condition == "production" else where.vdd


def deck_start(where, condition, title, solver="klu"):
    lines = [f"* {title}", f".include {where.header}", f".option gmin=1e-15 {solver}".rstrip()]
    if condition == "production":
        lines += [f".temp {PRODUCTION_TEMP:g}", f".param vsup={PRODUCTION_VDD:g}"]
    else:
        lines += [f".param vsup={where.vdd}"]
    return lines


def supply_deck(where, condition, codes, loads=None, noise_code=None):
    """Regulator, bias and pseudo-resistor bias at every code; noise at their outputs.

    loads maps a code to the current (A) that the column's pixels draw from
    VDDP there, which moves VDDP by a few mV at 70 C.
    """
    lines = deck_start(where, condition, "supply blocks", solver="" if noise_code is not None else "klu")
    lines += [f".include {ROOT}/build/netlist/{block}.spice" for block in ("bias", "preg", "prbias")]
    lines += [
        "vsup vdd 0 {vsup}",
        "ibias 0 ibias 1u",
        "rbias ibias 0 100meg",
        "vref vref_s 0 dc 0.6 ac 1",
        "rref vref_s vref 1k",
        "vfast fast 0 0",
        "vfastb fastb 0 {vsup}",
        "xbias ibias nb pb pba vdd 0 bias",
        "xpreg vref t0 t0b t1 t1b t2 t2b t3 t3b vddp nb pb vdd 0 preg",
        "xprb fast fastb vpr vddp nb pb vdd 0 prbias",
        "iload vddp 0 dc 0",
    ]
    for bit in (3, 2, 1, 0):
        lines += [f"vt{bit} t{bit} 0 0", f"vt{bit}b t{bit}b 0 {{vsup}}"]
    vsup = supply_voltage(where, condition)
    control = [".control", "set filetype=ascii"]
    loads = loads or {}
    for code in codes:
        control += set_code(code, vsup) + [f"alter iload dc={loads.get(code, 0.0):.6g}"] + [
            "op", f"echo CODE {code} >> {FIGURES}", f"print v(vddp) v(vpr) v(pba) v(nb) >> {FIGURES}"]
    if noise_code is not None:
        control += set_code(noise_code, vsup) + [f"alter iload dc={loads.get(noise_code, 0.0):.6g}", "op"]
        for net in SUPPLY_LINES:
            control += [f"noise v({net}) vref {NOISE_SWEEP}", "setplot previous", f"write noise_{net}.raw"]
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


def set_code(code, vsup):
    lines = []
    for bit, value in zip((3, 2, 1, 0), code_bits(code)):
        lines += [f"alter vt{bit} dc={vsup * value:g}", f"alter vt{bit}b dc={vsup * (1 - value):g}"]
    return lines


def pixel_lines(where, condition, supplies, rows, signal, solver="klu"):
    """Row pixels, each selected onto a column line of its own with its sink and buffer.

    The reference pixel sits on the first line's REFL. A source in series
    with each buffer's input carries the AC drive unless signal is set, so
    that one .ac gives every buffer's small-signal slope at the level that
    its row sets. With signal the drive is on row 0's electrode instead.
    """
    lines = deck_start(where, condition, "pixel blocks", solver) + [f".include {where.netlist}"]
    lines += [f".include {ROOT}/build/netlist/{block}.spice" for block in ("colline", "colbuf")]
    lines += ["vsup vdd 0 {vsup}", "vhigh high 0 {vsup}", "vpch pch 0 0"]
    lines += [f"vline_{net} {net} 0 {supplies[net]:.10g}" for net in SUPPLY_LINES]
    for row in rows:
        reference = "refl" if row == rows[0] else f"refl_unused{row}"
        lines += [
            f"ve{row} e{row} 0 dc 0 ac {1 if row == 0 and signal else 0}",
            f"xpix{row} e{row} 0 0 high 0 high high high vpr pba col{row} vddp vdd 0 pixel",
            f"xline{row} col{row} {reference} pch nb vdd 0 colline",
            f"vslope{row} bufin{row} col{row} dc 0 ac {0 if signal else 1}",
            f"xbuf{row} bufin{row} colb{row} nb vdd 0 colbuf",
        ]
    lines += [
        "* reference pixel: input at VSS, reset held, always selected",
        "xpref 0 0 0 high high 0 high high vpr pba refl vddp vdd 0 pixel",
    ]
    return lines


def sink(row):
    return f"@m.xline{row}.xsink.xm1.msky130_fd_pr__nfet_01v8[gds]"


def row_vectors(pixel, roles, row):
    """What the operating point of a row keeps: device figures, capacitors and levels."""
    top = f"xpix{row}"
    vectors = []
    for device in measured_transistors(pixel, roles):
        vectors += [probe(top, device, name) for name in INTRINSIC + EXTRA + OPERATING]
    for device in roles.aa_sources:
        vectors += [probe(top, device, name) for name in ("gm", "gds", "gmbs")]
    for device in pixel.devices.values():
        if device.kind in CAPACITORS:
            vectors.append(probe(top, device, "capacitance"))
    vectors += [f"v({top}.out)", f"v({top}.aa)", f"v(col{row})", f"v(colb{row})", sink(row)]
    return vectors


COMMON_VECTORS = ["v(refl)", "v(xpref.out)", "v(xpref.aa)", "v(vddp)"]


def pixel_deck(where, condition, pixel, roles, supplies, codes, rows):
    """Operating point of every row at every code, written to op<code>.raw, and the buffers' slopes to ac<code>.raw.

    Only the saved vectors are kept, because reading a device figure by print
    costs about as much as the operating point in a deck of nine pixels.
    """
    vectors = COMMON_VECTORS + [f"v(colb{row})" for row in rows]
    for row in rows:
        vectors += row_vectors(pixel, roles, row)
    vectors = list(dict.fromkeys(vectors))
    control = [".control", "set filetype=ascii"]
    control += [f"save {' '.join(vectors[start:start + 16])}" for start in range(0, len(vectors), 16)]
    for code in codes:
        control += [f"alter vline_{net} dc={supplies[code][net]:.10g}" for net in SUPPLY_LINES]
        control += ["op", f"write op{code}.raw", "ac lin 1 1 1", f"write ac{code}.raw"]
    control.append(".endc")
    lines = pixel_lines(where, condition, supplies[codes[0]], rows, signal=False) + control
    return "\n".join(lines + [".end", ""])


def load_deck(where, condition, supplies, codes):
    """Current that one row pixel and the reference pixel draw from VDDP at each code."""
    control = [".control"]
    for code in codes:
        control += [f"alter vline_{net} dc={supplies[code][net]:.10g}" for net in SUPPLY_LINES]
        control += ["op", f"echo CODE {code} >> {FIGURES}", f"print i(vline_vddp) >> {FIGURES}"]
    control.append(".endc")
    lines = pixel_lines(where, condition, supplies[codes[0]], [0], signal=False) + control
    return "\n".join(lines + [".end", ""])


def buffer_deck(where, supplies):
    """DC sweep of the column buffer's input over the whole supply, at the corner."""
    vsup = supply_voltage(where, "corner")
    lines = deck_start(where, "corner", "column buffer range")
    lines += [
        f".include {ROOT}/build/netlist/colbuf.spice",
        "vsup vdd 0 {vsup}",
        f"vnb nb 0 {supplies['nb']:.10g}",
        "vin bufin 0 0",
        "xbuf bufin colb nb vdd 0 colbuf",
        ".control",
        f"dc vin 0 {vsup:g} {BUFFER_STEP_V:g}",
        "wrdata buffer.txt v(colb)",
        ".endc",
    ]
    return "\n".join(lines + [".end", ""])


def buffer_range(where, supplies):
    """Input range of the column buffer where its slope is within 1 % of one (V)."""
    folder = where.folder / "model" / "buffer"
    ngspice.run(buffer_deck(where, supplies), folder, "buffer")
    sweep = measure.read_wrdata(folder / "buffer.txt", ["colb"])
    low, high = measure.unity_range(sweep["scale"], sweep["colb"])
    return {"buffer_low_v": low, "buffer_high_v": high}


def noise_deck(where, supplies):
    """Noise of the pixel blocks at COLB with row 0 selected and at REFL, and the transfers of the supply lines."""
    lines = pixel_lines(where, "corner", supplies, [0], signal=True, solver="")  # KLU breaks .noise
    control = [".control", "set filetype=ascii", "op"]
    control += [f"noise v(colb0) ve0 {NOISE_SWEEP} 1", "setplot previous", "write noise_pixel.raw"]
    control += [f"noise v(refl) ve0 {NOISE_SWEEP} 1", "setplot previous", "write noise_refl.raw"]
    control += [f"ac {NOISE_SWEEP}", "write transfer_e.raw", "alter @ve0[acmag]=0"]
    for net in SUPPLY_LINES:
        control += [f"alter @vline_{net}[acmag]=1", f"ac {NOISE_SWEEP}", f"write transfer_{net}.raw",
                    f"alter @vline_{net}[acmag]=0"]
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


# OUTPUTS OF THE DECKS
PRINTED = re.compile(r"^(\S+) = (\S+)$")


def printed_points(output, marker, fields_after):
    """{key: {name: value}} from 'MARKER k...' echo lines followed by 'name = value' prints."""
    points, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == marker and len(words) == 1 + fields_after:
            current = tuple(int(word) for word in words[1:])
            if current in points:
                raise ngspice.SimulationError(f"{marker} {current} printed twice")
            points[current] = {}
            continue
        match = PRINTED.match(line.strip())
        if match and current is not None:
            try:
                points[current][match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ngspice.SimulationError(f"{line!r} is not a number") from None
    return points


def read_raw(path):
    """Vectors of an ASCII raw file that ngspice wrote, magnitudes of complex ones."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        # a device figure in volts is written as v(@m...[vds])
        names = [re.sub(r"^v\((@.*)\)$", r"\1", name) for name in names]
        body = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise ngspice.SimulationError(f"{path} is not an ASCII raw file") from None
    values = []
    for word in body:
        if re.fullmatch(r"\d+", word) and len(values) % count == 0:
            continue  # point index
        if "," in word:
            real, imag = (float(part) for part in word.split(","))
            values.append(math.hypot(real, imag))
        else:
            values.append(float(word))
    if len(values) != count * points:
        raise ngspice.SimulationError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    table = np.array(values).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def supply_levels(output, codes):
    found = printed_points(output, "CODE", 1)
    levels = {}
    for code in codes:
        values = found.get((code,))
        try:
            levels[code] = {net: values[f"v({net})"] for net in SUPPLY_LINES}
        except (KeyError, TypeError):
            raise ngspice.SimulationError(f"the supply deck printed no levels for code {code}") from None
    return levels


# BLOCK FIGURES
def block_figures(pixel, roles, values, row):
    """PixelBlocks of one row from the vectors that its operating point kept."""
    top = f"xpix{row}"

    def figure(device, name):
        key = probe(top, device, name).lower()
        if key not in values:
            raise ngspice.SimulationError(f"the pixel deck kept no {key}")
        return values[key]

    transistors = {
        device.name: {name: figure(device, name) for name in INTRINSIC + EXTRA + OPERATING}
        for device in measured_transistors(pixel, roles)
    }
    capacitors = {name: figure(device, "capacitance") for name, device in pixel.devices.items()
                  if device.kind in CAPACITORS}
    matrix = capacitance(pixel, transistors, capacitors)

    def c(a, b):
        return matrix.get((a, b), 0.0) if a == b else -matrix.get((a, b), 0.0)

    def level(name):
        if name not in values:
            raise ngspice.SimulationError(f"the pixel deck kept no {name}")
        return values[name]

    x, y, z, out, aa, s = "xamp_x", "xamp_y", "xamp_z", "out", "aa", roles.row_source
    operating = transistors
    m1, m2 = other_end(roles.pr1[0], x), other_end(roles.pr2[0], z)
    load = 0.0
    for cascode, source in zip(roles.aa_cascodes, roles.aa_sources):
        upper = operating[cascode.name]
        load += float(model.cascode_conductance(figure(source, "gds"), upper["gm"], upper["gmbs"], upper["gds"]))
    follower = operating[roles.row_follower.name]
    switch = operating[roles.row_switch.name]
    switch_source = roles.row_switch.nets[0 if is_reverse(switch["vds"]) else 2]
    if switch_source != "col":
        raise ngspice.SimulationError(f"row {row}: the select switch conducts from COL into the row follower")
    return dict(
        vddp=level("v(vddp)"),
        c_in=c(x, "e"), c_x=c(x, x), c_xy=c(x, y), c_xz=c(x, z), c_xout=c(x, out), c_xaa=c(x, aa),
        g_pr1x=operating[roles.pr1[0].name]["gds"], g_pr1y=operating[roles.pr1[1].name]["gds"],
        c_xm1=c(x, m1), c_m1x=c(m1, x), c_m1y=c(m1, y), c_ym1=c(y, m1), c_m1=c(m1, m1),
        gm1=sum(operating[d.name]["gm"] for d in roles.inv1),
        gds1=sum(operating[d.name]["gds"] for d in roles.inv1),
        c_y=c(y, y), c_yx=c(y, x), c_yz=c(y, z), c_yout=c(y, out), c_yaa=c(y, aa),
        gm2=sum(operating[d.name]["gm"] for d in roles.inv2),
        gds2=sum(operating[d.name]["gds"] for d in roles.inv2),
        g_pr2z=operating[roles.pr2[0].name]["gds"], g_pr2out=operating[roles.pr2[1].name]["gds"],
        c_zm2=c(z, m2), c_m2z=c(m2, z), c_m2out=c(m2, out), c_outm2=c(out, m2), c_m2=c(m2, m2),
        c_z=c(z, z), c_zy=c(z, y), c_zout=c(z, out), c_zaa=c(z, aa),
        c_out=c(out, out), c_outz=c(out, z), c_outy=c(out, y), c_outaa=c(out, aa),
        gm_aa=operating[roles.aa_follower.name]["gm"],
        gds_aa=operating[roles.aa_follower.name]["gds"],
        g_aa_load=load,
        c_aa=c(aa, aa), c_aaout=c(aa, out), c_aas=c(aa, s),
        gm_row=follower["gm"], gmb_row=follower["gmbs"], gds_row=follower["gds"],
        g_switch=switch["gds"],
        gm_switch=switch["gm"] + switch["gmbs"],
        g_col=level(sink(row)),
        buffer_slope=level(f"slope{row}"),
        out_v=level(f"v({top}.out)"), aa_v=level(f"v({top}.aa)"), col_v=level(f"v(col{row})"),
        colb_v=level(f"v(colb{row})"), ref_out_v=level("v(xpref.out)"), ref_aa_v=level("v(xpref.aa)"),
        refl_v=level("v(refl)"),
    )


def simulate_blocks(where, pixel, roles, conditions, codes, rows):
    """{(condition, row, code): PixelBlocks} from the supply and pixel decks.

    The regulator runs first unloaded, then with the current that the pixels
    draw from VDDP, scaled to the column's nine pixels.
    """
    table = {}
    for condition in conditions:
        folder = where.folder / "model" / condition
        supplies = run_supplies(where, condition, codes, folder, "supplies_unloaded")
        ngspice.run(load_deck(where, condition, supplies, codes), folder, "load")
        currents = printed_points(figures_text(folder), "CODE", 1)
        loads = {}
        for code in codes:
            if "i(vline_vddp)" not in currents.get((code,), {}):
                raise ngspice.SimulationError(f"{condition}: the load deck printed no current for code {code}")
            loads[code] = -currents[code,]["i(vline_vddp)"] * PIXELS_ON_VDDP / 2
        supplies = run_supplies(where, condition, codes, folder, "supplies", loads)

        for code in codes:
            (folder / f"op{code}.raw").unlink(missing_ok=True)
            (folder / f"ac{code}.raw").unlink(missing_ok=True)
        ngspice.run(pixel_deck(where, condition, pixel, roles, supplies, codes, rows), folder, "pixels")
        for code in codes:
            values = {name: float(vector[0]) for name, vector in read_raw(folder / f"op{code}.raw").items()}
            slopes = read_raw(folder / f"ac{code}.raw")
            for row in rows:
                values[f"slope{row}"] = float(slopes[f"v(colb{row})"][0])
                table[condition, row, code] = model.checked(block_figures(pixel, roles, values, row))
    return table, supplies, loads


def figures_text(folder):
    """What the last deck printed to FIGURES, which is then cleared for the next."""
    path = folder / FIGURES
    if not path.exists():
        raise ngspice.SimulationError(f"the deck in {folder} printed no figures")
    text = path.read_text()
    path.unlink()
    return text


def run_supplies(where, condition, codes, folder, name, loads=None):
    (folder / FIGURES).unlink(missing_ok=True)
    ngspice.run(supply_deck(where, condition, codes, loads), folder, name)
    return supply_levels(figures_text(folder), codes)


# NOISE
def noise_figures(where, roles, code, levels, load, blocks):
    """Input-referred noise over the band, by source, from the blocks' noise densities (uVrms).

    Also the same noise as the ADC samples it, and the SC amplifier's capacitors on VX.
    """
    folder = where.folder / "model" / "noise"
    for stale in folder.glob("*.raw"):
        stale.unlink()
    ngspice.run(supply_deck(where, "corner", [], {code: load}, noise_code=code), folder, "supply_noise")
    ngspice.run(noise_deck(where, levels), folder, "pixel_noise")

    spectra = read_raw(folder / "noise_pixel.raw")
    freq = spectra["frequency"]
    total = spectra["onoise_spectrum"] ** 2

    def devices(group):
        power = np.zeros_like(freq)
        for device in group:
            name = f"onoise.m.xpix0.{device.name}.{instance(device)}"
            if name not in spectra:
                raise ngspice.SimulationError(f"the noise run has no {name}")
            power += spectra[name] ** 2
        return power

    sources = {"inv1": devices(roles.inv1), "pseudo_resistor": devices(roles.pr1 + roles.pr2)}
    sources["inv2_to_buffer"] = np.clip(total - sources["inv1"] - sources["pseudo_resistor"], 0.0, None)

    # .ac and .noise place their points a little differently on one sweep
    def on_grid(vectors, name):
        return np.interp(np.log10(freq), np.log10(vectors["frequency"]), vectors[name])

    lines = {}
    for net in SUPPLY_LINES:
        density = read_raw(folder / f"noise_{net}.raw")
        transfer = read_raw(folder / f"transfer_{net}.raw")
        lines[net] = (on_grid(density, "onoise_spectrum") * on_grid(transfer, "v(colb0)")) ** 2
    sources["vddp"] = lines["vddp"]
    sources["bias_lines"] = lines["vpr"] + lines["pba"] + lines["nb"]

    table = model.as_array([blocks])[0]
    gain = np.array([abs(model.gain(table, f)) for f in freq])
    result = {name: 1e6 * model.input_noise_rms(freq, gain, np.sqrt(power)) for name, power in sources.items()}
    result["total"] = math.sqrt(sum(value**2 for value in result.values()))
    signal = read_raw(folder / "transfer_e.raw")
    block_gain = np.interp(math.log10(FREQ), np.log10(signal["frequency"]), signal["v(colb0)"])
    result["block_gain_1k_db"] = 20 * math.log10(float(block_gain))

    colb = np.sqrt(sum(sources.values()))
    refl = on_grid(read_raw(folder / "noise_refl.raw"), "onoise_spectrum")
    halves = scamp_capacitors(where, levels)
    sampled = sampled_figures(freq, gain, colb, refl, halves, abs(model.gain(table, FREQ)), where.temp)
    return result, sampled, halves


# SAMPLED NOISE
def summing_capacitors(text):
    """Names of the MIM capacitors on the summing node VX of scamp_half, and the name of CF among them."""
    half = subckts(text).get("scamp_half")
    if half is None:
        raise NetlistError("the scamp netlist defines no subckt scamp_half")
    on_vx = sorted(name for name, (kind, nodes) in half.instances.items()
                   if kind == LIBRARY + "cap_mim_m3_1" and "vx" in nodes)
    feedback = [name for name in on_vx if "cf" in half.instances[name][1]]
    if len(feedback) != 1 or len(on_vx) < 2:
        raise NetlistError(f"scamp_half: VX needs one CF and sampling units, found {on_vx or 'none'}")
    return on_vx, feedback[0]


def scamp_deck(where, levels, names):
    """Operating point of the SC amplifier with AZ asserted, keeping the values of both halves' capacitors on VX."""
    vsup = supply_voltage(where, "corner")
    lines = deck_start(where, "corner", "scamp capacitors")
    lines += [
        f".include {ROOT}/build/netlist/scamp.spice",
        "vsup vdd 0 {vsup}",
        f"vnb nb_s 0 {levels['nb']:.10g}",
        "rnb nb_s nb 10k",
        "vin in_s 0 0.4",
        "rcolb in_s colb 1k",
        "rrefl in_s refl 1k",
    ]
    for net, level in (("az", 1), ("azb", 0), ("amp", 0), ("ampb", 1), ("g0", 0), ("g0b", 1), ("g1", 0), ("g1b", 1)):
        lines += [f"v{net} {net}_s 0 {vsup * level:g}", f"r{net} {net}_s {net} 1k"]
    lines += [
        "xsc colb refl az azb amp ampb g0 g0b g1 g1b outp outn nb vdd 0 scamp",
        "coutp outp 0 2p",
        "coutn outn 0 2p",
    ]
    vectors = [f"@c.xsc.{half}.{name}.c1[capacitance]" for half in ("xp", "xn") for name in names]
    control = [".control", "set filetype=ascii", f"save {' '.join(vectors)}", "op", "write capacitors.raw", ".endc"]
    return "\n".join(lines + control + [".end", ""]), vectors


def scamp_capacitors(where, levels):
    """Whole capacitance on VX and CF (F) of each half of the SC amplifier."""
    names, feedback = summing_capacitors((ROOT / "build" / "netlist" / "scamp.spice").read_text())
    folder = where.folder / "model" / "scamp"
    (folder / "capacitors.raw").unlink(missing_ok=True)
    deck, vectors = scamp_deck(where, levels, names)
    ngspice.run(deck, folder, "capacitors")
    values = read_raw(folder / "capacitors.raw")
    for vector in vectors:
        if vector not in values or not values[vector][0] > 0:
            raise ngspice.SimulationError(f"the scamp deck kept no capacitance {vector}")

    def value(half, name):
        return float(values[f"@c.xsc.{half}.{name}.c1[capacitance]"][0])

    return [(sum(value(half, name) for name in names), value(half, feedback)) for half in ("xp", "xn")]


def sampled_figures(freq, gain, colb, refl, halves, gain_1k, temp_c):
    """Input-referred noise as the ADC samples it, at every gain code (uVrms).

    colb and refl are the output noise densities (V/sqrt(Hz)) that fold, and
    halves the whole capacitance on VX and CF of each half of the SC amplifier.
    """
    figures = {
        "alias_limit_khz": model.alias_limit_hz(freq, gain) / 1e3,
        "folded_noise_uvrms": 1e6 * model.sampled_noise_rms(freq, gain, colb),
        "refl_folded_noise_uvrms": 1e6 * model.sampled_noise_rms(freq, gain, refl),
    }
    for code, sc_gain in model.SC_GAINS.items():
        ktc = 1e6 * model.sc_ktc_input_rms(halves, sc_gain, gain_1k, temp_c)
        figures[f"ktc_noise_uvrms_{code}"] = ktc
        figures[f"sampled_noise_uvrms_{code}"] = math.sqrt(
            figures["folded_noise_uvrms"] ** 2 + figures["refl_folded_noise_uvrms"] ** 2 + ktc**2)
    return figures


# BENCH
def gain_errors(modelled, measured):
    """(row, |model - transistors| in dB) for every row, worst first."""
    if len(modelled) != len(measured) or not modelled:
        raise ValueError("the model and the chain must give one gain for each row")
    values = [float(value) for value in (*modelled, *measured)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a gain is not finite: {values}")
    errors = [(row, abs(model_db - chain_db)) for row, (model_db, chain_db) in enumerate(zip(modelled, measured))]
    return sorted(errors, key=lambda item: (-item[1], item[0]))


def main():
    where = corner()
    pixel = read_pixel(Path(where.netlist).read_text())
    roles = pixel_roles(pixel)

    if where.sample is not None:
        # Mismatch: every row and code at both conditions, for a yield of the
        # array, and the model's own trim in place of the transistor chain.
        codes = list(range(model.CODES))
        table, supplies, _ = simulate_blocks(where, pixel, roles, model.CONDITIONS, codes, list(ROWS))
        column = buffer_range(where, supplies[codes[len(codes) // 2]])
        model.dump(where.folder / "blocks.json", where.name, where.sample, table, column)
        for name, value in column.items():
            report(name, value)
        medians = {code: float(np.median([model.gain_db(table["production", row, code]) for row in ROWS]))
                   for code in codes}
        code = min(codes, key=lambda item: (abs(medians[item] - TARGET_DB), item))
        report("model_trim_code", code)
        report("model_vddp_v", table["corner", 0, code].vddp)
        for name in SAMPLE_FIGURES:
            for row in ROWS:
                report(f"block_{name}", getattr(table["corner", row, code], name))
        for row in ROWS:
            report("model_gain_1k_db", model.gain_db(table["corner", row, code]))
        for row in ROWS:
            report("model_offset_mv", 1000 * model.offset_v(table["corner", row, code]))
        return

    # Without mismatch every row is one circuit, so row 0 stands for all.
    search = trim(where)
    code = search.code
    report("trim_code", code)
    table, supplies, loads = simulate_blocks(where, pixel, roles, ["corner"], [code], [0])
    model.dump(where.folder / "blocks.json", where.name, None, table)
    blocks = table["corner", 0, code]
    modelled = model.gain_db(blocks)

    rows, col_v, chain_offset_mv = chain.light_rows(where, code)
    errors = gain_errors([modelled] * len(ROWS), [row["gain_1k_db"] for row in rows])
    for row, error in errors:
        report("gain_err_db", error)
    report("gain_err_worst_row", errors[0][0])
    for row in ROWS:
        report("model_gain_1k_db", modelled)
    for row in ROWS:
        report("chain_gain_1k_db", rows[row]["gain_1k_db"])

    # stage by stage, against the node voltages of the chain's row 0
    for name, value in model.stage_gains_db(blocks).items():
        report(f"model_stage_{name}_db", value)
        report(f"chain_stage_{name}_db", rows[0]["stages"][name])

    report("model_vddp_v", blocks.vddp)
    report("model_vddp_load_ua", 1e6 * loads[code])
    report("model_col_v", blocks.col_v)
    report("chain_col_v", col_v)
    report("model_offset_mv", 1000 * model.offset_v(blocks))
    report("chain_row_offset_mv", chain_offset_mv)

    noise, sampled, halves = noise_figures(where, roles, code, supplies[code], loads[code], blocks)
    report("block_gain_1k_db", noise.pop("block_gain_1k_db"))
    report("model_noise_uvrms", noise.pop("total"))
    for name, value in noise.items():
        report(f"model_noise_{name}_uvrms", value)

    print("sampled noise: an estimate, the blocks' .noise at COLB and REFL folded at the frame rate "
          "and the kT/C of the SC amplifier and the ADC's arrays", flush=True)
    for c_summing, c_feedback in halves:
        report("scamp_summing_ff", 1e15 * c_summing)
        report("scamp_cf_ff", 1e15 * c_feedback)
    for name, value in sampled.items():
        report(name, value)


if __name__ == "__main__":
    main()
