"""run time of each bench of a signoff run, from the times its run folders were written

usage: python3 tools/runtimes.py [OUT]   (default build/signoff/complexfilter)
each ngspice run has one thread, so a run's wall time stands for its cpu time
"""
import sys
from collections import defaultdict
from pathlib import Path

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/complexfilter")
folders = sorted((out / "spec").glob("*/*/"))
if not folders:
    sys.exit(f"error: no run folders under {out / 'spec'}")
times = defaultdict(list)
for folder in folders:
    start = next((folder / name for name in ("command.log.cmd", "run.log.cmd") if (folder / name).exists()), None)
    end = max((path.stat().st_mtime for path in folder.iterdir() if path.is_file()), default=None)
    if start is None or end is None:
        sys.exit(f"error: {folder} holds no command line to time from")
    times[folder.parent.name].append((end - start.stat().st_mtime) / 60)
print("bench        runs  mean_min  max_min  total_min")
for bench, minutes in sorted(times.items()):
    print(f"{bench:<12} {len(minutes):>4}  {sum(minutes) / len(minutes):8.2f}  {max(minutes):7.2f}  {sum(minutes):9.1f}")
print(f"all          {sum(map(len, times.values())):>4}  {'':8}  {'':7}  {sum(map(sum, times.values())):9.1f}")
