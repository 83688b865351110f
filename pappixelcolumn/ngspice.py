import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines that mean a run cannot be trusted, whatever ngspice returns.
FATAL = re.compile(
    r"^(Error|ERROR)\b|error:|Fatal|no such vector|measure .* failed|"
    r"doAnalyses: TRAN:  Timestep too small|singular matrix|simulation\(s\) aborted|"
    r"could not find a valid modelname|unknown subckt|Unable to find definition|"
    r"Unable to open input file|mismatched XSPICE/co-simulator",
    re.MULTILINE,
)

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name, inputs=()):
    """Run one ngspice deck in batch mode and return its output.

    inputs are files copied into the run folder first, for a deck that names
    them relative to it. ngspice lower-cases a d_cosim model's sim_args, so the
    compiled sequencer is passed by a bare lower-case file name.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for source in inputs:
        shutil.copy(source, folder / Path(source).name)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"

    # A co-simulator that failed to load can leave ngspice waiting for ever,
    # so the log is read while the run goes on.
    with open(log, "w") as handle:
        process = subprocess.Popen(
            ["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment
        )
        while True:
            try:
                process.wait(timeout=2)
                break
            except subprocess.TimeoutExpired:
                fatal = FATAL.search(log.read_text(errors="replace"))
                if fatal:
                    process.kill()
                    process.wait()
                    raise SimulationError(f"{name}: {fatal.group(0)!r} in {log}") from None
    output = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    fatal = FATAL.search(output)
    if fatal:
        raise SimulationError(f"{name}: {fatal.group(0)!r} in {log}")
    return output


def results(output, names=None):
    """Collect the 'RESULT name value' lines that a deck echoes."""
    found = {}
    for name, text in RESULT.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"result {name} is not a number: {text!r}") from None
        found.setdefault(name, []).append(value)
    for name in names or ():
        if name not in found:
            raise SimulationError(f"the run printed no result {name}")
    return found


def analysis_temperatures(output):
    """Temperatures (C) of the analyses in a log, in the order they ran."""
    try:
        found = [float(text) for text in TEMPERATURE.findall(output)]
    except ValueError:
        raise SimulationError("an analysis temperature in the log is not a number") from None
    if not found:
        raise SimulationError("the log names no analysis temperature")
    return found
