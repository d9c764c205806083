"""Edge times, phase error, settling and spur from simulated waveforms."""

import math

import numpy


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional, of equal length, with two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level, rising or falling, by linear interpolation."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_period(time, value, level):
    """Length of the last whole period, between the last two rising or the last two falling crossings of level,
    whichever pair ends later."""
    rising = crossings(time, value, level)
    falling = crossings(time, value, level, rising=False)
    pairs = [edges[-2:] for edges in (rising, falling) if edges.size >= 2]
    if not pairs:
        raise MeasureError(f"{rising.size} rising and {falling.size} falling crossings, no whole period")
    first, last = max(pairs, key=lambda pair: pair[1])
    return float(last - first)


UNEVEN = 0.25


def _periods(time, value, level, periods):
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"{periods} periods: need a whole number, one or more")
    rising = crossings(time, value, level)
    falling = crossings(time, value, level, rising=False)
    if rising.size < periods + 1:
        raise MeasureError(f"{rising.size} rising edges, fewer than the {periods + 1} that {periods} periods need")
    edges = rising[-periods - 1:]
    highs = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {start * 1e9:.4f} ns")
        highs.append(inside[0] - start)
    lengths = numpy.diff(edges)
    if numpy.any(numpy.abs(lengths - lengths.mean()) > UNEVEN * lengths.mean()):
        raise MeasureError("the periods differ by more than a quarter, a glitch or a stopped clock")
    return edges, numpy.array(highs)


def duty_cycle(time, value, level, periods):
    """Mean high fraction over the last whole periods, rising edge to rising edge, in percent.

    Each period must hold exactly one falling edge."""
    edges, highs = _periods(time, value, level, periods)
    return float(100.0 * highs.sum() / (edges[-1] - edges[0]))


def period_duties(time, value, level, periods):
    """High fraction of each of the last whole periods, in percent, oldest first."""
    edges, highs = _periods(time, value, level, periods)
    return 100.0 * highs / numpy.diff(edges)


def extremes(labels, values):
    """The label and value of the lowest and of the highest value, the first on a tie:
    (low label, low value, high label, high value)."""
    labels = list(labels)
    values = [float(value) for value in values]
    if not values or len(labels) != len(values):
        raise MeasureError(f"{len(values)} values for {len(labels)} labels, one or more of each")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("values must be finite")
    low = values.index(min(values))
    high = values.index(max(values))
    return labels[low], values[low], labels[high], values[high]


class SlipError(MeasureError):
    pass


def cycle_offsets(reference, feedback, release, period, end):
    """FB edge less REF edge for every REF edge after release, one FB edge to each REF interval.

    Interval k runs half a period either side of REF edge k, the first from release, and only intervals
    that end by end are kept. A positive offset means FB lags. An interval holding no FB edge or more than
    one is a cycle slip and raises SlipError."""
    reference = numpy.asarray(reference, dtype=float)
    feedback = numpy.asarray(feedback, dtype=float)
    if not period > 0 or reference.ndim != 1 or feedback.ndim != 1:
        raise MeasureError("need a positive period and one-dimensional edge lists")
    if not (numpy.all(numpy.isfinite(reference)) and numpy.all(numpy.isfinite(feedback))):
        raise MeasureError("edge times must be finite")
    if numpy.any(numpy.diff(reference) <= 0) or numpy.any(numpy.diff(feedback) <= 0):
        raise MeasureError("edge times must rise")
    reference = reference[(reference > release) & (reference + period / 2 <= end)]
    if reference.size == 0:
        raise MeasureError("no whole REF interval after release")
    if numpy.any(numpy.abs(numpy.diff(reference) - period) > period / 4):
        raise MeasureError("REF edges are not one period apart")
    times, found = [], []
    for index, edge in enumerate(reference):
        low = release if index == 0 else edge - period / 2
        inside = feedback[(feedback >= low) & (feedback < edge + period / 2)]
        if inside.size != 1:
            raise SlipError(f"{inside.size} FB edges in REF interval {index} at {edge * 1e9:.3f} ns: a cycle slip")
        times.append(edge)
        found.append(inside[0] - edge)
    return numpy.array(times), numpy.array(found)


def tail_slope(edge_offsets, cycles=32):
    """Least-squares slope of the last cycles offsets, in seconds a cycle."""
    edge_offsets = numpy.asarray(edge_offsets, dtype=float)
    if edge_offsets.size < cycles or not numpy.all(numpy.isfinite(edge_offsets[-cycles:])):
        raise MeasureError(f"{edge_offsets.size} offsets, fewer than the {cycles} needed, or not finite")
    return float(numpy.polyfit(numpy.arange(cycles), edge_offsets[-cycles:], 1)[0])


def lock_error(edge_offsets, cycles=32):
    """Largest magnitude of the offset over the last cycles."""
    edge_offsets = numpy.asarray(edge_offsets, dtype=float)
    if edge_offsets.size < cycles or not numpy.all(numpy.isfinite(edge_offsets[-cycles:])):
        raise MeasureError(f"{edge_offsets.size} offsets, fewer than the {cycles} needed, or not finite")
    return float(numpy.max(numpy.abs(edge_offsets[-cycles:])))


def settled_cycle(edge_offsets, earliest, slope_limit=0.05e-12, agree=1e-12, cycles=32):
    """The first count of offsets at which the run has settled, or None.

    At a count n the last cycles offsets must drift by less than slope_limit a cycle, and their mean must agree
    within agree with the mean of the cycles before them, so a ring caught on a peak, whose slope is small there,
    does not pass. n must also reach earliest, a count set past the model's own settling time."""
    edge_offsets = numpy.asarray(edge_offsets, dtype=float)
    if edge_offsets.ndim != 1 or not numpy.all(numpy.isfinite(edge_offsets)):
        raise MeasureError("the offsets must be one finite sequence")
    if not earliest >= 0 or not slope_limit > 0 or not agree > 0:
        raise MeasureError("earliest must not be negative, and both limits must be positive")
    for count in range(max(int(math.ceil(earliest)), 2 * cycles), edge_offsets.size + 1):
        window = edge_offsets[count - cycles:count]
        before = edge_offsets[count - 2 * cycles:count - cycles]
        slope = numpy.polyfit(numpy.arange(cycles), window, 1)[0]
        if abs(slope) < slope_limit and abs(numpy.mean(window) - numpy.mean(before)) < agree:
            return count
    return None


def step_response(times, edge_offsets, step_time):
    """The offsets from the step on, with the settled value taken off, signed so that the step is positive."""
    times = numpy.asarray(times, dtype=float)
    edge_offsets = numpy.asarray(edge_offsets, dtype=float)
    after = times >= step_time
    if after.sum() < 40:
        raise MeasureError("fewer than 40 cycles after the step")
    response = edge_offsets[after] - numpy.mean(edge_offsets[-16:])
    if abs(response[0]) == 0:
        raise MeasureError("the step moved nothing")
    return times[after] - step_time, response * math.copysign(1, response[0])


def overshoot_pct(times, edge_offsets, step_time):
    """Largest swing past the settled value after a phase step, in % of the first error."""
    _, response = step_response(times, edge_offsets, step_time)
    return float(max(0.0, -numpy.min(response)) / response[0] * 100)


def settling_time(times, edge_offsets, step_time, band):
    """Time from the step to the last cycle whose error lies outside +-band."""
    elapsed, response = step_response(times, edge_offsets, step_time)
    outside = numpy.nonzero(numpy.abs(response) > band)[0]
    if outside.size and outside[-1] == response.size - 1:
        raise MeasureError("the error is still outside the band at the end of the run")
    return float(elapsed[outside[-1] + 1]) if outside.size else 0.0


def percent_error(model, reference):
    if reference == 0 or not (math.isfinite(model) and math.isfinite(reference)):
        raise MeasureError("the reference value must be finite and not zero")
    return abs(model - reference) / abs(reference) * 100


def tone_amplitude(time, value, frequency, cycles):
    """Peak amplitude of the component at frequency over the last whole cycles, on a uniform resample."""
    time, value = _checked(time, value)
    span = cycles / frequency
    if time[-1] - time[0] < span:
        raise MeasureError("the waveform is shorter than the window")
    points = cycles * 64
    grid = time[-1] - span + numpy.arange(points) * (span / points)
    sampled = numpy.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    return float(2 * abs(numpy.mean(sampled * numpy.exp(-1j * phase))))


def spur_dbc(time, vctrl, reference_hz, kvco_hz_per_v, cycles=32):
    """Reference sideband of the output from the control-voltage ripple: narrow-band FM, a sideband of beta/2."""
    if kvco_hz_per_v <= 0:
        raise MeasureError("Kvco must be positive, given as a magnitude in Hz/V")
    amplitude = tone_amplitude(time, vctrl, reference_hz, cycles)
    beta = kvco_hz_per_v * amplitude / reference_hz
    return 20 * math.log10(max(beta / 2, 1e-12))


def edge_spur_dbc(edges, reference_hz, cycles):
    """Reference sideband of a clock from its rising edges over the last whole reference cycles.

    The edge times less a straight-line fit give the phase, whose tone at reference_hz is a phase
    modulation of index beta, so the sideband is beta/2."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError("clock edges must be finite and rise")
    if reference_hz <= 0 or cycles < 1:
        raise MeasureError("need a positive reference frequency and one cycle or more")
    if edges.size < 8 or edges[-1] - edges[0] < cycles / reference_hz:
        raise MeasureError("the clock edges span less than the window")
    window = edges[edges > edges[-1] - cycles / reference_hz]
    count = numpy.arange(window.size)
    angle = 2 * math.pi * reference_hz * window

    # line and tone fitted together, because a ramp alone takes part of the tone with it
    basis = numpy.column_stack([numpy.ones(window.size), count, numpy.cos(angle), numpy.sin(angle)])
    fit = numpy.linalg.lstsq(basis, window - window[0], rcond=None)[0]
    amplitude = math.hypot(fit[2], fit[3])
    beta = 2 * math.pi * amplitude / fit[1]
    return 20 * math.log10(max(beta / 2, 1e-12))
