"""Block fits for the model at the bench's corner: pump currents, detector reset width and forcing path."""

import math
from pathlib import Path

import numpy

from sim import measure, pump, ring, spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PROBE_AMPS = 1e-5


def _run(name, folder, found, lines, tag=None, seed=None):
    """Run a committed fit deck with its include (corner, cells, drivers and control) written beside it."""
    folder = ring.prepare(folder)
    # the first seed option read is the one used, so a seed of our own goes ahead of the header's
    include = [
        *([f".option seed={int(seed)}"] if seed is not None else []),
        f'.include "{found["header"]}"',
        f'.include "{found["netlist"]}"',
        f'.include "{BENCHES / "drivers.inc"}"',
        *lines,
    ]
    (folder / f"{name}.inc").write_text("\n".join(include) + "\n")
    return spice.run((BENCHES / f"{name}.sp").read_text(), folder, tag or name)


def code_table(found, folder, points, nodes=None):
    """UP and DN current magnitudes in A at each point of (code, VCTRL), mismatch off, from one run of the pump bench's deck.

    nodes is a pair of nodeset files from pump.nodeset, which every point starts from."""
    if nodes is None:
        result = pump.run_points(found, Path(folder), points, 1, 0, "code_table")
    else:
        result = pump.table_points(found, Path(folder), points, nodes)
    return {side: result[side] for side in ("up", "dn")}


def seed_currents(found, folder, seeds, icode, vctrl, nodes=None):
    """UP and DN current magnitudes in A at one code and VCTRL, mismatch on, one entry a seed.

    With nodes (a pair of nodeset files from pump.nodeset) the held points run in chains by their dummy
    offsets (pump.seed_points), one run at a time."""
    if nodes is None:
        return pump.seed_currents(found, folder, seeds, icode, vctrl)
    return pump.seed_points(found, lambda seed: (Path(folder), f"seed{seed}_{icode}"), seeds, icode, vctrl, nodes, processes=1)


def reset_width(found, folder):
    """UP and DN both high after coincident REF and FB edges, in s, from the transistor detector loaded by the pump."""
    lines = [
        ".option rshunt=1e12",
        spice.control([
            "tran 1p 0.9n 0 2p uic",
            "meas tran up_rise when v(up1)=0.5*vdd rise=1 td=0.4n",
            "meas tran up_fall when v(up1)=0.5*vdd fall=1 td=0.4n",
            "meas tran dn_rise when v(dn1)=0.5*vdd rise=1 td=0.4n",
            "meas tran dn_fall when v(dn1)=0.5*vdd fall=1 td=0.4n",
            "let both_high = min(up_fall, dn_fall) - max(up_rise, dn_rise)",
            "print both_high",
        ]),
    ]
    values = spice.measures(_run("model_detector", folder, found, lines))
    width = values.get("both_high", math.nan)
    if not (5e-12 < width < 500e-12):
        raise spice.SimulationError(f"detector reset width {width} s is not a reset pulse")
    return width


def forcing_path(found, folder):
    """Taps as fractions of VDD (VCALLO, VMID, VCALHI) and the path resistance from a tap to VCTRL, in ohms."""
    vdd = found["vdd"]
    steps = []
    for index, (high, low) in enumerate(((0, 1), (0, 0), (1, 0))):
        # each source carries the complement of its pin
        steps += [f"alter vsel1 dc={vdd * (1 - high):.6g}", f"alter vsel0 dc={vdd * (1 - low):.6g}",
                  "alter iprobe dc=0", "op", f"let tap_{index} = v(vctrl)", f"print tap_{index}",
                  f"alter iprobe dc={PROBE_AMPS:g}", "op", f"let loaded_{index} = v(vctrl)", f"print loaded_{index}"]
    values = spice.measures(_run("model_forcing", folder, found, [".option rshunt=1e12", spice.control(steps)]))
    try:
        taps = [values[f"tap_{index}"] / vdd for index in range(3)]
        ohms = max((values[f"tap_{index}"] - values[f"loaded_{index}"]) / PROBE_AMPS for index in range(3))
    except KeyError as missing:
        raise spice.SimulationError(f"forcing path: no value for {missing.args[0]}") from None
    if not (0 < taps[0] < taps[1] < taps[2] < 1) or not (0 < ohms < 1e5):
        raise spice.SimulationError(f"forcing path: taps {taps} of VDD and {ohms} ohms make no ladder")
    return taps, ohms


def extreme_ratios(currents, nominal):
    """Lowest and highest seed current, UP or DN, over the nominal pump current."""
    values = numpy.asarray(list(currents["up"]) + list(currents["dn"]), dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0) or not nominal > 0:
        raise measure.MeasureError("seed currents must be finite and positive, two or more")
    return float(values.min() / nominal), float(values.max() / nominal)


TABLE_CODES = (7, 8, 16, 32)
SHAPE_CODE = 32


def pump_weights(found, folder, vctrls, nodes=None):
    """Bit weights of UP and DN, MSB first, at each VCTRL point: four codes at mid VCTRL, shaped over VCTRL by one code."""
    from model import loop

    # one run for both, since each point costs about the same and the shape code's middle point is in the table
    points = [(code, vctrls[1]) for code in TABLE_CODES] + [(SHAPE_CODE, vctrls[0]), (SHAPE_CODE, vctrls[2])]
    currents = code_table(found, folder, points, nodes)
    middle = TABLE_CODES.index(SHAPE_CODE)
    weights = {}
    for direction in ("up", "dn"):
        values = currents[direction]
        mid = loop.bit_weights(TABLE_CODES, values[:len(TABLE_CODES)])
        shape = numpy.array([values[-2], values[middle], values[-1]])
        weights[direction] = [[float(weight * factor) for factor in shape / shape[1]] for weight in mid]
    return weights


# a band measured at its middle point alone must clear every target by the widest span measured in full times
# this, so the shape taken from its nearest measured band cannot put an N into it
SPAN_MARGIN = 1.05
# span either side of the middle assumed for the first band measured in full, above the 1.32 seen at ff
PRIOR_SPAN = 1.4


def spans(table):
    """Widest ratio of the low point over the middle, and of the middle over the high point, times SPAN_MARGIN.

    Before any band is measured in full, both are ring.CLEAR_FACTOR."""
    if not table:
        return ring.CLEAR_FACTOR, ring.CLEAR_FACTOR
    return (SPAN_MARGIN * max(low / middle for low, middle, _ in table.values()),
            SPAN_MARGIN * max(middle / high for _, middle, high in table.values()))


def clear(middle, low_target, high_target, up, down):
    """Whether a band of this middle frequency holds no target when its curve spans up and down around it."""
    return middle > high_target * down or middle < low_target / up


def _checked_bounds(curve, bounds, band):
    if any(value > fast for value, (fast, _) in zip(curve, bounds)):
        raise spice.SimulationError(f"band {band} faster than its bounds")
    return curve


def _outer(band, middle, vctrls, folder, found, up, down):
    """The low and high points of a band whose middle point is known."""
    outer = [vctrls[0], vctrls[2]]
    # bounds no narrower than the fixed clearance, so the run and its time step do not hang on the spans so far
    up, down = max(up, ring.CLEAR_FACTOR), max(down, ring.CLEAR_FACTOR)
    bounds = [(middle * up * 1.02, middle), (middle, middle / down / 1.02)]
    try:
        return _checked_bounds(ring.band_frequencies(band, outer, folder, found, bounds, f"band{band:02d}_outer"), bounds, band)
    except spice.SimulationError:
        wide = [(middle * PRIOR_SPAN * up, middle), (middle, middle / PRIOR_SPAN / down)]
        return ring.band_frequencies(band, outer, folder, found, wide, f"band{band:02d}_outer_wide")


def ring_table(vctrls, folder, found, divides=ring.DIVIDES, reference=ring.REFERENCE_GHZ):
    """Every band at the middle VCTRL point, and at all three points every band that can hold an N.

    Returns the table and the bands measured in full. A band measured at its middle point alone lies beyond
    every target by the spans of the bands measured in full (see spans), and its curve is that point times
    the shape of the nearest band measured in full. A band that a later, wider span no longer clears gets its
    outer points too."""
    if len(vctrls) != 3:
        raise ValueError("the ring table takes the three window points")
    low_target, high_target = min(divides) * reference, max(divides) * reference
    middles, table = {}, {}
    for band in range(ring.BANDS):
        if not middles:
            bounds = [ring.FIRST_BAND_GHZ]
        elif len(middles) == 1:
            bounds = [(middles[band - 1] * 1.02, middles[band - 1] / 1.15)]
        else:
            step = middles[band - 1] / middles[band - 2]
            bounds = [(middles[band - 1] * step * 1.04, middles[band - 1] * step / 1.05)]
        predicted = bounds[0][0] / 1.04 if len(middles) > 1 else None
        up, down = spans(table)

        # a band predicted clear is measured at its middle point first
        if predicted is None or clear(predicted, low_target * 0.95, high_target * 1.05, up, down):
            try:
                middles[band] = _checked_bounds(
                    ring.band_frequencies(band, vctrls[1:2], folder, found, bounds, f"band{band:02d}_middle"), bounds, band)[0]
            except spice.SimulationError:
                last = middles[band - 1] if middles else ring.FIRST_BAND_GHZ[0]
                wide = [(last * 1.02, last / ring.STEP_LIMIT)] if middles else [ring.FIRST_BAND_GHZ]
                middles[band] = ring.band_frequencies(band, vctrls[1:2], folder, found, wide, f"band{band:02d}_middle_wide")[0]
            if not clear(middles[band], low_target, high_target, up, down):
                low, high = _outer(band, middles[band], vctrls, folder, found, up, down)
                table[band] = [low, middles[band], high]
            continue

        shape = table[max(table)] if table else None
        if shape:
            bounds = [(value / shape[1] * predicted * 1.04, value / shape[1] * predicted / 1.05) for value in shape]
        else:
            bounds = [(predicted * PRIOR_SPAN * 1.04, predicted / 1.05), (predicted * 1.04, predicted / 1.05),
                      (predicted * 1.04, predicted / PRIOR_SPAN / 1.05)]
        try:
            curve = _checked_bounds(ring.band_frequencies(band, vctrls, folder, found, bounds), bounds, band)
        except spice.SimulationError:
            last = middles[band - 1]
            wide = [(last * PRIOR_SPAN * 1.02, last / ring.STEP_LIMIT / PRIOR_SPAN)] * len(vctrls)
            curve = ring.band_frequencies(band, vctrls, folder, found, wide, f"band{band:02d}_wide")
        table[band] = curve
        middles[band] = curve[1]

    # a span measured late can undo an early band's clearance
    while True:
        up, down = spans(table)
        late = [band for band in middles if band not in table and not clear(middles[band], low_target, high_target, up, down)]
        if not late:
            break
        for band in late:
            low, high = _outer(band, middles[band], vctrls, folder, found, up, down)
            table[band] = [low, middles[band], high]

    if not table:
        raise spice.SimulationError("no band of the ring can hold an N")
    full = sorted(table)
    for band in range(ring.BANDS):
        if band not in table:
            nearest = min(full, key=lambda key: (abs(key - band), key))
            table[band] = [middles[band] * value / table[nearest][1] for value in table[nearest]]
    ring.check_table(table, vctrls)
    return {band: table[band] for band in range(ring.BANDS)}, full


def ring_fit(found, folder, bands=range(ring.BANDS), lock_band=None, lock_vctrl=None):
    """The ring's table, replica pole and supply pushing at the corner.

    With every band asked for, the bands that hold no N are measured at the middle point only (see
    ring_table). bands may be limited to those a preset run uses. The replica pole and the supply
    pushing are taken at the lock point given, or at N = 19's best band when the table holds every band."""
    folder = Path(folder)
    vctrls = ring.window(found["vdd"])
    if list(bands) == list(range(ring.BANDS)):
        table, full = ring_table(vctrls, folder / "ring", found)
    else:
        table, full = ring.table_frequencies(vctrls, folder / "ring", found, bands), list(bands)
    if lock_band is None:
        lock_band = ring.best_bands(table, vctrls)[19][0]
        lock_vctrl, _ = ring.lock_point(table[lock_band], vctrls, 19 * ring.REFERENCE_GHZ)
    replica_tau, _ = ring.replica_step(found, lock_band, lock_vctrl, folder / "ring")
    _, pushing = ring.lock_figures(found, lock_band, lock_vctrl, 19 * ring.REFERENCE_GHZ, folder / "ring")
    return {
        "vctrls": vctrls,
        "ghz": table,
        "table": {band: [value * 1e9 for value in curve] for band, curve in table.items()},
        "full_bands": full,
        "pushing": pushing * 1e9,
        "replica_tau": replica_tau,
    }


def block_fit(found, folder, nodes=None):
    """The forcing taps and path, the pump's bit weights and the detector's reset width at the corner.

    nodes is an optional pair of pump nodeset files (pump.nodeset) for the code table."""
    folder = Path(folder)
    taps, force_ohms = forcing_path(found, folder / "forcing")
    weights = pump_weights(found, folder / "pump", ring.window(found["vdd"]), nodes)
    return {
        "up_weights": weights["up"],
        "dn_weights": weights["dn"],
        "reset_width": reset_width(found, folder / "detector"),
        "force_ohms": force_ohms,
        "taps": taps,
    }


def model_fit(found, folder, bands=range(ring.BANDS), lock_band=None, lock_vctrl=None):
    """Every fitted figure of the model at the corner, the ring's and the other blocks'."""
    return {**ring_fit(found, folder, bands, lock_band, lock_vctrl), **block_fit(found, folder)}
