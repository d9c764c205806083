#!/usr/bin/env python3
"""Forcing path from a discharged filter through the calibration sequence: VCTRL error at each count window."""

import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, ring, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# sequencer timing
REF_PERIOD = 4e-9
START = 150e-9
BAND_WINDOWS = 4
BAND_SETTLE = 4
BAND_COUNT = 64
TRIM_SETTLE = 16
TRIM_COUNT = 128
FORCE_AT = 1e-9
EDGE = 20e-12

# vsel codes
MIDDLE, LOW, HIGH = 0, 1, 2
BAND = 8
PROBE_AMPS = 10e-6

# filter hold points across the control-voltage window, which holds the lock point of every N
LEAK_DECK = ROOT / "benches" / "forcing_leak.sp"
LEAK_POINTS = 5


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return clock.process_time() + children.ru_utime + children.ru_stime


def schedule():
    """Every count window as (name, vsel, start, end), in the sequencer's order."""
    windows = []
    begin = START
    for index in range(BAND_WINDOWS):
        windows.append((f"band{index}", MIDDLE, begin + BAND_SETTLE * REF_PERIOD, begin + (BAND_SETTLE + BAND_COUNT) * REF_PERIOD))
        begin += (BAND_SETTLE + BAND_COUNT) * REF_PERIOD
    for name, vsel in (("trim_low", LOW), ("trim_high", HIGH)):
        windows.append((name, vsel, begin + TRIM_SETTLE * REF_PERIOD, begin + (TRIM_SETTLE + TRIM_COUNT) * REF_PERIOD))
        begin += (TRIM_SETTLE + TRIM_COUNT) * REF_PERIOD
    return windows


def _checked_targets(windows, targets):
    for name, vsel, start, end in windows:
        if vsel not in targets:
            raise measure.MeasureError(f"no settled value for VSEL {vsel:02b} of window {name}")
        if not end > start:
            raise measure.MeasureError(f"window {name} ends before it starts")


def start_errors(time, vctrl, windows, targets):
    """VCTRL less its settled value at the start of each count window, in volts."""
    time, vctrl = measure._checked(time, vctrl)
    _checked_targets(windows, targets)
    errors = {}
    for name, vsel, start, _ in windows:
        if not time[0] <= start <= time[-1]:
            raise measure.MeasureError(f"window {name} starts at {start * 1e9:.1f} ns, outside the run")
        errors[name] = float(numpy.interp(start, time, vctrl)) - targets[vsel]
    return errors


def worst(errors):
    """The error of largest magnitude, with its window name."""
    if not errors:
        raise measure.MeasureError("no window errors")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def window_mean(time, value, start, end):
    time, value = measure._checked(time, value)
    if start < time[0] or end > time[-1] or not end > start:
        raise measure.MeasureError(f"window {start * 1e9:.1f} to {end * 1e9:.1f} ns is not inside the run")
    inside = (time > start) & (time < end)
    grid = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(grid, time, value)
    return float(numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(grid)) / (end - start))


def trim_ratio(time, vctrl, windows, targets):
    """Mean VCTRL difference of the two trim windows over the settled difference.

    The ring is close to linear over the trim span, so this is the share of the true count difference
    that the trim reads."""
    _checked_targets(windows, targets)
    spans = {vsel: (start, end) for _, vsel, start, end in windows if vsel in (LOW, HIGH)}
    if set(spans) != {LOW, HIGH}:
        raise measure.MeasureError("the schedule needs one trim window at each trim voltage")
    settled = targets[HIGH] - targets[LOW]
    if abs(settled) < 1e-3:
        raise measure.MeasureError("the trim voltages are not apart")
    return (window_mean(time, vctrl, *spans[HIGH]) - window_mean(time, vctrl, *spans[LOW])) / settled


def held_ring():
    """errant_vco with the crossed feedback opened and the first stage held, so it loads VCTRL without running.

    A running ring would need picosecond steps over 2.4 us; its control gates load VCTRL about the same."""
    text = (ROOT / "blocks" / "errant_vco.sp").read_text()
    text, renamed = re.subn(r"(?im)^(\.subckt\s+)errant_vco\b", r"\1errant_vco_held", text)
    text, held = re.subn(r"(?im)^(x\w+\s+)outn\s+outp\b", r"\1VDD VSS", text)
    if renamed != 1 or held != 1:
        raise spice.SimulationError("errant_vco no longer has one stage fed by OUTN OUTP, so it cannot be held")
    return text


def driver(name, source):
    """A logic input through the shared bench driver. The source carries the complement."""
    return f"{source}\nx{name}_driver {name}_source {name} vdrive bench_driver"


def level_source(name, high):
    return f"v{name}_source {name}_source 0 {0 if high else '{vdd}'}"


def edge_source(name, vdd, rises, falls=()):
    """PWL source, complement of a logic input that rises at each time in rises and falls at each in falls."""
    changes = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    points = [(0.0, vdd)]
    level = vdd
    for moment, high in changes:
        new = 0.0 if high else vdd
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
        level = new
    return f"v{name}_source {name}_source 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def circuit(found, inputs, with_filter):
    lines = [
        f'.include "{found["header"]}"',
        f'.include "{found["netlist"]}"',
        f'.include "{ROOT / "benches" / "drivers.inc"}"',
        held_ring(),
        ".param mismatch=0",
        "vsupply vdd 0 {vdd}",
        "vdrive vdrive 0 {vdd}",
        *inputs,
        "xbias en force iref vbp vmid vcallo vcalhi vdd 0 errant_bias",
        "xcal vctrl vz vmid vcallo vcalhi vsel1 vsel0 force vdd 0 errant_calswitch",
        *(driver(f"band{bit}", level_source(f"band{bit}", (BAND >> bit) & 1)) for bit in range(4)),
        "xvco vctrl band3 band2 band1 band0 en vbp outp outn vdd 0 errant_vco_held",
        "cw_vctrl vctrl 0 {cwire}",
        "cw_vz vz 0 {cwire}",
        "cw_vbp vbp 0 {cwire}",
        "cw_vmid vmid 0 {cwire}",
        "cw_vcallo vcallo 0 {cwire}",
        "cw_vcalhi vcalhi 0 {cwire}",
        "cw_iref iref 0 {cwire}",
        "* the pump's input diode, about 0.3 V at 10 uA, stands in for the pump",
        "riref iref 0 30k",
        "cw_outp outp 0 {cwire}",
        "cw_outn outn 0 {cwire}",
    ]
    if with_filter:
        lines.append("xfilter vctrl vz vdd errant_filter")
    return lines


def settled_deck(found):
    """Operating points with FORCE high at each tap, and the mid-rail path with a test current into VZ.

    The filter is left out here, so the current finds no way round the VZ switch through R1."""
    inputs = [driver(name, level_source(name, high)) for name, high in (("en", 1), ("force", 1), ("vsel1", 0), ("vsel0", 0))]
    inputs.append("iprobe 0 vz dc 0")
    steps = []
    for name, vsel1, vsel0, amps in (("mid", 0, 0, 0), ("low", 0, 1, 0), ("high", 1, 0, 0),
                                     ("plus", 0, 0, PROBE_AMPS), ("minus", 0, 0, -PROBE_AMPS)):
        steps += [
            f"alter vvsel1_source dc={0 if vsel1 else found['vdd']}",
            f"alter vvsel0_source dc={0 if vsel0 else found['vdd']}",
            f"alter iprobe dc={amps}",
            "op",
            f"let settled_{name} = v(vctrl)",
            f"let vz_{name} = v(vz)",
            f"print settled_{name} vz_{name}",
        ]
    return "\n".join(["forcing path, settled values", *circuit(found, inputs, False),
                      ".options rshunt=1e12", spice.control(steps), ".end", ""])


def leakage_deck(found):
    """Current drawn off the filter nodes through the open switches, at the top of the VCTRL window."""
    inputs = [driver(name, level_source(name, high)) for name, high in (("en", 1), ("force", 0), ("vsel1", 0), ("vsel0", 0))]
    level = found["vdd"] - ring.WINDOW_HEADROOM
    inputs += [f"vhold_vctrl vctrl 0 {level}", f"vhold_vz vz 0 {level}"]
    steps = ["op", "let leakage = -i(vhold_vctrl) - i(vhold_vz)", "print leakage"]
    return "\n".join(["forcing path, open-switch leakage", *circuit(found, inputs, False),
                      ".options rshunt=1e12", spice.control(steps), ".end", ""])


def filter_leak_deck(found, vhold):
    """The committed leakage deck behind the forcing bench's includes, with VCTRL and VZ held at vhold."""
    text = LEAK_DECK.read_text()
    title, _, body = text.partition("\n")
    if not body.strip() or "errant_calswitch" not in body:
        raise spice.SimulationError(f"{LEAK_DECK.name} has no calibration switch")
    return "\n".join([
        title,
        f'.include "{found["header"]}"',
        f'.include "{found["netlist"]}"',
        f'.include "{ROOT / "benches" / "drivers.inc"}"',
        held_ring(),
        f".param vhold={vhold:.6g}",
        body,
    ])


def filter_leak(rows):
    """The hold point whose VCTRL and VZ leakage magnitudes add up to the most, as (vhold, amps).

    rows holds (vhold, VCTRL amps, VZ amps). The magnitudes are added because the two currents reach
    the filter on either side of R1, and either sign shifts the lock."""
    if not rows:
        raise measure.MeasureError("no leakage hold points")
    totals = []
    for row in rows:
        if len(row) != 3:
            raise measure.MeasureError(f"leakage row {row!r} is not (vhold, VCTRL amps, VZ amps)")
        vhold, vctrl_amps, vz_amps = (float(value) for value in row)
        if not all(numpy.isfinite([vhold, vctrl_amps, vz_amps])):
            raise measure.MeasureError(f"leakage row {row!r} is not finite")
        totals.append((vhold, abs(vctrl_amps) + abs(vz_amps)))
    return max(totals, key=lambda total: total[1])


def step_deck(found, windows, output):
    vdd = found["vdd"]
    to_low = next(start for _, vsel, start, _ in windows if vsel == LOW) - TRIM_SETTLE * REF_PERIOD
    to_high = next(start for _, vsel, start, _ in windows if vsel == HIGH) - TRIM_SETTLE * REF_PERIOD
    stop = windows[-1][3]
    inputs = [
        driver("en", level_source("en", 1)),
        driver("force", edge_source("force", vdd, [FORCE_AT])),
        driver("vsel0", edge_source("vsel0", vdd, [to_low], [to_high])),
        driver("vsel1", edge_source("vsel1", vdd, [to_high])),
    ]
    return "\n".join([
        "forcing path from 0 V with the sequencer timing",
        *circuit(found, inputs, True),
        "* bias and ring start from their operating point with the filter held at 0 V, because enabling the",
        "* bias from uic stalls Newton at ss and -40 C",
        ".ic v(vctrl)=0 v(vz)=0",
        ".options method=gear",
        spice.control([
            f"tran 0.1n {stop + 1e-9:.6e} 0 2n",
            f"wrdata {output} v(vctrl) v(vz)",
        ]),
        ".end",
        "",
    ])


def main():
    found = spice.corner()
    folder = ring.prepare(found["dir"] / "forcing")
    windows = schedule()

    # settled taps and the path resistance
    values = spice.measures(spice.run(settled_deck(found), folder, "settled"))
    missing = [name for name in ("settled_mid", "settled_low", "settled_high", "vz_plus", "vz_minus") if name not in values]
    if missing:
        raise spice.SimulationError(f"the settled deck printed no {missing[0]}")
    targets = {MIDDLE: values["settled_mid"], LOW: values["settled_low"], HIGH: values["settled_high"]}
    path_ohm = (values["vz_plus"] - values["vz_minus"]) / (2 * PROBE_AMPS)

    # open switches
    values = spice.measures(spice.run(leakage_deck(found), folder, "leakage"))
    if "leakage" not in values:
        raise spice.SimulationError("the leakage deck printed no leakage")
    leakage = values["leakage"]

    # filter leakage with forcing off, over the control-voltage window
    rows = []
    for index, vhold in enumerate(ring.window(found["vdd"], LEAK_POINTS)):
        values = spice.measures(spice.run(filter_leak_deck(found, vhold), folder, f"filter_leak{index}"))
        if "leak_vctrl" not in values or "leak_vz" not in values:
            raise spice.SimulationError(f"the filter leakage deck at {vhold} V printed no leak_vctrl or leak_vz")
        rows.append((vhold, values["leak_vctrl"], values["leak_vz"]))
    leak_at, leak_amps = filter_leak(rows)

    # the sequence from a discharged filter
    spice.run(step_deck(found, windows, "steps.txt"), folder, "steps")
    time, waves = spice.read_columns(folder / "steps.txt", ["vctrl", "vz"])
    errors = start_errors(time, waves["vctrl"], windows, targets)
    name, error = worst(errors)
    ratio = trim_ratio(time, waves["vctrl"], windows, targets)

    for window, vsel, start, _ in windows:
        print(f"# {window}: VSEL {vsel:02b}, count from {start * 1e9:.0f} ns, VCTRL off by {errors[window] * 1e3:+.3f} mV")
    print(f"# worst window {name}")
    for vhold, vctrl_amps, vz_amps in rows:
        print(f"# filter held at {vhold:.3f} V: {vctrl_amps * 1e9:+.3f} nA off VCTRL, {vz_amps * 1e9:+.3f} nA off VZ")
    print(f"# largest filter leakage at {leak_at:.3f} V")
    print(f"vmid_v = {targets[MIDDLE]:.4f}")
    print(f"vcallo_v = {targets[LOW]:.4f}")
    print(f"vcalhi_v = {targets[HIGH]:.4f}")
    print(f"vctrl_error_mv = {abs(error) * 1e3:.4g}")
    print(f"trim_difference_pct = {ratio * 100:.2f}")
    print(f"path_ohm = {path_ohm:.1f}")
    print(f"leakage_na = {leakage * 1e9:.4g}")
    print(f"filter_leak_na = {leak_amps * 1e9:.4g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"forcing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
