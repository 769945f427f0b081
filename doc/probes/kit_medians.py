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
        error = (float(row["own_ps"]) - float(row["kit_ps"])) / abs(float(row["kit_ps"])) * 100
        groups[(row["cell"], row["arc"], row["table"])].append(error)
        every.append(error)
if not every:
    sys.exit(f"{path} holds no entries")

# signoff's figure is the median of the magnitudes; the signed median says which side of the kit we sit
print("| cell | arc | table | entries | median error % | median signed error % |")
print("|---|---|---|---|---|---|")
for (cell, arc, table), errors in sorted(groups.items()):
    magnitude = statistics.median(abs(e) for e in errors)
    print(f"| {cell} | {arc} | {table} | {len(errors)} | {magnitude:.1f} | {statistics.median(errors):+.1f} |")
print(f"| all | | | {len(every)} | {statistics.median(abs(e) for e in every):.2f} | {statistics.median(every):+.2f} |")
