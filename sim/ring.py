"""Ring oscillator tuning curves, band coverage and oscillator gain."""

import math
import os
import subprocess
from pathlib import Path

import numpy

from sim import ring_bias, spice

REFERENCE_GHZ = 0.25
DIVIDES = tuple(range(10, 20))
BANDS = 16
WINDOW_LOW = 0.15
WINDOW_HEADROOM = 0.25

TUNING_DECK = spice.ROOT / "benches" / "ring_tuning.sp"
REPLICA_DECK = spice.ROOT / "benches" / "ring_replica.sp"
PARENTS = (spice.ROOT / "blocks" / "errant_vco.sp",)

# ring frequency bounds that set step and stop time before anything is measured. band 0 runs from
# 7.3 GHz (ss, -40 C, 0.665 V) to 13.1 GHz (ff, 125 C, 0.735 V) at the low end of the window
FIRST_BAND_GHZ = (14.0, 4.0)
ANY_BAND_GHZ = (16.0, 0.8)

# largest frequency step from one band to the next
STEP_LIMIT = 1.25
PERIODS = 1

# a window opens at the first crossing after its delay and spans PERIODS, so a plateau lasts this many
# periods of its slowest bound
WINDOW = PERIODS + 0.8
PLATEAUS = 5
STEPS_PER_PERIOD = 50

# above about 5 ps the buffers' latch flips in one step and the step collapses, so slow bands are held to it.
# at ff and -40 C it collapses below that, and the step that served after a collapse caps every later run
MAX_STEP = 5e-12
served = {"tstep": MAX_STEP}

# a plateau read this long after its VCTRL step agrees with a run of its own to 0.05%
SETTLE = 0.25e-9
START = 0.15e-9


def window(vdd, points=3):
    return [round(float(value), 6) for value in numpy.linspace(WINDOW_LOW, vdd - WINDOW_HEADROOM, points)]


def prepare(folder):
    """Run folder with the start-up file that ngspice needs for the kit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = folder / ".spiceinit"
    if not start.exists():
        start.write_text(spice.start_file())
    return folder


def _number(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def run_deck(deck, folder, found, params, name):
    """Run a committed deck in its own folder with the corner's includes and the presets; returns the log.

    A "Timestep too small" abort is run again with half the step, and a failed operating point again with
    gmin steps ahead of source stepping, once each. The deck gets the whole bias generator, or the text that
    found["bias"](params) returns in its place."""
    folder = prepare(Path(folder) / name)
    includes = [found["header"], found["netlist"], *PARENTS]
    (folder / "corner.inc").write_text("".join(f'.include "{Path(path).resolve()}"\n' for path in includes))
    bias = found.get("bias")
    (folder / "bias.inc").write_text(bias(params) if bias else ring_bias.FULL)
    retried = set()
    while True:
        (folder / "preset.inc").write_text("".join(f".param {key}={_number(value)}\n" for key, value in params.items()))
        log = folder / f"{Path(deck).stem}.log"
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  env=environment)
        text = log.read_text(errors="replace")
        bad = [line.strip() for line in text.splitlines() if spice.FATAL.search(line)]
        if "tstep" in params and any("op failed" in line.lower() for line in bad) and "op" not in retried:
            retried.add("op")
            params = dict(params, op_retry=1)
            continue
        if "tstep" in params and any("timestep too small" in line.lower() for line in bad) and "step" not in retried:
            retried.add("step")
            params = dict(params, tstep=params["tstep"] / 2)
            continue
        if "step" in retried:
            served["tstep"] = min(served["tstep"], params["tstep"])
        if done.returncode != 0 or bad:
            raise spice.SimulationError(f"{log}: {bad[0] if bad else f'exit code {done.returncode}'}")
        if "ngspice-" not in text or " done" not in text:
            raise spice.SimulationError(f"{log}: ngspice did not finish")
        return text


def plateau_params(vctrls, bounds, supply_step=0.0):
    """Deck parameters for one transient that holds VCTRL at each value in turn.

    bounds gives the fastest and slowest frequency in GHz at each plateau. Returns the parameters and the
    time each plateau ends, against which its measurement window is checked."""
    if not 1 <= len(vctrls) <= PLATEAUS or len(bounds) != len(vctrls):
        raise ValueError(f"{len(vctrls)} VCTRL points and {len(bounds)} bounds, one to {PLATEAUS} of each")
    fastest = max(fast for fast, _ in bounds)
    params = {"plateaus": len(vctrls), "periods": PERIODS, "supply_step": supply_step,
              "tstep": min(served["tstep"], 1.0 / (STEPS_PER_PERIOD * fastest * 1e9))}
    ends = []
    begin = 0.0
    for index, (vctrl, (_, slow)) in enumerate(zip(vctrls, bounds)):
        period = 1.0 / (slow * 1e9)
        delay = START + 1.5 * period if index == 0 else begin + SETTLE
        params[f"v{index}"] = vctrl
        params[f"d{index}"] = delay
        begin = delay + WINDOW * period
        ends.append(begin)
        if index + 1 < PLATEAUS:
            params[f"t{index + 1}"] = begin
    for index in range(len(vctrls), PLATEAUS):
        params[f"v{index}"] = vctrls[-1]
        params[f"d{index}"] = begin
        if index + 1 < PLATEAUS:
            params[f"t{index + 1}"] = begin + (index + 1) * 1e-9
    params["tstop"] = begin
    return params, ends


def plateau_results(values, vctrls, ends, vdd):
    """Frequency in GHz and ring current in A on each plateau. A missing, stopped or overrun plateau raises."""
    frequencies, currents = [], []
    for index, vctrl in enumerate(vctrls):
        frequency = values.get(f"freq{index}")
        swing = values.get(f"swing{index}", 0.0)
        finish = values.get(f"finish{index}")
        # a stopped ring can still cross zero on numerical noise
        if frequency is None or not math.isfinite(frequency) or frequency <= 0 or swing < 0.2 * vdd:
            raise spice.SimulationError(f"no oscillation at VCTRL = {vctrl} V")
        if finish is None or finish > ends[index] * (1 + 1e-6):
            raise spice.SimulationError(f"the window at VCTRL = {vctrl} V ran past its plateau")
        frequencies.append(frequency)
        currents.append(-values.get(f"current{index}", math.nan))
    return frequencies, currents


def band_frequencies(band, vctrls, folder=None, found=None, bounds=None, name=None):
    """Ring frequency in GHz of one band at each VCTRL, one transient for the list.

    bounds holds, for each VCTRL, the fastest and slowest frequency the band can have there,
    and sets the time step and the stop time. Without it a run covers any band and costs more.
    """
    found = found or spice.corner()
    folder = folder or found["dir"]
    bounds = bounds or [ANY_BAND_GHZ] * len(vctrls)
    frequencies = []
    for first in range(0, len(vctrls), PLATEAUS):
        part = list(vctrls[first:first + PLATEAUS])
        params, ends = plateau_params(part, bounds[first:first + PLATEAUS])
        params["band"] = band
        label = name or f"band{band:02d}"
        text = run_deck(TUNING_DECK, folder, found, params, label if first == 0 else f"{label}_{first}")
        try:
            found_here, _ = plateau_results(spice.measures(text), part, ends, found["vdd"])
        except spice.SimulationError as error:
            raise spice.SimulationError(f"band {band}: {error}") from None
        frequencies += found_here
    return frequencies


def predicted_bounds(table, bands):
    """Bounds for the next band from the last two: the same step again, with a little room.

    With one band known, the step is taken as up to 15%."""
    if len(bands) == 1:
        return [(value * 1.02, value / 1.15) for value in table[bands[-1]]]
    last, before = table[bands[-1]], table[bands[-2]]
    return [(value * value / earlier * 1.04, value * value / earlier / 1.05) for value, earlier in zip(last, before)]


def table_frequencies(vctrls, folder=None, found=None, bands=range(BANDS)):
    """Every band at every VCTRL, fastest band first, each point bounded by the bands before.

    A band that leaves its predicted bounds is run again under the wide bounds of one band step."""
    table = {}
    done = []
    for band in bands:
        if not done:
            # fastest point alone first, so the wide bounds cost one short run
            first = band_frequencies(band, vctrls[:1], folder, found, [FIRST_BAND_GHZ], f"band{band:02d}_first")
            rest_bounds = [(first[0] * 1.02, first[0] / 1.6)] * (len(vctrls) - 1)
            rest = band_frequencies(band, vctrls[1:], folder, found, rest_bounds, f"band{band:02d}_rest")
            table[band] = first + rest
        else:
            bounds = predicted_bounds(table, done)
            try:
                table[band] = band_frequencies(band, vctrls, folder, found, bounds)
                if any(value > fast for value, (fast, _) in zip(table[band], bounds)):
                    raise spice.SimulationError(f"band {band} faster than its bounds")
            except spice.SimulationError:
                wide = [(value * 1.02, value / STEP_LIMIT) for value in table[done[-1]]]
                table[band] = band_frequencies(band, vctrls, folder, found, wide, f"band{band:02d}_wide")
        done.append(band)
    return table


# a band whose middle point lies this factor beyond every target cannot hold an N while every curve
# measured in full spans less than the factor either side of its own middle point
CLEAR_FACTOR = 1.25


def _middle_bounds(middles):
    if len(middles) == 1:
        return [(middles[-1] * 1.02, middles[-1] / 1.15)]
    step = middles[-1] / middles[-2]
    return [(middles[-1] * step * 1.04, middles[-1] * step / 1.05)]


def _clear(middle, low_target, high_target):
    return middle > high_target * CLEAR_FACTOR or middle < low_target / CLEAR_FACTOR


def model_table(vctrls, folder=None, found=None, divides=DIVIDES, reference=REFERENCE_GHZ):
    """Every band at every VCTRL, with the bands that hold no N measured at the middle point only.

    Returns the table and the bands measured in full. A band measured at its middle point alone is one
    whose middle frequency lies CLEAR_FACTOR beyond every target, and its curve is that point times the
    shape of the nearest band measured in full. Should a band measured in full span CLEAR_FACTOR or more,
    every band is measured in full."""
    if len(vctrls) != 3:
        raise ValueError("the model table takes the three window points")
    found = found or spice.corner()
    low_target, high_target = min(divides) * reference, max(divides) * reference
    middles, table = {}, {}
    for band in range(BANDS):
        if not middles:
            bounds = [FIRST_BAND_GHZ]
        else:
            bounds = _middle_bounds([middles[key] for key in sorted(middles)[-2:]])
        predicted = bounds[0][0] / 1.04 if len(middles) > 1 else None

        # a band predicted clear is measured at its middle point first
        if predicted is None or _clear(predicted, low_target * 0.95, high_target * 1.05):
            try:
                middles[band] = band_frequencies(band, vctrls[1:2], folder, found, bounds, f"band{band:02d}_middle")[0]
                if middles[band] > bounds[0][0]:
                    raise spice.SimulationError(f"band {band} faster than its bounds")
            except spice.SimulationError:
                last = middles[max(middles)] if middles else FIRST_BAND_GHZ[0]
                wide = [(last * 1.02, last / STEP_LIMIT)] if middles else [FIRST_BAND_GHZ]
                middles[band] = band_frequencies(band, vctrls[1:2], folder, found, wide, f"band{band:02d}_middle_wide")[0]
            if _clear(middles[band], low_target, high_target):
                continue
            outer = [vctrls[0], vctrls[2]]
            middle = middles[band]
            outer_bounds = [(middle * CLEAR_FACTOR * 1.02, middle), (middle, middle / CLEAR_FACTOR / 1.02)]
            try:
                low, high = band_frequencies(band, outer, folder, found, outer_bounds, f"band{band:02d}_outer")
            except spice.SimulationError:
                return table_frequencies(vctrls, folder, found), list(range(BANDS))
            table[band] = [low, middles[band], high]
        else:
            shape = table[max(table)] if table else None
            if shape:
                bounds = [(value / shape[1] * predicted * 1.04, value / shape[1] * predicted / 1.05) for value in shape]
            else:
                bounds = [(predicted * CLEAR_FACTOR * 1.04, predicted / 1.05), (predicted * 1.04, predicted / 1.05),
                          (predicted * 1.04, predicted / CLEAR_FACTOR / 1.05)]
            try:
                curve = band_frequencies(band, vctrls, folder, found, bounds)
                if any(value > fast for value, (fast, _) in zip(curve, bounds)):
                    raise spice.SimulationError(f"band {band} faster than its bounds")
            except spice.SimulationError:
                last = middles[max(middles)]
                wide = [(last * CLEAR_FACTOR * 1.02, last / STEP_LIMIT / CLEAR_FACTOR)] * len(vctrls)
                curve = band_frequencies(band, vctrls, folder, found, wide, f"band{band:02d}_wide")
            table[band] = curve
            middles[band] = curve[1]

    wide_shape = any(low >= CLEAR_FACTOR * middle or high <= middle / CLEAR_FACTOR for low, middle, high in table.values())
    if not table or wide_shape:
        return table_frequencies(vctrls, folder, found), list(range(BANDS))
    full = sorted(table)
    for band in range(BANDS):
        if band not in table:
            nearest = min(full, key=lambda key: (abs(key - band), key))
            table[band] = [middles[band] * value / table[nearest][1] for value in table[nearest]]
    check_table(table, vctrls)
    return {band: table[band] for band in range(BANDS)}, full


def search_table(vctrls, folder=None, found=None, divides=DIVIDES, reference=REFERENCE_GHZ):
    """The bands that can hold some N, at every VCTRL, and the bands found too fast to hold any.

    Every curve falls from band to band, so a band whose slowest point is above the highest target holds
    no N and needs only that point, and once a band's fastest point is below the lowest target no later
    band holds one. The margin from the bands measured is then exact. Where some N still has no band,
    every band is measured, so a failing figure is exact too."""
    found = found or spice.corner()
    low_target, high_target = min(divides) * reference, max(divides) * reference
    table, too_fast = {}, {}
    top = band_frequencies(0, vctrls[:1], folder, found, [FIRST_BAND_GHZ], "band00_first")[0]
    slowest = [(top * 1.02, top / 1.6)]
    for band in range(BANDS):
        if not table:
            # at ff, -40 C and passives at 1.15 band 0 spans 1.87 over the window, so a run that falls out of
            # the bounds is run again under bounds of that ratio squared
            try:
                bottom = band_frequencies(band, vctrls[-1:], folder, found, slowest, f"band{band:02d}_slowest")[0]
            except spice.SimulationError:
                wide = [(slowest[0][0], slowest[0][0] / 1.02 / 1.6 ** 2)]
                bottom = band_frequencies(band, vctrls[-1:], folder, found, wide, f"band{band:02d}_slowest_wide")[0]
            if bottom > high_target:
                too_fast[band] = bottom
                slowest = [(bottom * 1.02, bottom / 1.15)]
                continue
            inner = vctrls[1:-1] if band == 0 else vctrls[:-1]
            rest = band_frequencies(band, inner, folder, found, [(top * 1.02, bottom)] * len(inner), f"band{band:02d}_rest")
            table[band] = ([top] if band == 0 else []) + rest + [bottom]
            check_table({band: table[band]}, vctrls)
        else:
            table.update(_next_band(band, vctrls, folder, found, table))
        if max(table[band]) < low_target:
            break
    held = best_bands(table, vctrls, divides, reference)
    if min(margin for _, margin in held.values()) < 0 and len(table) < BANDS:
        return table_frequencies(vctrls, folder, found), {}
    return table, too_fast


def _next_band(band, vctrls, folder, found, table):
    done = sorted(table)
    bounds = predicted_bounds(table, done[-2:] if len(done) > 1 and done[-1] - done[-2] == 1 else done[-1:])
    try:
        curve = band_frequencies(band, vctrls, folder, found, bounds)
        if any(value > fast for value, (fast, _) in zip(curve, bounds)):
            raise spice.SimulationError(f"band {band} faster than its bounds")
    except spice.SimulationError:
        wide = [(value * 1.02, value / STEP_LIMIT) for value in table[done[-1]]]
        curve = band_frequencies(band, vctrls, folder, found, wide, f"band{band:02d}_wide")
    return {band: curve}


def check_table(table, vctrls):
    """Every curve must be finite, positive and fall as VCTRL rises."""
    vctrls = numpy.asarray(vctrls, dtype=float)
    if vctrls.ndim != 1 or len(vctrls) < 2 or not numpy.all(numpy.diff(vctrls) > 0):
        raise ValueError("VCTRL points must rise and be at least two")
    if not table:
        raise ValueError("empty frequency table")
    for band, curve in table.items():
        curve = numpy.asarray(curve, dtype=float)
        if curve.shape != vctrls.shape:
            raise ValueError(f"band {band}: {curve.size} frequencies for {vctrls.size} VCTRL points")
        if not numpy.all(numpy.isfinite(curve)) or numpy.any(curve <= 0):
            raise ValueError(f"band {band}: frequencies must be finite and positive")
        if not numpy.all(numpy.diff(curve) < 0):
            raise ValueError(f"band {band}: frequency does not fall as VCTRL rises")


def margin(frequency, curve):
    """Distance of frequency to the nearer band edge over the band's span, in %, negative outside."""
    low, high = min(curve), max(curve)
    return 100.0 * min(frequency - low, high - frequency) / (high - low)


def best_bands(table, vctrls, divides=DIVIDES, reference=REFERENCE_GHZ):
    """For every N, the band that holds N times the reference farthest from its edges, and that margin."""
    check_table(table, vctrls)
    chosen = {}
    for divide in divides:
        target = divide * reference
        band = max(table, key=lambda key: (margin(target, table[key]), -key))
        chosen[divide] = (band, margin(target, table[band]))
    return chosen


def band_margin(table, vctrls, divides=DIVIDES, reference=REFERENCE_GHZ):
    """The smallest over N of the best band's margin, in %."""
    return min(found for _, found in best_bands(table, vctrls, divides, reference).values())


def lock_point(curve, vctrls, frequency):
    """VCTRL where the curve crosses frequency, and the local slope there in GHz/V (negative)."""
    vctrls = numpy.asarray(vctrls, dtype=float)
    curve = numpy.asarray(curve, dtype=float)
    if not curve.min() <= frequency <= curve.max():
        raise ValueError(f"{frequency} GHz is outside the band")
    last = len(curve) - 1
    segment = min(int(numpy.searchsorted(-curve, -frequency, side="right")) - 1, last - 1)
    segment = max(segment, 0)

    # quadratic through the segment and its nearer neighbour
    if last == 1:
        picked = [0, 1]
    elif segment == 0:
        picked = [0, 1, 2]
    elif segment == last - 1:
        picked = [last - 2, last - 1, last]
    elif curve[segment] - frequency < frequency - curve[segment + 1]:
        picked = [segment - 1, segment, segment + 1]
    else:
        picked = [segment, segment + 1, segment + 2]
    fit = numpy.polyfit(vctrls[picked], curve[picked], len(picked) - 1)
    low, high = vctrls[segment], vctrls[segment + 1]
    roots = [root.real for root in numpy.roots(numpy.polysub(fit, [frequency]))
             if abs(root.imag) < 1e-9 and low - 1e-9 <= root.real <= high + 1e-9]
    if not roots:
        raise ValueError("the fitted curve does not cross the frequency inside its segment")
    vctrl = roots[0]
    slope = float(numpy.polyval(numpy.polyder(fit), vctrl))
    if slope >= 0:
        raise ValueError("frequency rises with VCTRL at the lock point")
    return float(vctrl), slope


def gains(table, vctrls, fine=None, divides=DIVIDES, reference=REFERENCE_GHZ):
    """For every N: best band, margin, lock VCTRL and Kvco magnitude in GHz/V.

    fine, a pair of VCTRL points and curves on them, gives the lock points where it holds the band.
    """
    fine_vctrls, fine_table = fine or (vctrls, {})
    if fine_table:
        check_table(fine_table, fine_vctrls)
    result = {}
    for divide, (band, found) in best_bands(table, vctrls, divides, reference).items():
        if found < 0:
            result[divide] = (band, found, math.nan, math.nan)
            continue
        if band in fine_table:
            vctrl, slope = lock_point(fine_table[band], fine_vctrls, divide * reference)
        else:
            vctrl, slope = lock_point(table[band], vctrls, divide * reference)
        result[divide] = (band, found, vctrl, -slope)
    return result


def replica_step(found, band, vctrl, folder, step_mv=20.0):
    """Replica loop alone, VBN loaded by four held stages, after a VCTRL step.

    Returns the time to 63% of the VBN change in seconds and the overshoot in %.
    """
    start, rise, stop = 0.3e-9, 10e-12, 1.2e-9
    params = {"band": band, "vctrl": vctrl, "step": step_mv / 1000, "start": start, "rise": rise, "tstop": stop}
    run_deck(REPLICA_DECK, folder, found, params, "replica")
    times, columns = spice.read_columns(Path(folder) / "replica" / "replica.txt", ["vbn"])
    return replica_response(times, columns["vbn"], start + rise / 2, stop)


def replica_response(times, vbn, step_time, stop):
    """Time from the step to 63% of the VBN change, and the overshoot in %, from the settled end."""
    before = vbn[times < step_time].mean()
    final = vbn[times > stop - 0.2e-9].mean()
    if abs(final - before) < 1e-5:
        raise spice.SimulationError("VBN did not move on the VCTRL step")
    moved = (vbn - before) / (final - before)
    late = numpy.nonzero((times > step_time) & (moved >= 1 - math.exp(-1)))[0]
    if late.size == 0:
        raise spice.SimulationError("VBN did not settle after the VCTRL step")
    return times[late[0]] - step_time, 100.0 * max(0.0, moved[times > step_time].max() - 1)


def lock_figures(found, band, vctrl, frequency, folder, step_mv=10.0):
    """Ring power in mW at a lock point, and the frequency change in MHz/mV for a VDD step that VCTRL follows.

    VCTRL follows VDD because the filter is returned to VDD.
    """
    results = []
    for index, moved in enumerate((0.0, step_mv / 1000)):
        params, ends = plateau_params([vctrl], [(frequency * 1.1, frequency / 1.1)], supply_step=moved)
        params["band"] = band
        text = run_deck(TUNING_DECK, folder, found, params, f"lock{index}")
        results.append(plateau_results(spice.measures(text), [vctrl], ends, found["vdd"] + moved))
    (before, current), (after, _) = results
    power = current[0] * found["vdd"] * 1e3
    return power, pushing(before[0], after[0], step_mv)


def pushing(before_ghz, after_ghz, step_mv):
    """Magnitude of the supply pushing in MHz/mV from the frequencies before and after a supply step of step_mv."""
    if step_mv <= 0 or not all(math.isfinite(value) and value > 0 for value in (before_ghz, after_ghz)):
        raise ValueError("pushing needs two positive frequencies and a positive step")
    return abs(after_ghz - before_ghz) * 1000 / step_mv
