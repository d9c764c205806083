"""The behavioural loop in ngspice: build, fitted include, cold start, phase step and supply step."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy

from sim import measure, spice

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"
PERIOD = 4e-9
REFERENCE_HZ = 1 / PERIOD
FIRST_EDGE = 10e-9
BITS = (5, 4, 3, 2, 1, 0)


def logic_sources():
    """errant_ctrl and its modules, top first."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    top = ROOT / "rtl" / "errant_ctrl.sv"
    if top not in sources:
        raise spice.SimulationError("rtl/errant_ctrl.sv is missing, so the model has no logic")
    return [top] + [path for path in sources if path != top]


def build(folder, sources=None, logic=True):
    """Compile the ring with OpenVAF and the logic with Verilator into the run folder.

    A preset run drives the codes from sources and needs no logic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ring = folder / "errant_ring.osdi"
    done = subprocess.run(["openvaf", str(MODEL / "errant_ring.va"), "-o", str(ring)], capture_output=True, text=True)
    if done.returncode != 0 or not ring.exists():
        raise spice.SimulationError(f"openvaf failed on errant_ring.va: {done.stderr.strip()[-400:]}")

    (folder / ".spiceinit").write_text(spice.start_file() + "osdi errant_ring.osdi\n")
    if not logic:
        return folder

    library = folder / "errant_logic.so"
    if library.exists():
        library.unlink()
    sources = [str(Path(path).resolve()) for path in (sources or logic_sources())]
    command = ["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "errant_logic", str(MODEL / "errant_logic.v"), *sources]
    with open(folder / "vlnggen.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if not library.exists():
        raise spice.SimulationError(f"vlnggen built no errant_logic.so (see {folder / 'vlnggen.log'})")
    return folder


def lock_losses(lock_level, time, window):
    """Falls of LOCK over window seconds from its first rise, and that rise's time.

    A run that never locks, or ends before the window does, raises."""
    rises = measure.crossings(time, lock_level, 0.5)
    if rises.size == 0:
        raise measure.MeasureError("LOCK never rose")
    first = float(rises[0])
    if time[-1] < first + window:
        raise measure.MeasureError(f"the run ends {(first + window - time[-1]) * 1e6:.2f} us before the window does")
    falls = measure.crossings(time, lock_level, 0.5, rising=False)
    return int(numpy.sum((falls > first) & (falls <= first + window))), first


def lock_run(folder, divide, window=20e-6, settle=6e-6, max_step=10e-12):
    """Cold start at one N held for window after lock: the falls of LOCK, DR-5's loss-of-lock count."""
    release = 10e-9
    stop = release + settle + window
    settings = [
        f".param divide={divide} release={release:.6e}",
        ".ic v(vdd)={vdd} v(vctrl)=0 v(xloop.vz)=0 v(xloop.phase)=0 v(xloop.lag)={vdd}",
        spice.control([
            "save lock_level",
            f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e} uic",
            "wrdata lock.txt lock_level",
        ]),
    ]
    _run("model_cold", folder, settings)
    time, waves = spice.read_columns(Path(folder) / "lock.txt", ["lock_level"])
    losses, locked = lock_losses(waves["lock_level"], time, window)
    return {"losses": losses, "lock_time": locked - release}


def worker_folder(folder, index):
    """A run folder beside a built one that shares its libraries and fitted include, for runs side by side."""
    folder = Path(folder)
    worker = folder / f"worker{index}"
    worker.mkdir(exist_ok=True)
    for name in ("errant_logic.so", "errant_ring.osdi", "model.inc", ".spiceinit"):
        if not (folder / name).exists():
            raise spice.SimulationError(f"{folder / name} does not exist")
        link = worker / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to((folder / name).resolve())
    return worker


def bit_weights(codes, currents):
    """Current of each ICODE bit, MSB first, by least squares over the measured codes at one VCTRL.

    Bits 5, 4 and 3 are fitted on their own, and bits 2 to 0 share one unit current in binary steps."""
    codes = list(codes)
    currents = numpy.asarray(currents, dtype=float)
    if len(codes) != currents.size or not numpy.all(numpy.isfinite(currents)) or numpy.any(currents < 0):
        raise ValueError("one finite current, not negative, is needed for every code")
    matrix = numpy.array([[(code >> 5) & 1, (code >> 4) & 1, (code >> 3) & 1, code & 7] for code in codes], dtype=float)
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the codes do not set bits 5, 4 and 3 and the low bits apart")
    solved, *_ = numpy.linalg.lstsq(matrix, currents, rcond=None)
    return numpy.array([solved[0], solved[1], solved[2], 4 * solved[3], 2 * solved[3], solved[3]])


def _pwl(vctrls, values):
    return ", ".join(f"{vctrl:.6g}, {value:.6e}" for vctrl, value in zip(vctrls, values))


def current_function(name, vctrls, weights):
    """A .func of the pump current in one direction, from bit levels c5..c0 and VCTRL.

    weights holds, for each bit MSB first, its current at each VCTRL point."""
    terms = [f"c{bit}*pwl(v, {_pwl(vctrls, weights[index])})" for index, bit in enumerate(BITS)]
    arguments = ", ".join(f"c{bit}" for bit in BITS)
    return f".func {name}({arguments}, v) {{{' + '.join(terms)}}}"


def fit_include(found, fit):
    """model.inc: the corner, the cells, the model and every fitted figure."""
    vctrls = fit["vctrls"]
    ring = [
        f".model model_ring errant_ring vnom={found['vdd']:.6g} vlow={vctrls[0]:.6g} vmid={vctrls[1]:.6g} vhigh={vctrls[2]:.6g}",
        f"+ pushing={fit['pushing']:.6e}",
    ]
    for band, (low, middle, high) in sorted(fit["table"].items()):
        ring.append(f"+ low{band}={low:.6e} mid{band}={middle:.6e} high{band}={high:.6e}")
    low, middle, high = fit["taps"]
    return "\n".join([
        f'.include "{found["header"]}"',
        f'.include "{found["netlist"]}"',
        f'.include "{MODEL / "errant_model.sp"}"',
        ".param mismatch=0",
        f".param reset_width={fit['reset_width']:.6e} replica_tau={fit['replica_tau']:.6e}",
        f".param force_ohms={fit['force_ohms']:.6g} tap_low={low:.6g} tap_mid={middle:.6g} tap_high={high:.6g}",
        current_function("up_current", vctrls, fit["up_weights"]),
        current_function("dn_current", vctrls, fit["dn_weights"]),
        *ring,
        '.model model_logic d_cosim(simulation="./errant_logic.so" delay=50p)',
        "",
    ])


def _run(name, folder, settings):
    """Run a committed model deck with its run include written beside it."""
    folder = Path(folder)
    (folder / f"{name}.inc").write_text("\n".join(settings) + "\n")
    return spice.run((BENCHES / f"{name}.sp").read_text(), folder, name)


# a preset run whose time step collapses stops advancing without an error: ngspice reports the same time
# again and again (4784 times at tt, 479.8 ns into a step run, before it was stopped). This many reports of
# one time in a row stop the run, and it runs again under a step limit a little shorter, then longer,
# because the stall follows the exact run of steps (the same deck ran through under 1.9 and 2.1 ps)
STALL_REPORTS = 400
STEP_SCALES = (1.0, 0.95, 1.05)
REPORT = re.compile(r"Reference value :\s*([-+0-9.eE]+)")


class Stalled(spice.SimulationError):
    """A run that reported one simulated time too many times in a row."""


def stalled(text, limit=STALL_REPORTS):
    """Whether ngspice's progress reports in text hold one time limit times in a row."""
    if limit < 2:
        raise ValueError("a stall needs at least two reports of one time")
    last, count = None, 0
    for value in REPORT.findall(text):
        count = count + 1 if value == last else 1
        last = value
        if count >= limit:
            return True
    return False


def _run_watched(name, folder, settings, limit=STALL_REPORTS, poll=2.0):
    """As _run, but a run that stalls is stopped and raises Stalled. The limit is a count of reports."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.inc").write_text("\n".join(settings) + "\n")
    source = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    source.write_text((BENCHES / f"{name}.sp").read_text())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", source.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment)
        while process.poll() is None:
            time.sleep(poll)
            if stalled(log.read_text(errors="replace"), limit):
                process.kill()
                process.wait()
                raise Stalled(f"{source}: the time stopped advancing ({limit} reports of one time)")
    return spice.checked(source, log, process.returncode)


def _code(values, prefix, bits):
    return int(sum(round(values[f"{prefix}{bit}"]) << bit for bit in bits))


def cold_start(folder, divide, stop=6e-6, max_step=10e-12):
    """Reset release to the lock flag at one N. Returns lock time in s after release, band, icode and cal_fail."""
    release = 10e-9
    settings = [
        f".param divide={divide} release={release:.6e}",
        ".ic v(vdd)={vdd} v(vctrl)=0 v(xloop.vz)=0 v(xloop.phase)=0 v(xloop.lag)={vdd}",
        spice.control([
            "save lock_level fail_level band3_level band2_level band1_level band0_level"
            " icode5_level icode4_level icode3_level icode2_level icode1_level icode0_level",
            "stop when lock_level > 0.5",
            f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e} uic",
            "let last = length(time) - 1",
            "let lock_at = time[last]",
            "print lock_at",
            *[f"let band_{bit} = band{bit}_level[last]\nprint band_{bit}" for bit in range(4)],
            *[f"let icode_{bit} = icode{bit}_level[last]\nprint icode_{bit}" for bit in range(6)],
            "let failed = fail_level[last]",
            "print failed",
        ]),
    ]
    values = spice.measures(_run("model_cold", folder, settings))
    needed = {"lock_at", "failed"} | {f"band_{bit}" for bit in range(4)} | {f"icode_{bit}" for bit in range(6)}
    if not needed <= set(values):
        raise spice.SimulationError(f"cold start at N = {divide}: the run printed no status")
    locked = values["lock_at"] < stop * (1 - 1e-6)
    return {
        "lock_time": values["lock_at"] - release if locked else math.inf,
        "band": _code(values, "band_", range(4)),
        "icode": _code(values, "icode_", range(6)),
        "cal_fail": values["failed"] > 0.5,
    }


# a count this close to 64 may fall either way with the window's phase, so the search is followed both ways
SEARCH_TIE = 0.05
RESET_BAND = 8


def searched_bands(middles, target, tie=SEARCH_TIE):
    """Bands that the MSB-first band search counts at VMID for one target frequency, with every band it may end on.

    middles maps each band to its frequency at VMID. A count at or above 64 (the ring at or above the target)
    keeps the bit, so the search moves to a slower band, and where the ring lies within tie of the target the
    search is followed both ways."""
    counted = set()

    def walk(band, bit):
        counted.add(band)
        ratio = middles[band] / target
        results = ([band] if ratio >= 1 - tie else []) + ([band & ~bit] if ratio < 1 + tie else [])
        for result in results:
            if bit == 1:
                counted.add(result)
            else:
                walk(result | (bit >> 1), bit >> 1)

    walk(RESET_BAND, RESET_BAND)
    return counted


def fastest_run(table, vctrls, divides, reference_hz, trim_vctrls=None):
    """The fastest the model's ring runs in a cold start at any of divides, in the unit of table, and its band.

    The ring runs in every band that the search counts, between VCALLO and VCALHI (trim_vctrls, inside the
    table's points), and in the next faster band where a trim there can find the target within a tenth of the
    counts' difference of the VCALLO count and retries (every neighbour without trim_vctrls). Before the
    first forcing it runs in the reset band at VCTRL = 0, on the Verilog-A ring's line below its lowest point."""
    middles = {band: curve[1] for band, curve in table.items()}
    bands = set()
    for divide in divides:
        target = divide * reference_hz
        searched = searched_bands(middles, target)
        bands |= searched
        for band in searched:
            if band + 1 in table:
                bands.add(band + 1)
            if band - 1 not in table:
                continue
            if trim_vctrls is None:
                bands.add(band - 1)
                continue
            fit = numpy.polyfit(vctrls, table[band], 2)
            low, high = (float(numpy.polyval(fit, vctrl)) for vctrl in trim_vctrls)
            if target * (1 + SEARCH_TIE) > low - (low - high) / 10:
                bands.add(band - 1)
    fastest, band = max((max(table[band]), band) for band in bands)
    fit = numpy.polyfit(vctrls, table[RESET_BAND], 2)
    start = float(numpy.polyval(fit, vctrls[0]) - numpy.polyval(numpy.polyder(fit), vctrls[0]) * vctrls[0])
    return (start, RESET_BAND) if start > fastest else (fastest, band)


def counting_step(fastest_hz):
    """Step limit of a cold start: five points a cycle of the fastest ring.

    The adc bridge that reads the ring places an edge up to one step late, and that jitter is harmless to
    the counts, whose windows open and close half a reference period away from the locked FB edge."""
    return min(30e-12, 1 / (5 * fastest_hz))


def _edges(path):
    time, waves = spice.read_columns(path, ["ref", "fb"])
    return [measure.crossings(time, waves[name], 0.5) for name in ("ref", "fb")]


def preset_run(folder, start, name, cycles, max_step=2e-12, settings=lambda first: []):
    """The model from preset codes and VCTRL. Returns the first REF edge and the REF and FB rising edge times, in s.

    The divider starts from reset, so the ring's starting phase cannot place its first FB edge. A short
    free run with the detector held in reset finds the FB edges instead, and REF starts on the one nearest
    FIRST_EDGE. settings gives the run's further lines from that first REF edge."""
    base = [f".param divide={start['divide']} band={start['band']} icode={start['icode']} vctrl={start['vctrl']:.6g}",
            f".ic v(vdd)={{vdd}} v(vctrl)={start['vctrl']:.6g} v(xloop.vz)={start['vctrl']:.6g} v(xloop.phase)=0"
            f" v(xloop.lag)={{vdd-{start['vctrl']:.6g}}}"]
    first = FIRST_EDGE
    for attempt in ("free", "run"):
        stop = first + (3 if attempt == "free" else cycles) * PERIOD
        if attempt == "free":
            lines = [f".param first={first:.6e} release_at={10 * stop:.6e}"]
        else:
            lines = [f".param first={first:.6e} release_at={first - PERIOD / 2:.6e}", *settings(first)]
        for scale in STEP_SCALES:
            step = max_step * scale
            control = spice.control([
                "save ref_edge fb_edge",
                f"tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
                f"wrdata {name}_{attempt}.txt ref_edge fb_edge",
            ])
            try:
                _run_watched("model_step", folder, [*base, *lines, control])
                break
            except Stalled:
                if scale == STEP_SCALES[-1]:
                    raise
        reference, feedback = _edges(Path(folder) / f"{name}_{attempt}.txt")
        if attempt == "free":
            if len(feedback) < 3:
                raise spice.SimulationError(f"{name}: fewer than three FB edges in the free run")
            first = float(feedback[1:][numpy.argmin(numpy.abs(feedback[1:] - FIRST_EDGE))])
    return first, reference, feedback


def step_edges(folder, divide, band, icode, vctrl, step=400e-12, step_cycle=4, cycles=100, max_step=2e-12):
    """REF and FB edges of the model from a preset start, with REF stepped by step from REF edge step_cycle on.

    FB starts on the first REF edge, which is returned first. folder must hold the model and its fit:
        fit = fits.model_fit(found, folder, bands=[band], lock_band=band, lock_vctrl=vctrl)
        run = build(folder / "model", logic=False)
        (run / "model.inc").write_text(fit_include(found, fit))
        first, reference, feedback = step_edges(run, 19, band, icode, vctrl)"""
    start = {"divide": divide, "band": band, "icode": icode, "vctrl": vctrl}
    return preset_run(folder, start, "step", cycles, max_step, lambda first: [f".param step={step:.6e} step_cycle={step_cycle}"])


def supply_step(folder, start, volts=0.01, before=40, after=120, max_step=2e-12):
    """Peak change of the FB less REF offset in s after a VDD step, taken from the offset just before it."""
    def settings(first):
        return [f".param step=0 supply_step={volts:.6g} supply_at={first + (before + 0.3) * PERIOD:.6e}"]

    first, reference, feedback = preset_run(folder, start, "supply", before + after, max_step, settings)
    stop = first + (before + after) * PERIOD
    times, offsets = measure.cycle_offsets(reference, feedback, first - PERIOD / 2, PERIOD, stop)
    return peak_offset(times, offsets, first + (before + 0.3) * PERIOD)


def peak_offset(times, offsets, at, before=8, after=40):
    """Largest move of the FB less REF offset after time at, from its mean over the cycles just before."""
    times = numpy.asarray(times, dtype=float)
    offsets = numpy.asarray(offsets, dtype=float)
    if times.shape != offsets.shape or not numpy.all(numpy.isfinite(offsets)):
        raise measure.MeasureError("one finite offset is needed at every edge")
    settled = offsets[(times > at - before * PERIOD) & (times < at)]
    moved = offsets[times > at]
    if settled.size < before // 2 or moved.size < after:
        raise measure.MeasureError("too few edges around the step")
    return float(numpy.max(numpy.abs(moved - settled.mean())))


def pump_scaled(fit, scale):
    """The fit with both pump directions scaled, so the model's pump carries a measured gain."""
    if not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"pump scale {scale} must be finite and positive")
    scaled = dict(fit)
    for key in ("up_weights", "dn_weights"):
        scaled[key] = [[value * scale for value in row] for row in fit[key]]
    return scaled


def code_current(fit, code, vctrl):
    """The fitted pump's mean of UP and DN at a code and VCTRL."""
    total = 0.0
    for key in ("up_weights", "dn_weights"):
        for index, bit in enumerate(BITS):
            if (int(code) >> bit) & 1:
                total += float(numpy.interp(vctrl, fit["vctrls"], fit[key][index]))
    return total / 2


def ring_vctrl(vctrls, curve, hertz):
    """VCTRL where the model ring's quadratic through its three table points runs at hertz, inside the table.

    It is the curve of model/errant_ring.va between vlow and vhigh, solved by bisection, because the ring
    speeds up as VCTRL falls. A frequency outside the table's span raises."""
    (low_v, mid_v, high_v), (low, mid, high) = [float(value) for value in vctrls], [float(value) for value in curve]

    def frequency(v):
        return (low * (v - mid_v) * (v - high_v) / ((low_v - mid_v) * (low_v - high_v))
                + mid * (v - low_v) * (v - high_v) / ((mid_v - low_v) * (mid_v - high_v))
                + high * (v - low_v) * (v - mid_v) / ((high_v - low_v) * (high_v - mid_v)))

    if not frequency(high_v) <= hertz <= frequency(low_v):
        raise ValueError(f"{hertz / 1e9:.4f} GHz is outside the model ring's table")
    below, above = low_v, high_v
    for _ in range(60):
        middle = (below + above) / 2
        if frequency(middle) > hertz:
            below = middle
        else:
            above = middle
    return (below + above) / 2


def step_offsets(found, folder, start, pump_amps=None, max_step=2e-12):
    """The model proper from a loop bench's preset start, as REF-interval offsets from reset release.

    start holds divide, band, icode, vctrl, step, step_cycle and cycles. The ring, detector and pump are
    fitted at the corner for that band alone. With pump_amps, the pump is scaled to carry that current at
    the start's code and VCTRL, so the model runs with a measured pump gain. The model starts at the VCTRL
    where its own ring runs at N times the reference, so that it starts in lock as the settling run does:
    its three-point table read 0.6% slow at the loop bench's preset at tt, which drifted 21 ps a cycle
    before the step. Returns the first REF edge, the offsets and that VCTRL."""
    from model import fits

    folder = Path(folder)
    fit = fits.model_fit(found, folder, bands=[start["band"]], lock_band=start["band"], lock_vctrl=start["vctrl"])
    if pump_amps is not None:
        fit = pump_scaled(fit, pump_amps / code_current(fit, start["icode"], start["vctrl"]))
    vctrl = ring_vctrl(fit["vctrls"], fit["table"][start["band"]], start["divide"] * REFERENCE_HZ)
    run = build(folder / "model", logic=False)
    (run / "model.inc").write_text(fit_include(found, fit))
    first, reference, feedback = step_edges(run, start["divide"], start["band"], start["icode"], vctrl,
                                            start["step"], start["step_cycle"], start["cycles"], max_step)
    _, offsets = measure.cycle_offsets(reference, feedback, first - PERIOD / 2, PERIOD, first + start["cycles"] * PERIOD)
    return first, offsets, vctrl
