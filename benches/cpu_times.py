"""Time of every ngspice run under a sign-off folder, summed by bench.

ngspice reports its own elapsed time; each run has one thread, so on a machine that is not
oversubscribed this is its CPU time too.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total elapsed time \(seconds\) = *([0-9.eE+-]+)")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_times.py FOLDER")
    folder = Path(sys.argv[1])
    logs = sorted(folder.glob("*/*/run.log"))
    if not logs:
        sys.exit(f"cpu_times.py: no run.log under {folder}")
    totals = defaultdict(float)
    runs = defaultdict(int)
    for log in logs:
        bench = log.parent.parent.name
        times = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
        runs[bench] += 1
        totals[bench] += max(times, default=0.0)
    for bench in sorted(totals):
        print(f"{bench:10s} {runs[bench]:4d} runs {totals[bench] / 60:8.1f} min")
    print(f"{'all':10s} {sum(runs.values()):4d} runs {sum(totals.values()) / 60:8.1f} min")


if __name__ == "__main__":
    main()
