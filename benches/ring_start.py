#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import pump, ring, ring_bias, ring_start, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "ring_start.sp"
PROCESSES = 2

# a seed is the deck's random seed, so its four cases are one circuit: the draws of bias, ring, replica and
# buffers come in netlist order and no case parameter changes them
SEEDS = range(1, 31)

# node voltages of an earlier run, less those that sources hold
SET_NODE = re.compile(r"\.ic (v\(([^)]+)\).*)")
SOURCE_NODES = re.compile(r"^(vdd|vctrl|.*source)$")

# the band search holds VCTRL at VMID, the ladder's middle tap
VMID_FRACTION = 0.43
LOWEST_VCTRL = 0.0

# band probes: no mismatch, a kick once VBN is up, two periods read at the end at a step fine enough for 1%
PROBE_STOP = 2.0e-9
PROBE_STEP = 4e-12
KICK = 300e-6

# a run lasts START and CYCLES + 1 periods of a ring slower than the nominal one by the seeds' spread. At the
# top of the window the slowest seed ran 1.32 times the nominal period there (ff), and at 0 V no seed ran
# slower than the nominal ring at VMID. A seed at the nominal frequency then has about 1 ns from EN to its
# first full CLKOUT cycle, and the seeds took at most 1.06 ns (ss). The nominal ring at 0 V is not probed,
# because it may not run there
START = 0.8e-9
LOW_SLOW = 1.25
TOP_SLOW = 1.6
TOP_FROM_VMID = 1.25

# at 8 ps the step collapsed in about one run in five at tt, and at 6 ps in most runs at ff. A collapsed run
# is run again at 0.8 and then at half the step. The four runs that collapsed at 5 ps at ff passed at 4 ps,
# which costs less than half the step. A smaller step does not cap later runs, because at ff one early
# collapse then doubled the cost of the other runs, which pass at 5 ps
MAX_STEP = 5e-12
RETRY_STEPS = (0.8, 0.5)
STEPS_PER_PERIOD = 40

# a run pauses to judge its last two cycles first after two of the slow periods that set its stop time, and
# then every third of one. A pause costs about as much as four time points (16 ms at ff), so a run that
# pauses every sixth of a period saves no CPU over one that pauses every third. The last two cycles must pass
# at two pauses in a row, so a pair that passes once while the ring still moves does not end the run. Holding
# the pass over one more whole period cost 259 against 207 CPU s at ff
FIRST_PAUSE = 2.0
PAUSES_PER_PERIOD = 3
HOLD_PAUSES = 2


def run_case(found, folder, params, name, nodes="", bias=ring_bias.FULL):
    """One run of the deck in its own folder, from the .nodeset lines in nodes and with the bias generator
    that bias gives; returns time, CLKOUT and the ring's differential output.

    A failed operating point is run again with a shunt on every node and then with gmin steps as well, and
    a time step too small at the smaller steps of RETRY_STEPS in turn."""
    here = ring.prepare(Path(folder) / name)
    includes = [found["header"], found["netlist"], *ring.PARENTS]
    (here / "corner.inc").write_text("".join(f'.include "{Path(path).resolve()}"\n' for path in includes))
    (here / "nodes.inc").write_text(nodes)
    (here / "bias.inc").write_text(bias)
    params = dict(params, op_retry=int(found["temp"] < 0))
    first_step = params["tstep"]
    retries = list(RETRY_STEPS)
    while True:
        (here / "preset.inc").write_text("".join(f".param {key}={value:.9g}\n" for key, value in params.items()))
        (here / "start.txt").unlink(missing_ok=True)
        log = here / "ring_start.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=here, stdout=stream, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        try:
            spice.checked(DECK, log, done.returncode)
            return ring_start.read_case(here / "start.txt")
        except spice.SimulationError as error:
            message = str(error).lower()
            if "op failed" in message and params["op_retry"] < 2:
                params["op_retry"] += 1
            elif "timestep too small" in message and "op failed" not in message and retries:
                params["tstep"] = first_step * retries.pop(0)
            else:
                raise spice.SimulationError(f"{name}: {error}") from None


def nominal_nodes(found, folder, band, vctrl):
    """The operating point without mismatch at one band and VCTRL as .nodeset lines, less the nodes that
    sources hold. From it a seed's operating point takes about a quarter of the time (ff)."""
    name = f"nodes_band{band:02d}_{vctrl * 1000:.0f}mv"
    params = {"band": band, "vctrl": vctrl, "mismatch": 0, "kick": 0, "kick_at": 1.0, "tstep": 1e-12, "tstop": 1e-12}
    run_case(found, folder, params, name)
    state = Path(folder) / name / "state.ic"
    if not state.exists():
        raise spice.SimulationError(f"{state} was not written")
    kept = [f".nodeset {match.group(1)}" for match in map(SET_NODE.match, state.read_text().splitlines())
            if match and not SOURCE_NODES.match(match.group(2))]
    if not kept:
        raise spice.SimulationError(f"{state} holds no node voltage")
    return "\n".join(kept) + "\n"


def node_voltages(path):
    """Node voltages from a wrnodev file, lower-case names without v(), as a dict."""
    found = {}
    for match in map(SET_NODE.match, Path(path).read_text().splitlines()):
        if match:
            found[match.group(2).lower()] = float(match.group(1).split("=")[-1])
    return found


def held_nodesets(nodes, inside):
    """The .nodeset lines less those of the bias generator's nodes that its held form does not have."""
    kept = []
    for line in nodes.splitlines():
        match = SET_NODE.match(line.replace(".nodeset", ".ic", 1))
        node = match.group(2).lower() if match else ""
        if node.startswith("xbias.") and node[len("xbias."):] not in inside - {ring_bias.HELD_NODE}:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n" if kept else ""


def seed_bias(found, folder, seed, band, vctrl, nodes="", name=None):
    """The bias generator of one seed, or without mismatch for seed None, held at its own operating point
    with EN low, as deck text.

    The diode copy does not move with the band or VCTRL (the four cases of a seed read within 1 uV), so one
    operating point serves all of them."""
    name = name or f"seed{seed:02d}_bias"
    here = ring.prepare(Path(folder) / name)
    params = {"band": band, "vctrl": vctrl, "mismatch": int(seed is not None), "kick": 0, "kick_at": 1.0,
              "tstep": 1e-12, "tstop": 1e-12}
    if seed is not None:
        header = here / "header.spice"
        header.write_text(pump.seeded_header(found, seed))
        found = dict(found, header=header)
    run_case(found, folder, params, name, nodes)
    copy = node_voltages(here / "state.ic").get(f"xbias.{ring_bias.HELD_NODE}")
    if copy is None:
        raise spice.SimulationError(f"{here / 'state.ic'} holds no diode copy voltage")
    return ring_bias.held(ring_bias.netlist_text(found), copy)


def probe(found, folder, band, vctrl, bias=ring_bias.FULL):
    """Nominal ring frequency in GHz at one band and VCTRL, or None where the ring does not run."""
    params = {"band": band, "vctrl": vctrl, "mismatch": 0, "kick": KICK, "tstep": PROBE_STEP, "tstop": PROBE_STOP}
    times, _, diff = run_case(found, folder, params, f"probe_band{band:02d}_{vctrl * 1000:.0f}mv", bias=bias)
    late = times > times[-1] / 2
    if numpy.ptp(diff[late]) < ring_start.RING_SWING * found["vdd"]:
        return None
    return ring_start.ring_frequency(times, diff)


def probe_vmid(found, folder, band, bias=ring_bias.FULL):
    frequency = probe(found, folder, band, VMID_FRACTION * found["vdd"], bias)
    if frequency is None:
        raise spice.SimulationError(f"band {band} does not run at VMID without mismatch")
    return frequency


def bands(found, folder, pool, bias=ring_bias.FULL):
    """The bands that the band search ends in for the lowest and the highest N, and the probed frequencies."""
    targets = {divide: divide * ring.REFERENCE_GHZ for divide in (min(ring.DIVIDES), max(ring.DIVIDES))}
    frequencies = {}
    while True:
        wanted = sorted({band for target in targets.values() for band in ring_start.next_bands(frequencies, target)})
        if not wanted:
            break
        for band, frequency in zip(wanted, pool.map(lambda key: probe_vmid(found, folder, key, bias), wanted)):
            frequencies[band] = frequency
    chosen = {divide: ring_start.band_choice(frequencies, target) for divide, target in targets.items()}
    return chosen, frequencies


def case_run(found, folder, seed, band, vctrl, period, nodes, bias):
    """One seed's ring from EN rising at one band and VCTRL, run for the slowest period expected there, with
    the seed's bias generator as bias gives it; the fault, or None for a steady clock."""
    params = {"band": band, "vctrl": vctrl, "mismatch": 1, "kick": 0, "kick_at": 1.0,
              "tstep": min(MAX_STEP, period / STEPS_PER_PERIOD),
              "tstop": START + (ring_start.CYCLES + 1) * period,
              "pause_first": FIRST_PAUSE * period, "pause_step": period / PAUSES_PER_PERIOD, "hold": HOLD_PAUSES,
              "rail": ring_start.RAIL_FRACTION, "spread": ring_start.PERIOD_SPREAD,
              "swing": ring_start.RING_SWING, "fade": ring_start.FADE}
    name = f"seed{seed:02d}_band{band:02d}_{vctrl * 1000:.0f}mv"
    here = ring.prepare(Path(folder) / name)
    header = here / "header.spice"
    header.write_text(pump.seeded_header(found, seed))
    seeded = dict(found, header=header)

    def run(early):
        return run_case(seeded, folder, dict(params, early=int(early)), name if early else f"{name}_full", nodes, bias)

    return ring_start.start_fault(run, found["vdd"], params["tstop"])


def main():
    found = spice.corner()
    folder = found["dir"] / "ring_start"
    top = found["vdd"] - ring.WINDOW_HEADROOM

    # the probes and the starts run with the bias generator held at its own operating point, with or without
    # the seed's mismatch, which halves the devices of a time point. the 20 pF on VBP holds it over the few ns
    # of a run in either form
    with ThreadPoolExecutor(PROCESSES) as pool:
        nominal = seed_bias(found, folder / "bands", None, 0, VMID_FRACTION * found["vdd"], name="nominal_bias")
        chosen, frequencies = bands(found, folder / "bands", pool, nominal)
        for band in sorted(frequencies):
            print(f"# band {band}: {frequencies[band]:.3f} GHz at VMID without mismatch")
        for divide, band in chosen.items():
            print(f"# N = {divide}: band {band}")

        slowest, fastest = chosen[min(chosen)], chosen[max(chosen)]
        used = list(dict.fromkeys((slowest, fastest)))
        periods = {}
        for band, frequency in zip(used, pool.map(lambda key: probe(found, folder / "bands", key, top, nominal), used)):
            periods[band, LOWEST_VCTRL] = LOW_SLOW * 1e-9 / frequencies[band]
            if frequency is None:
                print(f"# band {band}: no oscillation at VCTRL {top:.3f} V without mismatch, runs set from VMID")
                frequency = frequencies[band] / TOP_FROM_VMID
            else:
                print(f"# band {band}: {frequency:.3f} GHz at VCTRL {top:.3f} V without mismatch")
            periods[band, top] = TOP_SLOW * 1e-9 / frequency

        cases = list(periods)
        starts = dict(zip(cases, pool.map(lambda case: nominal_nodes(found, folder / "nodes", *case), cases)))

        inside = ring_bias.held_nodes(ring_bias.netlist_text(found))
        held_starts = {case: held_nodesets(starts[case], inside) for case in cases}
        biases = dict(zip(SEEDS, pool.map(lambda seed: seed_bias(found, folder, seed, *cases[0], starts[cases[0]]), SEEDS)))
        futures = {(seed, case): pool.submit(case_run, found, folder, seed, *case, periods[case], held_starts[case],
                                             biases[seed])
                   for seed in SEEDS for case in cases}
        faults, failures = {}, {}
        for key, future in futures.items():
            try:
                faults[key] = future.result()
            except (spice.SimulationError, ValueError) as error:
                failures[key] = error

    for (seed, (band, vctrl)), found_fault in faults.items():
        if found_fault is not None:
            print(f"# seed {seed}, band {band}, VCTRL {vctrl:.3f} V: {found_fault}")
    for (seed, (band, vctrl)), error in failures.items():
        print(f"# failed: seed {seed}, band {band}, VCTRL {vctrl:.3f} V: {error}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if failures:
        raise spice.SimulationError(f"{len(failures)} of {len(futures)} runs failed")

    print(f"stopped_seeds = {len(ring_start.stopped_seeds(faults))}")
    print(f"cases = {len(faults)}")
    print(f"band_slowest = {slowest}")
    print(f"band_fastest = {fastest}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
