"""Wall time of each bench's runs, from the run folders that signoff leaves."""
import sys
from collections import defaultdict
from pathlib import Path

root = Path(sys.argv[1])
times = defaultdict(list)
for log in root.glob("**/run.log"):
    deck = log.with_suffix(".sp")
    if not deck.exists():
        continue
    bench = log.parent.parent.name
    times[bench].append(log.stat().st_mtime - deck.stat().st_mtime)
for bench, spans in sorted(times.items()):
    print(f"{bench}: {len(spans)} runs, longest {max(spans):.0f} s, sum {sum(spans):.0f} s")
if not times:
    print(f"no run folders under {root}")
