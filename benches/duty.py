#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, pump, ring, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "duty.sp"
DIVIDE = max(ring.DIVIDES)
TARGET_GHZ = DIVIDE * ring.REFERENCE_GHZ
PROCESSES = 2
OFFSET_V = 0.017

# one case a deck, and seed n is the deck's .option seed=n. Five seeds as rings of one deck cost 1.4 times as
# much a ring as five decks, because every step iterates until the slowest ring converges

# runs after the cold probe carry on from the last end state, so the buffers' coupling (0.34 ns at ss) keeps
# its settling. A band switch that opens keeps the charge of that instant, uneven between the two sides of a
# stage and microseconds from leaking away, so its node gets its stage output's swing about zero instead
STEP = 6e-12
served = {"tstep": STEP}
PROBE_START = 0.15e-9
PROBE_STOP = 0.75e-9
AIMS = 3

# the duty read after a carried start falls toward its final value with a time constant of 0.45 to 0.6 ns
# (seed 2 at tt and ss, seed 1 at ff). After 0.8 ns it reads within 0.03 points of the reading after 1.2 ns,
# and the drift check catches a case that is still moving
SETTLE = 0.8e-9
SETTLES = 2

# the step follows CLKOUT's faster 20-80% edge in a nominal run at the lock point (11 ps at ff, 15 ps at tt,
# 22 ps at ss), so it no longer depends on which case first collapsed a step. The duty needs 3 ps on edges
# under 20 ps: at tt a 4.2 ps step moved single seeds by up to 0.1 point against 3 ps
EDGE_SLOW = 20e-12
EDGE_LOW, EDGE_HIGH = 0.2, 0.8

# the divider's first cell gives the duty a pattern that repeats every three periods, and the step one that
# alternates, so the duty is read over three periods and the drift between the first and the last two of four.
# A window of five periods of a ring at the tolerance's slow end holds four whole periods
PERIODS = 3
WINDOW = 5 / (TARGET_GHZ * 1e9 * 0.98)

# checks on every measuring run: a duty that still drifts, a clock short of the rails, a ring off the target.
# A clock that passes under a fifth and over four fifths of VDD has clean edges at half VDD; a weak driver that
# stops short of the rail (87% at ss with a third of its PMOS fins) gives a duty to read and judge
SETTLED_PCT = 0.08
RAIL_FRACTION = 0.2
FREQUENCY_TOLERANCE = 0.02

# a ring has stopped where its swing is under a fifth of VDD, as in the ring bench, or shrinks by 2% over the
# measuring window. At ss, seed 9 dies away within about 2 ns at band 3 and 0.247 V
RING_SWING = 0.2
RING_FADE = 0.02

STAGE_OUTPUTS = {1: ("xring.xvco.p1", "xring.xvco.n1"), 2: ("xring.xvco.p2", "xring.xvco.n2"),
                 3: ("xring.xvco.p3", "xring.xvco.n3"), 4: ("outp", "outn")}
SAVED = ("clkout", *[node for pair in STAGE_OUTPUTS.values() for node in pair])

# nodes held by sources, which an earlier run's state must not pin. Only a nodeset reaches them, so the
# operating point under the .ic lines converges in a few Newton steps rather than by source stepping
SOURCE_NODES = re.compile(r"^(vdd|(.*\.)?(vctrl|band\d)|(.*\.)?xband\..*)$")
FORCED_NODES = re.compile(r"^(vdd|(.*\.)?vctrl)$")

# the band bits' drivers are copies of the EN (high) and FORCE (low) drivers, so a bit that flips takes its
# guess from the driver at its new level
BAND_BITS = {3: "xring.xband.xhigh.x1.", 2: "xring.xband.xhigh.x0.", 1: "xring.xband.xlow.x1.", 0: "xring.xband.xlow.x0."}
LEVEL_DRIVERS = {1: ("xen.", "en"), 0: ("xforce.", "force")}

# a cold start takes every node from the nominal DC point as a nodeset, so the bias settles in its designed
# state and the operating point needs no source stepping. Newton fails on the buffers of some seeds from any
# start, so their second stages are held there through the operating point
HELD_NODES = re.compile(r"^xring\.(xclkout|xclkdiv)\.mid_[pn]$")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def seed_count():
    text = os.environ.get("ERRANT_DUTY_SEEDS", "30")
    if not text.isdigit() or int(text) < 2:
        raise ValueError(f"ERRANT_DUTY_SEEDS={text}: need a whole number of two seeds or more")
    return int(text)


class Bands:
    """Nominal band curves over the VCTRL window from the ring bench's search. A band that the search measured
    at its slowest point alone, or not at all, takes the shape of its measured neighbours, which serves only to
    aim, because every aimed point is measured."""

    def __init__(self, found, folder):
        self.vctrls = ring.window(found["vdd"])
        table, bottoms = ring.search_table(self.vctrls, folder, found, divides=(DIVIDE,))
        self.band, held, self.vctrl, self.kvco = ring.gains(table, self.vctrls, divides=(DIVIDE,))[DIVIDE]
        if held < 0 or not math.isfinite(self.vctrl):
            raise spice.SimulationError(f"no band holds {TARGET_GHZ:.3f} GHz")
        self.curves = extend_table(table, bottoms)

    def frequency(self, band, vctrl):
        """Nominal frequency of a band at vctrl, on the quadratic through its curve."""
        return float(numpy.polyval(numpy.polyfit(self.vctrls, self.curves[band], 2), vctrl))

    def aim(self, ratio):
        """Points (band, VCTRL) that hold the target for a ring running ratio times the nominal curves, in the
        ring bench's order: the band that holds it farthest from its edges first, at its lock point, then the
        bands either side. Where no band holds it, the one point is the end of a band nearest to the target."""
        target = TARGET_GHZ / ratio
        held, ends = {}, []
        for band in range(ring.BANDS):
            curve = self.curves[band]
            ends += [(max(curve), band, self.vctrls[0]), (min(curve), band, self.vctrls[-1])]
            if min(curve) <= target <= max(curve):
                held[band] = curve
        if not held:
            _, band, vctrl = min(ends, key=lambda end: abs(math.log(end[0] / target)))
            return [(band, vctrl)]
        order = sorted(held, key=lambda key: (-ring.margin(target, held[key]), key))
        points = [(band, ring.lock_point(held[band], self.vctrls, target)[0]) for band in order]

        # where the ring stops in every band that holds the target, the bands either side at their nearer end
        if min(held) > 0:
            points.append((min(held) - 1, self.vctrls[-1]))
        if max(held) < ring.BANDS - 1:
            points.append((max(held) + 1, self.vctrls[0]))
        return points

    def within(self, band, ratio):
        """VCTRL where the band's curve scaled by ratio meets the target, or None outside the window."""
        curve = [ratio * value for value in self.curves[band]]
        if not min(curve) <= TARGET_GHZ <= max(curve):
            return None
        return ring.lock_point(curve, self.vctrls, TARGET_GHZ)[0]


def extend_table(table, bottoms, bands=ring.BANDS):
    """Curves for every band from the measured ones: a faster band is its next slower band's curve scaled to
    its own slowest point where the search measured it, and otherwise one band step faster, and a slower band
    continues the step between the last two."""
    measured = sorted(table)
    if not measured or measured != list(range(measured[0], measured[-1] + 1)):
        raise ValueError(f"measured bands {measured} are not a run of one or more")
    curves = {band: list(map(float, table[band])) for band in measured}
    for band in range(measured[0] - 1, -1, -1):
        shape = curves[band + 1]
        step = shape[-1] / curves[band + 2][-1] if band + 2 in curves else ring.STEP_LIMIT
        bottom = bottoms.get(band, shape[-1] * step)
        curves[band] = [value * bottom / shape[-1] for value in shape]
    for band in range(measured[-1] + 1, bands):
        last = curves[band - 1]
        before = curves.get(band - 2, [value * ring.STEP_LIMIT for value in last])
        curves[band] = [value * value / older for value, older in zip(last, before)]
    ring.check_table(curves, list(range(len(curves[measured[0]]))))
    return curves


def offset_cells(netlist):
    """Subcircuits for the case with the hand-set offset: a copy of the buffer with offset_vt added to its
    p-side NMOS sense device, and a copy of duty_ring whose CLKOUT buffer is that copy, so the divider's
    buffer stays as drawn."""
    block = re.search(r"(?ms)^\.subckt errant_buffer\s.*?^\.ends errant_buffer\b[^\n]*\n", netlist)
    if not block:
        raise spice.SimulationError("the corner's cells hold no errant_buffer")
    buffer = block.group(0).replace("errant_buffer", "errant_buffer_offset")
    buffer, count = re.subn(r"(?m)^(Nsense_p_n\s.*delvtrand=\{)", r"\1offset_vt+", buffer)
    if count != 1:
        raise spice.SimulationError(f"{count} Nsense_p_n devices with delvtrand in errant_buffer, not one")
    block = re.search(r"(?ms)^\.subckt duty_ring\s.*?^\.ends duty_ring\b[^\n]*\n", DECK.read_text())
    if not block:
        raise spice.SimulationError(f"{DECK} holds no duty_ring")
    copy, count = re.subn(r"(?m)^(Xclkout\s.*\s)errant_buffer\s*$", r"\1errant_buffer_offset", block.group(0))
    if count != 1:
        raise spice.SimulationError(f"{DECK}: duty_ring does not instantiate the CLKOUT buffer exactly once")
    return f".param offset_vt={OFFSET_V}\n" + buffer + copy.replace("duty_ring", "duty_ring_offset")


def read_saved(path):
    """Time and every saved vector of a wrdata file written with wr_singlescale and wr_vecnames. ngspice can
    repeat the time column part way along, and every copy must match the first."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            table = numpy.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise spice.SimulationError(f"{path}: {error}") from None
    if not header or header[0] != "time" or table.shape[0] < 2 or table.shape[1] != len(header):
        raise spice.SimulationError(f"{path}: columns {header} do not match {table.shape[1]} columns of data")
    columns = {}
    for index, name in enumerate(header):
        if name == "time" and index:
            if not numpy.array_equal(table[:, index], table[:, 0]):
                raise spice.SimulationError(f"{path}: its time columns differ")
        elif name in columns:
            raise spice.SimulationError(f"{path}: {name} twice")
        else:
            columns[name] = table[:, index]
    return columns.pop("time"), columns


def read_state(text):
    """Node voltages of a wrnodev file as a dict."""
    values = {node: float(value) for node, value in re.findall(r"(?m)^\.ic v\(([^)]+)\)\s*=\s*(\S+)", text)}
    if not values:
        raise spice.SimulationError("the state holds no node voltage")
    return values


def ring_frequency(time_points, diff, periods):
    edges = measure.crossings(time_points, diff, 0.0)
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} ring edges, fewer than {periods + 1}")
    return periods / (edges[-1] - edges[-periods - 1]) / 1e9


def last_period_means(time_points, diff, columns):
    """Mean of each column over the ring's last whole period, from rising edge to rising edge of diff."""
    edges = measure.crossings(time_points, diff, 0.0)
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} rising ring edges, no whole period")
    inside = (time_points >= edges[-2]) & (time_points <= edges[-1])
    return {name: float(numpy.trapezoid(value[inside], time_points[inside]) / (time_points[inside][-1] - time_points[inside][0]))
            for name, value in columns.items()}


def driver_guess(state, new_band):
    """Node voltages of the band drivers at new_band, taken from the level driver at each bit's new level."""
    guess = {}
    for bit, prefix in BAND_BITS.items():
        level = new_band >> bit & 1
        if f"xring.band{bit}" not in state or "vdd" not in state:
            raise spice.SimulationError(f"the state holds no xring.band{bit} or vdd")
        if level == (state[f"xring.band{bit}"] > state["vdd"] / 2):
            continue
        source, output = LEVEL_DRIVERS[level]
        inner = {node[len(prefix):]: node for node in state if node.startswith(prefix)}
        missing = [name for name in inner if source + name not in state]
        if not inner or missing or output not in state:
            raise spice.SimulationError(f"the state holds no {source}{missing[0] if missing else output} for band bit {bit}")
        guess.update({node: state[source + name] for name, node in inner.items()})
        guess[f"xring.band{bit}"] = state[output]
    return guess


def carried_state(state, means, old_band, new_band):
    """.ic lines that carry on from a run's end state at another band: every node as it ended, except the
    switch nodes of the band capacitors that the new band opens, which get their stage output's swing about
    zero. Nodes held by sources get .nodeset lines at their new values."""
    values = dict(state)
    opened = [bit for bit in range(4) if old_band >> bit & 1 and not new_band >> bit & 1]
    for stage, outputs in STAGE_OUTPUTS.items():
        for side, output in zip("pn", outputs):
            for bit in opened:
                node = f"xring.xvco.xstage{stage}.sw{bit}_{side}"
                if node not in values:
                    raise spice.SimulationError(f"the state holds no {node}")
                values[node] = values[output] - means[output]
    values.update(driver_guess(state, new_band))
    return [f"{'.nodeset' if SOURCE_NODES.match(node) else '.ic'} v({node}) = {value:.9g}"
            for node, value in values.items() if not FORCED_NODES.match(node)]


def cold_state(nominal, band):
    """Lines that start a cold run at band from the nominal DC point: .ic on the buffers' second stages and a
    .nodeset on every other node that no source forces."""
    values = dict(nominal)
    values.update(driver_guess(nominal, band))
    return [f"{'.ic' if HELD_NODES.match(node) else '.nodeset'} v({node}) = {value:.9g}"
            for node, value in values.items() if not FORCED_NODES.match(node)]


def edge_times(time_points, clock, vdd):
    """20-80% times in s of the last rising and the last falling edge of clock, between fractions of vdd."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    rising_low, rising_high = measure.crossings(time_points, clock, low), measure.crossings(time_points, clock, high)
    falling_high = measure.crossings(time_points, clock, high, rising=False)
    falling_low = measure.crossings(time_points, clock, low, rising=False)
    if not rising_high.size or not falling_low.size:
        raise measure.MeasureError("the clock has no whole rising and falling edge")
    starts = rising_low[rising_low < rising_high[-1]]
    ends = falling_high[falling_high < falling_low[-1]]
    if not starts.size or not ends.size:
        raise measure.MeasureError("the clock has no whole rising and falling edge")
    return float(rising_high[-1] - starts[-1]), float(falling_low[-1] - ends[-1])


class Stopped(spice.SimulationError):
    pass


@dataclass
class Point:
    band: int
    vctrl: float
    probe: bool = False
    carry: bool = False


@dataclass
class Reading:
    frequency: float
    duty: float = math.nan
    settled: bool = True


def check_swing(time_points, diff, vdd, fade):
    """Raise Stopped where the ring's swing is under RING_SWING of VDD, or falls by fade across the window."""
    half = time_points < (time_points[0] + time_points[-1]) / 2
    if half.sum() < 2 or (~half).sum() < 2:
        raise measure.MeasureError("the window holds too few points")
    early, late = numpy.ptp(diff[half]), numpy.ptp(diff[~half])
    if late < RING_SWING * vdd or late < (1 - fade) * early:
        raise Stopped(f"the ring does not hold its swing ({early:.3f} then {late:.3f} V)")


class Case:
    """One circuit (nominal, a seed, or the hand-set offset) in its own folder, run from point to point."""

    def __init__(self, found, folder, name, nodes, mismatch, seed=1, offset=False):
        self.here = ring.prepare(Path(folder) / name)
        header = self.here / "header.spice"
        header.write_text(pump.seeded_header(found, seed))
        self.found = dict(found, header=header)
        self.params = {"mismatch": mismatch}
        self.cells = offset_cells(Path(found["netlist"]).read_text()) if offset else ""
        self.kind = "duty_ring_offset" if offset else "duty_ring"
        self.nominal = read_state(nodes.read_text())
        if sum(1 for node in self.nominal if HELD_NODES.match(node)) != 4:
            raise spice.SimulationError(f"{nodes} does not hold the buffers' four second-stage nodes")
        self.runs = 0
        self.state = self.means = self.band = None

    def run(self, point, tstep=None):
        """One run at point, cold for a probe and otherwise carried on from the last run; returns the Reading."""
        self.runs += 1
        name = f"run{self.runs}_band{point.band:02d}"
        folder = self.here / name
        folder.mkdir(exist_ok=True)
        for stale in ("duty.txt", "state.ic"):
            (folder / stale).unlink(missing_ok=True)

        kick = 300e-6 if point.probe else 0
        (folder / "ring.inc").write_text(
            f"{self.cells}Xring VDD EN FORCE MODIN PROGRAM CLKOUT OUTP OUTN {self.kind} band={point.band} "
            f"vctrl={point.vctrl:.6f} kick={kick:g}\n.save " + " ".join(f"v({node})" for node in SAVED) + "\n")
        if point.probe:
            initial = cold_state(self.nominal, point.band)
            start, stop = PROBE_START, PROBE_STOP
        else:
            if self.state is None:
                raise spice.SimulationError("a measuring run needs a run before it")
            initial = carried_state(self.state, self.means, self.band, point.band)
            start = SETTLE if not point.carry else SETTLE / 2
            stop = start + WINDOW
        (folder / "initial.inc").write_text("\n".join(initial) + "\n")
        # a run whose step collapses is run again at the half step, and the next run is back at the corner's
        # step. A collapse at 3 ps is rare and lands on one instant of one case (a divider clock edge)
        params = dict(self.params, tstep=tstep or served["tstep"], tstart=start, tstop=stop)
        ring.run_deck(DECK, self.here, self.found, params, name)

        time_points, columns = read_saved(folder / "duty.txt")
        missing = [node for node in SAVED if node not in columns]
        if missing:
            raise spice.SimulationError(f"{folder / 'duty.txt'} holds no {missing[0]}")
        self.clock = time_points, columns["clkout"]
        if not (folder / "state.ic").exists():
            raise spice.SimulationError(f"{folder / 'state.ic'} was not written")
        self.state = read_state((folder / "state.ic").read_text())
        self.band = point.band
        diff = columns["outp"] - columns["outn"]
        vdd = self.found["vdd"]
        check_swing(time_points, diff, vdd, 1.0 if point.probe else RING_FADE)
        self.means = last_period_means(time_points, diff, columns)
        if point.probe:
            return Reading(1e-9 / measure.last_period(time_points, diff, 0.0))

        # a ring far off the target can give too few clock periods in the window, and is aimed again
        frequency = ring_frequency(time_points, diff, 1)
        clock = columns["clkout"]
        if clock.min() > RAIL_FRACTION * vdd or clock.max() < (1 - RAIL_FRACTION) * vdd:
            raise measure.MeasureError(f"CLKOUT swings from {clock.min():.3f} to {clock.max():.3f} V only")
        try:
            duties = measure.period_duties(time_points, clock, vdd / 2, PERIODS + 1)
        except measure.MeasureError:
            if abs(frequency / TARGET_GHZ - 1) <= FREQUENCY_TOLERANCE:
                raise
            return Reading(frequency)
        return Reading(ring_frequency(time_points, diff, PERIODS), measure.duty_cycle(time_points, clock, vdd / 2, PERIODS),
                       bool(abs(duties[-2:].mean() - duties[:2].mean()) <= SETTLED_PCT))


def stops_text(stopped):
    return ", ".join(f"band {band} and {vctrl:.4f} V" for band, vctrl in stopped)


def course(bands):
    """One case's points as a generator: it yields the next Point and is sent the Reading there, or thrown
    Stopped. It returns duty in %, ring frequency in GHz, band, VCTRL, whether the ring is at the target, and
    the points where the ring stopped.

    Where the ring stops at the best band's lock point, the next band that holds the target is taken, as the
    band search would, and the stop is reported. A ring that no running point brings to the target is read at
    the point nearest to it and reported as off the target, because that is still the best reading of the
    circuit. A ring that stops everywhere raises Stopped."""
    stopped = []

    # probe at the nominal lock point, or where the ring stops there, in the bands either side
    for band in (bands.band, bands.band - 1, bands.band + 1):
        if not 0 <= band < ring.BANDS:
            continue
        try:
            probed = yield Point(band, bands.vctrl, probe=True)
            break
        except Stopped:
            stopped.append((band, bands.vctrl))
    else:
        raise Stopped("the ring stops at " + stops_text(stopped))

    points = bands.aim(probed.frequency / bands.frequency(band, bands.vctrl))
    history, tried, running = [], [], True
    while points and len(history) < AIMS:
        band, vctrl = points.pop(0)
        if any(band == old and abs(vctrl - volts) < 1e-4 for old, volts in tried):
            continue
        tried.append((band, vctrl))

        # a stopped ring has no swing to carry on from, so it starts cold again with a probe
        try:
            if not running:
                yield Point(band, vctrl, probe=True)
                running = True
            reading = yield Point(band, vctrl)
            for _ in range(SETTLES):
                if reading.settled:
                    break
                reading = yield Point(band, vctrl, carry=True)
        except Stopped:
            stopped.append((band, vctrl))
            running = False
            continue
        if not reading.settled:
            raise measure.MeasureError(f"the duty still moves at band {band} and {vctrl:.4f} V")
        history.append((band, vctrl, reading.frequency, reading.duty))
        if abs(reading.frequency / TARGET_GHZ - 1) <= FREQUENCY_TOLERANCE:
            return reading.duty, reading.frequency, band, vctrl, True, stopped
        points = next_aim(bands, [entry[:3] for entry in history])
    if not history:
        raise Stopped("the ring stops at " + stops_text(stopped))
    band, vctrl, frequency, duty = min(history, key=lambda entry: abs(entry[2] - TARGET_GHZ))
    if not math.isfinite(duty):
        raise measure.MeasureError(f"the nearest point to the target, band {band} and {vctrl:.4f} V, gives too few periods")
    return duty, frequency, band, vctrl, False, stopped


def next_aim(bands, history):
    """Points to try next from the runs so far, each (band, VCTRL, GHz). The last band is kept, as the loop
    keeps it, with the secant through its last two runs or its curve scaled by its one run; where that
    leaves the VCTRL window, the points that every curve scaled by the last run gives."""
    band, vctrl, frequency = history[-1]
    ratio = frequency / bands.frequency(band, vctrl)
    same = [(volts, ghz) for key, volts, ghz in history if key == band]
    if len(same) > 1 and same[-1][1] != same[-2][1]:
        (first, first_ghz), (last, last_ghz) = same[-2:]
        aimed = last + (TARGET_GHZ - last_ghz) * (last - first) / (last_ghz - first_ghz)
    else:
        aimed = bands.within(band, ratio)
    if aimed is not None and bands.vctrls[0] <= aimed <= bands.vctrls[-1]:
        return [(band, aimed)]
    return bands.aim(ratio)


def duty_at_target(found, folder, bands, nodes, name, mismatch, seed=1, offset=False, case=None, probed=None):
    """The result of course() for one case, run in its own folder. A case already started is passed as case,
    and probed, a (Point, Reading) pair, stands for its first run where the course starts at that point."""
    try:
        case = case or Case(found, folder, name, nodes, mismatch, seed, offset)
        steps = course(bands)
        point = next(steps)
        if probed and point == probed[0]:
            point = steps.send(probed[1])
        while True:
            try:
                reading = case.run(point)
            except Stopped as error:
                point = steps.throw(error)
            else:
                point = steps.send(reading)
    except StopIteration as done:
        return done.value
    except (spice.SimulationError, ValueError) as error:
        raise spice.SimulationError(f"{name}: {error}") from None


def nominal_nodes(found, folder, band, vctrl):
    """The DC point of the ring at the nominal lock point without mismatch, from a run that stops before the
    kick."""
    here = ring.prepare(Path(folder) / "nodes")
    (here / "ring.inc").write_text(f"Xring VDD EN FORCE MODIN PROGRAM CLKOUT OUTP OUTN duty_ring band={band} "
                                   f"vctrl={vctrl:.6f} kick=300u\n.save v(clkout)\n")
    (here / "initial.inc").write_text("")
    (here / "state.ic").unlink(missing_ok=True)
    params = {"mismatch": 0, "tstep": STEP, "tstart": 0, "tstop": 2 * STEP}
    ring.run_deck(DECK, folder, found, params, "nodes")
    if not (here / "state.ic").exists():
        raise spice.SimulationError(f"{here / 'state.ic'} was not written")
    return here / "state.ic"


def edge_step(found, folder, bands, nodes):
    """The step for every case at this corner from CLKOUT's edges in a nominal cold run at the lock point.

    The run is the systematic case's probe at the half step, so that case carries on from it, and where the
    half step serves, takes it as its probe. Returns the case, the probe as a (Point, Reading) pair, the rise
    and fall times and the step."""
    case = Case(found, folder, "systematic", nodes, 0)
    point = Point(bands.band, bands.vctrl, probe=True)
    reading = case.run(point, STEP / 2)
    rise, fall = edge_times(*case.clock, found["vdd"])
    step = STEP if min(rise, fall) >= EDGE_SLOW else STEP / 2
    return case, (point, reading) if step == STEP / 2 else None, rise, fall, step


def main():
    found = spice.corner()
    folder = found["dir"] / "duty"
    seeds = list(range(1, seed_count() + 1))

    bands = Bands(found, folder / "ring")
    print(f"# ring bench lock point of N = {DIVIDE}: band {bands.band}, VCTRL {bands.vctrl:.4f} V, "
          f"Kvco {bands.kvco:.2f} GHz/V", flush=True)
    nodes = nominal_nodes(found, folder, bands.band, bands.vctrl)
    systematic, probed, rise, fall, served["tstep"] = edge_step(found, folder, bands, nodes)
    print(f"# CLKOUT edges {rise * 1e12:.1f} and {fall * 1e12:.1f} ps, step {served['tstep'] * 1e12:.2f} ps", flush=True)

    # two ngspice processes at a time, a folder a case. Every case runs to its end, so a failed seed does not
    # hide how the others fare, and any failure fails the bench after they are listed
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = {"systematic": pool.submit(duty_at_target, found, folder, bands, nodes, "systematic", 0,
                                             case=systematic, probed=probed),
                   "offset": pool.submit(duty_at_target, found, folder, bands, nodes, "offset", 0, offset=True)}
        for seed in seeds:
            futures[seed] = pool.submit(duty_at_target, found, folder, bands, nodes, f"seed{seed:03d}", 1, seed)
        results, failures = {}, {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except spice.SimulationError as error:
                failures[key] = error

    for key, (duty, frequency, band, vctrl, on_target, stopped) in results.items():
        label = f"seed {key}" if isinstance(key, int) else key
        note = "" if on_target else f", off the target: no running point reaches {TARGET_GHZ:.3f} GHz"
        note += "".join(f", ring stopped at band {where} and {volts:.4f} V" for where, volts in stopped)
        print(f"# {label}: {duty:.3f} % at {frequency:.4f} GHz, band {band}, VCTRL {vctrl:.4f} V{note}")
    for error in failures.values():
        print(f"# failed: {error}")
    stops = [seed for seed in seeds if seed in results and results[seed][5] or "the ring stops" in str(failures.get(seed, ""))]
    print(f"seeds_ring_stopped = {len(stops)}")
    if failures:
        print(f"cpu_s = {cpu_seconds():.1f}")
        raise spice.SimulationError(f"{len(failures)} of {len(futures)} cases failed, the first {next(iter(failures.values()))}")
    for key in ("systematic", "offset"):
        if not results[key][4]:
            raise spice.SimulationError(f"{key}: the ring without mismatch does not reach {TARGET_GHZ:.3f} GHz")
    duties = [results[seed][0] for seed in seeds]
    off_target = [seed for seed in seeds if not results[seed][4]]
    low_seed, low, high_seed, high = measure.extremes(seeds, duties)
    systematic, frequency, *_ = results["systematic"]

    record = {"corner": found["corner"], "vdd": found["vdd"], "temp": found["temp"], "cwire": found["cwire"],
              "band": bands.band, "vctrl": bands.vctrl, "cases": {str(key): list(value) for key, value in results.items()}}
    (found["dir"] / "duty.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"duty_min_pct = {low:.3f}")
    print(f"duty_max_pct = {high:.3f}")
    print(f"duty_min_seed = {low_seed}")
    print(f"duty_max_seed = {high_seed}")
    print(f"duty_sigma_pct = {statistics.stdev(duties):.3f}")
    print(f"duty_systematic_pct = {systematic:.3f}")
    print(f"duty_offset_pct = {results['offset'][0]:.3f}")
    print(f"frequency_ghz = {frequency:.4f}")
    print(f"band = {bands.band}")
    print(f"vctrl_v = {bands.vctrl:.4f}")
    print(f"seeds = {len(seeds)}")
    print(f"seeds_off_target = {len(off_target)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
