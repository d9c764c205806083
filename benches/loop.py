#!/usr/bin/env python3
"""Closed loop at N = 19 at the worst mismatch seed, by the two-run method.

In CI: the ring fit, the seed sweep and the gain runs, which give the worst seed, its pump gain and its
zero-charge offset, then side by side the settling run after a 400 ps reference phase step, stopped once it
has settled, with the model proper from the same codes, and the free runs of the whole transistor loop with
ten transistor cycles started in lock. Under make full-loop (ERRANT_WHOLE_LOOP) the whole loop on transistors
at the worst seed instead, and under make seed-check (ERRANT_SEED_CHECK) gain runs at every seed against the
ranking by the short runs."""

import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import loop, measure, ring, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRANSISTOR_NAMES = ["ref", "fb", "vctrl", "vz", "supply", "clkout", "outp", "outn", "ckdiv"]
PARENTS = [ROOT / "blocks" / f"errant_{name}.sp" for name in ("vco", "divider", "top")]

TARGET_MHZ = 6.3
R1 = 4e3
UNIT_AMPS = 2.5e-6
SETTLE_BAND = 20e-12
GAIN_OFFSET = 100e-12
GAIN_STEPS = (20e-12, 3e-12, 1e-12)
SEEDS = range(1, 31)

# settling run, stopped once settled (measure.settled_cycle) past the model's own settling time, at most
# SETTLING_CYCLES. At tt the last 32 offsets drift 0.066 ps a cycle after 120 cycles and 0.037 after 130; at
# ss, seed 29, still 0.135 after 130, on a tail that falls by e in about 33 cycles. A run paused and resumed
# in ngspice stalls 4 ps after the resume, so the run is one ngspice run that the bench kills
SETTLING_CYCLES = 250
# the first setting paces only a narrow window from about 65 ps before each REF and FB edge to 100 ps after
# it, so that the step is short when an edge starts and while the flip-flops behind it switch, and leaves the
# rest to the devices' own truncation error under chgtol. A 40 ps step that lands on the start of an FB edge
# otherwise stalls Newton. The retries take the full windows under the 22 ps and then the 20 ps sine before
# a 3 ps limit
LEAD_WINDOWS = {"rise_center": -20e-12, "rise_lead": 46e-12, "rise_tail": 100e-12,
                "fall_center": -20e-12, "fall_lead": 46e-12, "fall_tail": 100e-12}
SETTLING_STEPS = ({"tmax": 40e-12, "pace": 44e-12, **LEAD_WINDOWS}, {"tmax": 40e-12, "pace": 22e-12},
                  {"tmax": 40e-12, "pace": 20e-12}, {"tmax": 3e-12})
# full pacer windows of the retries, in the terms of loop_pacer.inc. The rising window holds full strength up
# to the reset width plus RISE_REACH after the edge, which takes in the flip-flops' delay and the pump's
# switches, and the falling window from 25 ps before a falling edge to 45 ps after it
RISE_CENTER = 100e-12
RISE_REACH = 80e-12
FALL_WINDOW = {"fall_center": 10e-12, "fall_lead": 54e-12, "fall_tail": 54e-12}
SLOPE_LIMIT = 0.05e-12

# the specification's lock limit. A worst seed whose gain runs already put the zero-charge offset beyond it
# stops the bench before the transistor cycles, so its lock, spur, power and model rows print no figure
LOCK_LIMIT = 25e-12

# transistor cycles: free runs for the frequency error, then ten cycles with REF a little ahead.
# the ring runs at the ring bench's 50 steps a cycle, so that its frequency matches the fitted table. The
# seed's ring can stand 4.5% from the fit (tt, seed 25) with a slope 14% steeper than the fitted Kvco, so
# each run also reads its own slope, which the decay of the start's VCTRL kick spans. A run within 0.1%
# drifts 4 ps a cycle. The cycles settle at their preset once the start's kick has gone (about 6 mV at tt),
# not at the free run's mean VCTRL, so a run counts only when its own preset lies at the corrected VCTRL. A
# first run 7% from the fit (tt, seed 25, on the detector with voted drivers) left the second 5.7 mV short of
# it, and cycles from that preset drifted to -135 ps, so a band takes up to three runs
FREE_RUN = 6e-9
FREE_WINDOW = 4e-9
FREE_RUNS = 3
# early and late spans of a free run for its own slope, and the least VCTRL change between them that it
# is read from
SLOPE_SPANS = ((1.5e-9, 3.5e-9), (4e-9, 6e-9))
SLOPE_SWING = 1e-3
BAND_STEPS = 2
FREQUENCY_LIMIT = 0.001
TRANSISTOR_CYCLES = 10
# the first cycles carry the charge that the kit's devices give up after the uic start: 5.8 fC in the first
# and about 0.65 fC more in the second at tt (seed 25), where cycle 1's charge read 0.26 of the expected one
# and put the fitted zero-charge offset 4 ps above the gain runs' 6.5 ps, so two cycles are not judged
UNJUDGED = 2
TRANSISTOR_STEPS = (4.2e-12, 3e-12, 2e-12)
LEAD = 25e-12
# the loop crosses its zero-charge offset near the tenth cycle, where 1.4 ps of error at tt read a ratio of
# 2.16 on 0.07 fC of difference, so errors under 2 ps are held to a bound on the charge, not to a ratio
ERROR_FLOOR = 2e-12
RELEASE_MARGIN = 100e-12
FACTOR = 2.0

# the specification's closed loop, run by make full-loop: at most this many reference cycles, ended once
# settled, with the raw file read this often (wall seconds)
WHOLE_LOOP_CYCLES = 250
WHOLE_POLL = 5.0
WHOLE_VECTORS = ("v(ref)", "v(fb)", "v(xtop.vctrl)", "v(xtop.vz)", "i(vsupply)", "v(clkout)", "v(xtop.outp)", "v(xtop.outn)",
                 "v(xtop.ckdiv)")

# supply step of the make target, run when ERRANT_SUPPLY_STEP is set
SUPPLY_STEP = 10e-3
SUPPLY_CYCLE = 16
SUPPLY_AFTER = 40


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


class Clock:
    """CPU seconds, self and children, taken by each named part."""

    def __init__(self):
        self.parts = {}
        self.mark = cpu_seconds()

    def lap(self, name):
        now = cpu_seconds()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.mark
        self.mark = now


def preset_band(found, folder, target_ghz):
    """Binary search of the band, MSB first, at mid VCTRL, then of that band and the next slower one, the one that holds the target best."""
    middle = [ring.window(found["vdd"])[1]]
    band = 0
    for bit in reversed(range(4)):
        trial = band | (1 << bit)
        if ring.band_frequencies(trial, middle, folder, found)[0] > target_ghz:
            band = trial
    window = ring.window(found["vdd"], 5)
    bounds = [(target_ghz * 1.6, target_ghz / 1.6)] * len(window)
    candidates = sorted({band, min(band + 1, ring.BANDS - 1)})
    with ThreadPoolExecutor(len(candidates)) as pool:
        curves = dict(zip(candidates, pool.map(lambda candidate: ring.band_frequencies(candidate, window, folder, found, bounds),
                                               candidates)))
    best = max(curves, key=lambda key: ring.margin(target_ghz, curves[key]))
    return best, window, curves[best]


def short_offsets(charges, currents):
    """Static offset at each seed from its short run: the net charge at one aligned edge over the seed's pump current.

    Net charge into VCTRL (DN) must be cancelled by UP, so the loop settles with FB late, a positive offset."""
    charges = numpy.asarray(charges, dtype=float)
    up = numpy.asarray(currents.get("up", []), dtype=float)
    down = numpy.asarray(currents.get("dn", []), dtype=float)
    if not (charges.size == up.size == down.size) or charges.size < 2:
        raise measure.MeasureError("need one charge, one UP current and one DN current for each seed")
    if not (numpy.all(numpy.isfinite(charges)) and numpy.all(numpy.isfinite(up)) and numpy.all(numpy.isfinite(down))):
        raise measure.MeasureError("a seed has a charge or current that is not finite")
    if numpy.any(up <= 0) or numpy.any(down <= 0):
        raise measure.MeasureError("pump currents must be positive magnitudes")
    return charges / ((up + down) / 2)


def worst_seed(seeds, offsets):
    """The seed with the largest offset in magnitude, the lower seed on a tie."""
    seeds = list(seeds)
    offsets = numpy.asarray(offsets, dtype=float)
    if len(seeds) != offsets.size or not seeds:
        raise measure.MeasureError("one offset for each seed")
    return seeds[int(numpy.argmax(numpy.abs(offsets)))]


def seed_sweep(found, folder, start):
    """The short-run static offset and reset width of every seed at the start's code and VCTRL.

    The pump's idle operating point of each seed, which the gain runs start from, comes first."""
    from sim import detector, pump

    seeds = list(SEEDS)
    # the two sets of runs keep folders of their own, so they run side by side
    with ThreadPoolExecutor(2) as pool:
        currents_job = pool.submit(pump.seed_currents, found, folder / "pump_seeds", seeds, start.icode, start.vctrl)
        runs = detector.seed_runs(found, folder / "detector_seeds", seeds, start.icode, start.vctrl)
        currents = currents_job.result()
    return short_offsets(runs["charge"], currents), dict(zip(seeds, runs["width"]))


def ranking_check(seeds, short, gain):
    """How the short runs rank the seed whose gain runs give the largest zero-charge offset.

    Returns that seed, its rank by the short runs' magnitude (1 for the first, the lower seed first on a
    tie) and the correlation of the two offsets over the seeds."""
    seeds = list(seeds)
    short = numpy.asarray(short, dtype=float)
    gain = numpy.asarray(gain, dtype=float)
    if not (len(seeds) == short.size == gain.size) or len(seeds) < 3:
        raise measure.MeasureError("need three seeds or more, with one short-run and one gain-run offset each")
    if not (numpy.all(numpy.isfinite(short)) and numpy.all(numpy.isfinite(gain))):
        raise measure.MeasureError("offsets must be finite")
    if numpy.ptp(short) == 0 or numpy.ptp(gain) == 0:
        raise measure.MeasureError("the offsets of one kind are all equal, so they have no correlation")
    worst = worst_seed(seeds, gain)
    order = sorted(range(len(seeds)), key=lambda index: (-abs(short[index]), seeds[index]))
    rank = [seeds[index] for index in order].index(worst) + 1
    return worst, rank, float(numpy.corrcoef(short, gain)[0, 1])


def pump_start(found, folder, start):
    """The pump's idle operating point at the start's code, VCTRL and seed, as an .ic file.

    The seed sweep leaves one for every seed, and a nominal start takes the sweep's own nodeset."""
    from sim import pump

    seeds = folder / "pump_seeds"
    if start.seed is not None:
        path = seeds / f"seed{start.seed}_{start.icode}.ic"
        if not path.exists():
            pump.seed_currents(found, seeds, [start.seed], start.icode, start.vctrl)
    else:
        path = seeds / "nodes.ic"
        if not path.exists():
            pump.nodeset(found, seeds, start.icode, start.vctrl)
    return path


def gain_runs(found, folder, start, name):
    """Pump gain and zero-charge offset from the detector and pump with FB 100 ps late and 100 ps early, the
    two runs side by side."""
    initial = pump_start(found, folder, start)

    def one(sign):
        params = dict(icode=start.icode, vctrl_preset=start.vctrl, offset=sign * GAIN_OFFSET, mismatch=int(start.seed is not None))
        text, _ = loop.run_stepped("loop_gain.sp", folder / f"{name}{'+' if sign > 0 else '-'}", found, params, GAIN_STEPS, seed=start.seed,
                                   initial=initial, lean=True)
        values = spice.measures(text)
        if not {"charge", "charge_before"} <= values.keys():
            raise spice.SimulationError(f"gain run {name} printed no charge for its last two cycles")
        settling = values["charge"] - values["charge_before"]
        print(f"gain run {name}, FB {sign * GAIN_OFFSET * 1e12:+.0f} ps: {values['charge'] * 1e15:.2f} fC in the last cycle,"
              f" {settling * 1e15:+.2f} fC against the one before")
        return sign, values["charge"]

    with ThreadPoolExecutor(2) as pool:
        charges = dict(pool.map(one, (1, -1)))
    return loop.gain_fit(charges, GAIN_OFFSET)


def worst_by_gain(seeds, short, measure_seed):
    """The worst seed from gain runs at one seed, or at two where the first leaves the choice open.

    The seed with the largest short-run offset is run first. Its zero-charge offset less its short-run offset
    stands for the difference between the two decks, which every seed is taken to share. Where that
    difference puts another seed ahead, it is run too and the larger measured offset wins.
    measure_seed(seed) returns (gain, zero-charge offset). Returns the seed, its gain and offset, the
    shared difference and the seeds that were run."""
    seeds = list(seeds)
    short = numpy.asarray(short, dtype=float)
    if len(seeds) != short.size or not seeds or not numpy.all(numpy.isfinite(short)):
        raise measure.MeasureError("one finite short-run offset for each seed")
    first = worst_seed(seeds, short)
    gain, offset = measure_seed(first)
    shared = offset - short[seeds.index(first)]
    runs = {first: (gain, offset)}
    other = worst_seed(seeds, shared + short)
    if other != first:
        runs[other] = measure_seed(other)
    seed = max(runs, key=lambda key: (abs(runs[key][1]), -key))
    return seed, runs[seed][0], runs[seed][1], shared, list(runs)


def edges(time, waves, name, vdd):
    return measure.crossings(time, waves[name], vdd / 2)


def pacer_windows(reset_width):
    """Pacer window settings for a detector whose reset pulse is reset_width wide."""
    if not 0 < reset_width < 300e-12:
        raise measure.MeasureError(f"a reset width of {reset_width * 1e12:g} ps cannot size the pacer window")
    return {"rise_tail": (reset_width + RISE_REACH - RISE_CENTER) / 0.65, **FALL_WINDOW}


def settling_waves(vectors):
    """The settling deck's saved vectors under the bench's names."""
    names = {"ref": "v(ref)", "fb": "v(fb)", "vctrl": "v(vctrl)", "vz": "v(vz)", "supply": "i(vsupply)"}
    missing = [saved for saved in names.values() if saved not in vectors]
    if missing:
        raise spice.SimulationError(f"the settling run saved no {', '.join(missing)}")
    return {name: vectors[saved] for name, saved in names.items()}


def settling_run(found, folder, start, name, stop=None, **extra):
    """One settling run, stopped where stop(offsets) holds; returns its waves and the REF-interval offsets from
    reset release."""
    params = loop.settling_params(start, **extra)
    table = loop.ring_table(start, found["vdd"])
    vdd = found["vdd"]

    def offsets_of(time, waves):
        return measure.cycle_offsets(edges(time, waves, "ref", vdd), edges(time, waves, "fb", vdd), start.release, loop.PERIOD,
                                     time[-1])[1]

    def stopping(time, vectors):
        # no whole REF interval before the first edge
        if time[-1] < start.first_edge + loop.PERIOD:
            return False
        return stop(offsets_of(time, settling_waves(vectors)))

    (_, time, vectors, _), step = loop.run_stepped("loop_settling.sp", folder / name, found, params, SETTLING_STEPS,
                                                   runner=loop.run_raw, stop=stopping if stop else None, seed=start.seed,
                                                   table=table, initial=pump_start(found, folder, start), lean=True)
    waves = settling_waves(vectors)
    return time, waves, offsets_of(time, waves), step


def earliest_count(settling, start):
    """The count of offsets that reaches the first cycle after a settling time from the step."""
    return int(math.ceil(start.step_cycle + settling / loop.PERIOD + 0.5 - 1e-9))


class Pending:
    """A count that a run in a thread beside the settling run sets: known() is None until that run ends."""

    def __init__(self, future, count):
        self.future = future
        self.count = count

    def known(self):
        return self.count(self.future.result()) if self.future.done() else None

    def result(self):
        return self.count(self.future.result())


def settle(found, folder, start, earliest, **extra):
    """The settling run, stopped once settled past earliest cycles or at the run's own length.

    earliest is a count, or a Pending one, which holds the run going until it is known. Returns the waves,
    every whole cycle's offset and the settled count, None where the run never settled."""
    def current():
        return earliest.known() if isinstance(earliest, Pending) else earliest

    def stop(offsets):
        count = current()
        return count is not None and offsets.size >= count and measure.settled_cycle(offsets, count) is not None

    time, waves, offsets, step = settling_run(found, folder, start, "settling", stop=stop, **extra)
    final = earliest.result() if isinstance(earliest, Pending) else earliest
    return (time, waves), offsets, step, measure.settled_cycle(offsets, final)


def step_figures(offsets, start):
    """Overshoot and settling time on a uniform REF grid, which is where the offsets are taken.

    The settling time is None when the error is still outside the band at the end of the run."""
    times = start.first_edge + numpy.arange(len(offsets)) * loop.PERIOD
    try:
        settling = measure.settling_time(times, offsets, start.step_time, SETTLE_BAND)
    except measure.MeasureError:
        settling = None
    return {"overshoot": measure.overshoot_pct(times, offsets, start.step_time), "settling": settling}


def model_offsets(found, folder, start, pump_gain):
    """The model proper from the same codes and step, with its pump at the gain runs' pump gain, started at the
    VCTRL where its own ring is in lock; its REF-interval offsets and that VCTRL."""
    from model import loop as model

    preset = {"divide": start.divide, "band": start.band, "icode": start.icode, "vctrl": start.vctrl, "step": start.step,
              "step_cycle": start.step_cycle, "cycles": start.cycles}
    _, offsets, vctrl = model.step_offsets(found, folder / "model", preset, pump_amps=pump_gain)
    return offsets, vctrl


def divider_counts(time, waves, vdd, after, clock="clkout", level=None):
    """Clock cycles between successive FB rising edges from after on, by default of the output clock."""
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    feedback = feedback[feedback >= after]
    clock_edges = measure.crossings(time, waves[clock], vdd / 2 if level is None else level)
    if len(feedback) < 3:
        raise measure.MeasureError(f"{len(feedback)} FB edges, too few to count the division")
    return [int(numpy.sum((clock_edges > first) & (clock_edges <= second))) for first, second in zip(feedback[:-1], feedback[1:])]


def cycle_charges(time, vctrl, vz, reference, capacitors):
    """Charge into the filter from half a period before each REF edge to half a period after it.

    Both filter capacitors return to VDD, so the charge is C2 dVCTRL + C1 dVZ whatever R1 is doing."""
    c1, c2 = capacitors
    reference = numpy.asarray(reference, dtype=float)
    before = reference - loop.PERIOD / 2
    after = reference + loop.PERIOD / 2
    return (c2 * (loop.sample(time, vctrl, after) - loop.sample(time, vctrl, before))
            + c1 * (loop.sample(time, vz, after) - loop.sample(time, vz, before)))


def corrections(charges, offsets, gain, zero_offset, factor=FACTOR, floor=ERROR_FLOOR):
    """For each cycle, whether its charge moved VCTRL against its phase error within factor of the fitted pump gain.

    The error is the offset from the zero-charge offset given; FB late (a positive error) must discharge
    VCTRL. A cycle whose error is under floor has a charge too small to hold to a ratio, so its charge must
    only stay within factor of the charge of an error of floor, either way."""
    charges = numpy.asarray(charges, dtype=float)
    offsets = numpy.asarray(offsets, dtype=float)
    if charges.size == 0 or charges.shape != offsets.shape:
        raise measure.MeasureError("need one charge for each offset")
    if not (numpy.all(numpy.isfinite(charges)) and numpy.all(numpy.isfinite(offsets))) or not gain > 0:
        raise measure.MeasureError("charges, offsets and a positive pump gain must be finite")
    errors = offsets - zero_offset
    expected = -gain * errors
    ratio = numpy.divide(charges, expected, out=numpy.zeros_like(charges), where=expected != 0)
    passed = [bool(abs(error) < floor and abs(charge) <= factor * gain * floor) or bool(1 / factor <= value <= factor)
              for error, charge, value in zip(errors, charges, ratio)]
    return passed, ratio


def next_vctrl(vctrl, ring_hz, target_hz, slope):
    """VCTRL for the next free run from the last run's mean VCTRL and ring Hz, by a slope in Hz/V.

    The ring speeds up as VCTRL falls, so the slope is given as a positive magnitude."""
    if not slope > 0:
        raise measure.MeasureError("need a positive slope")
    return vctrl + (ring_hz - target_hz) / slope


def span_point(time, vctrl, clock_edges, begin, end):
    """The ring Hz between the first and last clock edge inside begin to end, and the mean VCTRL over the same span."""
    inside = clock_edges[(clock_edges >= begin) & (clock_edges <= end)]
    if len(inside) < 4:
        raise measure.MeasureError(f"{len(inside)} ring edges from {begin * 1e9:.2f} to {end * 1e9:.2f} ns, too few for a frequency")
    return mean_over(time, vctrl, inside[0], inside[-1]), (len(inside) - 1) / (inside[-1] - inside[0])


def own_slope(time, vctrl, clock_edges, spans=SLOPE_SPANS, swing=SLOPE_SWING):
    """The ring's own slope in Hz/V, a positive magnitude, from an early and a late span of one free run.

    VCTRL decays from the start's kick toward VZ through R1 over the run, so the two spans sit a few mV apart
    on the ring's own curve. None where VCTRL moved by less than swing between them."""
    (early_vctrl, early_hz), (late_vctrl, late_hz) = (span_point(time, vctrl, clock_edges, *span) for span in spans)
    if abs(late_vctrl - early_vctrl) < swing:
        return None
    return -(late_hz - early_hz) / (late_vctrl - early_vctrl)


def step_slope(own, fitted):
    """The slope that the next free run steps by: the run's own, where it read one within a factor of 2 of the fitted one."""
    if own is not None and fitted / 2 <= own <= 2 * fitted:
        return own
    return fitted


def bias_point(found, folder, start):
    """VBP at the bias generator's operating point, with the seed's draws."""
    params = dict(vctrl_preset=start.vctrl, mismatch=int(start.seed is not None))
    values = spice.measures(loop.run("loop_bias.sp", folder / "bias", found, params, seed=start.seed))
    if not 0 < values.get("vbp", -1.0) < found["vdd"]:
        raise measure.MeasureError("the bias operating point printed no VBP inside the supply")
    return values["vbp"]


def free_run(found, folder, start, name="free", steps=TRANSISTOR_STEPS):
    """The transistor loop with the detector held in reset: FB edges, the ring frequency, the mean VCTRL it ran
    at and the ring's own slope.

    The deck starts from uic, and the kit's devices start with no charge, so VCTRL rises by some mV in the first
    nanosecond and relaxes toward VZ through R1 afterwards (6 mV and 4 ns at tt). The frequency is read over
    the last REF period, and VCTRL is averaged over the same span, so the pair is a point of the ring's curve."""
    params = dict(divide=start.divide, band=start.band, icode=start.icode, vctrl_preset=start.vctrl, vz_preset=start.vz,
                  vbp_preset=bias_point(found, folder, start), first_edge=FREE_RUN, cycles=0, release=1.0,
                  mismatch=int(start.seed is not None))
    _, step = loop.run_stepped("loop_transistor.sp", folder / name, found, params, steps, seed=start.seed, parents=PARENTS,
                               initial=pump_start(found, folder, start), prefix="xtop.")
    time, waves = spice.read_columns(folder / name / "transistor.txt", TRANSISTOR_NAMES)
    feedback = edges(time, waves, "fb", found["vdd"])
    clock_edges = measure.crossings(time, waves["outp"] - waves["outn"], 0.0)
    if len(feedback) < 2 or len(clock_edges) < 8:
        raise measure.MeasureError("the transistor ring and divider did not run in the free run")
    vctrl, ring_hz = span_point(time, waves["vctrl"], clock_edges, time[-1] - FREE_WINDOW, time[-1])
    return feedback, ring_hz, step, vctrl, own_slope(time, waves["vctrl"], clock_edges)


def mean_over(time, value, begin, end):
    """The time average of a sampled waveform from begin to end, by the trapezoid rule on the samples and the two ends."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if not begin < end or begin < time[0] or end > time[-1]:
        raise measure.MeasureError("the averaging span must lie inside the run and be positive")
    inside = (time > begin) & (time < end)
    span = numpy.concatenate([[begin], time[inside], [end]])
    samples = numpy.interp(span, time, value)
    return float(numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(span)) / (end - begin))


def in_lock(found, folder, start, kvco, run):
    """Free runs, then run(locked, free_edges, served) from their start under the step that served them.

    At ff the whole-loop deck stalls now and then under 4.2 ps just as CKDIV rises, at a point that moves with
    the exact run of steps. A run that stalls is done again under the next shorter step with its free runs,
    because the ring runs faster under a shorter step, and the divider's start, which places REF, follows the
    steps before the release. Returns the start, the free runs, the step, what run returned and the CPU
    seconds of the free runs and of the runs from them."""
    limits, trial, runs, seconds = TRANSISTOR_STEPS, start, [], {"free_runs": 0.0, "runs": 0.0}
    while True:
        mark = cpu_seconds()
        locked, more, free_edges, served = lock_by_free_runs(found, folder, trial, kvco, limits, first=len(runs))
        runs += more
        seconds["free_runs"] += cpu_seconds() - mark
        mark = cpu_seconds()
        try:
            result = run(locked, free_edges, served)
            seconds["runs"] += cpu_seconds() - mark
            return locked, runs, served, result, seconds
        except spice.SimulationError as error:
            seconds["runs"] += cpu_seconds() - mark
            shorter = tuple(limit for limit in TRANSISTOR_STEPS if limit < served)
            if "timestep too small" not in str(error).lower() or not shorter:
                raise
            print(f"Newton stalled under {served * 1e12:g} ps after the free runs; free runs and run again under {shorter[0] * 1e12:g} ps")
            limits, trial = shorter, locked


def transistor_cycles(found, folder, start, first_edge, served=TRANSISTOR_STEPS[0]):
    """The ten cycles, under the step that served the free run, so that both take the same steps up to the release."""
    params = dict(divide=start.divide, band=start.band, icode=start.icode, vctrl_preset=start.vctrl, vz_preset=start.vz,
                  vbp_preset=bias_point(found, folder, start), first_edge=first_edge, release=first_edge - loop.PERIOD / 2,
                  cycles=TRANSISTOR_CYCLES + UNJUDGED + 0.1, mismatch=int(start.seed is not None))
    loop.run_stepped("loop_transistor.sp", folder / "transistor", found, params, (served,), seed=start.seed, parents=PARENTS,
                     initial=pump_start(found, folder, start), prefix="xtop.")
    time, waves = spice.read_columns(folder / "transistor" / "transistor.txt", TRANSISTOR_NAMES)
    waves["ring"] = waves["outp"] - waves["outn"]
    return time, waves


def supply_step(found, folder, start, offset, pushing_ghz_per_v):
    """A VDD step on the loop, started in lock, and the largest change of the offset that follows.

    The ring table carries the ring's supply pushing at fixed VDD - VCTRL, because the settling run has no
    transistor ring to push."""
    held = replace(start, step=0.0, cycles=SUPPLY_CYCLE + SUPPLY_AFTER)
    at = held.first_edge + (SUPPLY_CYCLE + 0.25) * loop.PERIOD
    table = loop.ring_table(held, found["vdd"], pushing_ghz_per_v)
    params = loop.settling_params(held, phase_preset=held.phase(offset), supply_step=SUPPLY_STEP, supply_time=at)
    (_, time, vectors, _), _ = loop.run_stepped("loop_settling.sp", folder / "supply_step", found, params, SETTLING_STEPS,
                                                runner=loop.run_raw, table=table, initial=pump_start(found, folder, held), lean=True)
    waves = settling_waves(vectors)
    _, offsets = measure.cycle_offsets(edges(time, waves, "ref", found["vdd"]), edges(time, waves, "fb", found["vdd"]),
                                       held.release, loop.PERIOD, time[-1])
    before = float(numpy.mean(offsets[SUPPLY_CYCLE - 8:SUPPLY_CYCLE]))
    return float(numpy.max(numpy.abs(offsets[SUPPLY_CYCLE:] - before)))


def supply_main(found, folder):
    """The supply step alone, at the nominal draw: ring fit, pump gain, then the step."""
    timer = Clock()
    start, kvco = fitted_start(found, folder)
    _, zero_offset = gain_runs(found, folder, start, "gain")
    _, pushing_mhz_per_mv = ring.lock_figures(found, start.band, start.vctrl, start.divide * loop.REF_HZ / 1e9, folder)
    # MHz/mV and GHz/V are the same unit
    error = supply_step(found, folder, start, zero_offset, pushing_mhz_per_mv)
    timer.lap("supply_step")
    print(f"pushing_mhz_per_mv = {pushing_mhz_per_mv:.3f}")
    print(f"supply_step_error_ps = {error * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def fitted_start(found, folder):
    """Band, table, preset VCTRL and pump code at this corner, from the ring fit."""
    start = loop.Start()
    target_ghz = start.divide * loop.REF_HZ / 1e9
    band, window, curve = preset_band(found, folder, target_ghz)
    _, slope = ring.lock_point(curve, window, target_ghz)
    kvco = -slope * 1e9
    start.band = band
    start.vco_volts, start.vco_ghz = window, curve
    start.vctrl = float(numpy.interp(-target_ghz, [-value for value in curve], window))
    icp = 2 * math.pi * start.divide * TARGET_MHZ * 1e6 / (R1 * found["rscale"] * kvco)
    start.icode = min(63, max(8, round(icp / UNIT_AMPS)))
    return start, kvco


def lock_by_free_runs(found, folder, start, kvco, limits=TRANSISTOR_STEPS, first=0):
    """The start of the ten cycles: band, VCTRL and VZ where the transistor ring runs at N times the reference.

    Each free run gives the ring frequency at the mean VCTRL it ran at, and the next start is that VCTRL
    moved by the frequency error over the run's own slope (the fitted Kvco where it read none). That is where
    VCTRL settles, with VZ, once the start's kick has gone. The seed's own draws can put the ring several
    percent away from the fit (9% fast at ss, seed 29), and where the corrected VCTRL falls outside the VCTRL
    window the next band is taken, as the band search would, at most BAND_STEPS times. There the start
    assumes the seed's ring stands as far from that band's fit as from the last one's. Runs stop once a run's
    own preset lies within the limit of the corrected VCTRL (in frequency over the slope), or after FREE_RUNS
    in a band, and the cycles start from that run's own preset, so that its FB edges are theirs up to the
    detector's release. A run that needed the shorter step leaves the later runs to start under it, because
    at ff the stall under 4.2 ps comes back at another edge of each run, and it counts as the first of its
    step, because the ring runs faster under a shorter step (0.75% at ff from 4.2 to 2 ps). Runs are named
    from first on. Returns the start, the (band, VCTRL, ring Hz, own slope) of each run, the last run's FB
    edges and the step that served it."""
    target_hz = start.divide * loop.REF_HZ
    low, high = ring.window(found["vdd"])[0], ring.window(found["vdd"])[-1]
    trial = replace(start, vz=start.vctrl)
    runs, in_band, steps = [], 0, 0
    fitted = kvco
    while True:
        free_edges, ring_hz, served, vctrl, own = free_run(found, folder, trial, f"free{first + len(runs)}", limits)
        if served < limits[0]:
            in_band = 0
        limits = tuple(limit for limit in limits if limit <= served)
        runs.append((trial.band, vctrl, ring_hz, own))
        in_band += 1
        slope = step_slope(own, fitted)
        corrected = next_vctrl(vctrl, ring_hz, target_hz, slope)
        if abs(corrected - trial.vctrl) * slope < FREQUENCY_LIMIT * target_hz:
            return trial, runs, free_edges, served
        if not low <= corrected <= high and steps < BAND_STEPS:
            band = trial.band + (1 if corrected > high else -1)
            if not 0 <= band < ring.BANDS:
                raise measure.MeasureError(f"the seed's ring needs band {band} to reach {target_hz / 1e9:.3f} GHz")
            ratio = ring_hz / (trial.ring_hz(vctrl))
            curve = band_curve(found, folder, band, start.vco_volts, target_hz / 1e9)
            aimed = float(numpy.clip(seed_preset(start.vco_volts, curve, target_hz / 1e9 / ratio), low, high))
            fitted = -ring.lock_point(curve, start.vco_volts, float(numpy.interp(aimed, start.vco_volts, curve)))[1] * 1e9
            trial = replace(trial, band=band, vco_ghz=curve, vctrl=aimed, vz=aimed)
            in_band, steps = 0, steps + 1
            continue
        if in_band >= FREE_RUNS:
            return trial, runs, free_edges, served
        trial = replace(trial, vctrl=corrected, vz=corrected)


def band_curve(found, folder, band, window, target_ghz):
    """The fitted curve of one band over the VCTRL window, as the ring fit measures it."""
    bounds = [(target_ghz * 1.6, target_ghz / 1.6)] * len(window)
    return ring.band_frequencies(band, window, folder, found, bounds)


def seed_preset(window, curve, target_ghz):
    """VCTRL where a fitted curve reaches target_ghz, or the window end nearer to it where the curve does not.

    The ring speeds up as VCTRL falls, so a target above the curve's fastest point takes the low end."""
    window = numpy.asarray(window, dtype=float)
    curve = numpy.asarray(curve, dtype=float)
    if window.size < 2 or window.size != curve.size or not numpy.all(numpy.diff(curve) < 0):
        raise measure.MeasureError("a band's curve must fall over the VCTRL window")
    if target_ghz >= curve[0]:
        return float(window[0])
    if target_ghz <= curve[-1]:
        return float(window[-1])
    return float(numpy.interp(-target_ghz, -curve, window))


def first_reference(free_edges, seed_offset):
    """The first REF edge of the cycles: LEAD ahead of the zero-charge offset from an FB edge of the free run.

    The cycles run takes the free run's steps up to the detector's release, half a period before that REF
    edge, so its FB edges are the free run's until then. The FB edge taken is the first one past half the
    free run whose predecessor falls before the release, so that the detector meets REF first."""
    free_edges = numpy.asarray(free_edges, dtype=float)
    for index in range(1, free_edges.size):
        first_edge = float(free_edges[index] - seed_offset - LEAD)
        if free_edges[index] >= FREE_RUN / 2 and free_edges[index - 1] < first_edge - loop.PERIOD / 2 - RELEASE_MARGIN:
            return first_edge
    raise measure.MeasureError("no FB edge in the free run to place REF on, with the one before it ahead of the release")


def loop_zero_offset(charges, offsets, gain):
    """The whole loop's own zero-charge offset: where a line of the gain runs' pump gain through the cycles' charges
    crosses zero, the mean of offset + charge / gain over the cycles.

    It takes in what the gain runs cannot: the loop's leakage on VCTRL and the divider's FB edge in place of a
    driver's (at ss, seed 29, the filter lost 0.3 fC a cycle besides the pump)."""
    charges = numpy.asarray(charges, dtype=float)
    offsets = numpy.asarray(offsets, dtype=float)
    if charges.size == 0 or charges.shape != offsets.shape or not gain > 0:
        raise measure.MeasureError("need one charge for each offset and a positive pump gain")
    if not (numpy.all(numpy.isfinite(charges)) and numpy.all(numpy.isfinite(offsets))):
        raise measure.MeasureError("charges and offsets must be finite")
    return float(numpy.mean(offsets + charges / gain))


def cycle_figures(found, folder, locked, kvco, free_edges, served, seed_gain, seed_offset):
    """Ten cycles of the whole transistor loop started in lock: counts, corrections, spur and power.

    The run holds UNJUDGED cycles more than it judges: they carry the charge that the kit's devices give up
    after the uic start, and are printed but not judged."""
    vdd = found["vdd"]
    first_edge = first_reference(free_edges, seed_offset)
    time, waves = transistor_cycles(found, folder, locked, first_edge, served)
    reference = edges(time, waves, "ref", vdd)
    feedback = edges(time, waves, "fb", vdd)
    run_cycles = TRANSISTOR_CYCLES + UNJUDGED
    references, cycle_offsets = measure.cycle_offsets(reference, feedback, first_edge - loop.PERIOD / 2, loop.PERIOD, time[-1])
    references, cycle_offsets = references[:run_cycles], cycle_offsets[:run_cycles]
    if len(references) < run_cycles:
        raise measure.MeasureError(f"{len(references)} whole REF cycles in the transistor run, fewer than {run_cycles}")
    counts = divider_counts(time, waves, vdd, references[0] - loop.PERIOD / 2, clock="ring", level=0.0)[:run_cycles]
    output_counts = divider_counts(time, waves, vdd, references[0] - loop.PERIOD / 2)[:run_cycles]
    capacitors = tuple(value * found["cscale"] for value in loop.filter_capacitors())
    charges = cycle_charges(time, waves["vctrl"], waves["vz"], references, capacitors)
    zero_offset = loop_zero_offset(charges[UNJUDGED:], cycle_offsets[UNJUDGED:], seed_gain)
    passed, ratios = corrections(charges[UNJUDGED:], cycle_offsets[UNJUDGED:], seed_gain, zero_offset)
    judged = references[UNJUDGED:]
    span = (time >= judged[0] - loop.PERIOD / 2) & (time <= judged[-1] + loop.PERIOD / 2)
    power = -float(numpy.mean(waves["supply"][span])) * vdd
    lock_cycles = TRANSISTOR_CYCLES - 2
    vctrl_spur = measure.spur_dbc(time[span], waves["vctrl"][span], loop.REF_HZ, kvco, cycles=lock_cycles)
    # the ring's own crossings carry the output phase, the buffer only delays them
    clock_edges = measure.crossings(time, waves["ring"], 0.0)
    clock_edges = clock_edges[(clock_edges >= judged[0] - loop.PERIOD / 2) & (clock_edges <= judged[-1] + loop.PERIOD / 2)]
    edge_spur = measure.edge_spur_dbc(clock_edges, loop.REF_HZ, lock_cycles)
    counted = len(counts) == run_cycles and set(counts) == {locked.divide}
    figures = {
        "transistor_count_min": min(counts),
        "transistor_count_max": max(counts),
        "clkout_count_min": min(output_counts),
        "clkout_count_max": max(output_counts),
        "transistor_start_offset_ps": (cycle_offsets[0] * 1e12, 2),
        "transistor_first_offset_ps": (cycle_offsets[UNJUDGED] * 1e12, 2),
        "transistor_last_offset_ps": (cycle_offsets[-1] * 1e12, 2),
        "transistor_largest_offset_ps": (float(numpy.max(numpy.abs(cycle_offsets[UNJUDGED:]))) * 1e12, 2),
        "loop_zero_charge_offset_ps": (zero_offset * 1e12, 2),
        "transistor_ratio_min": (float(numpy.min(ratios)), 3),
        "transistor_ratio_max": (float(numpy.max(ratios)), 3),
        "transistor_check": int(counted and all(passed)),
        "vctrl_spur_dbc": (vctrl_spur, 2),
        "edge_spur_dbc": (edge_spur, 2),
        "spur_dbc": (max(vctrl_spur, edge_spur), 2),
        "power_mw": (power * 1e3, 3),
        "transistor_step_ps": (served * 1e12, 3),
    }
    lines = [f"cycle {index}: count {counts[index]}, offset {cycle_offsets[index] * 1e12:.2f} ps, charge {charges[index] * 1e15:.3f} fC,"
             f" not judged" for index in range(UNJUDGED)]
    lines += [f"cycle {index}: count {count}, offset {offset * 1e12:.2f} ps, charge {charge * 1e15:.3f} fC, over expected {ratio:.3f}"
              for index, (count, offset, charge, ratio) in enumerate(zip(counts[UNJUDGED:], cycle_offsets[UNJUDGED:], charges[UNJUDGED:],
                                                                            ratios), UNJUDGED)]
    record = {"offsets_transistor": cycle_offsets.tolist(), "charges_transistor": charges.tolist()}
    return figures, lines, record, counted, sorted(set(counts))


def stream_run(deck, folder, found, params, vectors, names, stop, poll=WHOLE_POLL, **options):
    """Run a deck from benches/ that writes its vectors to a raw file as it goes, ended once stop(time, waves) holds.

    loop.run_raw runs it; here the raw file's vectors take the bench's names. Returns the time, the waves by
    name and whether stop ended the run."""
    def named(found_vectors):
        missing = [vector for vector in vectors if vector.lower() not in found_vectors]
        if missing:
            raise spice.SimulationError(f"the raw file holds no {', '.join(missing)}")
        return {name: found_vectors[vector.lower()] for vector, name in zip(vectors, names)}

    _, time, found_vectors, stopped = loop.run_raw(deck, folder, found, params, stop=lambda time, found_vectors: stop(time, named(found_vectors)),
                                                   poll=poll, **options)
    return time, named(found_vectors), stopped


def settled_stop(vdd, release, earliest):
    """A stop for a streamed loop run: true once the offsets so far meet the settled criterion.

    A slip raises, and ends the run."""
    def stop(time, waves):
        try:
            _, offsets = measure.cycle_offsets(edges(time, waves, "ref", vdd), edges(time, waves, "fb", vdd), release, loop.PERIOD, time[-1])
        except measure.SlipError:
            raise
        except measure.MeasureError:
            return False
        return measure.settled_cycle(offsets, earliest) is not None
    return stop


def whole_loop(found, folder, start, kvco, earliest, runner=stream_run):
    """The whole loop on transistors at the start's seed, from a preset with the reference phase step, ended once settled.

    The fitted preset is corrected by free runs, as for the transistor cycles, because the transistor ring
    runs up to 1.4% from the fit (ss, doubled wire loads), which adds a frequency step that the loop takes more
    than 100 cycles to settle. The last free run places REF LEAD ahead of one of its FB edges, and the run takes
    its steps up to the detector's release, so the phase error at the start is LEAD, and the step adds 400 ps
    from the fourth cycle on. The run ends at the first count from earliest on where the settled criterion
    holds, or after WHOLE_LOOP_CYCLES, and the lock error is printed only where it has settled. runner takes
    (deck, folder, found, params, vectors, names, stop, **options) and returns the time, the waves and
    whether stop ended the run."""
    vdd = found["vdd"]
    fitted = start

    def whole(locked, free_edges, served):
        first_edge = first_reference(free_edges, 0.0)
        release = first_edge - loop.PERIOD / 2
        params = dict(divide=locked.divide, band=locked.band, icode=locked.icode, vctrl_preset=locked.vctrl, vz_preset=locked.vz,
                      vbp_preset=bias_point(found, folder, locked), first_edge=first_edge, release=release,
                      cycles=WHOLE_LOOP_CYCLES + 0.3, ref_step=locked.step, step_cycle=locked.step_cycle,
                      mismatch=int(locked.seed is not None), tmax=served)
        params["tstop"] = first_edge + params["cycles"] * loop.PERIOD
        return release, runner("loop_whole.sp", folder / "whole", found, params, WHOLE_VECTORS, TRANSISTOR_NAMES,
                               settled_stop(vdd, release, earliest), seed=locked.seed, parents=PARENTS,
                               initial=pump_start(found, folder, locked), prefix="xtop.")

    start, runs, served, (release, (time, waves, stopped)), _ = in_lock(found, folder, start, kvco, whole)
    references, offsets = measure.cycle_offsets(edges(time, waves, "ref", vdd), edges(time, waves, "fb", vdd), release, loop.PERIOD,
                                                time[-1])
    settled = measure.settled_cycle(offsets, earliest)
    count = settled if settled is not None else len(offsets)
    if count < 64:
        raise measure.MeasureError(f"{count} whole REF cycles in the whole-loop run, too few for two 32-cycle windows")
    begin, end = references[count - 32] - loop.PERIOD / 2, references[count - 1] + loop.PERIOD / 2
    tail = (time >= begin) & (time <= end)
    clock_edges = measure.crossings(time, waves["clkout"], vdd / 2)
    clock_edges = clock_edges[(clock_edges >= begin) & (clock_edges <= end)]
    figures = {
        "whole_cycles": len(offsets),
        "whole_earliest_count": earliest,
        "whole_settled": int(settled is not None),
        "whole_stopped_when_settled": int(stopped),
        "whole_ring_fit_error_pct": ((runs[0][2] / fitted.ring_hz(runs[0][1]) - 1) * 100, 3),
        "whole_free_runs": len(runs),
        "whole_band": start.band,
        "whole_vctrl_v": (start.vctrl, 4),
        "whole_free_error_pct": ((runs[-1][2] / (start.divide * loop.REF_HZ) - 1) * 100, 3),
        "whole_first_offset_ps": (offsets[0] * 1e12, 2),
        "whole_tail_slope_ps_per_cycle": (measure.tail_slope(offsets[:count]) * 1e12, 4),
        "whole_largest_last32_ps": (measure.lock_error(offsets[:count]) * 1e12, 3),
        "whole_static_offset_ps": (float(numpy.mean(offsets[count - 32:count])) * 1e12, 2),
        "whole_edge_spur_dbc": (measure.edge_spur_dbc(clock_edges, loop.REF_HZ, 30), 2),
        "whole_vctrl_spur_dbc": (measure.spur_dbc(time[tail], waves["vctrl"][tail], loop.REF_HZ, kvco, cycles=30), 2),
        "whole_power_mw": (-float(numpy.mean(waves["supply"][tail])) * vdd * 1e3, 3),
        "whole_step_ps": (served * 1e12, 3),
    }
    if settled is not None:
        figures["whole_settled_cycle"] = settled
        figures["whole_lock_error_ps"] = (measure.lock_error(offsets[:count]) * 1e12, 3)
    return figures, offsets


def whole_main(found, folder):
    """make full-loop: the whole loop at the loop bench's worst seed, beside the settling run at the same seed, outside CI."""
    timer = Clock()
    start, kvco = fitted_start(found, folder)
    timer.lap("ring_fit")
    spread, _ = seed_sweep(found, folder, start)
    seed, seed_gain, _, _, _ = worst_by_gain(SEEDS, spread, lambda seed: gain_runs(found, folder, replace(start, seed=seed),
                                                                                     f"gain_seed{seed}"))
    start.seed = seed
    timer.lap("worst_seed")
    modelled, _ = model_offsets(found, folder, replace(start, cycles=WHOLE_LOOP_CYCLES), seed_gain)
    settling = step_figures(modelled, start)["settling"]
    earliest = WHOLE_LOOP_CYCLES if settling is None else earliest_count(settling, start)
    timer.lap("model")
    figures, offsets = whole_loop(found, folder, start, kvco, earliest)
    figures.update({"band": start.band, "icode": start.icode, "vctrl_preset_v": (start.vctrl, 4),
                    "kvco_ghz_per_v": (kvco / 1e9, 3), "worst_seed": seed})
    timer.lap("whole_loop")
    report(figures, timer)
    for index, offset in enumerate(offsets):
        print(f"cycle {index}: offset {offset * 1e12:.2f} ps")
    (folder / "whole_loop.json").write_text(json.dumps({"corner": found["corner"], "seed": seed, "offsets": offsets.tolist()}))


def settling_figures(found, folder, start, pump_gain, kvco, reset_width):
    """The model proper from the preset with the reference phase step, then the settling run from the same start.

    The model runs the whole length beside the settling run, because its settling time sets the earliest count
    at which the settling run may count as settled, and the run cannot settle before that count anyway. Every
    figure is taken over the cycles up to the settled count, or over the whole run where it never settled,
    which then has no lock error."""
    start = replace(start, cycles=SETTLING_CYCLES)

    def earliest_of(model_run):
        settling = step_figures(model_run[0], start)["settling"]
        return SETTLING_CYCLES if settling is None else earliest_count(settling, start)

    with ThreadPoolExecutor(1) as pool:
        model_job = pool.submit(model_offsets, found, folder, start, pump_gain)
        earliest = Pending(model_job, earliest_of)
        _, offsets, settling_step, count = settle(found, folder, start, earliest, **pacer_windows(reset_width))
        modelled, model_vctrl = model_job.result()
        earliest = earliest.result()
    run_cycles = len(offsets)
    offsets = offsets[:count or run_cycles]
    if len(modelled) < len(offsets):
        raise measure.MeasureError(f"{len(modelled)} model cycles against {len(offsets)} in the settling run")
    modelled = modelled[:len(offsets)]
    settled = step_figures(offsets, start)
    model = step_figures(modelled, start)
    slope = measure.tail_slope(offsets)
    figures = {
        "settling_cycles": len(offsets),
        "settling_run_cycles": run_cycles,
        "earliest_settled_cycles": earliest,
        "tail_slope_ps_per_cycle": (slope * 1e12, 4),
        "tail_settled": int(count is not None),
        "static_offset_ps": (float(numpy.mean(offsets[-32:])) * 1e12, 2),
        "overshoot_pct": (settled["overshoot"], 2),
        "model_overshoot_pct": (model["overshoot"], 2),
        "overshoot_error_pct": (measure.percent_error(model["overshoot"], settled["overshoot"]), 2),
        "model_vctrl_v": (model_vctrl, 4),
        "settling_step_ps": (settling_step * 1e12, 3),
        "pacer_rise_tail_ps": (pacer_windows(reset_width)["rise_tail"] * 1e12, 1),
    }
    # an unsettled run has no lock error, and a run still outside the band has no settling time
    if count is not None:
        figures["settled_cycles"] = count
        figures["lock_error_ps"] = (measure.lock_error(offsets) * 1e12, 3)
    if settled["settling"] is not None:
        figures["settling_ns"] = (settled["settling"] * 1e9, 2)
    if model["settling"] is not None:
        figures["model_settling_ns"] = (model["settling"] * 1e9, 2)
    if settled["settling"] is not None and model["settling"] is not None:
        figures["settling_error_pct"] = (measure.percent_error(model["settling"], settled["settling"]), 2)
    return figures, {"offsets_settling": offsets.tolist(), "offsets_model": modelled.tolist()}


def start_figures(start, kvco):
    """The preset's band, code and VCTRL and the fitted Kvco, as the bench prints them."""
    return {"band": start.band, "icode": start.icode, "vctrl_preset_v": (start.vctrl, 4), "kvco_ghz_per_v": (kvco / 1e9, 3)}


def seed_check(found, folder, start, kvco, short, widths, timer):
    """make seed-check: gain runs at every seed, against the ranking by the short runs."""
    seeds = list(SEEDS)
    runs = {seed: gain_runs(found, folder, replace(start, seed=seed), f"gain_seed{seed}") for seed in seeds}
    timer.lap("gain_runs")
    offsets = numpy.array([runs[seed][1] for seed in seeds])
    worst, rank, correlation = ranking_check(seeds, short, offsets)
    chosen = worst_by_gain(seeds, short, lambda seed: runs[seed])
    figures = {
        **start_figures(start, kvco),
        "check_worst_seed": worst,
        "check_worst_offset_ps": (float(offsets[seeds.index(worst)]) * 1e12, 2),
        "check_worst_short_rank": rank,
        "check_correlation": (correlation, 3),
        "check_chosen_seed": chosen[0],
        "check_chosen_offset_ps": (chosen[2] * 1e12, 2),
        "check_chosen_gain_seeds": len(chosen[4]),
        "check_difference_mean_ps": (float(numpy.mean(offsets - short)) * 1e12, 2),
        "check_difference_sigma_ps": (float(numpy.std(offsets - short, ddof=1)) * 1e12, 2),
    }
    report(figures, timer)
    for seed, value, offset in zip(seeds, short, offsets):
        print(f"seed {seed}: short run {value * 1e12:+.2f} ps, gain runs {offset * 1e12:+.2f} ps, gain {runs[seed][0] * 1e6:.2f} uA,"
              f" reset width {widths[seed] * 1e12:.2f} ps")
    (folder / "seed_check.json").write_text(json.dumps({
        "corner": found["corner"], "band": start.band, "icode": start.icode, "vctrl": start.vctrl, "seeds": seeds,
        "short_offsets": short.tolist(), "gain_offsets": offsets.tolist(), "gains": [runs[seed][0] for seed in seeds],
        "widths": [widths[seed] for seed in seeds],
    }))


def report(figures, timer):
    for name, seconds in timer.parts.items():
        figures[f"{name}_cpu_s"] = (seconds, 1)
    figures["cpu_s"] = (cpu_seconds(), 1)
    for name, value in figures.items():
        print(f"{name} = {value[0]:.{value[1]}f}" if isinstance(value, tuple) else f"{name} = {value}")


def main():
    found = spice.corner()
    folder = found["dir"]
    if os.environ.get("ERRANT_SUPPLY_STEP"):
        supply_main(found, folder)
        return
    if os.environ.get("ERRANT_WHOLE_LOOP"):
        whole_main(found, folder)
        return
    timer = Clock()

    # ring fit at this corner
    start, kvco = fitted_start(found, folder)
    timer.lap("ring_fit")

    # the seed that puts the loop furthest from lock, with its detector and pump gain
    short, widths = seed_sweep(found, folder, start)
    timer.lap("seed_sweep")
    if os.environ.get("ERRANT_SEED_CHECK"):
        seed_check(found, folder, start, kvco, short, widths, timer)
        return
    seed, seed_gain, seed_offset, shared_offset, gain_seeds = worst_by_gain(
        SEEDS, short, lambda seed: gain_runs(found, folder, replace(start, seed=seed), f"gain_seed{seed}"))
    start.seed = seed
    timer.lap("gain_runs")
    index = list(SEEDS).index(seed)
    figures = {
        **start_figures(start, kvco),
        "worst_seed": seed,
        "gain_seeds_run": len(gain_seeds),
        "seed_short_offset_ps": (float(short[index]) * 1e12, 2),
        "short_offset_sigma_ps": (float(numpy.std(short, ddof=1)) * 1e12, 2),
        "shared_offset_ps": (shared_offset * 1e12, 2),
        "seed_pump_gain_ua": (seed_gain * 1e6, 2),
        "seed_zero_charge_offset_ps": (seed_offset * 1e12, 2),
        "seed_reset_width_ps": (widths[seed] * 1e12, 2),
    }
    print(f"seed {seed} chosen: short-run offset {short[index] * 1e12:+.2f} ps, gain runs {seed_offset * 1e12:+.2f} ps"
          f" (seeds run: {', '.join(str(run) for run in gain_seeds)})")

    # the transistor cycles cannot bring the loop inside the lock limit when the detector and pump alone hold
    # it outside
    if abs(seed_offset) > LOCK_LIMIT:
        report(figures, timer)
        print(f"free runs and transistor cycles not run: the zero-charge offset at seed {seed} is "
              f"{seed_offset * 1e12:.1f} ps, beyond the {LOCK_LIMIT * 1e12:.0f} ps lock limit", file=sys.stderr)
        return

    # the settling run and the free runs with the transistor cycles, side by side, each one ngspice process
    if not widths:
        raise measure.MeasureError("no reset width was measured at this corner to size the pacer windows")

    def cycles_part():
        return in_lock(found, folder, start, kvco,
                       lambda locked, free_edges, served: cycle_figures(found, folder, locked, kvco, free_edges, served, seed_gain,
                                                                        seed_offset))

    with ThreadPoolExecutor(2) as pool:
        cycles_job = pool.submit(cycles_part)
        settling_job = pool.submit(settling_figures, found, folder, start, seed_gain, kvco, max(widths.values()))
        locked, runs, _, (cycles, lines, record, counted, divisions), _ = cycles_job.result()
        settled, settled_record = settling_job.result()
    target_hz = start.divide * loop.REF_HZ
    figures["transistor_fit_error_pct"] = ((runs[0][2] / target_hz - 1) * 100, 3)
    figures["transistor_free_error_pct"] = ((runs[-1][2] / target_hz - 1) * 100, 3)
    figures["free_runs"] = len(runs)
    figures["transistor_band"] = locked.band
    figures["transistor_vctrl_v"] = (locked.vctrl, 4)
    figures.update(cycles)
    free_lines = []
    for index, (band, vctrl, ring_hz, own) in enumerate(runs):
        slope = "no slope of its own" if own is None else f"own slope {own / 1e9:.2f} GHz/V"
        free_lines.append(f"free run {index}: band {band}, mean VCTRL {vctrl:.4f} V, ring {ring_hz / 1e9:.4f} GHz, {slope}")
    lines = free_lines + lines
    figures.update(settled)
    record.update(settled_record)
    # the two share the process, so their CPU is one part
    timer.lap("settling_and_cycles")

    report(figures, timer)
    for line in lines:
        print(line)
    (folder / "loop.json").write_text(json.dumps({
        "corner": found["corner"], "band": start.band, "icode": start.icode, "vctrl": start.vctrl, "window": start.vco_volts,
        "curve": start.vco_ghz, "seed": seed, "short_offsets": short.tolist(), **record,
    }))
    if not counted:
        sys.exit(f"the transistor loop divided by {divisions} instead of {start.divide}")


if __name__ == "__main__":
    main()
