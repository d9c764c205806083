#!/usr/bin/env python3
"""Sum of the cpu_s figures that the benches printed in one sign-off run folder.

A run that printed none (a crash, or a bench that does not print its CPU) is listed and fails the sum, so the
sum never leaves a run out silently. The sum is printed against CI's budget of 180 CPU minutes.

Usage: python3 sim/cpu_total.py RUN_FOLDER
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_MIN = 180
FIGURE = re.compile(r"(?m)^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$")


def bench_seconds(folder):
    """CPU seconds by bench from every command.log below folder, whose path holds .../spec/BENCH/RUN/."""
    folder = Path(folder)
    logs = sorted(folder.glob("**/spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"no bench logs below {folder}")
    totals = defaultdict(float)
    runs = defaultdict(int)
    silent = []
    for log in logs:
        found = FIGURE.findall(log.read_text(errors="replace"))
        if not found:
            # a run that failed before its last line
            silent.append(log)
            continue
        bench = log.parent.parent.name
        totals[bench] += float(found[-1])
        runs[bench] += 1
    return dict(totals), dict(runs), silent


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        totals, runs, silent = bench_seconds(sys.argv[1])
    except ValueError as error:
        print(f"cpu total: {error}", file=sys.stderr)
        return 1
    for bench in sorted(totals):
        print(f"{bench:12s} {runs[bench]:3d} runs {totals[bench] / 60:7.1f} CPU min")
    total = sum(totals.values()) / 60
    print(f"cpu_total_min = {total:.1f}")
    print(f"budget: {BUDGET_MIN} CPU minutes, {'within' if total <= BUDGET_MIN else 'over'}")
    for log in silent:
        print(f"cpu total: no cpu_s printed, so the sum is incomplete: {log}", file=sys.stderr)
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main())
