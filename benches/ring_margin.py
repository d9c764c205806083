#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, ring, spice  # noqa: E402
from sim import ring_margin as margin  # noqa: E402

BIAS_DECK = spice.ROOT / "benches" / "ring_margin_bias.sp"
RING_DECK = spice.ROOT / "benches" / "ring_margin.sp"
REPLICA_DECK = spice.ROOT / "benches" / "ring_margin_replica.sp"
SEED_FIRST = 1
SEED_COUNT = 30

# the lowest VCTRL that the pump and filter can reach, with no clamp
VCTRL_FLOOR = 0.0

# all 16 bands are checked. over the corners and the supply, temperature and passive box the bands that hold
# an N run from band 0 (ss) to the slowest bands (ff), and a narrower set would need the tuning curves,
# which only a transient gives
BANDS = range(ring.BANDS)

# balanced means every stage output within this of every other
BALANCE_LIMIT = 1e-3

# VBP and VCTRL points side by side in the ring deck
POINTS = 4

# the nets that the deck's sources drive, kept out of the nodeset because the run moves them
DRIVEN = ("vdd", "vctrl_low", "vctrl_high", "vbp_low", "vbp_high", "band3", "band2", "band1", "band0")



def bias_spread(found, folder):
    """VBP without mismatch, and VBP at each seed, from the bias generator with the ring on VBP."""
    text = margin.run(BIAS_DECK, folder / "nominal", found, {"bias_mismatch": 0})
    rows = margin.echoed(text, "vbp_nominal", 1)
    if len(rows) != 1:
        raise spice.SimulationError(f"the nominal bias run printed {len(rows)} VBP values")
    nodes = margin.nodeset((folder / "nominal" / "nodes.ic").read_text())
    params = {"bias_mismatch": 1, "seed_first": SEED_FIRST, "seed_count": SEED_COUNT}
    text = margin.run(BIAS_DECK, folder / "seeds", found, params, nodes)
    seeds = margin.echoed(text, "vbp_seed", 2)
    if [int(seed) for seed, _ in seeds] != list(range(SEED_FIRST, SEED_FIRST + SEED_COUNT)):
        raise spice.SimulationError(f"the seed run printed seeds {[int(seed) for seed, _ in seeds]}")
    return rows[0][0], [value for _, value in seeds]


def ring_cases(found, folder, vbps, vctrls):
    """The balanced point, replica loop and ring loop gains at every VBP, VCTRL and band."""
    replica = margin.open_replica(Path(found["netlist"]).read_text())
    params = {"vbp_low": vbps[0], "vbp_high": vbps[1], "vctrl_low": vctrls[0], "vctrl_high": vctrls[1]}
    files = {"replica_open.inc": replica}
    text = margin.run(RING_DECK, folder / "nodes", found, dict(params, nodes_only=1), files=files)
    if margin.echoed(text, "nodes", 1) != [[POINTS]]:
        raise spice.SimulationError("the nodeset run did not finish")
    nodes = margin.nodeset((folder / "nodes" / "nodes.ic").read_text(), DRIVEN)
    text = margin.run(RING_DECK, folder / "ring", found, params, nodes, files)

    # the points in the deck's order
    points = [(vbp, vctrl) for vbp in vbps for vctrl in vctrls]
    sources = margin.echoed(text, "sources", 4)
    if len(sources) != 1 or not all(math.isclose(value, wanted, abs_tol=1e-6)
                                    for value, wanted in zip(sources[0], (*vbps, *vctrls))):
        raise spice.SimulationError(f"the ring run's VBP and VCTRL {sources} are not {vbps} and {vctrls}")
    balanced = margin.echoed(text, "op_point", 13)
    loops = margin.echoed(text, "replica_loop", 3)
    labels = margin.echoed(text, "ac_point", 4)
    names = [f"{kind}{point}" for point in range(POINTS) for kind in ("differential", "common")]
    sweeps = margin.read_sweeps(folder / "ring" / "ring_ac.txt", names, len(BANDS))
    if [row[0] for row in balanced] != list(range(POINTS)) or [row[0] for row in loops] != list(range(POINTS)):
        raise spice.SimulationError("the ring run printed its points out of order")
    if [margin.band_of([int(bit) for bit in label]) for label in labels] != list(BANDS):
        raise spice.SimulationError("the ring run swept its bands out of order")

    cases = []
    for point, (vbp, vctrl) in enumerate(points):
        rep, vbn, *ring = balanced[point][1:]
        if max(ring) - min(ring) > BALANCE_LIMIT:
            raise spice.SimulationError(f"the ring is not balanced at VBP {vbp} V, VCTRL {vctrl} V: outputs from "
                                        f"{min(ring):.4f} to {max(ring):.4f} V")

        # a loop gain with a negative real part is positive feedback, which no figure in dB describes
        real, imaginary = loops[point][1:]
        if real <= 0:
            raise spice.SimulationError(f"the replica loop at VBP {vbp} V, VCTRL {vctrl} V returns {real:.3g}, not negative feedback")
        shared = {"vbp": vbp, "vctrl": vctrl, "vbn": vbn, "miss_mv": abs(rep - vbp) * 1e3,
                  "replica_db": 20 * math.log10(abs(complex(real, imaginary)))}

        for band, (frequency, vectors) in zip(BANDS, sweeps):
            stage, gain = margin.stage_point(frequency, vectors[f"differential{point}"])
            common, where = margin.peak(frequency, vectors[f"common{point}"])
            cases.append(dict(shared, band=band, loop_gain=gain, point_ghz=stage * 1e-9, cm_gain=common, cm_ghz=where * 1e-9))
    return cases


def replica_cases(found, folder, vbps, vctrls):
    """Phase margin and unity-gain frequency of the replica loop at every VBP and VCTRL."""
    replica = margin.open_replica(Path(found["netlist"]).read_text())
    params = {"vbp_low": vbps[0], "vbp_high": vbps[1], "vctrl_low": vctrls[0], "vctrl_high": vctrls[1]}
    text = margin.run(REPLICA_DECK, folder / "replica", found, params, files={"replica_open.inc": replica})
    if margin.echoed(text, "sweep", 1) != [[POINTS]]:
        raise spice.SimulationError("the replica sweep did not finish")
    names = [f"replica{point}" for point in range(POINTS)]
    (frequency, vectors), = margin.read_sweeps(folder / "replica" / "replica_ac.txt", names, 1)
    cases = []
    for point, (vbp, vctrl) in enumerate((vbp, vctrl) for vbp in vbps for vctrl in vctrls):
        degrees, unity = margin.phase_margin(frequency, vectors[f"replica{point}"])
        cases.append({"vbp": vbp, "vctrl": vctrl, "replica_pm": degrees, "unity_ghz": unity * 1e-9})
    return cases


def describe(case):
    return f"band {case['band']}, VCTRL {case['vctrl']:.3f} V, VBP {case['vbp']:.4f} V"


def main():
    found = spice.corner()
    folder = found["dir"] / "ring_margin"
    vdd = found["vdd"]

    nominal, seeds = bias_spread(found, folder / "bias")
    low, high, sigma = margin.spread(seeds)
    low_seed = SEED_FIRST + seeds.index(low)
    high_seed = SEED_FIRST + seeds.index(high)
    print(f"# VBP from {low:.4f} V (seed {low_seed}) to {high:.4f} V (seed {high_seed}), {nominal:.4f} V without mismatch")

    vctrls = (VCTRL_FLOOR, round(vdd - ring.WINDOW_HEADROOM, 6))
    cases = ring_cases(found, folder, (round(low, 6), round(high, 6)), vctrls)

    stability = margin.worst(replica_cases(found, folder, (round(low, 6), round(high, 6)), vctrls), "replica_pm")

    loop = margin.worst(cases, "loop_gain")
    common = margin.worst(cases, "cm_gain", largest=True)
    replica = margin.worst(cases, "replica_db")
    miss = margin.worst(cases, "miss_mv", largest=True)
    print(f"# lowest loop gain at {describe(loop)}, each stage at -45 degrees at {loop['point_ghz']:.2f} GHz")
    print(f"# highest common-mode loop gain at {describe(common)}, {common['cm_ghz']:.3g} GHz")
    print(f"# lowest replica loop gain at VCTRL {replica['vctrl']:.3f} V, VBP {replica['vbp']:.4f} V, VBN {replica['vbn']:.4f} V")
    print(f"# largest replica miss at VCTRL {miss['vctrl']:.3f} V, VBP {miss['vbp']:.4f} V")
    print(f"# lowest replica phase margin at VCTRL {stability['vctrl']:.3f} V, VBP {stability['vbp']:.4f} V, "
          f"unity gain at {stability['unity_ghz']:.3g} GHz")
    print(f"loop_gain_min = {loop['loop_gain']:.3f}")
    print(f"cm_gain_max = {common['cm_gain']:.3f}")
    print(f"replica_gain_min_db = {replica['replica_db']:.2f}")
    print(f"replica_miss_max_mv = {miss['miss_mv']:.2f}")
    print(f"replica_pm_min_deg = {stability['replica_pm']:.1f}")
    print(f"vbp_v = {nominal:.4f}")
    print(f"vdd_minus_vbp_v = {vdd - nominal:.4f}")
    print(f"vbp_min_v = {low:.4f}")
    print(f"vbp_max_v = {high:.4f}")
    print(f"vbp_sigma_mv = {sigma * 1e3:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"ring margin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
