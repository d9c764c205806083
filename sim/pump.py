"""Pump currents of the bias generator and pump at the corner, an idle run and a held run a seed."""

import math
import os
import shutil
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sim import measure, spice

DECK = spice.ROOT / "benches" / "pump_current.sp"
DRIVERS = spice.ROOT / "benches" / "drivers.inc"
UNIT_AMPS = 2.5e-6


def prepare(found, folder, deck=DECK):
    """Put the deck, the corner's header and netlist, the drivers and a start-up file in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.start_file())
    for source in (found["header"], found["netlist"]):
        if not Path(source).exists():
            raise spice.SimulationError(f"{source} does not exist")
    link = folder / "cells.spice"
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(Path(found["netlist"]).resolve(), link)
    shutil.copyfile(DRIVERS, folder / "drivers.inc")
    text = Path(deck).read_text()
    return text


def code_levels(icode, vdd):
    """Source levels of the ICODE drivers, MSB first. Each driver inverts, so a set bit is a low source."""
    if not 0 <= icode <= 63 or int(icode) != icode:
        raise ValueError(f"ICODE {icode} is not a 6-bit code")
    return [0.0 if (int(icode) >> bit) & 1 else vdd for bit in reversed(range(6))]


def control(vdd, points, mismatch, nodeset=None, nodes_out=None, held=None, cold=False, nodes_each=None):
    """One run's parameters and control block over points of (icode, vctrl).

    Without held, each point is the idle operating point, and the source bias (bias_i) is printed.
    With held (the source bias of each point from an idle run), each point holds the source bias there
    and the dummy node at VCTRL and turns UP on, because the slaving loop only balances while both
    switches are off. UP then flows from VCTRL and DN into the held dummy node, so both are read at the
    VCTRL voltage.

    nodeset names a file of .nodeset lines that starts every operating point near the answer, and
    nodes_out a file that the first point's node voltages are written to. nodes_each, a name with {index}
    in it, takes every point's node voltages."""
    lines = [f".param mismatch={mismatch}"]
    if nodeset and not cold:
        # a mismatched point or another code fails newton even from the nominal nodeset, and source stepping
        # then takes a fifth of the time of dynamic gmin stepping (a third for the table at tt). at -40 C source
        # stepping fails for some seeds and for the nominal table, and its transient fallback runs for
        # minutes, so gmin stepping is kept there
        lines.append(".option gminsteps=0")
    if nodeset:
        lines.append(f".include {nodeset}")
    if held is not None and len(held) != len(points):
        raise ValueError(f"{len(held)} held biases for {len(points)} points")
    lines += [".control", "set num_threads=1"]
    for index, (icode, vctrl) in enumerate(points):
        for bit, level in zip(reversed(range(6)), code_levels(icode, vdd)):
            lines.append(f"alter vicode{bit}_source dc = {level}")
        lines += [f"alter vcontrol dc = {vctrl}", f"alter vdn_source dc = {vdd}", "alter vdnb_source dc = 0"]
        if held is None:
            lines += [
                "alter rhold = 1e12",
                "alter rdummy_hold = 1e12",
                f"alter vup_source dc = {vdd}",
                "alter vupb_source dc = 0",
                "op",
                f"let idle_{index} = i(vcontrol)",
                f"let dummy_{index} = v(xcp.dummy) - v(vctrl)",
                f"let bias_{index} = v(xcp.pbias)",
                f"print idle_{index} dummy_{index} bias_{index}",
            ]
        else:
            lines += [
                f"alter vhold dc = {held[index]:.9g}",
                "alter rhold = 1",
                f"alter vdummy_hold dc = {vctrl}",
                "alter rdummy_hold = 1",
                "alter vup_source dc = 0",
                f"alter vupb_source dc = {vdd}",
                "op",
                f"let up_{index} = -i(vcontrol)",
                f"let dn_{index} = i(vdummy_hold)",
                f"print up_{index} dn_{index}",
            ]
        if nodes_out and index == 0:
            lines.append(f"wrnodev {nodes_out}")
        if nodes_each:
            lines.append(f"wrnodev {nodes_each.format(index=index)}")
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def _read(text, count, names):
    values = spice.measures(text)
    found = {name: [] for name in names}
    for index in range(count):
        for name in names:
            key = f"{name}_{index}"
            if key not in values or not math.isfinite(values[key]):
                raise spice.SimulationError(f"the run printed no {key}")
            found[name].append(values[key])
    return found


def read_idle(text, count):
    """Idle VCTRL current, dummy node less VCTRL and source bias from an idle run's log, each a list over
    the points. A missing or non-finite value raises."""
    return _read(text, count, ("idle", "dummy", "bias"))


def read_currents(text, count):
    """UP and DN currents from a held run's log, each a list over the points. A missing, non-finite or
    wrong-signed current raises, because an UP that sources or a DN that sinks is a broken pump."""
    found = _read(text, count, ("up", "dn"))
    for index in range(count):
        for name in ("up", "dn"):
            if found[name][index] <= 0:
                raise spice.SimulationError(f"{name} current {found[name][index]:.3e} A at point {index} has the wrong sign")
    return found


def seeded_header(found, seed):
    """The corner's header with its seed option replaced, so the deck holds exactly one."""
    lines = Path(found["header"]).read_text().splitlines()
    kept = [line for line in lines if not line.lower().lstrip().startswith(".option seed")]
    if len(kept) == len(lines):
        raise spice.SimulationError(f"{found['header']} holds no seed option")
    return "\n".join(kept + [f".option seed={seed}"]) + "\n"


def _seeded(found, folder, name, seed, deck=DECK):
    """The deck's text in folder with its own header of the given seed."""
    folder = Path(folder)
    text = prepare(found, folder, deck)
    (folder / f"{name}_header.spice").write_text(seeded_header(found, seed))
    return text.replace(".include header.spice", f".include {name}_header.spice")


def _run_phase(found, folder, text, points, mismatch, name, nodeset, nodes_out, held):
    cold = found["temp"] < 0
    (folder / f"{name}.inc").write_text(control(found["vdd"], points, mismatch, nodeset, nodes_out, held, cold))
    deck = text.replace(".include run.inc", f".include {name}.inc")
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError:
        if not nodeset:
            raise
    # source stepping can fail where gmin stepping does not, so the point is tried again without the nodeset
    (folder / f"{name}.inc").write_text(control(found["vdd"], points, mismatch, None, nodes_out, held, cold))
    return spice.run(deck, folder, f"{name}_again")


def run_points(found, folder, points, seed, mismatch, name, deck=DECK, nodeset=None, nodes_out=None):
    """Run one seed over points of (icode, vctrl) in the folder and return the currents at each.

    The idle points and the held points are two runs, so that each starts from its own nodeset (a pair
    of files from nodeset()). nodes_out is a pair of file names for the two runs' first points."""
    folder = Path(folder)
    text = _seeded(found, folder, name, seed, deck)
    idle_nodes, held_nodes = nodeset if nodeset else (None, None)
    idle_out, held_out = nodes_out if nodes_out else (None, None)
    idle = read_idle(_run_phase(found, folder, text, points, mismatch, f"{name}_idle", idle_nodes, idle_out, None), len(points))
    result = read_currents(_run_phase(found, folder, text, points, mismatch, f"{name}_held", held_nodes, held_out, idle["bias"]), len(points))
    return {**idle, **result}


def table_points(found, folder, points, nodes, name="code_table"):
    """run_points over points of (icode, vctrl) for seed 1, mismatch off, with every held point in a run of its own.

    A held point away from the nominal one fails Newton from the nominal nodeset at -40 C and takes gmin
    stepping, about 2 s a point at ff. Its own idle point moved by what holding moved the nominal one
    (shifted_nodeset) lands Newton close enough, and a run costs a fraction of that."""
    folder = Path(folder)
    text = _seeded(found, folder, name, 1)
    cold = found["temp"] < 0
    each = f"{name}_{{index}}.ic"
    (folder / f"{name}_idle.inc").write_text(control(found["vdd"], points, 0, nodes[0], None, None, cold, each))
    try:
        log = spice.run(text.replace(".include run.inc", f".include {name}_idle.inc"), folder, f"{name}_idle")
    except spice.SimulationError:
        (folder / f"{name}_idle.inc").write_text(control(found["vdd"], points, 0, None, None, None, cold, each))
        log = spice.run(text.replace(".include run.inc", f".include {name}_idle.inc"), folder, f"{name}_idle_again")
    idle = read_idle(log, len(points))
    held = {"up": [], "dn": []}
    for index, point in enumerate(points):
        start = shifted_nodeset(folder / each.format(index=index), *nodes, folder / f"{name}_{index}_held_nodeset.inc")
        result = read_currents(_run_phase(found, folder, text, [point], 0, f"{name}_{index}_held", start, None, [idle["bias"][index]]), 1)
        for side in held:
            held[side].append(result[side][0])
    return {**idle, **held}


def _nodeset_file(written, target):
    if not written.exists():
        raise spice.SimulationError(f"{written} was not written")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in written.read_text().splitlines() if line.startswith(".ic ")]
    if not lines:
        raise spice.SimulationError(f"{written} holds no node voltage")
    target.write_text("\n".join(lines) + "\n")
    return target.resolve()


def nodeset(found, folder, icode, vctrl):
    """Write the idle and the held operating points at one code and VCTRL, mismatch off, as .nodeset
    lines, and return the two files. Every later run that includes them converges in a fraction of the
    time. The idle point's .ic lines stay in nodes.ic."""
    folder = Path(folder)
    run_points(found, folder, [(icode, vctrl)], 1, 0, "nodes", nodes_out=("nodes.ic", "held.ic"))
    return (_nodeset_file(folder / "nodes.ic", folder / "nodeset.inc"), _nodeset_file(folder / "held.ic", folder / "held_nodeset.inc"))


def code_table(found, folder, codes, vctrls, nodes=None):
    """Current magnitude for each code at each VCTRL, mismatch off: {"up": [[A]], "dn": [[A]]}."""
    points = [(code, vctrl) for code in codes for vctrl in vctrls]
    result = run_points(found, Path(folder), points, 1, 0, "code_table", nodeset=nodes)
    width = len(vctrls)
    return {side: [result[side][row * width:(row + 1) * width] for row in range(len(codes))] for side in ("up", "dn")}


def seed_currents(found, folder, seeds, icode, vctrl):
    """UP and DN current at one code and VCTRL for each seed, mismatch on: {"up": [A], "dn": [A]}, with the
    idle dummy node less VCTRL under "dummy" [V].

    Each seed's idle node voltages are left in seed{seed}_{icode}.ic in folder. The slaving amplifier takes
    about 150 ns to settle from zero, so a transient of that seed starts from these (as .ic lines through
    detector.initial_conditions)."""
    nodes = nodeset(found, folder, icode, vctrl)
    found_currents = {"up": [], "dn": [], "dummy": []}
    for seed in seeds:
        result = run_points(found, Path(folder), [(icode, vctrl)], seed, 1, f"seed{seed}_{icode}", nodeset=nodes,
                            nodes_out=(f"seed{seed}_{icode}.ic", None))
        for side in found_currents:
            found_currents[side].append(result[side][0])
    return found_currents


NODE_LINE = re.compile(r"^\.(?:ic|nodeset)\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


def node_voltages(path):
    """Node voltages by name from a file of .ic or .nodeset lines. A file without one, or with a value that
    is not a number, raises."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    voltages = {}
    for line in path.read_text().splitlines():
        found = NODE_LINE.match(line.strip())
        if not found:
            continue
        try:
            voltages[found.group(1)] = float(found.group(2))
        except ValueError:
            raise spice.SimulationError(f"{path}: {line.strip()} holds no number") from None
        if not math.isfinite(voltages[found.group(1)]):
            raise spice.SimulationError(f"{path}: {line.strip()} is not finite")
    if not voltages:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return voltages


def shifted_nodeset(idle, like_idle, like_held, target):
    """A held point's nodeset: its own idle node voltages moved by what holding moved them in a like run.

    The slaving amplifier's output follows the dummy node's offset with a high gain once the dummy node is
    held, so a seed's held point lies far from the nominal one, and Newton from there fails at -40 C and falls
    to gmin stepping (17 of 30 seeds at ff). A like run of a seed with a near offset lands Newton close."""
    own, before, after = node_voltages(idle), node_voltages(like_idle), node_voltages(like_held)
    lines = []
    for node, value in after.items():
        if node in own and node in before:
            value = own[node] + value - before[node]
        lines.append(f".nodeset v({node})={value:.9g}")
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target).resolve()


def held_chains(seeds, dummies):
    """Seeds in two chains by the sign of their dummy offset, each from the offset nearest zero outwards,
    so that every held point starts from one of a near offset."""
    seeds = list(seeds)
    dummies = [float(value) for value in dummies]
    if len(seeds) != len(dummies) or not seeds or not all(math.isfinite(value) for value in dummies):
        raise measure.MeasureError(f"{len(dummies)} dummy offsets for {len(seeds)} seeds")
    order = sorted(range(len(seeds)), key=lambda index: abs(dummies[index]))
    return ([seeds[index] for index in order if dummies[index] < 0], [seeds[index] for index in order if dummies[index] >= 0])


def seed_points(found, folders, seeds, icode, vctrl, nodes, processes=2):
    """UP and DN current and the idle dummy node less VCTRL at one code and VCTRL for each seed, mismatch on,
    as seed_currents gives them, with the held points in two chains (held_chains) side by side.

    folders(seed) gives a seed's folder and run name. nodes is the pair of files from nodeset(), with the
    nominal idle and held points. Each seed's idle node voltages are left in its folder as NAME.ic."""
    seeds = list(seeds)

    def idle(seed):
        folder, name = folders(seed)
        text = _seeded(found, folder, name, seed)
        log = _run_phase(found, folder, text, [(icode, vctrl)], 1, f"{name}_idle", nodes[0], f"{name}.ic", None)
        return read_idle(log, 1)

    with ThreadPoolExecutor(processes) as pool:
        idles = dict(zip(seeds, pool.map(idle, seeds)))

    def chain(order):
        like, results = nodes, {}
        for seed in order:
            folder, name = folders(seed)
            start = shifted_nodeset(folder / f"{name}.ic", *like, folder / f"{name}_held_nodeset.inc")
            text = _seeded(found, folder, name, seed)
            log = _run_phase(found, folder, text, [(icode, vctrl)], 1, f"{name}_held", start, f"{name}_held.ic", idles[seed]["bias"])
            results[seed] = read_currents(log, 1)
            written = folder / f"{name}_held.ic"
            like = (folder / f"{name}.ic", written) if written.exists() else nodes
        return results

    with ThreadPoolExecutor(processes) as pool:
        held = {}
        for part in pool.map(chain, held_chains(seeds, [idles[seed]["dummy"][0] for seed in seeds])):
            held.update(part)
    return {"up": [held[seed]["up"][0] for seed in seeds], "dn": [held[seed]["dn"][0] for seed in seeds],
            "dummy": [idles[seed]["dummy"][0] for seed in seeds]}


def largest(values):
    """Index of the value with the largest magnitude, the first on a tie."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("need one finite value or more")
    magnitudes = [abs(value) for value in values]
    return magnitudes.index(max(magnitudes))


def extreme_seeds(seeds, offsets, count=2):
    """Seeds of the largest dummy offsets, the largest magnitude first and then the largest of the other
    sign, so that a pair of runs spans both signs. Further seeds follow by magnitude up to count."""
    seeds = list(seeds)
    offsets = [float(value) for value in offsets]
    if len(seeds) != len(offsets) or len(seeds) < count or count < 1:
        raise measure.MeasureError(f"{len(offsets)} offsets for {len(seeds)} seeds, {count} wanted")
    first = largest(offsets)
    chosen = [first]
    other = [index for index, value in enumerate(offsets) if value * offsets[first] < 0]
    if other and count > 1:
        chosen.append(max(other, key=lambda index: abs(offsets[index])))
    for index in sorted(range(len(offsets)), key=lambda index: -abs(offsets[index])):
        if len(chosen) >= count:
            break
        if index not in chosen:
            chosen.append(index)
    return [seeds[index] for index in chosen]


def sensitivity(dummies, offsets):
    """Slope of the static offset against the dummy offset by least squares (s/V), from two runs or more
    with distinct dummy offsets."""
    dummies = [float(value) for value in dummies]
    offsets = [float(value) for value in offsets]
    if len(dummies) < 2 or len(dummies) != len(offsets):
        raise measure.MeasureError("need two runs or more, one offset for each dummy offset")
    if not all(math.isfinite(value) for value in dummies + offsets):
        raise measure.MeasureError("offsets must be finite")
    mean_dummy = statistics.mean(dummies)
    spread = sum((value - mean_dummy) ** 2 for value in dummies)
    if spread <= 0:
        raise measure.MeasureError("the dummy offsets are all equal")
    mean_offset = statistics.mean(offsets)
    return sum((d - mean_dummy) * (o - mean_offset) for d, o in zip(dummies, offsets)) / spread


def spread(up, dn):
    """Sigma over seeds of UP, of DN and of UP against DN ((UP - DN) over their mean), each in percent."""
    if len(up) < 2 or len(up) != len(dn):
        raise measure.MeasureError("need two seeds or more, UP and DN alike")
    if not all(math.isfinite(value) and value > 0 for value in list(up) + list(dn)):
        raise measure.MeasureError("pump currents must be finite and positive")
    relative = [(u - d) / ((u + d) / 2) for u, d in zip(up, dn)]
    return (statistics.stdev(up) / statistics.mean(up) * 100, statistics.stdev(dn) / statistics.mean(dn) * 100,
            statistics.stdev(relative) * 100)
