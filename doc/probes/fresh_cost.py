"""ngspice analysis time of check-sigma's fresh runs by cell and job, summed from a cache folder."""
import collections
import json
import pathlib
import re
import sys

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/cache")
pattern = re.compile(r"^(?P<cell>[^/]+)/check-sigma/(?P<job>centre|half step|sample \d+|nominal at .*)$")
work = collections.defaultdict(lambda: [0, 0, 0.0])
files = sorted(folder.glob("*/*.json"))
if not files:
    sys.exit(f"{folder} holds no cached jobs")
for path in files:
    entry = json.loads(path.read_text())
    match = pattern.match(entry["id"])
    if not match:
        continue
    job = match["job"]
    kind = "samples" if job.startswith("sample") else "nominal" if job.startswith("nominal") else "centre and half step"
    cell = match["cell"].removeprefix("sky130_fd_sc_hd__")
    totals = work[(cell, kind)]
    totals[0] += 1
    totals[1] += len(entry["result"]["points"])
    totals[2] += entry["result"]["analysis_seconds"]
if not work:
    sys.exit(f"{folder} holds no check-sigma jobs")

print("| cell | work | jobs | transients | analysis (s) | each (ms) |")
print("|---|---|---|---|---|---|")
for (cell, kind), (jobs, points, seconds) in sorted(work.items()):
    print(f"| {cell} | {kind} | {jobs} | {points:,} | {seconds:.1f} | {seconds / points * 1e3:.1f} |")
total = sum(seconds for _, _, seconds in work.values())
print(f"| all | | {sum(jobs for jobs, _, _ in work.values())} | {sum(points for _, points, _ in work.values()):,} | {total:.1f} | |")
