"""A charge hit on one detector node with the detector and pump in lock, and the pump charge that it moves."""

import math
from pathlib import Path

import numpy

from sim import detector, measure, pump, spice

DECK = spice.ROOT / "benches" / "pump_upset.sp"
PERIOD = 4e-9
FIRST = 0.5e-9
RISE = 2e-12
FALL = 20e-12
CHARGE = 10e-15
ICP = 40e-6

# the hit lands in the second cycle, after one that lets the detector leave its reset
HIT_CYCLE = 1
STEP = 40e-12

NAMES = ["ref", "up", "dn", "current", "dummy"]


def hit_line(node, at, high, charge=CHARGE):
    """The hit's current source: a double exponential of RISE and FALL time constants whose integral is
    charge, starting at time at. It pulls a high node low and a low node high."""
    if not (math.isfinite(at) and math.isfinite(charge)) or at <= 0 or charge <= 0:
        raise ValueError(f"a hit needs a positive time and charge, not {at} and {charge}")
    peak = charge / (FALL - RISE)
    ends = f"{node} 0" if high else f"0 {node}"
    # the decay starts a femtosecond after the rise, so the source never holds two equal delays
    return f"ihit {ends} exp(0 {peak:.6e} {at:.6e} {RISE:.3e} {at + 1e-15:.6e} {FALL:.3e})\n"


def control(mismatch, icode, vctrl, cycles, output, nodes, start="op", initial=None, pace=None, cold=False):
    stop = FIRST + (cycles - 0.05) * PERIOD
    vectors = ["v(ref)", "v(up2)", "v(dn2)", "i(vcontrol)", "v(xcp.dummy)"] + [f"v({node})" for node in nodes]
    return "\n".join([
        f".param mismatch={mismatch} icode={icode} vctrl_v={vctrl} period={PERIOD} first={FIRST}"
        + (f" pace_at={pace:.6e}" if pace is not None else ""),
        # the detector finds its operating point at -40 C only with the shunt
        *([".option rshunt=1e10"] if cold else []),
        *([".option gminsteps=0"] if start == "op" and not cold else []),
        *([f".include {initial}"] if initial and start == "uic" else []),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.6e} 0 {STEP:.3e}" + (" uic" if start == "uic" else ""),
        f"wrdata {output} {' '.join(vectors)}",
        "rusage all",
        "quit",
        ".endc",
    ]) + "\n"


def run(found, folder, name, cycles, hit=None, nodes=(), icode=16, vctrl=None, initial=None, pace=None):
    """One run of the upset deck, mismatch off. hit is (node, time, high) or None for a run without one,
    where high says the node sits high and is pulled low. pace is the time around which the deck shortens
    its steps for the hit, the hit's own time by default. Returns the time and the waveforms of NAMES and
    of nodes. A failed operating point is followed by a run from uic with the pump and bias started from
    initial (a file of .ic lines from pump.nodeset)."""
    folder = Path(folder)
    vctrl = round(0.15 + (found["vdd"] - 0.4) / 2, 4) if vctrl is None else vctrl
    text = pump.prepare(found, folder, DECK)
    (folder / f"{name}_header.spice").write_text(pump.seeded_header(found, 1))
    (folder / f"{name}_hit.inc").write_text(hit_line(*hit) if hit else "* no hit\n")
    text = (text.replace(".include header.spice", f".include {name}_header.spice")
            .replace(".include hit.inc", f".include {name}_hit.inc").replace(".include run.inc", f".include {name}.inc"))
    ic = detector.initial_conditions(initial, folder / f"{name}_initial.inc") if initial else None
    starts = ["op"] + (["uic"] if ic else [])
    cold = found["temp"] < 0
    for index, start in enumerate(starts):
        (folder / f"{name}.inc").write_text(control(0, icode, vctrl, cycles, f"{name}.txt", nodes, start, ic,
                                                    pace if pace is not None else (hit[1] if hit else None), cold))
        try:
            spice.run(text, folder, name)
            break
        except spice.SimulationError as error:
            # only a failed operating point is worth a start from uic
            if index == len(starts) - 1 or "op failed" not in str(error).lower():
                raise
    return spice.read_columns(folder / f"{name}.txt", NAMES + list(nodes))


def ref_edges(time, ref, vdd, cycles):
    """Rising REF crossings of vdd/2, one a cycle. Any other count raises."""
    edges = measure.crossings(time, ref, vdd / 2, rising=True)
    if len(edges) != cycles:
        raise measure.MeasureError(f"{len(edges)} rising REF edges in a run of {cycles} cycles")
    if numpy.any(numpy.abs(numpy.diff(edges) - PERIOD) > PERIOD / 100):
        raise measure.MeasureError("REF edges are not one period apart")
    return edges


def cycle_charges(time, current, edges, period=PERIOD):
    """Net DN charge onto VCTRL in each cycle, from a tenth of a period before its REF edge to a tenth
    before the next, as detector.net_charge reads it."""
    return numpy.array([detector.net_charge(time, current, edge - period / 10, edge + 9 * period / 10) for edge in edges])


def hit_charges(hit, reference, first):
    """Charge a cycle that the hit moved, from cycle first on: the hit run's cycle charges less the
    reference run's. The cycles before first must agree, or the two runs were not alike before the hit,
    and one cycle or more must follow the hit's."""
    hit = numpy.asarray(hit, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if hit.shape != reference.shape or hit.ndim != 1 or not 0 <= first < len(hit) - 1:
        raise measure.MeasureError(f"{hit.shape} hit charges, {reference.shape} reference charges, cycle {first}")
    if not (numpy.all(numpy.isfinite(hit)) and numpy.all(numpy.isfinite(reference))):
        raise measure.MeasureError("cycle charges must be finite")
    before = numpy.abs(hit[:first] - reference[:first])
    if numpy.any(before > 1e-18):
        raise measure.MeasureError(f"the runs differ by {before.max():.2e} C before the hit")
    return hit[first:] - reference[first:]


def upset_ps(moved, icp=ICP, settled=0.02):
    """The hit's pump charge summed over its cycles, in seconds of icp. The last cycle must move less
    than settled (a fraction of the sum, or 0.2 ps of icp, whichever is larger), or the pump had not
    recovered."""
    moved = numpy.asarray(moved, dtype=float)
    if moved.ndim != 1 or len(moved) < 2 or not numpy.all(numpy.isfinite(moved)):
        raise measure.MeasureError("need two finite cycle charges or more")
    if not (math.isfinite(icp) and icp > 0):
        raise measure.MeasureError("need a positive pump current")
    total = float(numpy.sum(moved))
    if abs(moved[-1]) > max(settled * abs(total), 0.2e-12 * icp):
        raise measure.MeasureError(f"the last cycle still moves {moved[-1] / icp * 1e12:.3f} ps of {total / icp * 1e12:.3f} ps")
    return total / icp


def level_at(time, wave, at, vdd):
    """True where the node sits above vdd/2 at time at, False below."""
    time, wave = measure._checked(time, wave)
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"{at:.4e} s lies outside the run")
    return float(numpy.interp(at, time, wave)) > vdd / 2


def node_edge(time, wave, vdd, start, stop):
    """The first crossing of vdd/2 by the node, either way, between start and stop. None raises."""
    found = numpy.sort(numpy.concatenate([measure.crossings(time, wave, vdd / 2, rising) for rising in (True, False)]))
    found = found[(found >= start) & (found <= stop)]
    if not len(found):
        raise measure.MeasureError(f"the node does not cross {vdd / 2:.3f} V between {start:.4e} and {stop:.4e} s")
    return float(found[0])


def upset_run(found, folder, node, delay, cycles, initial=None, hit_cycle=HIT_CYCLE):
    """The hit on node delay seconds after the node's first switch following the REF edge of hit_cycle,
    against a run without it, both mismatch off. The run without the hit goes first, because it gives the
    edge and the node's state. Returns the charge a cycle that the hit moved, from the hit's cycle on,
    whether the node sat high, and the hit's time after the REF edge."""
    if not 0 <= delay < 100e-12:
        raise ValueError(f"delay {delay:.3e} s lies outside the 100 ps after the node's switch that the deck paces")
    vdd = found["vdd"]
    # both runs shorten their steps alike from the cycle's nominal REF edge on, which covers a hit within
    # 200 ps of the edge, because the charge of a cycle read on other time steps differs by up to 1 ps of
    # the pump at ff
    pace = FIRST + hit_cycle * PERIOD
    time, waves = run(found, folder, f"{node}_reference", cycles, None, (node,), initial=initial, pace=pace)
    edges = ref_edges(time, waves["ref"], vdd, cycles)
    at = node_edge(time, waves[node], vdd, edges[hit_cycle], edges[hit_cycle] + PERIOD / 2) + delay
    high = level_at(time, waves[node], at, vdd)
    hit_time, hit_waves = run(found, folder, f"{node}_hit", cycles, (node, at, high), initial=initial, pace=pace)
    hit_edges = ref_edges(hit_time, hit_waves["ref"], vdd, cycles)
    moved = hit_charges(cycle_charges(hit_time, hit_waves["current"], hit_edges), cycle_charges(time, waves["current"], edges), hit_cycle)
    return moved, high, at - float(edges[hit_cycle])
