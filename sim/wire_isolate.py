#!/usr/bin/env python3
"""One bench at one corner at the single wire load, with the wire loads of the named files alone doubled.

  wire_isolate.py BENCH CORNER FILE [FILE ...]

The tracked tree is copied to build/wire-isolate/NAME/tree, where every {cwire} of the named files becomes
{2*cwire}, and the bench runs there under signoff/errant.toml at the single wire load of 0.15 fF, with its output in build/wire-isolate/NAME/run. The
figures that the bench prints follow.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SINGLE = 1.5e-16


def doubled(text):
    """The netlist text with every wire load doubled; a file that holds none is an error."""
    result, count = re.subn(r"\{cwire\}", "{2*cwire}", text)
    if count == 0:
        raise ValueError("no {cwire} load in the file")
    return result


def main(argv):
    if len(argv) < 3:
        sys.stderr.write(__doc__)
        return 2
    bench, corner, files = argv[0], argv[1], argv[2:]
    name = "_".join([bench, corner] + [Path(path).stem for path in files])
    base = ROOT / "build" / "wire-isolate" / name
    tree = base / "tree"
    if base.exists():
        shutil.rmtree(base)
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True).stdout.split()
    for path in tracked:
        target = tree / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)
    for path in files:
        target = tree / path
        if not target.exists():
            raise SystemExit(f"wire_isolate: {path} is not a tracked file")
        try:
            target.write_text(doubled(target.read_text()))
        except ValueError as error:
            raise SystemExit(f"wire_isolate: {path}: {error}") from None
    command = ["signoff", "sim", "signoff/errant.toml", bench, "--corner", corner, "--at", f"cwire={SINGLE}",
               "--out", str(base / "run")]
    result = subprocess.run(command, cwd=tree)
    log = base / "run" / "spec" / bench / corner / "command.log"
    if not log.exists():
        logs = sorted((base / "run").glob(f"spec/{bench}/{corner}*/command.log"))
        log = logs[0] if logs else log
    if log.exists():
        print("".join(line for line in log.read_text().splitlines(True) if " = " in line))
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
