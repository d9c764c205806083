#!/usr/bin/env python3
import json
import math
import os
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import equations, fits, loop, noise  # noqa: E402
from sim import pump, ring, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DIVIDES = range(10, 20)
SEEDS = range(1, 31)
SEED_CODE = 16
SUPPLY_STEP = 0.01
SUPPLY_MAX_STEP = 4e-12
WORKERS = int(os.environ.get("ERRANT_MODEL_WORKERS", "3"))
LOCK_WINDOW = 20e-6
LIMITS = ROOT / "signoff" / "errant.limits.toml"


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def frequency(curve, vctrls, vctrl):
    """The ring's quadratic through its three table points, as the Verilog-A ring has it, in Hz."""
    return float(numpy.polyval(numpy.polyfit(vctrls, curve, 2), vctrl)) * 1e9


def pump_current(weights, code, vctrls, vctrl):
    """Mean of UP and DN at a code and VCTRL, from the bit weights."""
    total = 0.0
    for direction in ("up", "dn"):
        for index, bit in enumerate(loop.BITS):
            if (code >> bit) & 1:
                total += numpy.interp(vctrl, vctrls, weights[direction][index])
    return total / 2


def loop_figures(design, sixteenths, cold=True):
    """Crossover and phase margin for every N, every band that holds it, every pair of trim counts that the
    window's phase can give (each count's floor and ceiling) and the nominal and extreme pump, with the code that
    the gain trim gives at TRIM_K = sixteenths. In the band of the model's own cold start its code is taken too.

    design holds the corner's fitted ring table, pump weights, extreme seed ratios, filter and replica pole, as
    the bench writes it to design.json. Without cold, every band takes only the trim's codes. Returns the figures
    and the cold start's largest code difference from the nearest code of the count pairs."""
    table = {int(band): curve for band, curve in design["table"].items()}
    vctrls, vdd, taps = design["vctrls"], design["vdd"], design["taps"]
    low_ratio, high_ratio = design["ratios"]
    r1, c1, c2 = design["filter"]
    figures, disagreement = [], 0
    for divide in DIVIDES:
        target = divide * ring.REFERENCE_GHZ
        cold_band, cold_code = design["cold"][str(divide)]
        for band, curve in sorted(table.items()):
            if not min(curve) <= target <= max(curve):
                continue
            vctrl, slope = ring.lock_point(curve, vctrls, target)
            pairs = equations.trim_pairs(frequency(curve, vctrls, taps[0] * vdd), frequency(curve, vctrls, taps[2] * vdd))
            codes = {pair: equations.trim_code(sixteenths, divide, *pair) for pair in pairs}
            if cold and band == cold_band:
                disagreement = max(disagreement, min(abs(code - cold_code) for code in codes.values()))
                codes["cold start"] = cold_code
            for counts, code in codes.items():
                nominal = pump_current(design["weights"], code, vctrls, vctrl)
                for name, icp in (("nominal", nominal), ("lowest seed", nominal * low_ratio),
                                  ("highest seed", nominal * high_ratio)):
                    gain = equations.Loop(icp=icp, kvco=-slope * 1e9, divide=divide, r1=r1, c1=c1, c2=c2,
                                          replica_tau=design["replica_tau"])
                    hertz = equations.crossover(gain)
                    figures.append((hertz, equations.phase_margin(gain, hertz), divide, band, code, name, counts))
    return figures, disagreement


def limits(path=LIMITS):
    """The bandwidth rows' limits in Hz and the phase margin row's in degrees."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return rows["bandwidth_low"]["min"] * 1e6, rows["bandwidth_high"]["max"] * 1e6, rows["phase_margin"]["min"]


def margins(low_hertz, high_hertz, path=LIMITS):
    """Margin left in percent at each end, lowest bandwidth over its limit and highest under its own."""
    low_limit, high_limit, _ = limits(path)
    return 100 * (low_hertz / low_limit - 1), 100 * (1 - high_hertz / high_limit)


def main():
    found = spice.corner()
    folder = found["dir"] / "model"
    vdd = found["vdd"]
    vctrls = ring.window(vdd)

    # block fits and the logic build, side by side. the pump's nominal operating point goes first, because the
    # code table and the seeds converge from it in a fraction of the time
    def blocks():
        nodes = pump.nodeset(found, folder / "pump", SEED_CODE, vctrls[1])
        fitted = fits.block_fit(found, folder, nodes)
        return fitted, fits.seed_currents(found, folder / "pump", SEEDS, SEED_CODE, vctrls[1], nodes)

    started, spent = time.monotonic(), cpu_seconds()
    with ThreadPoolExecutor(WORKERS) as pool:
        ring_job = pool.submit(fits.ring_fit, found, folder)
        block_job = pool.submit(blocks)
        build_job = pool.submit(loop.build, folder / "loop")
        block_fit, seeds = block_job.result()
        fit = {**ring_job.result(), **block_fit}
        run = build_job.result()
    fit_wall, fit_cpu = time.monotonic() - started, cpu_seconds() - spent
    table = fit["ghz"]
    weights = {"up": fit["up_weights"], "dn": fit["dn_weights"]}
    low_ratio, high_ratio = fits.extreme_ratios(seeds, pump_current(weights, SEED_CODE, vctrls, vctrls[1]))
    taps = fit["taps"]
    replica_tau = fit["replica_tau"]
    print(f"# ring bands measured at three VCTRL points: {', '.join(str(band) for band in fit['full_bands'])}, "
          f"the others at the middle point")

    # cold start at N = 19, then the other N in worker folders beside the noise budget, which takes its
    # band and code, and under make lock-losses beside a run held 20 us past lock that counts its losses (DR-5)
    (run / "model.inc").write_text(loop.fit_include(found, fit))
    fastest, fastest_band = loop.fastest_run(table, vctrls, DIVIDES, ring.REFERENCE_GHZ, [taps[0] * vdd, taps[2] * vdd])
    step = loop.counting_step(fastest * 1e9)
    print(f"# cold starts at a step of {step * 1e12:.1f} ps, for band {fastest_band} at {fastest:.3f} GHz")
    started, spent = time.monotonic(), cpu_seconds()
    cold = {19: loop.cold_start(run, 19, max_step=step)}
    r1, c1, c2 = equations.filter_values(ROOT / "blocks" / "errant_filter.sp", found["rscale"], found["cscale"])
    lock_band = cold[19]["band"]
    lock_vctrl, lock_slope = ring.lock_point(table[lock_band], vctrls, 19 * ring.REFERENCE_GHZ)
    lock = {"divide": 19, "band": lock_band, "vctrl": lock_vctrl, "kvco_hz_per_v": -lock_slope * 1e9,
            "icp_a": pump_current(weights, cold[19]["icode"], vctrls, lock_vctrl), "r1": r1, "c1": c1, "c2": c2,
            "ref_hz": equations.REFERENCE_HZ, "reset_s": fit["reset_width"]}

    def starts(worker, divides):
        return {divide: loop.cold_start(worker, divide, max_step=step) for divide in divides}

    others = [divide for divide in DIVIDES if divide != 19]
    # the held run costs 140 to 210 CPU seconds a corner, twice over in CI with the planted pump fault, so it
    # runs under make lock-losses
    held_losses = bool(os.environ.get("ERRANT_LOCK_LOSSES"))
    with ThreadPoolExecutor(WORKERS + 1) as pool:
        noise_job = pool.submit(noise.budget, found, folder / "noise", lock)
        if held_losses:
            held_job = pool.submit(loop.lock_run, loop.worker_folder(run, WORKERS), 19, LOCK_WINDOW, max_step=step)
        jobs = [pool.submit(starts, loop.worker_folder(run, index), others[index::WORKERS - 1]) for index in range(WORKERS - 1)]
        for job in jobs:
            cold.update(job.result())
        jitter = noise_job.result()
        held = held_job.result() if held_losses else None
    cold = dict(sorted(cold.items()))
    cold_wall, cold_cpu = time.monotonic() - started, cpu_seconds() - spent
    for divide, result in cold.items():
        print(f"# N = {divide}: band {result['band']}, ICODE {result['icode']}, lock after {result['lock_time'] * 1e6:.3f} us"
              f"{', CAL_FAIL' if result['cal_fail'] else ''}")

    # loop equations with the trimmed code, every N and every band that holds it
    sixteenths = equations.trim_constant(ROOT / "rtl" / "errant_apb.sv")
    design = {"table": table, "vctrls": list(vctrls), "vdd": vdd, "taps": list(taps), "weights": weights,
              "ratios": [low_ratio, high_ratio], "filter": [r1, c1, c2], "replica_tau": replica_tau,
              "cold": {str(divide): [result["band"], result["icode"]] for divide, result in cold.items()}}
    (folder / "design.json").write_text(json.dumps(design, default=lambda value: value.tolist()))
    figures, disagreement = loop_figures(design, sixteenths)
    low = min(figures, key=lambda row: row[0])
    high = max(figures, key=lambda row: row[0])
    margin = min(figures, key=lambda row: row[1])
    for label, row in (("lowest bandwidth", low), ("highest bandwidth", high), ("lowest phase margin", margin)):
        counts = "the cold start's code" if row[6] == "cold start" else f"counts {row[6][0]} and {row[6][1]}"
        print(f"# {label}: N = {row[2]}, band {row[3]}, {counts}, ICODE {row[4]}, {row[5]} pump: "
              f"{row[0] / 1e6:.2f} MHz, {row[1]:.1f} deg")
    low_margin, high_margin = margins(low[0], high[0])

    # supply step in lock at N = 19, a make target: its run can stall at a REF edge with the time step
    # collapsed (seen at ff), where it would hold the bench until signoff's time limit
    start = {"divide": 19, "band": lock_band, "icode": cold[19]["icode"], "vctrl": lock_vctrl}
    supply_peak = None
    if os.environ.get("ERRANT_SUPPLY_STEP"):
        supply_peak = loop.supply_step(run, start, SUPPLY_STEP, max_step=SUPPLY_MAX_STEP)
    for name, value in jitter["sources"].items():
        print(f"# jitter from {name}: {value:.3f} ps")

    locked = [result["lock_time"] for result in cold.values()]
    print(f"fit_wall_s = {fit_wall:.1f}")
    print(f"cold_start_noise_wall_s = {cold_wall:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"cold_start_noise_cpu_s = {cold_cpu:.1f}")
    print(f"replica_pole_mhz = {1e-6 / (2 * math.pi * replica_tau):.0f}")
    print(f"pushing_mhz_per_mv = {fit['pushing'] / 1e9:.3f}")
    print(f"reset_width_ps = {fit['reset_width'] * 1e12:.1f}")
    print(f"force_path_ohm = {fit['force_ohms']:.0f}")
    if supply_peak is not None:
        print(f"supply_step_peak_ps = {supply_peak * 1e12:.2f}")
    print(f"jitter_ps = {jitter['jitter_ps']:.3f}")
    print(f"pump_seed_low_pct = {100 * low_ratio:.1f}")
    print(f"pump_seed_high_pct = {100 * high_ratio:.1f}")
    print(f"trim_code_disagreement = {disagreement}")
    if held is not None:
        print(f"lock_losses = {held['losses']}")
    print(f"cal_fail_count = {sum(result['cal_fail'] for result in cold.values())}")
    if all(math.isfinite(value) for value in locked):
        print(f"lock_time_us = {max(locked) * 1e6:.3f}")
    print(f"bandwidth_min_mhz = {low[0] / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {high[0] / 1e6:.3f}")
    print(f"phase_margin_min_deg = {margin[1]:.2f}")
    print(f"bandwidth_low_margin_pct = {low_margin:.2f}")
    print(f"bandwidth_high_margin_pct = {high_margin:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
