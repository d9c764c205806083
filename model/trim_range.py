#!/usr/bin/env python3
"""The TRIM_K reset values, in sixteenths, for which the loop equations hold every corner's rows.

  python3 model/trim_range.py LIMITS DESIGN_JSON [DESIGN_JSON ...]

Each DESIGN_JSON is the design.json that the model bench leaves in its run folder at one corner. Every band
takes the codes of every floor and ceiling pair of its trim counts, so the cold start's choice plays no part.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import limits, loop_figures, margins  # noqa: E402

SWEEP = range(800, 1101)


def bounds(limits_path):
    return limits(limits_path)


def extremes(designs, sixteenths):
    """Lowest and highest crossover and lowest phase margin over every design at one TRIM_K."""
    rows = [row for design in designs for row in loop_figures(design, sixteenths, cold=False)[0]]
    return min(row[0] for row in rows), max(row[0] for row in rows), min(row[1] for row in rows)


def held(designs, limits_path, values=SWEEP):
    """The TRIM_K values at which every row holds, with the extremes at each."""
    low_limit, high_limit, margin_limit = bounds(limits_path)
    found = []
    for sixteenths in values:
        low, high, margin = extremes(designs, sixteenths)
        if low >= low_limit and high <= high_limit and margin >= margin_limit:
            found.append((sixteenths, low, high, margin))
    return found


def centre(found, limits_path):
    """The held value whose smaller bandwidth margin is largest, the middle one of a run of equals."""
    if not found:
        raise ValueError("no TRIM_K value holds every row")
    smaller = [min(margins(low, high, limits_path)) for _, low, high, _ in found]
    best = max(smaller)
    run = [row for row, value in zip(found, smaller) if value == best]
    return run[len(run) // 2]


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    designs = [json.loads(Path(path).read_text()) for path in argv[1:]]
    found = held(designs, argv[0])
    if not found:
        print("no TRIM_K value holds every row")
        return 1
    for sixteenths, low, high, margin in found:
        low_margin, high_margin = margins(low, high, argv[0])
        print(f"TRIM_K {sixteenths} ({sixteenths / 16:.4f}): {low / 1e6:.3f} to {high / 1e6:.3f} MHz "
              f"({low_margin:.2f}% and {high_margin:.2f}%), {margin:.2f} deg")
    chosen = centre(found, argv[0])
    low_margin, high_margin = margins(chosen[1], chosen[2], argv[0])
    print(f"held from {found[0][0]} to {found[-1][0]}, most even margins at {chosen[0]}: "
          f"{low_margin:.2f}% and {high_margin:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
