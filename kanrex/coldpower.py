"""Lowest available power from which the macro, every node at 0 V, reaches 1 V in 10 us.

python3 -m kanrex.coldpower build/coldstart_power/spec

Reads the coldstart rows of a `signoff sim ... --at pav_dbm=...` sweep (values.csv) and prints,
for each corner, the lowest swept power at which the row holds there and at every higher swept
power. A corner where the highest swept power still misses prints that it was not reached.
"""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

from .table import corner_of, rows

# the coldstart row's own bound, from the specification
LIMIT_V = next(row["min"] for row in rows() if row["name"] == "coldstart")
_POWER = re.compile(r"\bpav_dbm[ =](-?[0-9.]+)")


def read(path):
    """{corner: {available power (dBm): VOUT (V)}} from the sweep's values.csv."""
    found = defaultdict(dict)
    with open(Path(path) / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != "coldstart":
                continue
            power = _POWER.search(entry["where"])
            if not power:
                raise SystemExit(f"no pav_dbm in '{entry['where']}': not a power sweep")
            corner = corner_of(entry["where"])
            found[corner][float(power.group(1))] = float(entry["value"])
    if not found:
        raise SystemExit(f"{path}/values.csv has no coldstart rows")
    return found


def lowest(points):
    """Lowest power from which every higher swept power also reaches the limit, or None."""
    answer = None
    for power in sorted(points, reverse=True):
        if points[power] < LIMIT_V:
            break
        answer = power
    return answer


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit(__doc__)
    for corner, points in read(arguments[0]).items():
        swept = " ".join(f"{power:g}:{vout:.3f}" for power, vout in sorted(points.items()))
        found = lowest(points)
        result = (f"{found:g} dBm available" if found is not None
                  else f"not reached up to {max(points):g} dBm available")
        print(f"{corner}: {result}  (dBm:V {swept})")


if __name__ == "__main__":
    main(sys.argv[1:])
