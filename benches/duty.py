#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import statistics
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, pump, ring, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "duty.sp"
DRIVERS = spice.ROOT / "benches" / "drivers.inc"
DIVIDE = max(ring.DIVIDES)
TARGET_GHZ = DIVIDE * ring.REFERENCE_GHZ
PROCESSES = 2
OFFSET_V = 0.017

# a seed's ring runs from 24% slow to 28% fast at the nominal lock point (tt), so every case first probes
# the ring frequency and is aimed at the target through the band curves scaled by it, as the band search and
# the loop would set it. Probe and settling run at the ring bench's 50 steps a cycle, the measuring run at 2 ps
SETTLE_STEP = 4e-12
STEP = 2e-12
PROBE_START = 0.6e-9
PROBE_SLOW = 1.35

# the self-biased buffer inputs settle with a time constant near 0.5 ns (a seed at tt), so the measuring run
# starts from the end of a settling run at the aimed point, which starts from the end of the probe. A reading
# that still drifts is settled further, because a seed moved by 24% and two bands takes about 1.5 ns
SETTLE = 1.0e-9
SETTLES = 3
MEASURE_START = 0.1e-9
PERIODS = 2
RUN_PERIODS = 3.2
AIMS = 3

# checks on every measuring run: periods that still drift, a clock short of the rails, a ring off the target
SETTLED_PCT = 0.05
RAIL_FRACTION = 0.1
FREQUENCY_TOLERANCE = 0.02

# a ring has stopped where its swing is under a fifth of VDD, as in the ring bench, or shrinks by 2% over the
# measuring window. At ss, seed 9 dies away within about 2 ns at band 3 and 0.247 V
RING_SWING = 0.2
RING_FADE = 0.02

# nodes held by sources, which an earlier run's state must not pin
SOURCE_NODES = re.compile(r"^(vdd|vctrl|band\d|xband\..*)$")

# a cold start takes the buffers' inner nodes from the nominal DC point and every other node as a nodeset.
# Newton fails on the CLKOUT buffer alone for some seeds (seed 5 at tt with the driver fault) from any start
# and with any stepping, and the oscillation sets those nodes within the settling time anyway
BUFFER_NODES = re.compile(r"^(xclkout|xclkdiv)\.")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def seed_count():
    text = os.environ.get("ERRANT_DUTY_SEEDS", "30")
    if not text.isdigit() or int(text) < 2:
        raise ValueError(f"ERRANT_DUTY_SEEDS={text}: need a whole number of two seeds or more")
    return int(text)


class Bands:
    """Nominal band curves over the VCTRL window, from the ring bench's search, measured further on demand."""

    def __init__(self, found, folder):
        self.found, self.folder = found, folder
        self.vctrls = ring.window(found["vdd"])
        table, self.bottoms = ring.search_table(self.vctrls, folder, found, divides=(DIVIDE,))
        self.curves = dict(table)
        self.lock = threading.Lock()
        self.band, held, self.vctrl, self.kvco = ring.gains(table, self.vctrls, divides=(DIVIDE,))[DIVIDE]
        if held < 0 or not math.isfinite(self.vctrl):
            raise spice.SimulationError(f"no band holds {TARGET_GHZ:.3f} GHz")

    def curve(self, band):
        with self.lock:
            if band not in self.curves:
                faster, slower = self.curves.get(band - 1), self.curves.get(band + 1)
                if faster:
                    bounds = [(value * 1.02, value / ring.STEP_LIMIT) for value in faster]
                elif slower:
                    bounds = [(value * ring.STEP_LIMIT * 1.02, value / 1.02) for value in slower]
                else:
                    bounds = None
                try:
                    curve = ring.band_frequencies(band, self.vctrls, self.folder, self.found, bounds, f"band{band:02d}_full")
                    if bounds and any(value > fast for value, (fast, _) in zip(curve, bounds)):
                        raise spice.SimulationError(f"band {band} faster than its bounds")
                except spice.SimulationError:
                    curve = ring.band_frequencies(band, self.vctrls, self.folder, self.found, None, f"band{band:02d}_wide")
                ring.check_table({band: curve}, self.vctrls)
                self.curves[band] = curve
            return self.curves[band]

    def frequency(self, band, vctrl):
        """Nominal frequency of a band at vctrl, on the quadratic through its curve."""
        return float(numpy.polyval(numpy.polyfit(self.vctrls, self.curve(band), 2), vctrl))

    def aim(self, ratio):
        """Points (band, VCTRL) that hold the target for a ring running ratio times the nominal curves, in the
        ring bench's order: the band that holds it farthest from its edges first, at its lock point, then the
        bands either side. Where no band holds it, the one point is the end of a band nearest to the target."""
        target = TARGET_GHZ / ratio
        held, ends = {}, []
        for band in range(ring.BANDS):
            if self.bottoms.get(band, 0.0) > target:
                ends.append((self.bottoms[band], band, self.vctrls[-1]))
                continue
            curve = self.curve(band)
            ends += [(max(curve), band, self.vctrls[0]), (min(curve), band, self.vctrls[-1])]
            if max(curve) < target:
                break
            if min(curve) <= target:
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
        curve = [ratio * value for value in self.curve(band)]
        if not min(curve) <= TARGET_GHZ <= max(curve):
            return None
        return ring.lock_point(curve, self.vctrls, TARGET_GHZ)[0]


def offset_copies(found, folder):
    """A copy of the deck whose CLKOUT buffer has the hand-set offset on its p-side NMOS sense device, and the
    corner's cells with that buffer added under its own name, so the divider's buffer stays as drawn."""
    netlist = Path(found["netlist"]).read_text()
    block = re.search(r"(?ms)^\.subckt errant_buffer\s.*?^\.ends errant_buffer\b[^\n]*\n", netlist)
    if not block:
        raise spice.SimulationError(f"{found['netlist']} holds no errant_buffer")
    buffer = block.group(0).replace("errant_buffer", "errant_buffer_offset")
    buffer, count = re.subn(r"(?m)^(Nsense_p_n\s.*delvtrand=\{)", r"\1offset_vt+", buffer)
    if count != 1:
        raise spice.SimulationError(f"{count} Nsense_p_n devices with delvtrand in errant_buffer, not one")
    cells = folder / "cells_offset.spice"
    cells.write_text(netlist + "\n" + buffer)

    text = DECK.read_text()
    line = "Xclkout OUTP OUTN CLKOUT VDD 0 errant_buffer\n"
    if text.count(line) != 1:
        raise spice.SimulationError(f"{DECK} does not instantiate the CLKOUT buffer exactly once")
    deck = folder / "duty_offset.sp"
    deck.write_text(text.replace(line, line.replace("errant_buffer", "errant_buffer_offset")))
    shutil.copyfile(DRIVERS, folder / "drivers.inc")
    return deck, cells


def initial_conditions(state, held=None):
    """The node voltages of an earlier run's end state as .ic lines, less the nodes that sources hold. With held,
    only the nodes that it matches are .ic lines, and the others .nodeset lines."""
    if not state.exists():
        raise spice.SimulationError(f"{state} was not written")
    kept = []
    for line in state.read_text().splitlines():
        found = re.match(r"\.ic (v\(([^)]+)\).*)", line)
        if found and not SOURCE_NODES.match(found.group(2)):
            keyword = ".ic" if held is None or held.match(found.group(2)) else ".nodeset"
            kept.append(f"{keyword} {found.group(1)}")
    if not kept:
        raise spice.SimulationError(f"{state} holds no node voltage")
    return "\n".join(kept) + "\n"


def nominal_nodes(found, folder, band, vctrl):
    """The DC point at the nominal lock point without mismatch, from a run that stops before the kick.

    Some seeds find no operating point of their own (seed 5 at tt), and do from this one."""
    stop = 2 * SETTLE_STEP
    params = {"band": band, "vctrl": vctrl, "mismatch": 0, "tstep": SETTLE_STEP, "tstart": 0, "tstop": stop}
    here = ring.prepare(Path(folder) / "nodes")
    (here / "initial.inc").write_text("")
    (here / "state.ic").unlink(missing_ok=True)
    ring.run_deck(DECK, folder, found, params, "nodes")
    return here / "state.ic"


def ring_frequency(time_points, diff, periods):
    edges = measure.crossings(time_points, diff, 0.0)
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} ring edges, fewer than {periods + 1}")
    return periods / (edges[-1] - edges[-periods - 1]) / 1e9


class Stopped(spice.SimulationError):
    pass


class Case:
    """One circuit (nominal, a seed, or the hand-set offset) in its own folder, aimed at the target."""

    def __init__(self, found, folder, name, nodes, mismatch, seed=1, offset=None):
        self.nodes = nodes
        self.here = ring.prepare(Path(folder) / name)
        header = self.here / "header.spice"
        header.write_text(pump.seeded_header(found, seed))
        self.found = dict(found, header=header)
        self.deck = DECK
        self.params = {"mismatch": mismatch}
        if offset is not None:
            self.deck, self.found["netlist"] = offset_copies(found, self.here)
            self.params["offset_vt"] = offset
        self.state = None
        self.runs = 0

    def run(self, name, band, vctrl, step, start, stop, kick=True):
        """One run from the last run's end state, or from the nominal DC point for the first; returns the
        waveform. Every run but a measuring run kicks the ring, so a ring moved to another band starts."""
        folder = self.here / name
        folder.mkdir(exist_ok=True)
        for stale in ("duty.txt", "state.ic"):
            (folder / stale).unlink(missing_ok=True)
        params = dict(self.params, band=band, vctrl=vctrl, tstep=step, tstart=start, tstop=stop)
        if self.state is None:
            (folder / "initial.inc").write_text(initial_conditions(self.nodes, BUFFER_NODES))
        else:
            (folder / "initial.inc").write_text(initial_conditions(self.state))
        if not kick:
            params["kick"] = 0
        ring.run_deck(self.deck, self.here, self.found, params, name)
        self.state = folder / "state.ic"
        time_points, columns = spice.read_columns(folder / "duty.txt", ["clkout", "diff"])
        return time_points, columns

    def oscillating(self, time_points, diff, band, vctrl, fade=RING_FADE):
        """Raise Stopped where the ring's swing is under RING_SWING of VDD or falls by fade across the window."""
        half = time_points < (time_points[0] + time_points[-1]) / 2
        early, late = numpy.ptp(diff[half]), numpy.ptp(diff[~half])
        if late < RING_SWING * self.found["vdd"] or late < (1 - fade) * early:
            raise Stopped(f"the ring does not hold its swing at band {band}, VCTRL {vctrl:.4f} V "
                          f"({early:.3f} then {late:.3f} V)")

    def probe(self, band, vctrl):
        """Ring frequency in GHz a little after the kick."""
        stop = PROBE_START + 2 * PROBE_SLOW / (TARGET_GHZ * 1e9)
        time_points, columns = self.run(f"probe_band{band:02d}", band, vctrl, SETTLE_STEP, PROBE_START, stop)
        self.oscillating(time_points, columns["diff"], band, vctrl, fade=1.0)
        return ring_frequency(time_points, columns["diff"], 1)

    def measure(self, band, vctrl):
        """Duty in % and ring frequency in GHz after settling; a reading that still drifts after SETTLES settling
        runs, or is otherwise doubtful, raises."""
        for settle in range(SETTLES):
            self.runs += 1
            self.run(f"settle{self.runs}", band, vctrl, SETTLE_STEP, SETTLE - SETTLE_STEP * 10, SETTLE)
            stop = MEASURE_START + RUN_PERIODS / (TARGET_GHZ * 1e9)
            time_points, columns = self.run(f"measure{self.runs}", band, vctrl, STEP, MEASURE_START, stop, kick=False)
            self.oscillating(time_points, columns["diff"], band, vctrl)
            clock, vdd = columns["clkout"], self.found["vdd"]
            if clock.min() > RAIL_FRACTION * vdd or clock.max() < (1 - RAIL_FRACTION) * vdd:
                raise measure.MeasureError(f"CLKOUT swings from {clock.min():.3f} to {clock.max():.3f} V only")
            duties = measure.period_duties(time_points, clock, vdd / 2, PERIODS)
            if duties.max() - duties.min() <= SETTLED_PCT:
                duty = measure.duty_cycle(time_points, clock, vdd / 2, PERIODS)
                return duty, ring_frequency(time_points, columns["diff"], PERIODS)
        raise measure.MeasureError(f"the duty still moves, {duties.min():.3f} to {duties.max():.3f} %")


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


def duty_at_target(found, folder, bands, nodes, name, mismatch, seed=1, offset=None):
    """Duty in %, ring frequency in GHz, band, VCTRL, whether the ring is at the target, and the points where
    the ring stopped, for one case.

    Where the ring stops at the best band's lock point, the next band that holds the target is taken, as the
    band search would, and the stop is reported. A case that no running point brings to the target is read at
    the point nearest to it and reported as off the target, because that is still the best reading of the
    circuit; a case whose ring stops everywhere raises."""
    try:
        case = Case(found, folder, name, nodes, mismatch, seed, offset)
        history, stopped, tried = [], [], []

        # probe at the nominal lock point, or where the ring stops there, in the bands either side
        for band in (bands.band, bands.band - 1, bands.band + 1):
            if not 0 <= band < ring.BANDS:
                continue
            try:
                probed = case.probe(band, bands.vctrl)
                break
            except Stopped:
                stopped.append((band, bands.vctrl))
        else:
            raise Stopped("the ring stops at " + ", ".join(f"band {key} and {volts:.4f} V" for key, volts in stopped))
        points = bands.aim(probed / bands.frequency(band, bands.vctrl))
        while points and len(history) < AIMS:
            band, vctrl = points.pop(0)
            if any(band == old and abs(vctrl - volts) < 1e-4 for old, volts in tried):
                continue
            tried.append((band, vctrl))
            try:
                duty, frequency = case.measure(band, vctrl)
            except Stopped:
                stopped.append((band, vctrl))
                continue
            history.append((band, vctrl, frequency, duty))
            if abs(frequency / TARGET_GHZ - 1) <= FREQUENCY_TOLERANCE:
                return duty, frequency, band, vctrl, True, stopped
            points = next_aim(bands, [entry[:3] for entry in history])
        if not history:
            raise Stopped("the ring stops at " + ", ".join(f"band {key} and {volts:.4f} V" for key, volts in stopped))
        band, vctrl, frequency, duty = min(history, key=lambda entry: abs(entry[2] - TARGET_GHZ))
        return duty, frequency, band, vctrl, False, stopped
    except (spice.SimulationError, ValueError) as error:
        raise spice.SimulationError(f"{name}: {error}") from None


def main():
    found = spice.corner()
    folder = found["dir"] / "duty"
    seeds = list(range(1, seed_count() + 1))

    bands = Bands(found, folder / "ring")
    print(f"# ring bench lock point of N = {DIVIDE}: band {bands.band}, VCTRL {bands.vctrl:.4f} V, "
          f"Kvco {bands.kvco:.2f} GHz/V", flush=True)

    nodes = nominal_nodes(found, folder, bands.band, bands.vctrl)

    # two ngspice processes at a time, a folder a case. Every case runs to its end, so a failed seed does not
    # hide how the others fare, and any failure fails the bench after they are listed
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = {"systematic": pool.submit(duty_at_target, found, folder, bands, nodes, "systematic", 0),
                   "offset17": pool.submit(duty_at_target, found, folder, bands, nodes, "offset17", 0, offset=OFFSET_V)}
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
    if failures:
        print(f"cpu_s = {cpu_seconds():.1f}")
        raise spice.SimulationError(f"{len(failures)} of {len(futures)} cases failed, the first {next(iter(failures.values()))}")
    for key in ("systematic", "offset17"):
        if not results[key][4]:
            raise spice.SimulationError(f"{key}: the ring without mismatch does not reach {TARGET_GHZ:.3f} GHz")
    duties = [results[seed][0] for seed in seeds]
    off_target = [seed for seed in seeds if not results[seed][4]]
    stops = [seed for seed in seeds if results[seed][5]]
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
    print(f"duty_offset17_pct = {results['offset17'][0]:.3f}")
    print(f"frequency_ghz = {frequency:.4f}")
    print(f"band = {bands.band}")
    print(f"vctrl_v = {bands.vctrl:.4f}")
    print(f"seeds = {len(seeds)}")
    print(f"seeds_off_target = {len(off_target)}")
    print(f"seeds_ring_stopped = {len(stops)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
