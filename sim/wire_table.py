#!/usr/bin/env python3
"""Margins of every row at two wire loads, from the figures of two signoff runs.

  wire_table.py collect LIMITS[,LIMITS] OUT RUN BUILD [BUILD ...]   the figures of one run (named RUN) as
                                                          a CSV, from every run folder given
  wire_table.py table A B LIMITS [LIMITS ...]   a reStructuredText table of both runs, their margins and the moves
"""

import csv
import io
import re
import sys
import tomllib
from pathlib import Path

# figures that no row holds but the wire-load report shows, from the benches' printed lines
EXTRA = (
    ("divider", "fmax_ghz", "GHz"),
    ("pump", "reset_width_ps", "ps"),
    ("duty", "duty_systematic_pct", "%"),
)
CORNERS = ("tt", "ss", "ff")
FIELDS = ("item", "where", "value", "unit")


class TableError(ValueError):
    pass


def _printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", log.read_text(), re.MULTILINE)
    if not match:
        return None
    try:
        return float(match.group(1))
    except ValueError:
        raise TableError(f"{log}: '{name} = {match.group(1)}' is not a number") from None


def _search(builds, bench, corner, name):
    """The figure printed by the first run folder that holds the bench's log at the corner, or None."""
    for build in builds:
        folder = Path(build) / "spec" / bench
        # a run at another wire load names its folder after the parameter too
        logs = [folder / corner / "command.log", *sorted(folder.glob(f"{corner}_cwire_*/command.log"))]
        for log in logs:
            if log.exists():
                return _printed(log, name)
    return None


def _place(where):
    """A values.csv place without the wire-load parameter that a run at another load adds to it."""
    return " ".join(word for word in where.split() if not word.startswith("cwire="))


def collect(limits_path, builds):
    """Rows of one run: every row and place of the run folders' values.csv files (a whole sign-off run, or one
    folder a bench and corner); a row that none holds at a corner, and the extra figures, from the first folder
    that ran the bench there, else None (not run)."""
    builds = [Path(build) for build in builds]
    tables = [build / "spec" / "values.csv" for build in builds if (build / "spec" / "values.csv").exists()]
    if not tables:
        raise TableError(f"no spec/values.csv below {', '.join(str(build) for build in builds)}")
    rows = []
    for values in tables:
        with values.open() as handle:
            for line in csv.DictReader(handle):
                try:
                    value = float(line["value"]) if line["value"] != "" else None
                    rows.append({"item": line["row"], "where": _place(line["where"]), "value": value,
                                 "unit": line["unit"]})
                except (KeyError, ValueError, AttributeError):
                    raise TableError(f"{values}: a line without a number or a column: {line}") from None
    present = {(row["item"], row["where"]) for row in rows}
    for path in [limits_path] if isinstance(limits_path, (str, Path)) else limits_path:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench, name = row["figure"].split(".", 1)
            for corner in row.get("corners", CORNERS):
                if not any(item == row["name"] for item, _ in present):
                    rows.append({"item": row["name"], "where": corner, "value": _search(builds, bench, corner, name),
                                 "unit": row.get("unit", "")})
    for bench, name, unit in EXTRA:
        for corner in CORNERS:
            rows.append({"item": f"{bench}.{name}", "where": corner, "value": _search(builds, bench, corner, name),
                         "unit": unit})
    return rows


def read_rows(path):
    with Path(path).open() as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise TableError(f"{path}: the header must be {','.join(FIELDS)}")
        rows = {}
        for line in reader:
            try:
                value = float(line["value"]) if line["value"] else None
            except ValueError:
                raise TableError(f"{path}: '{line['value']}' is not a number") from None
            rows[(line["item"], line["where"])] = (value, line["unit"])
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def limits(paths):
    """{row name: (min or None, max or None)} from one limits file or several (the project's rows too)."""
    found = {}
    for path in [paths] if isinstance(paths, (str, Path)) else paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"))
    if not found:
        raise TableError(f"{paths} holds no [[spec]] rows")
    return found


def margin(value, bounds):
    """Distance from the nearer limit, positive inside; None where the row has no figure or no limit."""
    if value is None or bounds is None:
        return None
    low, high = bounds
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances) if distances else None


def large(move, before_margin):
    """A move of more than a tenth of the margin it started from (any move of a row already outside)."""
    if move is None or before_margin is None or move == 0:
        return False
    return abs(move) > abs(before_margin) / 10 or before_margin <= 0


def _text(value, missing=""):
    return missing if value is None else f"{value:.4g}"


def table(limits_path, before_path, after_path):
    bounds = limits(limits_path)
    before, after = read_rows(before_path), read_rows(after_path)
    lines = []
    for key in list(before) + [key for key in after if key not in before]:
        item, where = key
        old, unit = before.get(key, (None, after.get(key, (None, ""))[1]))
        new = after.get(key, (None, unit))[0]
        old_margin, new_margin = margin(old, bounds.get(item)), margin(new, bounds.get(item))
        move = None if old is None or new is None else new - old
        flag = "yes" if large(move, old_margin) else ""
        lines.append([item, where, unit, _text(old, "not run"), _text(old_margin), _text(new, "not run"), _text(new_margin), _text(move), flag])
    out = io.StringIO()
    out.write(".. list-table::\n   :header-rows: 1\n\n")
    header = ["Row or figure", "Where", "Unit", "0.15 fF", "Margin", "0.3 fF", "Margin", "Move", "Over a tenth"]
    for cells in [header] + lines:
        out.write("   * - " + "\n     - ".join(cells) + "\n")
    return out.getvalue()


def main(argv):
    if len(argv) >= 5 and argv[0] == "collect":
        rows = collect(argv[1].split(","), argv[4:])
        with open(argv[2], "w", newline="") as handle:
            handle.write(f"# generated by sim/wire_table.py collect from the signoff run folders of {argv[3]}\n")
            writer = csv.DictWriter(handle, FIELDS)
            writer.writeheader()
            writer.writerows({**row, "value": "" if row["value"] is None else row["value"]} for row in rows)
        return 0
    if len(argv) >= 4 and argv[0] == "table":
        sys.stdout.write(table(argv[3:], argv[1], argv[2]))
        return 0
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TableError as error:
        sys.exit(f"wire_table: {error}")
