"""Reset width and net charge of the detector and pump in lock, REF and FB edges aligned."""

import math
from pathlib import Path

import numpy

from sim import measure, pump, spice

DECK = spice.ROOT / "benches" / "pump_offset.sp"
# the pump's charge is all delivered within 0.3 ns of an aligned edge, so a 1 ns period reads the same
# net charge as the 4 ns reference in a quarter of the run
PERIOD = 1e-9
FIRST = 0.5e-9
CYCLES = 2
UIC_CYCLES = 4
NAMES = ["up", "dn", "current", "dummy"]

# the run starts from the operating point with the detector held in reset, so both cycles are measured
STEPS = (4e-12, 2e-12)
UIC_STEP = 2e-12
UIC_FIRST = 5e-9

# the two cycles' net charges must agree this well, or the run had not settled
SETTLED = 0.1e-15


def reset_width(time, up, dn, vdd, start, stop):
    """The time that UP and DN are both above vdd/2, between start and stop, in one pulse.

    Exactly one such pulse must fall in the span, because a second one or none means the detector did
    not see its edges as aligned."""
    time, up = measure._checked(time, up)
    _, dn = measure._checked(time, dn)
    both = numpy.minimum(up, dn)
    rising = measure.crossings(time, both, vdd / 2, rising=True)
    falling = measure.crossings(time, both, vdd / 2, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    falling = falling[(falling >= start) & (falling <= stop)]
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise measure.MeasureError(f"{len(rising)} rising and {len(falling)} falling edges of UP and DN both high between {start:.3e} and {stop:.3e} s")
    return float(falling[0] - rising[0])


def net_charge(time, current, start, stop):
    """Integral of current from start to stop by the trapezoid rule. Given the held VCTRL source's
    current, which is positive while DN sources into VCTRL, it is the net DN charge."""
    time, current = measure._checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"span {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, current)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)))


def control(mismatch, icode, vctrl, step, output, first=FIRST, start="op", initial=None, cold=False, stepping=False):
    # the run ends just after the last charge window, which closes a quarter period before the last cycle
    stop = first + ((UIC_CYCLES if start == "uic" else CYCLES) - 0.2) * PERIOD
    return "\n".join([
        f".param mismatch={mismatch} icode={icode} vctrl_v={vctrl} period={PERIOD} first={first}",
        # the detector finds its operating point at -40 C only with the shunt, and at 25 C only without it
        *([".option rshunt=1e10"] if cold else []),
        # source stepping alone finds the operating point in 20 s where gmin stepping takes 50 s (tt)
        *([".option gminsteps=0"] if stepping else []),
        *([f".include {initial}"] if initial and start == "uic" else []),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.6e} 0 {step:.3e}" + (" uic" if start == "uic" else ""),
        f"wrdata {output} v(up2) v(dn2) i(vcontrol) v(xcp.dummy)",
        "quit",
        ".endc",
    ]) + "\n"


def initial_conditions(nodes, target):
    """The pump's and the bias generator's node voltages from a pump operating point (pump.nodeset), as
    .ic lines for a run from uic. Nodes of the bench around them are left out."""
    lines = [line for line in Path(nodes).read_text().splitlines() if line.startswith((".ic v(xcp.", ".ic v(xbias.", ".ic v(iref)"))]
    if not lines:
        raise spice.SimulationError(f"{nodes} holds no pump node voltage")
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target).resolve()


def lock_run(found, folder, seed, mismatch, icode, vctrl, name, nodes=None):
    """Run the deck for one seed and return the first measured REF edge and the waveforms.

    The run starts from the operating point at the longest step limit that finishes. A cold run starts at
    the shorter limit, because at -40 C the longer one ends in a time step too small. A failed operating
    point is followed by a run from uic, with the pump and bias started from nodes (a file of .ic lines
    from pump.nodeset) where given, a longer lead before the first edge and two more cycles, because the
    first aligned edges after a uic start leave the detector off balance. A warm run first tries source
    stepping alone for the operating point, and falls back to the usual stepping where that fails. At -40 C
    that first try failed for two of three runs at ff and cost more than it saved."""
    folder = Path(folder)
    text = pump.prepare(found, folder, DECK)
    initial = initial_conditions(nodes, folder / f"{name}_initial.inc") if nodes else None
    (folder / f"{name}_header.spice").write_text(pump.seeded_header(found, seed))
    text = text.replace(".include header.spice", f".include {name}_header.spice").replace(".include run.inc", f".include {name}.inc")
    cold = found["temp"] < 0
    trials = [("op", FIRST, step, False) for step in (STEPS[1:] if cold else STEPS)] + [("uic", UIC_FIRST, UIC_STEP, False)]
    if not cold:
        trials.insert(0, ("op", FIRST, STEPS[0], True))
    index = 0
    while True:
        start, first, step, stepping = trials[index]
        (folder / f"{name}.inc").write_text(control(mismatch, icode, vctrl, step, f"{name}.txt", first, start, initial, cold, stepping))
        try:
            spice.run(text, folder, name)
            cycles = UIC_CYCLES if start == "uic" else CYCLES
            return first + (cycles - CYCLES) * PERIOD, spice.read_columns(folder / f"{name}.txt", NAMES)
        except spice.SimulationError as error:
            message = str(error).lower()
            if stepping:
                index += 1
                continue
            if "timestep too small" not in message or index == len(trials) - 1:
                raise
            # a failed operating point fails again at a shorter step, so go straight to uic
            index = len(trials) - 1 if "op failed" in message else index + 1


def lock_figures(found, folder, seed, mismatch, icode, vctrl, name, nodes=None):
    """Reset width and net charge a cycle, each averaged over the two cycles, and the pump's dummy node
    less VCTRL just before the first of them."""
    first, (time, waves) = lock_run(found, folder, seed, mismatch, icode, vctrl, name, nodes)
    vdd = found["vdd"]
    widths = []
    for cycle in (CYCLES - 2, CYCLES - 1):
        edge = first + cycle * PERIOD
        widths.append(reset_width(time, waves["up"], waves["dn"], vdd, edge - PERIOD / 4, edge + PERIOD / 2))
    start = first + (CYCLES - 2) * PERIOD - PERIOD / 4
    charges = [net_charge(time, waves["current"], start + cycle * PERIOD, start + (cycle + 1) * PERIOD) for cycle in (0, 1)]
    if abs(charges[1] - charges[0]) > SETTLED:
        raise measure.MeasureError(f"net charge {charges[0]:.3e} C then {charges[1]:.3e} C a cycle: the run had not settled")
    dummy = float(numpy.interp(start, time, waves["dummy"])) - vctrl
    return {"width": float(numpy.mean(widths)), "charge": float(numpy.mean(charges)), "dummy": dummy}


def static_offset(charge, icp):
    """Static phase offset (FB less REF in lock) from the net DN charge a cycle with aligned edges. Net DN
    charge must be cancelled by UP, so the loop settles with REF leading and FB lagging."""
    if not (math.isfinite(charge) and math.isfinite(icp)) or icp <= 0:
        raise measure.MeasureError("need a finite charge and a positive pump current")
    return charge / icp


# one aligned edge a seed, from the operating point with the detector held in reset. The edge comes 100 ps
# after the release, and the window closes 450 ps after it, by when the pump's tail current is under
# 0.1 uA (tt). A step limit of 6 ps moved the charge by 10% and 8 ps stalled, so 4 ps, and 2 ps when cold
# or where 4 ps stalls, as in the lock run
SEED_FIRST = 0.2e-9
SEED_BEFORE = 0.1e-9
SEED_AFTER = 0.45e-9
SEED_STEPS = (4e-12, 2e-12)
# the reference edge falls well after the run ends
SEED_PERIOD = 2e-9


def seed_control(mismatch, icode, vctrl, output, nodeset=None, nodes_out=None, cold=False, stepping=False, step=SEED_STEPS[0]):
    """One short run's parameters and control block. Without output it is the operating point alone."""
    lines = [f".param mismatch={mismatch} icode={icode} vctrl_v={vctrl} period={SEED_PERIOD} first={SEED_FIRST}"]
    lines += [".option rshunt=1e10"] if cold else []
    lines += [".option gminsteps=0"] if stepping else []
    lines += [f".include {nodeset}"] if nodeset else []
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if output:
        lines += [f"tran 10p {SEED_FIRST + SEED_AFTER:.6e} 0 {step:.3e}", f"wrdata {output} v(up2) v(dn2) i(vcontrol) v(xcp.dummy)"]
    else:
        lines += ["op"]
    lines += [f"wrnodev {nodes_out}"] if nodes_out else []
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def _seed_run(found, folder, text, seed, mismatch, icode, vctrl, name, nodeset=None, nodes_out=None, output=True):
    folder = Path(folder)
    (folder / f"{name}_header.spice").write_text(pump.seeded_header(found, seed))
    deck = text.replace(".include header.spice", f".include {name}_header.spice").replace(".include run.inc", f".include {name}.inc")
    cold = found["temp"] < 0
    # from the nodeset first, then without it, where source stepping alone is tried first when warm
    steps = SEED_STEPS[1:] if cold else SEED_STEPS
    tries = [(nodeset, False, step) for step in steps] if nodeset else []
    tries += [(None, False, steps[-1])] if cold else [(None, True, steps[-1]), (None, False, steps[-1])]
    for index, (start, stepping, step) in enumerate(tries):
        (folder / f"{name}.inc").write_text(seed_control(mismatch, icode, vctrl, f"{name}.txt" if output else None, start, nodes_out,
                                                         cold, stepping, step))
        try:
            return spice.run(deck, folder, name)
        except spice.SimulationError:
            if index == len(tries) - 1:
                raise


def seed_figures(time, waves, vdd):
    """Net charge into VCTRL and reset width at the one aligned edge of a short run."""
    begin, end = SEED_FIRST - SEED_BEFORE, SEED_FIRST + SEED_AFTER
    if time[-1] < end * (1 - 1e-6):
        raise measure.MeasureError(f"the short run ends at {time[-1]:.3e} s, before {end:.3e} s")
    end = min(end, float(time[-1]))
    return {"charge": net_charge(time, waves["current"], begin, end), "width": reset_width(time, waves["up"], waves["dn"], vdd, begin, end)}


def seed_runs(found, folder, seeds, icode, vctrl):
    """Net charge into VCTRL and reset width at one aligned edge for each seed, mismatch on: {"charge": [C], "width": [s]}.

    A nominal operating point with the detector held in reset gives the nodeset that every seed's own
    operating point starts from, which then takes a few Newton iterations."""
    folder = Path(folder)
    text = pump.prepare(found, folder, DECK)
    _seed_run(found, folder, text, 1, 0, icode, vctrl, "nominal", nodes_out="nominal.ic", output=False)
    written = folder / "nominal.ic"
    if not written.exists():
        raise spice.SimulationError(f"{written} was not written")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in written.read_text().splitlines() if line.startswith(".ic ")]
    if not lines:
        raise spice.SimulationError(f"{written} holds no node voltage")
    nodeset = folder / "nominal_nodeset.inc"
    nodeset.write_text("\n".join(lines) + "\n")
    found_figures = {"charge": [], "width": []}
    for seed in seeds:
        _seed_run(found, folder, text, seed, 1, icode, vctrl, f"seed{seed}", nodeset=nodeset.resolve())
        time, waves = spice.read_columns(folder / f"seed{seed}.txt", NAMES)
        figures = seed_figures(time, waves, found["vdd"])
        for name in found_figures:
            found_figures[name].append(figures[name])
    return found_figures
