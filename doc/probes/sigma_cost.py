"""ngspice analysis time of the sigma run by cell and work, summed from a cache folder."""
import collections
import json
import pathlib
import re
import sys

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/cache")
pattern = re.compile(r"^(?P<cell>[^/]+)/sigma/(?P<stage>pass|move) (?P<number>\d+)/(?P<job>centre|half step|sample \d+|nominal at .*)$")
work = collections.defaultdict(lambda: [0, 0.0])
files = sorted(folder.glob("*/*.json"))
if not files:
    sys.exit(f"{folder} holds no cached jobs")
for path in files:
    entry = json.loads(path.read_text())
    match = pattern.match(entry["id"])
    if not match:
        continue
    first = match["stage"] == "pass" and match["number"] == "0"
    job = match["job"]
    kind = "samples" if job.startswith("sample") else "nominal reruns" if job.startswith("nominal") else "centre and half step"
    stage = "first pass" if first else "refinement"
    cell = match["cell"].removeprefix("sky130_fd_sc_hd__")
    points = len(entry["result"]["points"])
    totals = work[(cell, stage, kind)]
    totals[0] += points
    totals[1] += entry["result"]["analysis_seconds"]
if not work:
    sys.exit(f"{folder} holds no sigma jobs")

print("| cell | work | transients | analysis (s) | each (ms) |")
print("|---|---|---|---|---|")
for (cell, stage, kind), (points, seconds) in sorted(work.items()):
    print(f"| {cell} | {stage}, {kind} | {points:,} | {seconds:.1f} | {seconds / points * 1e3:.1f} |")
total = sum(seconds for _, seconds in work.values())
print(f"| all | | {sum(points for points, _ in work.values()):,} | {total:.1f} | |")
