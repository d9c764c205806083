#!/usr/bin/env python3
"""Datasheet plots from the records that the ring and loop benches leave in their run folders.

Usage: python3 sim/plots.py RING_TABLE_JSON LOOP_JSON OUTPUT_FOLDER
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning_curves(record, path):
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=100)
    bands = sorted(record["ghz"].items(), key=lambda item: int(item[0]))
    for band, curve in bands:
        colour = plt.cm.viridis(int(band) / max(1, len(bands) - 1))
        axes.plot(record["vctrl"], curve, marker=".", linewidth=1, color=colour, label=band)
    for divide in range(10, 20):
        axes.axhline(divide * 0.25, color="grey", linewidth=0.4)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves, {record['corner']} (schematic, ring bench)")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lock_transient(record, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for key, label in (("offsets_settling", "settling run (transistor detector and pump)"), ("offsets_model", "model, pump at the gain runs' gain")):
        offsets = [value * 1e12 for value in record[key]]
        axes.plot([cycle * 4 for cycle in range(len(offsets))], offsets, linewidth=1, label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("FB - REF (ps)")
    axes.set_title(f"400 ps reference step at N = 19, {record.get('corner', 'tt')}")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    ring, loop, folder = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    tuning_curves(json.loads(ring.read_text()), folder / "tuning_curves.png")
    lock_transient(json.loads(loop.read_text()), folder / "lock_transient.png")


if __name__ == "__main__":
    main()
