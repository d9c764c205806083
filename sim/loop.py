"""Running the committed loop decks: the run folder's includes, the runs and their retries."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from sim import spice

REF_HZ = 250e6
PERIOD = 1 / REF_HZ
BENCHES = spice.ROOT / "benches"


@dataclass
class Start:
    """The preset state that a loop run starts from."""

    divide: int = 19
    band: int = 8
    icode: int = 16
    vctrl: float = 0.30
    vz: float = None
    step: float = 400e-12
    step_cycle: int = 4
    cycles: int = 100
    first_edge: float = 4e-9
    seed: int = None
    vco_ghz: list = field(default_factory=list)
    vco_volts: list = field(default_factory=list)

    @property
    def stop(self):
        return self.first_edge + self.cycles * PERIOD

    @property
    def release(self):
        return self.first_edge - PERIOD / 2

    @property
    def step_time(self):
        return self.first_edge + (self.step_cycle - 0.5) * PERIOD

    def ring_hz(self, vctrl):
        """The table's frequency, interpolated as the ring table does."""
        if len(self.vco_volts) < 2 or len(self.vco_volts) != len(self.vco_ghz):
            raise ValueError("the ring table needs two points or more")
        order = numpy.argsort(self.vco_volts)
        volts = numpy.asarray(self.vco_volts, dtype=float)[order]
        hertz = numpy.asarray(self.vco_ghz, dtype=float)[order] * 1e9
        return float(numpy.interp(vctrl, volts, hertz))

    def phase(self, lag=0.0):
        """Initial FB phase, in cycles, that puts an FB edge at first_edge + lag at the preset VCTRL."""
        return -(self.first_edge + lag) * self.ring_hz(self.vctrl) / self.divide


def filter_capacitors():
    """C1 and C2 of errant_filter in farads before cscale, read from the block."""
    text = (spice.ROOT / "blocks" / "errant_filter.sp").read_text()
    found = {}
    for name in ("C1", "C2"):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)p\*cscale\}}", text)
        if not match:
            raise spice.SimulationError(f"errant_filter.sp: no {name} of the form {{Np*cscale}}")
        found[name] = float(match.group(1)) * 1e-12
    return found["C1"], found["C2"]


def ring_table(start, vdd, pushing_ghz_per_v=0.0):
    """The ring's fitted table as FB GHz against VDD - VCTRL, for loop_feedback.inc, with the supply pushing at fixed VDD - VCTRL."""
    order = numpy.argsort(start.vco_volts)[::-1]
    pairs = ", ".join(f"{vdd - start.vco_volts[i]:.6f}, {start.vco_ghz[i] / start.divide:.9g}" for i in order)
    return "\n".join([
        "* ring frequency over N in GHz against VDD - VCTRL, fitted at this corner",
        ".subckt ring_table VCTRL VDD GHZ",
        f"Bghz GHZ 0 v=pwl(v(VDD)-v(VCTRL), {pairs})+{pushing_ghz_per_v / start.divide:.9g}*(v(VDD)-{vdd})",
        ".ends ring_table",
        "",
    ])


def _number(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def pump_conditions(nodes, prefix=""):
    """.ic lines for the pump's and the bias generator's nodes from a pump operating point's .ic file.

    The slaving amplifier integrates on 6 pF and takes about 150 ns to settle from zero, so every loop deck
    that starts from uic starts the pump and bias here. prefix places them inside a parent (xtop.)."""
    lines = [line for line in Path(nodes).read_text().splitlines() if line.startswith((".ic v(xcp.", ".ic v(xbias.", ".ic v(iref)"))]
    if not lines:
        raise spice.SimulationError(f"{nodes} holds no pump node voltage")
    return "".join(line.replace(".ic v(", f".ic v({prefix}", 1) + "\n" for line in lines)


# the bias generator's ring load path, whose devices and nodes are named vt_ and vbp_
RING_BIAS = re.compile(r"(?i)^[nrc](?:w_)?(?:vt|vbp)_")


def lean_bias(netlist):
    """errant_bias_lean: errant_bias from the netlist with its ring load path taken out, for decks whose ring is behavioural.

    Mismatch is drawn in instance order, so each device of that path leaves a resistor from VSS to VSS that
    draws its one number, and the pump and detector after the bias draw what they draw with the whole
    generator. VBP is held by a resistor. The reference current, the ladder and the enables stay as they are."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+errant_bias\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise spice.SimulationError(f"{netlist} holds no errant_bias subcircuit")
    lines, draws = [], 0
    for line in found.group(0).splitlines():
        name = line.split()[0] if line.strip() else ""
        if not RING_BIAS.match(name) and name.lower() not in ("rvt", "rvt_push", "rvbp", "cvbp"):
            lines.append(line)
            continue
        if line.count("agauss(") > 1:
            raise spice.SimulationError(f"{netlist}: {name} draws more than one number")
        if "agauss(" in line:
            lines.append(f"R{name}_draw VSS VSS {{1+0*agauss(0,sigma_vt,1)}}")
            draws += 1
    body = "\n".join(lines)
    kept = [line for line in lines[1:] if line.strip() and not line.lstrip().startswith(("*", "+", ".")) and "_draw VSS VSS " not in line]
    used = sorted({token for line in kept for token in line.split("$")[0].split()[1:] if re.match(r"(?i)^(?:vt|vbp)_", token)})
    if not draws or used:
        raise spice.SimulationError(f"{netlist}: the ring load path of errant_bias did not come out whole ({', '.join(used) or 'no device'})")
    body = re.sub(r"(?im)^\.subckt\s+errant_bias\s", ".subckt errant_bias_lean ", body, count=1)
    body = re.sub(r"(?im)^\.ends\b.*$", "Rvbp_hold VBP VSS 1meg\n.ends errant_bias_lean", body)
    return body + "\n"


def _prepared(deck, folder, found, params, seed=None, table=None, parents=(), initial=None, prefix="", lean=False):
    """The run folder with its start-up file, includes, seed, presets and pump nodes; the deck's path and its log.

    lean writes errant_bias_lean into the folder, for the decks that instantiate it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if lean:
        (folder / "lean_bias.inc").write_text(lean_bias(found["netlist"]))
    (folder / "initial.inc").write_text(pump_conditions(initial, prefix) if initial else "* no pump operating point\n")
    (folder / ".spiceinit").write_text(spice.start_file())
    (folder / "seed.inc").write_text(f".option seed={seed}\n" if seed is not None else "* no seed of its own\n")
    includes = [found["header"], found["netlist"], *parents]
    (folder / "corner.inc").write_text("".join(f'.include "{Path(path).resolve()}"\n' for path in includes))
    (folder / "preset.inc").write_text("".join(f".param {name}={_number(value)}\n" for name, value in params.items()))
    if table is not None:
        (folder / "ring_table.inc").write_text(table)
    source = BENCHES / deck
    return source, folder / f"{source.stem}.log"


def _failures(text):
    return [line.strip() for line in text.splitlines() if spice.FATAL.search(line)]


def run(deck, folder, found, params, **options):
    """Run a committed deck from benches/ in its own run folder and return the log text.

    The folder gets the start-up file, the corner's includes, the seed, the presets as .param lines and the
    pump's starting node voltages from initial (an .ic file of a pump operating point), where given."""
    source, log = _prepared(deck, folder, found, params, **options)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(source)], cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    bad = _failures(text)
    if done.returncode != 0 or bad:
        raise spice.SimulationError(f"{log}: {bad[0] if bad else f'exit code {done.returncode}'}")
    if "ngspice-" not in text or " done" not in text:
        raise spice.SimulationError(f"{log}: ngspice did not finish")
    return text


class RawError(spice.SimulationError):
    pass


def read_raw(path, finished=False):
    """Time and every vector from the whole records of an ngspice binary raw file, which may still be growing.

    While ngspice runs, the header reads "No. Points: 0" and a record may be cut short, so only whole records
    are kept. A finished file must hold exactly the points that its header gives. Returns None for a file whose
    header is not yet complete, which finished does not accept."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if finished or len(data) > 1 << 16:
            raise RawError(f"{path}: no binary section")
        return None
    header = data[:marker].decode("ascii", errors="replace")
    flags = re.search(r"(?m)^Flags:\s*(\S+)", header)
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    listed = re.search(r"(?s)^Variables:\n(.*)\Z", header, re.M)
    if not (flags and variables and points and listed) or flags.group(1) != "real":
        raise RawError(f"{path}: not a real binary raw file header")
    count = int(variables.group(1))
    rows = [line.split() for line in listed.group(1).splitlines() if line.strip()]
    if count < 2 or len(rows) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(rows)):
        raise RawError(f"{path}: {len(rows)} variables listed against {count} in the header")
    names = [row[1].lower() for row in rows]
    if names[0] != "time":
        raise RawError(f"{path}: the first variable is {names[0]}, not time")
    body = data[marker + len("Binary:\n"):]
    whole = len(body) // (8 * count)
    expected = int(points.group(1))
    if expected:
        if whole < expected:
            raise RawError(f"{path}: {whole} whole records against the {expected} in its header")
        whole = expected
    elif finished:
        raise RawError(f"{path}: the header gives no points, so the run did not finish")
    table = numpy.frombuffer(body, dtype="<f8", count=whole * count).reshape(whole, count)
    if whole and not numpy.all(numpy.isfinite(table)):
        raise RawError(f"{path}: a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise RawError(f"{path}: time does not rise")
    return table[:, 0].copy(), {name: table[:, index].copy() for index, name in enumerate(names) if index}


def run_raw(deck, folder, found, params, stop=None, poll=5.0, **options):
    """Run a deck without a .control block in batch mode, writing a binary raw file, and stop it once stop holds.

    stop(time, vectors) is called on the whole records written so far, every poll seconds of wall time; once
    it returns true ngspice is killed, and the partial record it was writing is dropped. The deck's own tstop
    is the ceiling. A run that ends by itself must have written every point its header gives, and an abort in
    the log raises either way. Returns the log text, time, the vectors by name and whether stop ended it.
    The poll only sets how far past the stop ngspice gets, so what a bench takes from the run must not read
    past the point at which stop held."""
    source, log = _prepared(deck, folder, found, params, **options)
    raw = log.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    stopped = False
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, str(source)], cwd=log.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, env=environment)
        try:
            while process.poll() is None:
                try:
                    process.wait(timeout=poll)
                    break
                except subprocess.TimeoutExpired:
                    pass
                if stop is None or not raw.exists():
                    continue
                found_records = read_raw(raw)
                if found_records is not None and found_records[0].size >= 2 and stop(*found_records):
                    stopped = True
                    break
        finally:
            if process.poll() is None:
                process.kill()
            process.wait()
    text = log.read_text(errors="replace")
    bad = _failures(text)
    if bad or (not stopped and process.returncode != 0):
        raise spice.SimulationError(f"{log}: {bad[0] if bad else f'exit code {process.returncode}'}")
    if stopped:
        return (text, *read_raw(raw), True)
    if "No. of Data Rows" not in text:
        raise spice.SimulationError(f"{log}: ngspice did not finish")
    return (text, *read_raw(raw, finished=True), False)


def run_stepped(deck, folder, found, params, steps, runner=None, **options):
    """Run at the first setting of steps that ngspice can finish; a "Timestep too small" abort tries the next.

    A setting is a step limit, or a dict of deck parameters that holds one (tmax). The detector's reset
    path can stall Newton at a REF edge, and where it does moves with the corner and with the exact run of
    steps before it. runner is run by default, or run_raw. Returns what the runner returns (run's log text)
    and the step limit that served."""
    runner = runner or run
    for index, step in enumerate(steps):
        settings = step if isinstance(step, dict) else {"tmax": step}
        try:
            return runner(deck, folder, found, dict(params, **settings), **options), settings["tmax"]
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
            # the failed run's log is kept beside the retry's
            log = Path(folder) / f"{Path(deck).stem}.log"
            if log.exists():
                log.rename(log.with_name(f"{log.stem}_{index}.log"))
            print(f"{deck}: Newton stalled under {_described(settings)}, again under {_described(steps[index + 1])}")


def _described(step):
    settings = step if isinstance(step, dict) else {"tmax": step}
    return ", ".join(f"{name} = {value * 1e12:g} ps" for name, value in settings.items())


def settling_params(start, **extra):
    params = dict(icode=start.icode, vctrl_preset=start.vctrl, vz_preset=start.vctrl if start.vz is None else start.vz,
                  phase_preset=start.phase(), first_edge=start.first_edge, ref_step=start.step, step_cycle=start.step_cycle,
                  cycles=start.cycles, mismatch=int(start.seed is not None), fb_duty=1 / start.divide)
    params.update(extra)
    return params


def sample(time, value, instants):
    """The waveform at each instant, by linear interpolation; an instant outside the run raises."""
    time = numpy.asarray(time, dtype=float)
    instants = numpy.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise spice.SimulationError("a sample instant lies outside the run")
    return numpy.interp(instants, time, value)


def gain_fit(charges, offset):
    """Pump gain (A) and zero-charge offset (s) from the charge into VCTRL a cycle at FB offset behind REF and ahead of it.

    The charge into VCTRL is modelled as q0 - gain x offset, since UP (FB late) discharges VCTRL."""
    late, early = charges[1], charges[-1]
    if not (math.isfinite(late) and math.isfinite(early)) or offset <= 0:
        raise spice.SimulationError("need two finite charges and a positive offset")
    gain = (early - late) / (2 * offset)
    if gain <= 0:
        raise spice.SimulationError(f"the pump gain has the wrong sign ({gain:.3g} A): UP must discharge VCTRL")
    return gain, (early + late) / 2 / gain
