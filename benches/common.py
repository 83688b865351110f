import functools
import os
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pappixelcolumn import ngspice  # noqa: E402
from pappixelcolumn.trim import find_code  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ROWS = range(8)
SEQUENCER = ROOT / "build" / "rtl" / "seq.vvp"  # copied into each whole-column run folder

# Blocks that the signoff netlist does not carry; the pixel comes from it.
OTHER_BLOCKS = ["prbias", "colline", "colbuf", "scamp", "preg", "bias", "drivers"]

# Gain rises with VDDP, which rises with the trim code.
GAIN_RISES_WITH_CODE = True

# production test conditions of the trim
PRODUCTION_TEMP = 27.0
PRODUCTION_VDD = 1.8


@dataclass
class Corner:
    name: str
    header: str
    netlist: str
    folder: Path
    vdd: float
    temp: float
    sample: int | None
    column: Path = ROOT / "blocks" / "column.spice"
    pixel: Path | None = None  # schematic pixel, where the netlist does not define it
    strip_rows: tuple = ()  # rows whose pixels are the strip's XPIX0 to XPIX3


STRIP_INSTANCE = "xstrip"  # the strip inside the column, where it replaces pixels


def corner():
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            sample=int(seed) if seed.isdigit() else None,
        )
    except KeyError as missing:
        sys.exit(f"{missing} is not set: this bench runs under signoff")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# NETS INSIDE THE PIXEL
class NetlistError(ValueError):
    pass


@dataclass
class Subckt:
    ports: list
    instances: dict = field(default_factory=dict)  # name: (subckt, nodes)
    words: set = field(default_factory=set)  # every net, and some model names and values


@functools.lru_cache(maxsize=8)
def subckts(text):
    """Ports, instances and words of every subckt in a netlist, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r";|\$ ", line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found = {}
    stack = []
    for line in lines:
        words = [word for word in re.split(r"\s*\S+\s*=", line, maxsplit=1)[0].split() if word != "params:"]
        if not words:
            continue
        if words[0] == ".subckt":
            stack.append(Subckt(ports=words[2:], words=set(words[2:])))
            found[words[1]] = stack[-1]
        elif words[0] == ".ends" and stack:
            stack.pop()
        elif stack and not words[0].startswith("."):
            stack[-1].words.update(words[1:])
            if words[0].startswith("x"):
                stack[-1].instances[words[0]] = (words[-1], words[1:-1])
    return found


def _resolve(cells, cell, path):
    """ngspice's names along path below cell, or None where the net is absent."""
    here = cells[cell]
    if len(path) > 1 and path[0] in here.instances:
        child, nodes = here.instances[path[0]]
        below = _resolve(cells, child, path[1:]) if child in cells else None
        if below is not None:
            ports = cells[child].ports
            # a port of the child is known by the parent's net
            if len(below) == 1 and below[0] in ports and len(nodes) == len(ports):
                return [nodes[ports.index(below[0])]]
            return [path[0]] + below
    flat = "_".join(path)
    return [flat] if flat in here.words else None


def pixel_net(netlist, net, strip_pixel=None):
    """ngspice's name of a pixel's inner net below the pixel instance.

    net is the schematic's path (aa, xamp.y), and netlist the text in use. An
    extracted pixel is flat and names the net xamp_y. With strip_pixel the name
    is below the strip instead, for its pixel XPIX<strip_pixel>.
    """
    cell = "pixel" if strip_pixel is None else "strip"
    path = net.lower() if strip_pixel is None else f"xpix{strip_pixel}.{net.lower()}"
    cells = subckts(netlist)
    if cell not in cells:
        raise NetlistError(f"the netlist defines no subckt {cell}")
    found = _resolve(cells, cell, path.split("."))
    if found is None:
        raise NetlistError(f"subckt {cell} has no net {path}, nor {path.replace('.', '_')} as when flat")
    return ".".join(found)


def netlist_text(where):
    paths = [where.netlist] + ([where.pixel] if where.pixel else [])
    return "\n".join(Path(path).read_text() for path in paths)


def row_net(where, row, net, top="xcol"):
    """Probe of a net inside the pixel of a row, from the column's instance top."""
    text = netlist_text(where)
    if row in where.strip_rows:
        return f"{top}.{STRIP_INSTANCE}.{pixel_net(text, net, strip_pixel=row)}"
    return f"{top}.xpix{row}.{pixel_net(text, net)}"


# DECK PIECES
def preamble(where, production, noise=False):
    """Models and cells; production trims at 27 C and 1.8 V with the corner's process.

    KLU solves these circuits about twice as fast as the default solver, but it
    breaks .noise, so a deck with a noise analysis keeps the default.
    """
    # The pseudo-resistors are about 1e11 Ohm: at the default gmin of 1e-12 S the
    # simulator, not the circuit, would set INV1's bias.
    solver = "" if noise else " klu"
    lines = [f"* {where.name}", f".include {where.header}", f".option gmin=1e-15{solver}"]
    if production:
        # the last .temp card wins in ngspice, so this overrides the header's
        lines += [f".temp {PRODUCTION_TEMP:g}", f".param vsup={PRODUCTION_VDD:g}"]
    else:
        lines += [f".param vsup={where.vdd}"]
    lines.append(f".include {where.netlist}")
    if where.pixel:
        lines.append(f".include {where.pixel}")
    lines += [f".include {ROOT}/build/netlist/{block}.spice" for block in OTHER_BLOCKS]
    lines.append(f".include {where.column}")
    return lines


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def electrode(row):
    """10 kOhm in series with 1 nF parallel to 100 MOhm, from the bath node to E.

    Noiseless: the chain's noise is the pixel's and the buffer's, and the
    electrode's own is reported apart.
    """
    return [
        f"rel{row} bath{row} ea{row} 10k noisy=0",
        f"cel{row} ea{row} e{row} 1n",
        f"rlk{row} ea{row} e{row} 100meg noisy=0",
    ]


# COL drive for the buffer's input-range sweep
# Every deck of a sample carries it, so that the trim and the measurement see one
# mismatch draw. Off, it draws under a picoampere from the line. Its ramp runs
# only in a transient, from 0 V to the supply and back.
COLUMN_DRIVE_OFF = "1e12"
COLUMN_DRIVE_ON = "1k"
COLUMN_RAMP_TIME = 10e-3
NO_ROW = 8


def static_column(code, stimulus, gain_code=2):
    """The column with its driver inputs held: row select by the parameter row.

    With stimulus the AC input is on STIM with STIM_EN set, otherwise on every
    electrode's bath. Row NO_ROW deselects every row, and rcoldrive at
    COLUMN_DRIVE_ON hands COL to the source vcoldrive.
    """
    t3, t2, t1, t0 = code_bits(code)
    gain1, gain0 = (gain_code >> 1) & 1, gain_code & 1
    on = int(bool(stimulus))
    lines = [
        f".param row=0 acel={1 - on} acstim={on} stimon={on} rcoldrive={COLUMN_DRIVE_OFF}",
        "vsup vdd 0 {vsup}",
        "vsupd vddd 0 {vsup}",
        "ibias 0 ibias 1u",
        "rbias ibias 0 100meg",
        "vref vref_s 0 0.6",
        "rref vref_s vref 1k",
        "vstim stim_s 0 dc 0 ac {acstim}",
        "rstim stim_s stim 50",
        "vstimen stim_en 0 {vsup*stimon}",
        f"vgain1 gain1 0 {{vsup*{gain1}}}",
        f"vgain0 gain0 0 {{vsup*{gain0}}}",
    ]
    for row in ROWS:
        lines += [f"vel{row} bath{row} 0 dc 0 ac {{acel}}"] + electrode(row)
        lines.append(f"vsel{row} sel{row}_i 0 {{vsup*(row=={row})}}")
    # AZ held asserted gives the scamp's summing nodes their DC path
    lines.append("vaz az_i 0 {vsup}")
    for name in ["pch", "prst", "fast", "amp", "smp", "row2", "row1", "row0", "frame"]:
        lines.append(f"v{name} {name}_i 0 0")
    for bit, value in zip((3, 2, 1, 0), (t3, t2, t1, t0)):
        lines.append(f"vts{bit} ts{bit}_i 0 {{vsup*{value}}}")
    lines += [
        "coutp outp 0 2p",
        "coutn outn 0 2p",
        "xcol e0 e1 e2 e3 e4 e5 e6 e7 stim stim_en vref ibias gain1 gain0",
        "+ outp outn smp row2 row1 row0 frame vdd vddd 0",
        "+ sel7_i sel6_i sel5_i sel4_i sel3_i sel2_i sel1_i sel0_i pch_i prst_i fast_i az_i amp_i smp_i",
        "+ ts3_i ts2_i ts1_i ts0_i row2_i row1_i row0_i frame_i column",
        f"vcoldrive coldrive_s 0 dc 0 pwl(0 0 {COLUMN_RAMP_TIME:g} {{vsup}} {2 * COLUMN_RAMP_TIME:g} 0)",
        "rcoldrive coldrive_s xcol.col {rcoldrive} noisy=0",
    ]
    return lines


# PRODUCTION TRIM
def production_gain(where, code, offsets=None, frequency=1000.0):
    """Median over the rows of the 1 kHz gain, STIM driven, at 27 C and 1.8 V.

    One operating point serves all rows: each row's gain is its pixel's own gain
    from E to its anti-alias node times the gain of the selected row's follower
    and the column buffer. The followers differ between rows only by mismatch,
    and an operating point for every row would make the trim search eight times
    slower. The chain's measurement at the corner takes every row on its own.

    offsets, a dict, receives COLB - REFL (V) with row 0 selected under the code.
    Another frequency reads the same chain there instead of at 1 kHz.
    """
    aa = {row: row_net(where, row, "aa") for row in ROWS}
    control = [
        ".control",
        "op",
        "let offset = v(xcol.colb) - v(xcol.refl)",
        "echo RESULT colb_refl $&offset",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let tail = abs(v(xcol.colb)/v({aa[0]}))",
    ]
    for row in ROWS:
        control += [
            f"let gain = db(abs(v({aa[row]})/v(e{row})) * tail)",
            "echo RESULT gain $&gain",
        ]
    control.append(".endc")
    lines = preamble(where, production=True) + static_column(code, stimulus=True)
    deck = "\n".join(["* production trim measurement"] + lines + control + [".end", ""])
    name = f"code{code}" if frequency == 1000.0 else f"code{code}_{frequency:g}hz"
    output = ngspice.run(deck, where.folder / "trim", name)
    found = ngspice.results(output, ["gain", "colb_refl"])
    gains = found["gain"]
    if len(gains) != len(ROWS):
        raise ngspice.SimulationError(f"code {code}: {len(gains)} row gains instead of {len(ROWS)}")
    if len(found["colb_refl"]) != 1:
        raise ngspice.SimulationError(f"code {code}: {len(found['colb_refl'])} operating points instead of 1")
    if offsets is not None:
        offsets[code] = found["colb_refl"][0]
    return statistics.median(gains)


def trim(where, offsets=None):
    """The production search, at 27 C and 1.8 V with the corner's process."""
    return find_code(lambda code: production_gain(where, code, offsets), rising=GAIN_RISES_WITH_CODE)


# WHOLE COLUMN WITH ITS SEQUENCER
CLOCK_PERIOD = 1 / 1.4848e6
SLOT = 16
FRAME = 8 * SLOT
RELEASE = 2e-6  # RST_N rises here when the supply is on from the start
FIRST_SLOT_EDGE = 5  # clock edge that starts slot 0, after the reset synchroniser


def edge_time(edge):
    return CLOCK_PERIOD / 2 + edge * CLOCK_PERIOD


def pin_source(name, level, changes):
    """A pin held at level (0 or 1) that moves at each (time, level) of changes."""
    if not changes:
        return f"{name} {{vsup*{level}}}"
    points = [(0.0, level)]
    for time, changed in changes:
        points += [(time, points[-1][1]), (time + 2e-9, changed)]
    wave = " ".join(f"{time:.9e} {{vsup*{value}}}" for time, value in points)
    return f"{name} pwl({wave})"


def whole_column(where, code, gain_code, electrode_sources, ramp=None, gain_changes=(), trim_changes=(),
                 stimulus=None):
    """The macro with its sequencer, fed as on the tester.

    electrode_sources holds one source line for each bath node. With ramp (a
    time), the supplies rise from zero over that time and RST_N follows at 90 %.
    gain_changes and trim_changes hold (time, code) pairs at which the gain or
    trim pins move on from gain_code or code. With stimulus (a source value such
    as sin(0 1e-4 1k)), STIM carries it and STIM_EN is set from the start. The
    deck is run with ngspice.run(..., inputs=[SEQUENCER]).
    """
    bits = code_bits(code)
    if ramp is None:
        supply = "{vsup}"
        reset = f"pwl(0 {{vsup}} 10n {{vsup}} 12n 0 {RELEASE:.6e} 0 {RELEASE + 2e-9:.6e} {{vsup}})"
    else:
        supply = f"pwl(0 0 {ramp:.6e} {{vsup}})"
        reset = f"pwl(0 0 {0.9 * ramp:.6e} 0 {0.9 * ramp + 2e-9:.6e} {{vsup}})"
    half = CLOCK_PERIOD / 2
    lines = preamble(where, production=False) + [
        f".include {ROOT}/blocks/pappixelcolumn.spice",
        f'.model seq_cosim d_cosim simulation="ivlng" sim_args=["{SEQUENCER.name}"]',
        f"vsup vdd 0 {supply}",
        f"vsupd vddd 0 {supply}",
        "ibias 0 ibias 1u",
        "rbias ibias 0 100meg",
        "vref vref_s 0 0.6",
        "rref vref_s vref 1k",
        f"vstim stim_s 0 {stimulus or 0}",
        "rstim stim_s stim 50",
        f"vstimen stim_en_s 0 {'{vsup}' if stimulus else 0}",
        "rstimen stim_en_s stim_en 50",
        f"vclk clk_s 0 pulse(0 {{vsup}} {half:.6e} 2n 2n {half - 2e-9:.6e} {CLOCK_PERIOD:.6e})",
        "rclk clk_s clk 50",
        f"vrst rst_s 0 {reset}",
        "rrst rst_s rst_n 50",
    ]
    for bit, value in zip((3, 2, 1, 0), bits):
        changes = [(time, code_bits(changed)[3 - bit]) for time, changed in trim_changes]
        lines += [pin_source(f"vtrim{bit} trim{bit}_s 0", value, changes), f"rtrim{bit} trim{bit}_s trim{bit} 50"]
    for bit in (1, 0):
        changes = [(time, (changed >> bit) & 1) for time, changed in gain_changes]
        level = (gain_code >> bit) & 1
        lines += [pin_source(f"vgain{bit} gain{bit}_s 0", level, changes), f"rgain{bit} gain{bit}_s gain{bit} 50"]
    lines += electrode_sources
    for row in ROWS:
        lines += electrode(row)
    lines += [
        "* ADC sampling array: 2 pF on each output, connected while SMP is high",
        "xsmpb smp 0 0 vddd vddd smpb sky130_fd_sc_hd__inv_2",
        "xadcpn outp smp adcp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "xadcpp outp smpb adcp vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15",
        "xadcnn outn smp adcn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "xadcnp outn smpb adcn vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15",
        "cadcp adcp 0 2p",
        "cadcn adcn 0 2p",
        "xdut e0 e1 e2 e3 e4 e5 e6 e7 stim stim_en vref ibias trim3 trim2 trim1 trim0",
        "+ gain1 gain0 clk rst_n outp outn smp row2 row1 row0 frame vdd vddd 0 pappixelcolumn",
    ]
    return lines
