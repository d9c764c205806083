#!/usr/bin/env python3
import json
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ring, ring_bias, spice  # noqa: E402


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


class HeldBias:
    """The bias generator for each run, held at the diode copy's voltage that the whole generator gives in
    the same deck. A shared point, with the run's supply and first VCTRL, serves every run; without one each
    run gets the operating point of its own parameters."""

    def __init__(self, found, folder, deck, label, shared=None):
        self.found, self.folder, self.deck, self.label, self.shared = found, folder, deck, label, shared
        self.netlist = ring_bias.netlist_text(found)
        self.copies = {}

    def __call__(self, params):
        if self.shared:
            point = dict(self.shared, supply_step=params.get("supply_step", 0.0), v0=params["v0"])
        else:
            point = {key: value for key, value in params.items() if key != "op_retry"}
        point["op_only"] = 1
        key = tuple(sorted((name, value) for name, value in point.items() if name != "tstep"))
        if key not in self.copies:
            text = ring.run_deck(self.deck, self.folder, self.found, point, f"{self.label}{len(self.copies)}")
            self.copies[key] = ring_bias.copy_voltage(spice.measures(text))
        return ring_bias.held(self.netlist, self.copies[key])


def main():
    found = spice.corner()
    folder = found["dir"] / "ring"
    vctrls = ring.window(found["vdd"])
    whole = found

    # the band table shares an operating point of the bias generator in band 0 at each first VCTRL, because
    # the diode copy moves by about 12 uV over the window and that moved band 0 by 0.014% at ss. the lock
    # runs and the replica step each take their own, because pushing reads 0.02 MHz/mV on a 5 uV move
    shared = {"band": 0, "tstep": ring.MAX_STEP}
    found = dict(whole, bias=HeldBias(whole, folder, ring.TUNING_DECK, "bias", shared))

    # the bands that can hold some N, at the ends and the middle of the window
    table, too_fast = ring.search_table(vctrls, folder, found)
    for band, bottom in too_fast.items():
        print(f"# band {band}: {bottom:.3f} GHz at VCTRL {vctrls[-1]:.3f} V, above every N")
    gains = ring.gains(table, vctrls)
    for divide, (band, held, vctrl, kvco) in gains.items():
        print(f"# N = {divide}: band {band}, margin {held:.1f} %, VCTRL {vctrl:.3f} V, Kvco {kvco:.2f} GHz/V")
    kvcos = [kvco for *_, kvco in gains.values() if math.isfinite(kvco)]

    # lock point of the fastest N
    fastest = max(ring.DIVIDES)
    band, _, vctrl, _ = gains[fastest]
    power = pushing = tau = overshoot = math.nan
    if math.isfinite(vctrl):
        frequency = fastest * ring.REFERENCE_GHZ
        locked = dict(whole, bias=HeldBias(whole, folder, ring.TUNING_DECK, "lock_bias"))
        power, pushing = ring.lock_figures(locked, band, vctrl, frequency, folder)
        stepped = dict(whole, bias=HeldBias(whole, folder, ring.REPLICA_DECK, "replica_bias"))
        tau, overshoot = ring.replica_step(stepped, band, vctrl, folder)

    record = {
        "corner": found["corner"],
        "vdd": found["vdd"],
        "temp": found["temp"],
        "vctrl": vctrls,
        "ghz": {str(key): value for key, value in table.items()},
    }
    (found["dir"] / "ring_table.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"band_margin_pct = {ring.band_margin(table, vctrls):.2f}")
    print(f"kvco_min_ghz_per_v = {min(kvcos, default=math.nan):.3f}")
    print(f"kvco_max_ghz_per_v = {max(kvcos, default=math.nan):.3f}")
    print(f"f_low_ghz = {min(min(curve) for curve in table.values()):.3f}")
    print(f"f_high_ghz = {max(max(curve) for curve in table.values()):.3f}")
    print(f"ring_power_mw = {power:.3f}")
    print(f"pushing_mhz_per_mv = {pushing:.3f}")
    print(f"replica_tau_ps = {tau * 1e12:.1f}")
    print(f"replica_pole_mhz = {1e-6 / (2 * math.pi * tau):.0f}")
    print(f"replica_overshoot_pct = {overshoot:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
