"""Ring start from EN: steady-clock judgement, band choice at VMID and the seed count."""

import math

import numpy

from sim import measure, spice

# a judged cycle must take CLKOUT within 10% of both rails, the periods must agree within 5% and the
# ring's differential swing must stay above a fifth of VDD and lose no more than 5% over the cycles
RAIL_FRACTION = 0.1
PERIOD_SPREAD = 0.05
RING_SWING = 0.2
FADE = 0.05
CYCLES = 2

BANDS = 16


def read_case(path):
    """Time, CLKOUT and the ring's differential output from a case's wrdata file; missing or garbled raises."""
    try:
        times, columns = spice.read_columns(path, ["clkout", "diff"])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    return times, columns["clkout"], columns["diff"]


def _cycle_masks(time, edges):
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        if numpy.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"fewer than two points in the cycle from {start * 1e9:.4f} ns")
        yield inside


def fault(time, clock, diff, vdd, cycles=CYCLES):
    """Why the last cycles of the run are not a steady oscillation, or None where they are.

    The judged cycles run between the last cycles + 1 rising CLKOUT edges at VDD/2."""
    time, clock = measure._checked(time, clock)
    _, diff = measure._checked(time, diff)
    if not vdd > 0 or cycles < 2:
        raise ValueError("need a positive VDD and two judged cycles or more")

    rising = measure.crossings(time, clock, vdd / 2)
    if rising.size < cycles + 1:
        return f"{rising.size} rising CLKOUT edges, fewer than {cycles + 1}"
    edges = rising[-cycles - 1:]

    lows, highs, swings = [], [], []
    for inside in _cycle_masks(time, edges):
        lows.append(clock[inside].min())
        highs.append(clock[inside].max())
        swings.append(numpy.ptp(diff[inside]))
    if max(lows) > RAIL_FRACTION * vdd or min(highs) < (1 - RAIL_FRACTION) * vdd:
        return f"CLKOUT swings only from {max(lows):.3f} to {min(highs):.3f} V"

    periods = numpy.diff(edges)
    if periods.max() > (1 + PERIOD_SPREAD) * periods.min():
        return f"periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps"

    if min(swings) < RING_SWING * vdd:
        return f"ring swing down to {min(swings):.3f} V"
    if swings[-1] < (1 - FADE) * swings[0]:
        return f"ring swing fading from {swings[0]:.3f} to {swings[-1]:.3f} V"
    return None


def start_fault(run, vdd, tstop):
    """The fault of one start, or None, from run(early), which returns time, CLKOUT and the ring's output.

    With early set the deck ends the run at the first pair of cycles that it judges steady. Where a run so
    cut short still holds a fault here, the deck and this judgement disagree, and the case is run again to
    its stop time."""
    time, clock, diff = run(True)
    found = fault(time, clock, diff, vdd)
    if found is not None and time[-1] < tstop * (1 - 1e-9):
        time, clock, diff = run(False)
        found = fault(time, clock, diff, vdd)
    return found


def stopped_seeds(faults):
    """Seeds with any failing case, from a map of (seed, case) to the fault or None."""
    return sorted({seed for (seed, _), found in faults.items() if found is not None})


def ring_frequency(time, diff, periods=2):
    """Frequency in GHz over the last periods of the ring's differential output, from its rising zero crossings."""
    edges = measure.crossings(time, diff, 0.0)
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} rising ring edges, fewer than {periods + 1}")
    return periods / (edges[-1] - edges[-periods - 1]) / 1e9


def band_choice(frequencies, target):
    """The band whose frequency at VMID is nearest the target, as the band search ends, or None while the
    measured bands (band to GHz) do not yet decide it. Frequency falls as the band rises."""
    known = sorted(frequencies)
    if known and known[0] == 0 and frequencies[0] <= target:
        return 0
    if known and known[-1] == BANDS - 1 and frequencies[BANDS - 1] >= target:
        return BANDS - 1
    for band in known:
        if band + 1 in frequencies and frequencies[band] >= target >= frequencies[band + 1]:
            return min((band, band + 1), key=lambda key: (abs(frequencies[key] - target), key))
    return None


def next_bands(frequencies, target):
    """Bands to measure next for the target: the two either side of the crossing predicted by a period
    that rises in a straight line with the band, or the next band on the far side of the nearest one."""
    if band_choice(frequencies, target) is not None:
        return []
    known = sorted(frequencies)
    if len(known) < 2:
        return [band for band in (0, BANDS - 1) if band not in frequencies]
    nearest = sorted(known, key=lambda key: abs(1 / frequencies[key] - 1 / target))[:2]
    (first, second) = sorted(nearest)
    slope = (1 / frequencies[second] - 1 / frequencies[first]) / (second - first)
    wanted = []
    if slope > 0:
        crossing = first + (1 / target - 1 / frequencies[first]) / slope
        low = min(max(int(math.floor(crossing)), 0), BANDS - 2)
        wanted = [band for band in (low, low + 1) if band not in frequencies]
    if not wanted:
        closest = min(known, key=lambda key: abs(frequencies[key] - target))
        step = 1 if frequencies[closest] > target else -1
        band = closest + step
        while band in frequencies:
            band += step
        wanted = [band] if 0 <= band < BANDS else []
    if not wanted:
        raise ValueError(f"no band left to measure for {target:.3f} GHz")
    return wanted
