"""Median error against the kit's tables for each arc and table, from signoff's reference CSV."""
import collections
import csv
import statistics
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sample/models/reference.tt.csv"
groups = collections.defaultdict(list)
every = []
with open(path) as handle:
    for row in csv.DictReader(handle):
        error = abs(float(row["own_ps"]) - float(row["kit_ps"])) / abs(float(row["kit_ps"])) * 100
        groups[(row["cell"], row["arc"], row["table"])].append(error)
        every.append(error)
if not every:
    sys.exit(f"{path} holds no entries")
print("| cell | arc | table | entries | median error % |")
print("|---|---|---|---|---|")
for (cell, arc, table), errors in sorted(groups.items()):
    print(f"| {cell} | {arc} | {table} | {len(errors)} | {statistics.median(errors):.1f} |")
print(f"| all | | | {len(every)} | {statistics.median(every):.2f} |")
