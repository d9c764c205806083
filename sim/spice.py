"""Running ngspice from the benches and reading back what it wrote."""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

# ngspice can end with exit code 0 after an abort, so the log decides
FATAL = re.compile(
    r"timestep too small|simulation\(s\) aborted|^\s*error\b|^\s*fatal\b|error on line|"
    r"unknown subckt|could not find|no such vector|unable to open|undefined parameter|"
    r"too (few|many) parameters|is not a valid .* line",
    re.I | re.M,
)


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def kit_models():
    """The kit's compiled BSIM-CMG model, found under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    return path


def start_file():
    """The .spiceinit of a run folder: one thread, the kit's models."""
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {kit_models()}\n"


def corner():
    """The corner that signoff hands a command bench, as a dict."""
    try:
        names = ("corner", "process", "vdd", "temp", "header", "netlist", "dir")
        found = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    for name in ("rscale", "cscale", "cwire", "sigma_vt"):
        found[name] = float(os.environ.get(f"SIGNOFF_{name.upper()}", "nan"))
    found["dir"] = Path(found["dir"])
    return found


def run(deck, folder, name):
    """Run one deck in batch mode, one thread, and return its log text. Any sign of a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    source.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    return checked(source, log, done.returncode)


def checked(source, log, returncode):
    """The log text of a finished run of source; an error line, a non-zero exit or a log without ngspice's end raises."""
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {returncode}"
        raise SimulationError(f"{source}: {detail}")
    if "ngspice-" not in text or " done" not in text:
        raise SimulationError(f"{source}: ngspice did not finish (see {log})")
    return text


def measures(text):
    """The values that .meas and print wrote as 'name = number'. A failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", text)
    if failed:
        raise SimulationError(f"measure {''.join(failed[0])} failed")
    values = {}
    for key, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text):
        values[key.lower()] = float(number)
    return values


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: time, then each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as stream:
        header = stream.readline().split()
        table = numpy.loadtxt(stream, ndmin=2)
    if table.shape[0] < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    if len(header) != len(names) + 1 or table.shape[1] != len(header):
        raise SimulationError(f"{path}: columns {header} do not match {names}")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, "quit", ".endc"])
