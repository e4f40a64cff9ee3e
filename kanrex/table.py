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


def row_entries(table):
    """{row name: its entry of read_table(), or None}; rows that share a text are taken in order."""
    remaining = {text: list(entries) for text, entries in table.items()}
    found = {}
    for row in rows():
        entries = remaining.get(row.get("about", row["name"])) or remaining.get(row["name"])
        found[row["name"]] = entries.pop(0) if entries else None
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
    entries = row_entries(table)
    for row in rows():
        entry = entries[row["name"]]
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
