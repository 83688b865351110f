import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from common import (
    CLOCK_PERIOD, FRAME, GAIN_RISES_WITH_CODE, PRODUCTION_TEMP, PRODUCTION_VDD, ROOT, SLOT, code_bits, corner,
    edge_time, electrode, ngspice, pixel_net, report,
)
from pappixelcolumn import measure
from pappixelcolumn.trim import find_code

import startup

# CASES
# Each case scales every junction of one type; the reference is the kit's own.
CASES = [("kit", None, 1.0), ("n_plus", "n_plus", 1 / 3), ("n_plus", "n_plus", 3.0),
         ("p_plus", "p_plus", 1 / 3), ("p_plus", "p_plus", 3.0)]
PROCESSES = 3
GMIN = 1e-15  # as every command bench; BSIM4 adds gmin times the junction voltage to ibd and ibs

# OTHER PIXELS
# The column has seven more rows and the reference pixel. Their loads on VPR,
# PBA and COL are capacitors: the extraction's wiring from the line to each
# net, which goes to the column's own net where that net is shared (PRSTB's
# edge couples into VPR, for one) and to VSS where it is the pixel's own, and
# the devices' capacitance on the line at the operating point, to their body.
# Their current from VDDP is INV1's and INV2's at the trip point, where the
# pseudo-resistors and the reset switches hold them, so copies of the pixel's
# inverters with input and output joined draw it.
LINES = ("vpr", "pba", "col")
ROW_NETS = {"e": "0", "sel": "0"}  # deselected rows: their own electrodes and selects
REFERENCE_NETS = {"e": "0", "stim": "0", "stimen": "0", "stimenb": "vddd", "prst": "vddd", "prstb": "0",
                  "sel": "vddd", "col": "refl"}  # as the column connects its reference pixel
OTHERS = {"rows": (7, ROW_NETS), "reference": (1, REFERENCE_NETS)}
INVERTER_COPIES = 8

PIXEL = "xpix"
CODE = startup.CODE  # the start-up runs untrimmed, as in the startup bench
FIGURES = "figures.txt"

KIT_FET = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$")


class NetlistError(ValueError):
    pass


# PIXEL DEVICES
@dataclass(frozen=True)
class Transistor:
    path: str  # instance path below the pixel: x21, xamp.xinv1.xm1
    model: str
    nets: tuple  # d g s b, as ngspice names them below the pixel; ports by their port names
    params: str  # the instance's parameters, as written

    @property
    def polarity(self):
        return KIT_FET.match(self.model).group(1)

    def probe(self, top, figure):
        return f"@m.{top}.{self.path}.m{self.model}[{figure}]"


@dataclass(frozen=True)
class Junction:
    transistor: Transistor
    terminal: str  # d or s
    kind: str  # n_plus (to the p substrate) or p_plus (to the n-well)
    anode: str
    cathode: str

    @property
    def current(self):
        return "ibd" if self.terminal == "d" else "ibs"


@dataclass
class Cell:
    ports: list
    lines: list = field(default_factory=list)  # (name, nodes, model, params)
    wiring: list = field(default_factory=list)  # (net, net, farad)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def read_cells(text):
    """Every subckt of a netlist with its instance lines and capacitors, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r";|\$ ", line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells, here = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            here = cells[words[1]] = Cell(ports=[w for w in words[2:] if "=" not in w and w != "params:"])
        elif words[0].startswith(".ends"):
            here = None
        elif here is None or words[0].startswith("."):
            continue
        elif words[0].startswith("x"):
            head, _, params = line.partition("=")
            head_words = head.split()
            if params:
                head_words, first = head_words[:-1], head_words[-1]
                params = f"{first}={params}"
            here.lines.append((head_words[0], head_words[1:-1], head_words[-1], " ".join(params.split())))
        elif words[0].startswith("c") and len(words) >= 4:
            here.wiring.append((words[1], words[2], spice_number(words[3])))
    return cells


def pixel_devices(text, cell="pixel"):
    """Transistors and wiring capacitors of the pixel, through its hierarchy."""
    cells = read_cells(text)
    if cell not in cells:
        raise NetlistError(f"the netlist defines no subckt {cell}")
    transistors, wiring = [], []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subckt {name} nests too deep")
        here = cells[name]

        def net(local):
            if local in mapping:
                return mapping[local]
            return local if local == "0" else prefix + local

        for instance, nodes, model, params in here.lines:
            path = prefix + instance
            if KIT_FET.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{cell}: {path} ({model}) has {len(nodes)} nodes, not 4")
                transistors.append(Transistor(path, model, tuple(net(n) for n in nodes), params))
            elif model in cells:
                child = cells[model]
                if len(child.ports) != len(nodes):
                    raise NetlistError(f"{cell}: {path} gives {model} {len(nodes)} nodes for {len(child.ports)} ports")
                walk(model, path + ".", dict(zip(child.ports, (net(n) for n in nodes))), depth + 1)
            elif not KIT_DEVICE.match(model):
                raise NetlistError(f"{cell}: {path} is an instance of {model}, which is neither defined nor a kit device")
        wiring.extend((net(a), net(b), value) for a, b, value in here.wiring)

    walk(cell, "", {port: port for port in cells[cell].ports}, 0)
    if not any(t.polarity == "n" for t in transistors) or not any(t.polarity == "p" for t in transistors):
        raise NetlistError(f"{cell} holds no kit NMOS and PMOS: is this the pixel?")
    return transistors, wiring


def junctions(transistors):
    """The drain and source junctions of every transistor, with the body.

    A diffusion on the body's own net never has a voltage across it and is
    left out.
    """
    found = []
    for transistor in transistors:
        drain, _, source, body = transistor.nets
        for terminal, diffusion in (("d", drain), ("s", source)):
            if diffusion == body:
                continue
            if transistor.polarity == "n":
                found.append(Junction(transistor, terminal, "n_plus", anode=body, cathode=diffusion))
            else:
                found.append(Junction(transistor, terminal, "p_plus", anode=diffusion, cathode=body))
    return found


def extra_current(forward_current, forward_voltage, factor):
    """Current (A, anode to cathode) that makes a junction carry factor times the kit's own.

    ibd and ibs include the simulator's gmin across the junction, which is not
    the kit's leakage and is taken out first.
    """
    values = [forward_current, forward_voltage, factor]
    if any(isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) for x in values):
        raise ValueError(f"junction current, voltage and factor must be finite numbers: {values!r}")
    if factor <= 0:
        raise ValueError(f"factor must be positive: {factor}")
    return (factor - 1.0) * (forward_current - GMIN * forward_voltage)


def sources(found, currents, voltages, kind, factor, top=PIXEL, nets=None):
    """Current source lines beside every junction of one kind.

    currents maps each junction to its forward current and voltages maps each
    pixel net to its level, both from the operating point without the
    sources. nets maps the pixel's ports to the nets outside.
    """
    if kind is None:
        return []
    lines = []
    for index, junction in enumerate(found):
        if junction.kind != kind:
            continue
        forward = voltages[junction.anode] - voltages[junction.cathode]
        value = extra_current(currents[junction], forward, factor)
        anode, cathode = (outside(net, top, nets) for net in (junction.anode, junction.cathode))
        lines.append(f"ileak{index} {anode} {cathode} dc {value:.6e}")
    if not lines:
        raise NetlistError(f"the pixel has no {kind} junction")
    return lines


def outside(net, top, nets):
    if nets and net in nets:
        return nets[net]
    return "0" if net == "0" else f"{top}.{net}"


# OPERATING-POINT RESULTS
def junction_probes(found, top=PIXEL):
    return [junction.transistor.probe(top, junction.current) for junction in found]


def single(values, name):
    found = values.get(name, [])
    if len(found) != 1:
        raise ngspice.SimulationError(f"the run printed {len(found)} values of {name} instead of one")
    if not math.isfinite(found[0]):
        raise ngspice.SimulationError(f"{name} is not finite: {found[0]}")
    return found[0]


# DECK
# The pixel is row 0 of a column of one, with the column's supply blocks and
# its line, sink and buffer. Its controls come through the kit's driver cells
# as in the column; the column's SC amplifier and the sequencer are left out.
PORTS = {
    "e": "e0", "stim": "stim", "stimen": "stimen", "stimenb": "stimenb", "prst": "prst", "prstb": "prstb",
    "boostb": "prstb", "sel": "sel0", "vpr": "vpr", "pba": "pba", "col": "col", "vddp": "vddp0", "vdd": "vdd",
    "vss": "0",
}
DRIVERS = [
    ("sel0", "sel0", "buf_2"), ("pch", "pch", "buf_2"), ("prst", "prst", "buf_2"), ("prst", "prstb", "inv_2"),
    ("fast", "fast", "buf_2"), ("fast", "fastb", "inv_2"), ("stim_en", "stimen", "buf_2"),
    ("stim_en", "stimenb", "inv_2"),
] + [(f"ts{bit}", f"t{bit}", "buf_2") for bit in range(4)] + [(f"ts{bit}", f"t{bit}b", "inv_2") for bit in range(4)]


@dataclass
class Loads:
    capacitance: dict  # (line, pixel net): farad of one pixel
    inverters: list  # (pmos, nmos) pairs on VDDP


def pixel_ports(text, cell="pixel"):
    cells = read_cells(text)
    if cell not in cells:
        raise NetlistError(f"the netlist defines no subckt {cell}")
    ports = cells[cell].ports
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{cell} has ports {ports}, expected {sorted(PORTS)}")
    return ports


def inverters(transistors, supply="vddp", ground="vss"):
    """PMOS and NMOS pairs with one gate and one output between the supply and ground."""
    pairs = []
    for pmos in transistors:
        if pmos.polarity != "p" or pmos.nets[3] != supply or supply not in (pmos.nets[0], pmos.nets[2]):
            continue
        output = pmos.nets[2] if pmos.nets[0] == supply else pmos.nets[0]
        for nmos in transistors:
            if nmos.polarity != "n" or nmos.nets[3] != ground or nmos.nets[1] != pmos.nets[1]:
                continue
            if sorted((nmos.nets[0], nmos.nets[2])) == sorted((output, ground)) and output != pmos.nets[1]:
                pairs.append((pmos, nmos))
    return pairs


def cap_probes(transistor, net, top=PIXEL):
    """BSIM4 figures whose sum is the device's capacitance on one net: gate or diffusion."""
    drain, gate, source, _ = transistor.nets
    names = []
    if gate == net:
        names += ["cgg", "cgso", "cgdo", "cgbo"]
    if drain == net:
        names += ["capbd", "cgdo"]
    if source == net:
        names += ["capbs", "cgso"]
    return [transistor.probe(top, name) for name in names]


def line_probes(transistors):
    return list(dict.fromkeys(probe for t in transistors for line in LINES for probe in cap_probes(t, line)))


def line_capacitance(transistors, wiring, values):
    """One pixel's capacitance from each line to each other pixel net (line, net): farad.

    values maps each of line_probes to its value at the operating point.
    """
    found = {}

    def add(line, net, value):
        if net != line:
            found[line, net] = found.get((line, net), 0.0) + value

    for a, b, value in wiring:
        # wiring between two of the lines is counted once, on the first
        line, other = (a, b) if a in LINES and (b not in LINES or LINES.index(a) < LINES.index(b)) else (b, a)
        if line in LINES:
            add(line, other, value)
    for transistor in transistors:
        for line in LINES:
            add(line, transistor.nets[3], sum(values[probe] for probe in cap_probes(transistor, line)))
    return found


def load_lines(loads):
    """Capacitors for the other pixels on the lines and copies of the inverters on VDDP."""
    totals = {}
    for count, connections in OTHERS.values():
        nets = dict(PORTS, vddp="vddp", **connections)
        for (line, other), farad in loads.capacitance.items():
            ends = nets[line], nets.get(other, "0")
            if ends[0] != ends[1]:
                totals[ends] = totals.get(ends, 0.0) + count * farad
    lines = [f"cload{index} {a} {b} {farad:.6e}" for index, ((a, b), farad) in enumerate(sorted(totals.items()))]
    lines.append(f"rstubl vddp vddpl {2.0 / INVERTER_COPIES:g}")
    for index, pair in enumerate(loads.inverters):
        for copy in range(INVERTER_COPIES):
            for transistor, rail in zip(pair, ("vddpl", "0")):
                lines.append(f"xload{index}_{copy}{transistor.polarity} rep{index} rep{index} {rail} {rail} "
                             f"{transistor.model} {transistor.params}")
    return lines


def deck_start(where, production, title, solver=" klu"):
    lines = [f"* {title}", f".include {where.header}", f".option gmin={GMIN:g}{solver}"]
    if production:
        lines += [f".temp {PRODUCTION_TEMP:g}", f".param vsup={PRODUCTION_VDD:g}"]
    else:
        lines += [f".param vsup={where.vdd}"]
    lines.append(f".include {where.netlist}")
    lines += [f".include {ROOT}/build/netlist/{block}.spice" for block in ("prbias", "colline", "colbuf", "preg",
                                                                          "bias", "drivers")]
    return lines


def column_lines(ports, loads, controls, supply="{vsup}", stimulus=False, signal=False):
    """The column of one pixel; controls maps each driver input to its source value."""
    on = int(bool(stimulus))
    ac_bath = " ac 1" if signal and not stimulus else ""
    ac_stim = " ac 1" if signal and stimulus else ""
    lines = [
        f"vsup vdd 0 {supply}",
        f"vsupd vddd 0 {supply}",
        "ibias 0 ibias 1u",
        "rbias ibias 0 100meg",
        "vref vref_s 0 0.6",
        "rref vref_s vref 1k",
        f"vstim stim_s 0 dc 0{ac_stim}",
        "rstim stim_s stim 50",
        f"vbath bath0 0 dc 0{ac_bath}",
    ] + electrode(0)
    controls = dict(controls, stim_en=f"{{vsup*{on}}}")
    for name, value in controls.items():
        lines.append(f"v{name} {name}_i 0 {value}")
    for source, output, cell in DRIVERS:
        lines.append(f"xdrv_{output} {source}_i 0 0 vddd vddd {output} sky130_fd_sc_hd__{cell}")
    lines += [
        "xbias ibias nb pb pba vdd 0 bias",
        "xpreg vref t0 t0b t1 t1b t2 t2b t3 t3b vddp nb pb vdd 0 preg",
        "xprb fast fastb vpr vddp nb pb vdd 0 prbias",
        "rstub0 vddp vddp0 2",
        f"{PIXEL} {' '.join(PORTS[port] for port in ports)} pixel",
        "xline col refl pch nb vdd 0 colline",
        "xbuf col colb nb vdd 0 colbuf",
        "* estimated wire loads of the column",
        "cwrefl refl 0 30f",
        "cwcolb colb 0 30f",
        "cwnb nb 0 50f",
        "cwpb pb 0 50f",
        "* the other pixels",
    ] + load_lines(loads)
    return lines


def static_controls(code, vsup, selected=True):
    controls = {"sel0": f"{vsup * selected:g}", "pch": "0", "prst": "0", "fast": "0"}
    for bit, value in zip((3, 2, 1, 0), code_bits(code)):
        controls[f"ts{bit}"] = f"{vsup * value:g}"
    return controls


def set_code(code, vsup):
    return [f"alter vts{bit} dc={vsup * value:g}" for bit, value in zip((3, 2, 1, 0), code_bits(code))]


# SEQUENCE AFTER THE SUPPLY RAMP
# The sequencer's edges as its RTL makes them: RST_N at 90 % of the ramp, two
# synchroniser clocks, then slot 0 of frame 0. PRST is held for a frame and
# FAST then runs for four slots. SEL0 rises at the fall of clock 0 of slot 0
# and falls at the next slot's clock 0. The column's clock source crosses the
# sequencer's threshold 1 ns into each 2 ns edge, and its output bridges rise
# in 200 ps.
EDGE_DELAY = 1e-9
BRIDGE_EDGE = 200e-12


def sequence(ramp, window, code):
    """Clock edges (as numbers, halves for falling edges) at which each driver input changes."""
    release = 0.9 * ramp + EDGE_DELAY
    first = math.ceil((release - edge_time(0)) / CLOCK_PERIOD) + 2

    # The synchronised trim code leaves reset at zero and takes the pins' code
    # at the clock after slot 0 starts. Any code but zero is then a change,
    # which starts PRST's frame again at the next clock.
    trim_edge = first + 1
    hold_start = first + 2 if code != 0 else first - 1
    prst_end = hold_start + FRAME
    fast_end = prst_end + 4 * SLOT
    changes = {"prst": [(0.0, 1), (prst_end, 0)], "fast": [(0.0, 0), (prst_end, 1), (fast_end, 0)]}
    changes["sel0"] = [(0.0, 0)]
    frame = 0
    while edge_time(first + frame * FRAME + 0.5) < window:
        start = first + frame * FRAME
        changes["sel0"] += [(start + 0.5, 1), (start + SLOT, 0)]
        frame += 1
    for bit, value in zip((3, 2, 1, 0), code_bits(code)):
        changes[f"ts{bit}"] = [(0.0, 0)] + ([(trim_edge, 1)] if value else [])
    return changes


def edge_source(changes):
    """PWL at {vsup} levels for (clock edge, level) pairs; the first pair is the level at time 0."""
    points = [(0.0, changes[0][1])]
    for edge, level in changes[1:]:
        time = edge_time(edge) + EDGE_DELAY
        points += [(time, points[-1][1]), (time + BRIDGE_EDGE, level)]
    return "pwl(" + " ".join(f"{time:.9e} {{vsup*{level}}}" for time, level in points) + ")"


# RUNS
@dataclass
class Sizing:
    currents: dict  # junction: forward current (A)
    levels: dict  # pixel net: V


@dataclass
class Bench:
    where: object
    text: str
    ports: list
    transistors: list
    found: list
    loads: Loads = None
    sizings: dict = field(default_factory=dict)  # production (bool): Sizing

    def net(self, name):
        return outside(pixel_net(self.text, name), PIXEL, PORTS)

    def start(self, production, title):
        return deck_start(self.where, production, title)

    def sources(self, case, production):
        _, kind, factor = case
        sizing = self.sizings[production]
        return sources(self.found, sizing.currents, sizing.levels, kind, factor, nets=PORTS)


def echo(name, expression):
    return [f"let value = {expression}", f"echo RESULT {name} $&value >> {FIGURES}"]


def run_figures(deck, folder, name, temp=None):
    """Run a deck and read what it echoed into its figures file; with temp, check every analysis ran there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / FIGURES).unlink(missing_ok=True)
    output = ngspice.run(deck, folder, name)
    if temp is not None:
        check_temperature(output, temp)
    path = folder / FIGURES
    if not path.exists():
        raise ngspice.SimulationError(f"{name}: the run wrote no {FIGURES}")
    return ngspice.results(path.read_text())


def check_temperature(output, temp):
    temperatures = ngspice.analysis_temperatures(output)
    if any(abs(found - temp) > 1e-6 for found in temperatures):
        raise ngspice.SimulationError(f"analyses ran at {sorted(set(temperatures))} C, expected {temp} C")


def junction_nets(found):
    return sorted({net for junction in found for net in (junction.anode, junction.cathode)} - {"vss", "0"})


def sizing_control(found, nets, probes, top=PIXEL, ports=PORTS):
    """Control lines that print each junction's current, each net's level and each device figure after an op."""
    control = []
    for index, probe in enumerate(junction_probes(found, top)):
        control += echo(f"j{index}", probe)
    for index, net in enumerate(nets):
        control += echo(f"n{index}", f"v({outside(net, top, ports)})")
    for index, probe in enumerate(probes):
        control += echo(f"c{index}", probe)
    return control


def read_sizing(values, found, nets, probes):
    """The junctions' forward currents, the nets' levels and the device figures that sizing_control printed."""
    currents = {junction: single(values, f"j{index}") for index, junction in enumerate(found)}
    levels = {net: single(values, f"n{index}") for index, net in enumerate(nets)}
    if "vss" in levels or "0" in levels:
        raise NetlistError("the pixel's ground is not a level to read")
    levels.update({"vss": 0.0, "0": 0.0})
    figures = {probe: single(values, f"c{index}") for index, probe in enumerate(probes)}
    return Sizing(currents, levels), figures


def sizing_run(bench, production):
    """Operating point without extra sources at the condition's temperature and supply, code 8, row selected.

    Returns the junctions' currents with the pixel's levels, and the device
    figures that size the line loads.
    """
    where = bench.where
    vsup = PRODUCTION_VDD if production else where.vdd
    nets = junction_nets(bench.found)
    probes = line_probes(bench.transistors)
    control = [".control", "op"] + sizing_control(bench.found, nets, probes) + [".endc"]
    loads = bench.loads or Loads({}, inverters(bench.transistors))
    lines = bench.start(production, "leakage: junction currents") + column_lines(
        bench.ports, loads, static_controls(CODE, vsup)) + control
    name = "production" if production else "corner"
    folder = where.folder / "leakage" / ("sizing_" + name + ("" if bench.loads else "_unloaded"))
    values = run_figures("\n".join(lines + [".end", ""]), folder, name, PRODUCTION_TEMP if production else where.temp)
    return read_sizing(values, bench.found, nets, probes)


def case_name(case):
    label, kind, factor = case
    return label if kind is None else f"{label} x{factor:.3g}".replace("0.333", "1/3")


def folder_name(case):
    return case_name(case).replace(" ", "_").replace("/", "_")


def production_gain(bench, case, code):
    """1 kHz gain from E to COLB with STIM driven at 27 C and 1.8 V, as the production trim reads it."""
    control = [".control", "op", "ac lin 1 1000 1000"] + echo("gain", "db(abs(v(colb)/v(e0)))") + [".endc"]
    lines = bench.start(True, "leakage: production trim") + column_lines(
        bench.ports, bench.loads, static_controls(code, PRODUCTION_VDD), stimulus=True, signal=True)
    lines += bench.sources(case, True) + control
    folder = bench.where.folder / "leakage" / folder_name(case) / "trim"
    values = run_figures("\n".join(lines + [".end", ""]), folder, f"code{code}", PRODUCTION_TEMP)
    return single(values, "gain")


def corner_run(bench, case, code):
    """Gain and INV1's offset at the trim code, then the start-up's final values at code 8."""
    where = bench.where
    control = [".control", "op"] + echo("inv1", f"v({bench.net('xamp.y')}) - v({bench.net('xamp.x')})")
    control += ["ac lin 1 1000 1000"] + echo("gain", "db(abs(v(colb)/v(e0)))")
    control += set_code(CODE, where.vdd) + ["op"]
    for name, net in (("vddp", "vddp"), ("aa", bench.net("aa")), ("vpr", "vpr")):
        control += echo(f"final_{name}", f"v({net})")
    control.append(".endc")
    lines = bench.start(False, "leakage: corner") + column_lines(
        bench.ports, bench.loads, static_controls(code, where.vdd), signal=True)
    lines += bench.sources(case, False) + control
    folder = where.folder / "leakage" / folder_name(case) / "corner"
    values = run_figures("\n".join(lines + [".end", ""]), folder, "corner", where.temp)
    finals = [single(values, f"final_{name}") for name in ("vddp", "aa", "vpr")]
    return single(values, "gain"), 1000.0 * single(values, "inv1"), finals


def ramp_run(bench, case):
    aa = bench.net("aa")
    changes = sequence(startup.RAMP, startup.WINDOW, CODE)
    controls = {name: edge_source(levels) for name, levels in changes.items()}
    # no other row drives the line, so the sink holds COL at VSS between the pixel's own slots
    controls["pch"] = "0"
    saved = ["v(vddp)", f"v({aa})", "v(vpr)", "v(fast)"]
    control = [".control", "save " + " ".join(saved), f"tran 100n {startup.WINDOW:.6e}",
               "wrdata wave.txt " + " ".join(saved), ".endc"]
    lines = bench.start(False, "leakage: start-up from the supply ramp") + column_lines(
        bench.ports, bench.loads, controls, supply=f"pwl(0 0 {startup.RAMP:.6e} {{vsup}})")
    lines += bench.sources(case, False) + control
    folder = bench.where.folder / "leakage" / folder_name(case) / "ramp"
    check_temperature(ngspice.run("\n".join(lines + [".end", ""]), folder, "ramp"), bench.where.temp)
    return measure.read_wrdata(folder / "wave.txt", ["vddp", "aa", "vpr", "fast"])


def ready_time(wave, finals):
    """Start-up as the startup bench judges it: VDDP within 1 %, AA and VPR within 5 mV."""
    tolerances = [startup.VDDP_TOLERANCE * finals[0], startup.AA_TOLERANCE, startup.VPR_TOLERANCE]
    traces = []
    for name, final, tolerance in zip(("vddp", "aa", "vpr"), finals, tolerances):
        instants, values = startup.clock_samples(wave["scale"], wave[name])
        traces.append((name, values, final, tolerance))
    try:
        ready, last = measure.latest_settling(instants, traces)
        return ready, f"ready is set by {last}"
    except measure.NotSettled as error:
        # the window is longer than the limit, so this figure fails the row
        return startup.WINDOW, f"note: {error} at {startup.WINDOW * 1e6:.0f} us"


@dataclass
class CaseResult:
    case: tuple
    code: int
    gain_db: float
    inv1_mv: float
    ready_us: float
    fast_end_us: float
    notes: list


def run_case(bench, case):
    search = find_code(lambda code: production_gain(bench, case, code), rising=GAIN_RISES_WITH_CODE)
    notes = [] if search.in_range else [f"note: {search.note}"]
    gain, inv1, finals = corner_run(bench, case, search.code)
    wave = ramp_run(bench, case)
    ready, note = ready_time(wave, finals)
    ends = measure.crossings(wave["scale"], wave["fast"], 0.5 * bench.where.vdd, rising=False)
    if not ends:
        raise ngspice.SimulationError(f"{case_name(case)}: FAST never ended within the window")
    return CaseResult(case, search.code, gain, inv1, 1e6 * ready, 1e6 * ends[0], notes + [note])


def main():
    where = corner()
    text = open(where.netlist).read()
    transistors, wiring = pixel_devices(text)
    bench = Bench(where, text, pixel_ports(text), transistors, junctions(transistors))
    pairs = inverters(transistors)
    if not pairs:
        raise NetlistError("the pixel has no inverter on VDDP to copy as the other pixels' load")

    # SIZING
    # The junctions' currents are read without the extra sources at code 8,
    # with PRST and FAST deasserted and the row selected: once at 27 C and
    # 1.8 V for the trim and once at the corner's temperature and supply for
    # the rest. Each source keeps its value at every code and through the
    # start-up ramp. The line loads are sized by a first run at the corner.
    _, figures = sizing_run(bench, production=False)
    bench.loads = Loads(line_capacitance(transistors, wiring, figures), pairs)
    for line in LINES:
        farad = sum(value for (name, _), value in bench.loads.capacitance.items() if name == line)
        print(f"one pixel's load on {line}: {farad * 1e15:.2f} fF")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {production: pool.submit(sizing_run, bench, production) for production in (True, False)}
        bench.sizings = {production: run.result()[0] for production, run in runs.items()}

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(lambda case: run_case(bench, case), CASES))

    for result in results:
        print(f"case {case_name(result.case)}")
        for note in result.notes:
            print(note)
        report("trim_code", result.code)
        report("gain_1k_db", result.gain_db)
        report("ready_us", result.ready_us)
        report("inv1_offset_mv", result.inv1_mv)
        report("fast_end_us", result.fast_end_us)


if __name__ == "__main__":
    main()
