#!/usr/bin/env python3
"""Pump currents over 30 fixed mismatch seeds, the nominal code table, and the static offset at one corner, with the
mismatch off and at the seeds whose dummy node sits furthest above and below VCTRL, and the pump charge of a 10 fC
hit on the detector's worst output node."""

import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import detector, measure, pump, spice, upset  # noqa: E402

SEEDS = range(1, 31)
CODES = (16, 40)
SEED_CODE = 16
PROCESSES = 2
LOCK_SEEDS = 2
REFERENCE_PERIOD = 4e-9
# the lock deck must find the idle run's dummy node this closely, or it drew other mismatch
DUMMY_AGREE = 5e-3
# the worst output node of each corner and the hit's delay after that node's first switch in the cycle,
# from a sweep of every voter and driver node of one copy at many phases. the worst hit pulls a voter output
# back just after it falls, while the other two are still falling and the driver gates outvote it slowly.
# the run holds a cycle before the hit, the hit's cycle and the next, which on the hardened outputs holds
# the rest of the hit's charge. the bench fails if that cycle still moves
UPSET_HITS = {"tt": ("xpfd.up_vote_b2", 1e-12), "ss": ("xpfd.up_vote_b2", 1e-12), "ff": ("xpfd.dn_vote_b2", 1e-12)}
UPSET_CYCLES = 3


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main():
    found = spice.corner()
    folder = found["dir"]
    vdd = found["vdd"]
    window = (0.15, round(0.15 + (vdd - 0.4) / 2, 4), round(vdd - 0.25, 4))
    middle = window[1]

    # nominal operating point for every later run to start from, then the code table
    nodes = pump.nodeset(found, folder / "nodes", CODES[0], middle)
    # the window at the nominal code, and the top code at mid window only
    points = [(CODES[0], vctrl) for vctrl in window] + [(CODES[1], middle)]
    table = pump.table_points(found, folder / "table", points, nodes)
    for index, (code, vctrl) in enumerate(points):
        print(f"# ICODE {code}, VCTRL {vctrl:.3f} V: UP {table['up'][index] * 1e6:.2f} uA, DN {table['dn'][index] * 1e6:.2f} uA")

    # seeds at the nominal code, each in its own folder, because two runs that share one would both relink its cells
    seeded = pump.seed_points(found, lambda seed: (folder / "seeds" / str(seed), f"seed{seed}"), SEEDS, SEED_CODE, middle, nodes,
                              PROCESSES)
    runs = [{side: [seeded[side][index]] for side in ("up", "dn", "dummy")} for index in range(len(SEEDS))]
    dummies = [run["dummy"][0] for run in runs]
    extremes = pump.extreme_seeds(SEEDS, dummies, LOCK_SEEDS)

    # static offset, no mismatch, then at the seeds whose dummy node sits furthest from vctrl
    def lock(seed):
        if seed is None:
            return detector.lock_figures(found, folder / "lock", 1, 0, CODES[0], middle, "lock", folder / "nodes" / "nodes.ic")
        initial = folder / "seeds" / str(seed) / f"seed{seed}.ic"
        return detector.lock_figures(found, folder / f"lock{seed}", seed, 1, SEED_CODE, middle, f"lock{seed}", initial)

    with ThreadPoolExecutor(PROCESSES) as pool:
        locks = list(pool.map(lock, [None] + extremes))
    nominal_icp = (table["up"][1] + table["dn"][1]) / 2
    offset = detector.static_offset(locks[0]["charge"], nominal_icp)

    seed_offsets = []
    for seed, figures in zip(extremes, locks[1:]):
        run = runs[list(SEEDS).index(seed)]
        idle = run["dummy"][0]
        if abs(figures["dummy"] - idle) > max(DUMMY_AGREE, abs(idle) / 4):
            raise measure.MeasureError(f"seed {seed}: dummy node {idle * 1e3:.1f} mV in the current deck but {figures['dummy'] * 1e3:.1f} mV"
                                       " in the lock deck, so the two decks drew different mismatch")
        seed_offsets.append(detector.static_offset(figures["charge"], (run["up"][0] + run["dn"][0]) / 2))
        print(f"# seed {seed}: dummy node {idle * 1e3:+.2f} mV from VCTRL, static offset {seed_offsets[-1] * 1e12:+.2f} ps")
    worst = pump.largest(seed_offsets)
    slope = pump.sensitivity([locks[0]["dummy"]] + [figures["dummy"] for figures in locks[1:]], [offset] + seed_offsets)

    up = [run["up"][0] for run in runs]
    dn = [run["dn"][0] for run in runs]
    up_sigma, dn_sigma, up_dn_sigma = pump.spread(up, dn)
    nominal = SEED_CODE * pump.UNIT_AMPS
    print(f"# ICODE {SEED_CODE}: UP from {min(up) * 1e6:.2f} to {max(up) * 1e6:.2f} uA, DN from {min(dn) * 1e6:.2f} to {max(dn) * 1e6:.2f} uA")
    print(f"up_sigma_pct = {up_sigma:.2f}")
    print(f"dn_sigma_pct = {dn_sigma:.2f}")
    print(f"up_dn_sigma_pct = {up_dn_sigma:.2f}")
    print(f"icp_min_ua = {min(up + dn) * 1e6:.2f}")
    print(f"icp_max_ua = {max(up + dn) * 1e6:.2f}")
    print(f"icp_min_pct = {(min(up + dn) / nominal - 1) * 100:.2f}")
    print(f"icp_max_pct = {(max(up + dn) / nominal - 1) * 100:.2f}")
    for code, index in ((CODES[0], 1), (CODES[1], 3)):
        print(f"up_nominal_ua_{code} = {table['up'][index] * 1e6:.3f}")
        print(f"dn_nominal_ua_{code} = {table['dn'][index] * 1e6:.3f}")
    for side in ("up", "dn"):
        print(f"{side}_low_vctrl_pct_{CODES[0]} = {(table[side][0] / table[side][1] - 1) * 100:.2f}")
        print(f"{side}_high_vctrl_pct_{CODES[0]} = {(table[side][2] / table[side][1] - 1) * 100:.2f}")
    # idle current into vctrl, mostly the leakage of the unused bits, over a whole reference period
    leak = table["idle"][1]
    print(f"vctrl_leak_na = {leak * 1e9:.3f}")
    print(f"leak_offset_ps = {detector.static_offset(leak * REFERENCE_PERIOD, nominal_icp) * 1e12:.2f}")
    print(f"reset_width_ps = {locks[0]['width'] * 1e12:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    largest = pump.largest(dummies)
    print(f"# dummy node furthest from VCTRL at seed {SEEDS[largest]}")
    print(f"dummy_max_mv = {dummies[largest] * 1e3:.2f}")
    print(f"dummy_sigma_mv = {statistics.stdev(dummies) * 1e3:.2f}")
    print(f"# largest static offset at seed {extremes[worst]}")
    print(f"seed_offset_max_ps = {seed_offsets[worst] * 1e12:.2f}")
    # a slope through the nominal run and the extreme seeds, so other mismatch blurs it
    print(f"offset_per_mv_ps = {slope * 1e12 * 1e-3:.3f}")

    # a 10 fC hit on the worst output node, against the same run without it
    if found["corner"] not in UPSET_HITS:
        raise measure.MeasureError(f"no upset node is known for corner {found['corner']}")
    node, delay = UPSET_HITS[found["corner"]]
    moved, high, phase = upset.upset_run(found, folder / "upset", node, delay, UPSET_CYCLES, folder / "nodes" / "nodes.ic")
    print(f"# {node} pulled {'low' if high else 'high'} {phase * 1e12:.1f} ps after the REF edge moved "
          + ", ".join(f"{charge / upset.ICP * 1e12:+.2f}" for charge in moved) + " ps in its cycle and the next")
    print(f"voter_upset_ps = {upset.upset_ps(moved) * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
