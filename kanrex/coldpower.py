"""Lowest available power from which the macro, every node at 0 V, reaches 1 V in 10 us.

python3 -m kanrex.coldpower build/coldstart_power/spec [build/coldstart_sens/spec]

Reads the coldstart rows of a `signoff sim ... --at pav_dbm=...` sweep (values.csv) and prints,
for each corner, the lowest swept power at which the row holds there and at every higher swept
power. A corner where the highest swept power still misses prints that it was not reached.
Given a sens433 run's spec folder as well, it prints the tuned 1 V sensitivity in available
power beside it, and the gap between the two.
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


_AVAILABLE = re.compile(r"^pav_dbm = (-?[0-9.eE+-]+)$", re.MULTILINE)


def tuned(path, corner):
    """Available power of the tuned 1 V point from a sens433 run's command log."""
    log = Path(path) / "sens433" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing: no sens433 run at {corner}")
    found = _AVAILABLE.findall(log.read_text())
    if not found:
        raise SystemExit(f"{log} prints no pav_dbm: the sens433 run at {corner} gave no value")
    return float(found[-1])


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit(__doc__)
    for corner, points in read(arguments[0]).items():
        swept = " ".join(f"{power:g}:{vout:.3f}" for power, vout in sorted(points.items()))
        found = lowest(points)
        result = (f"{found:g} dBm available" if found is not None
                  else f"not reached up to {max(points):g} dBm available")
        if len(arguments) == 2:
            sensitivity = tuned(arguments[1], corner)
            result += f", sens433 {sensitivity:.2f} dBm available"
            if found is not None:
                result += f", gap {found - sensitivity:.2f} dB"
        print(f"{corner}: {result}  (dBm:V {swept})")


if __name__ == "__main__":
    main(sys.argv[1:])
