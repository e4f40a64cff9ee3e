"""Prints the README's results table from a signoff run's spec/values.csv.

python3 doc/results_table.py build/signoff/kanrex/spec/values.csv
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kanrex.table import corner_cells, limit_text, read_values, rows  # noqa: E402
CORNERS = ("tt_27c", "ss_0c", "ff_70c")


def main(path):
    values, _ = read_values(path)
    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        cells = corner_cells(values, row, CORNERS)
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kanrex/spec/values.csv")
