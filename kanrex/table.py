"""Prints every row of the macro's specification with the figures and status of `signoff sim` runs.

python3 -m kanrex.table build/typical/main/spec [build/typical/iq/spec ...]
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


def pending_rows(path=ROOT / "signoff" / "pending"):
    names = set()
    for line in path.read_text().splitlines():
        match = re.match(r"^kanrex:spec:(\S+)\s", line)
        if match:
            names.add(match.group(1))
    return names


_CELL_BORDER = re.compile(r"(?<!\\)\|")


def table_cells(line):
    """One line of a Markdown table as its cells, with escaped pipes (the "||" of 100 kOhm || 20 pF) restored."""
    parts = _CELL_BORDER.split(line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        raise SystemExit(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in parts[1:-1]]


def read_table(path):
    """signoff's table.md as {first column: [{column header: cell}, ...]}, in the table's order.

    Rows that share their text (main_tt and main) keep their order, which is the configuration's.
    """
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{path} is not a signoff table")
    header = table_cells(lines[0])
    found = defaultdict(list)
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(header):
            raise SystemExit(f"{path}: {len(cells)} cells where the header has {len(header)}: {line!r}")
        found[cells[0]].append(dict(zip(header, cells)))
    return found


def corner_of(where):
    """The corner of a values.csv 'where' cell ("ss_0c band=0", "ss_0c sample 3", ...)."""
    return where.split(",")[0].split()[0]


def read_values(*paths):
    """signoff's values.csv files as {(row, corner): [values]} and the corners in order."""
    values = defaultdict(list)
    corners = []
    for path in paths:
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


def main(*folders):
    table = defaultdict(list)
    for folder in folders:
        for text, entries in read_table(Path(folder) / "table.md").items():
            table[text] += entries
    values, corners = read_values(*(Path(folder) / "values.csv" for folder in folders))
    pending = pending_rows()
    failed = []
    print("| Row | Limit | " + " | ".join(corners) + " | Status |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    for row in rows():
        entries = table.get(row.get("about", row["name"])) or table.get(row["name"])
        entry = entries.pop(0) if entries else None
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
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
