"""Prints every row of the macro's specification with the figure and status of one `signoff sim` run.

python3 -m kanrex.table build/typical/spec
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from .measure.search import worst

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/kanrex.limits.toml", "signoff/kanrex.toml")


def rows():
    """Every [[spec]] row of the configuration, in file order."""
    found = []
    for name in CONFIGS:
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def pending_reasons(path=ROOT / "signoff" / "pending"):
    """{row: reason} for the macro's rows on the pending list."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^kanrex:spec:(\S+)\s+(.*\S)", line)
        if match:
            reasons[match.group(1)] = match.group(2)
    return reasons


def pending_rows(path=ROOT / "signoff" / "pending"):
    return set(pending_reasons(path))


def split_cells(line):
    """Cells of a markdown table line; signoff writes a '|' inside a cell as '\\|'."""
    cells = re.split(r"(?<!\\)\|", line.strip().strip("|"))
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """signoff's table.md as {first column: {column header: cell}}."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{path} is not a signoff table")
    header = split_cells(lines[0])
    found = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise SystemExit(f"{path}: a line has {len(cells)} cells, not {len(header)}")
        cells = dict(zip(header, cells))
        found[cells["Row"]] = cells
    return found


def corner_of(where):
    """The corner of a values.csv 'where' cell ("ss_0c band=0", "ss_0c sample 3", ...)."""
    return where.split(",")[0].split()[0]


def read_values(path):
    """signoff's values.csv as {(row, corner): [values]} and the corners in order."""
    values = defaultdict(list)
    corners = []
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = corner_of(entry["where"])
            if corner not in corners:
                corners.append(corner)
            values[entry["row"], corner].append(float(entry["value"]))
    return values, corners


def limit_text(row):
    """A row's bound as the tables print it, e.g. '>= 1 V (stretch)'."""
    sense = "min" if "min" in row else "max"
    limit = f"{'>=' if sense == 'min' else '<='} {row[sense]:g} {row.get('unit', '')}".strip()
    return limit + " (stretch)" if row.get("stretch") else limit


def corner_cells(values, row, corners):
    """The row's worst value at each corner, blank where it has none."""
    sense = "min" if "min" in row else "max"
    cells = []
    for corner in corners:
        found = values.get((row["name"], corner))
        cells.append(f"{worst(found, sense):.4g}" if found else "")
    return cells


def main(folder):
    table = read_table(Path(folder) / "table.md")
    values, corners = read_values(Path(folder) / "values.csv")
    pending = pending_rows()
    failed = []
    print("| Row | Limit | " + " | ".join(corners) + " | Status |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    for row in rows():
        entry = table.get(row.get("about", row["name"])) or table.get(row["name"])
        if entry is None:
            status = "not run here"
        else:
            status = entry["Status"]
            if status == "not measured":
                failed.append(row["name"])
        if row["name"] in pending and not status.startswith("met"):
            status += ", pending"
        cells = corner_cells(values, row, corners)
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    if failed:
        print(f"simulation failed for: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
