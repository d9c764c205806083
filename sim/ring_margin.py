"""Small-signal margins of the ring, its replica bias loop and the spread of VBP."""

import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import numpy

from sim import measure, spice

STAGES = 4
STAGE_LAG = 45.0
PARENTS = (spice.ROOT / "blocks" / "errant_vco.sp",)

# at the lowest frequency the phase before the crossing must be near zero, or the loop has the wrong sign
START_PHASE_LIMIT = 45.0


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.start_file())
    return folder


def unseeded_header(header):
    """The corner's header without its seed option, so that setseed alone picks each draw."""
    lines = Path(header).read_text().splitlines()
    kept = [line for line in lines if not line.lower().lstrip().startswith(".option seed")]
    if len(kept) == len(lines):
        raise spice.SimulationError(f"{header} holds no seed option")
    return "\n".join(kept) + "\n"


def number(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


OUTPUTS = ("results.txt", "ring_ac.txt", "replica_ac.txt", "nodes.ic")


def run(deck, folder, found, params, nodeset="", files=None):
    """Run a committed deck in folder with the corner, the presets and a nodeset, and return the text of the
    results.txt that its echo lines wrote. Files left from an earlier run are removed first."""
    folder = prepare(folder)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    (folder / "header.inc").write_text(unseeded_header(found["header"]))
    includes = [folder / "header.inc", found["netlist"], *PARENTS]
    (folder / "corner.inc").write_text("".join(f'.include "{Path(path).resolve()}"\n' for path in includes))
    (folder / "preset.inc").write_text("".join(f".param {key}={number(value)}\n" for key, value in params.items()))
    (folder / "nodeset.inc").write_text(nodeset)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    log = folder / f"{Path(deck).stem}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    spice.checked(Path(deck), log, done.returncode)
    results = folder / "results.txt"
    if not results.exists():
        raise spice.SimulationError(f"{deck} wrote no results in {folder}")
    return results.read_text()


def open_replica(netlist, cell="errant_replica_bias", net="VBN", sense="VBN_SENSE"):
    """The replica subcircuit with its loop opened at net, as cell + "_open" with sense as a last port.

    Every device gate on net moves to sense, and the drains that drive net stay on it, so the amplifier
    output and the tail gates can be joined through a break. A device whose drain or source also sits on
    net (a diode) stays whole. No gate to move, or net on a subcircuit call, raises."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line.strip() + " ", re.I)), None)
    if start is None:
        raise spice.SimulationError(f"the netlist holds no subcircuit {cell}")
    ports = lines[start].split()[2:]
    if net.upper() not in (port.upper() for port in ports):
        raise spice.SimulationError(f"{cell} has no port {net}")
    body, moved = [], 0
    for line in lines[start + 1:]:
        if line.strip().lower().startswith(".ends"):
            break
        words = line.split()
        if words and words[0][0] in "NnMm" and len(words) > 4:
            drain, gate, source = (word.upper() for word in words[1:4])
            if gate == net.upper() and net.upper() not in (drain, source):
                words[2] = sense
                moved += 1
                line = " ".join(words)
        elif words and words[0][0] in "Xx" and net.upper() in (word.upper() for word in words[1:]):
            raise spice.SimulationError(f"{net} reaches subcircuit call {words[0]} in {cell}, so its gates are unknown")
        body.append(line)
    else:
        raise spice.SimulationError(f"{cell} has no .ends")
    if not moved:
        raise spice.SimulationError(f"no device gate sits on {net} in {cell}")
    return "\n".join([f".subckt {cell}_open {' '.join(ports)} {sense}", *body, f".ends {cell}_open"]) + "\n"


def nodeset(text, skip=()):
    """.nodeset lines from the .ic lines that wrnodev wrote, less the nodes named in skip."""
    skip = {name.lower() for name in skip}
    found = []
    for line in text.splitlines():
        matched = re.match(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line, re.I)
        if matched and matched.group(1).lower() not in skip:
            found.append(f".nodeset v({matched.group(1)}) = {matched.group(2)}")
    if not found:
        raise spice.SimulationError("the operating point wrote no node voltage")
    return "\n".join(found) + "\n"


def echoed(text, tag, count):
    """The lines of the log that start with tag, each as a list of count numbers. An unreadable line raises."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise spice.SimulationError(f"unreadable line: {line.strip()}") from None
        if len(row) != count or not all(math.isfinite(value) for value in row):
            raise spice.SimulationError(f"{tag} line without {count} finite numbers: {line.strip()}")
        rows.append(row)
    return rows


def read_sweeps(path, names, count):
    """The sweeps that wrdata appended to path, count of them: a list of (frequency, {name: complex array}).

    Every sweep must hold a header of frequency and each complex vector in names (a real and an imaginary
    column each), and at least two rising frequencies."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    header = ["frequency"] + [name for name in names for _ in range(2)]
    sweeps, rows = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            if words != header:
                raise spice.SimulationError(f"{path}: columns {words}, not {header}")
            rows = []
            sweeps.append(rows)
            continue
        if rows is None:
            raise spice.SimulationError(f"{path}: data before a header")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise spice.SimulationError(f"{path}: unreadable line {line.strip()}") from None
        if len(values) != len(header):
            raise spice.SimulationError(f"{path}: {len(values)} columns in {line.strip()}")
        rows.append(values)
    if len(sweeps) != count:
        raise spice.SimulationError(f"{path}: {len(sweeps)} sweeps, {count} expected")
    result = []
    for rows in sweeps:
        table = numpy.array(rows, dtype=float)
        if table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
            raise spice.SimulationError(f"{path}: a sweep with fewer than two finite, rising points")
        vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
        result.append((table[:, 0], vectors))
    return result


def _sweep(frequency, loop):
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and loop gain must be one-dimensional, of equal length, two points or more")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(loop))):
        raise measure.MeasureError("a frequency or loop gain is not finite")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise measure.MeasureError("frequencies must be positive and rise")
    if numpy.any(loop == 0):
        raise measure.MeasureError("a loop gain of zero has no phase")
    return frequency, loop


def stage_point(frequency, loop, stages=STAGES, lag=STAGE_LAG):
    """Frequency at which each stage lags by lag degrees, and the loop gain magnitude there.

    loop is the differential loop gain with the crossing's sign, negative at low frequency. Its phase
    before the crossing (of -loop) is unwrapped from the lowest frequency, where it must lie within
    START_PHASE_LIMIT of zero, and the stages * lag point is interpolated linearly in log frequency."""
    frequency, loop = _sweep(frequency, loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(-loop)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise measure.MeasureError(f"phase {phase[0]:.1f} degrees at the lowest frequency: the loop has the wrong sign or the sweep starts too high")
    target = -stages * lag
    below = numpy.nonzero(phase <= target)[0]
    if below.size == 0:
        raise measure.MeasureError(f"the phase does not reach {target:.0f} degrees in the sweep")
    index = int(below[0])
    if index == 0:
        raise measure.MeasureError(f"the phase is past {target:.0f} degrees at the lowest frequency")
    logs = numpy.log(frequency)
    share = (target - phase[index - 1]) / (phase[index] - phase[index - 1])
    point = logs[index - 1] + share * (logs[index] - logs[index - 1])

    # magnitude from a parabola through three points, as a line leaves up to 1% at 12 points a decade
    first = min(max(index - 1, 0), len(logs) - 3) if len(logs) >= 3 else 0
    picked = slice(first, first + min(3, len(logs)))
    fit = numpy.polyfit(logs[picked], numpy.log(numpy.abs(loop[picked])), min(2, len(logs) - 1))
    return math.exp(point), math.exp(numpy.polyval(fit, point))


def phase_margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency of a loop gain that is positive at low frequency.

    The phase is unwrapped from the lowest frequency, where it must lie within START_PHASE_LIMIT of zero and
    the magnitude above one, and the first fall through unity is interpolated in log frequency and log
    magnitude. A loop that never falls to unity in the sweep raises."""
    frequency, loop = _sweep(frequency, loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise measure.MeasureError(f"phase {phase[0]:.1f} degrees at the lowest frequency: the loop has the wrong sign")
    magnitude = numpy.log(numpy.abs(loop))
    if magnitude[0] <= 0:
        raise measure.MeasureError("the loop gain is below one at the lowest frequency")
    below = numpy.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise measure.MeasureError("the loop gain does not fall to one in the sweep")
    index = int(below[0])
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logs = numpy.log(frequency)
    unity = math.exp(logs[index - 1] + share * (logs[index] - logs[index - 1]))
    return 180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1]), unity


def peak(frequency, loop):
    """Largest loop gain magnitude over the sweep, and its frequency."""
    frequency, loop = _sweep(frequency, loop)
    index = int(numpy.argmax(numpy.abs(loop)))
    return float(abs(loop[index])), float(frequency[index])


def worst(cases, name, largest=False):
    """The case (a dict) with the lowest value under name, or the highest with largest; the first on a tie."""
    cases = list(cases)
    if not cases:
        raise measure.MeasureError(f"no case to pick the worst {name} from")
    values = [case.get(name) for case in cases]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasureError(f"every case needs a finite {name}")
    pick = max(values) if largest else min(values)
    return cases[values.index(pick)]


def spread(values):
    """Lowest, highest and sample sigma of the seeds' values."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("need two finite values or more")
    return min(values), max(values), statistics.stdev(values)


def band_of(bits):
    """Band number from its bits, most significant first."""
    if any(bit not in (0, 1) for bit in bits):
        raise measure.MeasureError(f"band bits {bits} are not 0 or 1")
    return sum(int(bit) << position for position, bit in enumerate(reversed(bits)))
