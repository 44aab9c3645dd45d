"""run time of each bench, fault and drawn check of sign-off runs, from the times their run folders
were written and from report.json

usage: python3 tools/runtimes.py [OUT ...]   (default build/signoff/complexfilter build/signoff/stage2)
each ngspice run has one thread, so a run's wall time stands for its cpu time; the drawn checks give
their own seconds"""
import json
import sys
from collections import defaultdict
from pathlib import Path

DRAWN = ["drc", "lvs", "pex"]


def minutes(folder):
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path for path in files if path.name.endswith(".cmd")]
    if not starts:
        sys.exit(f"error: {folder} holds no command line to time from")
    return (max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in starts)) / 60


def table(out):
    folders = sorted((out / "spec").glob("*/*/"))
    if not folders:
        sys.exit(f"error: no run folders under {out / 'spec'}")
    times = defaultdict(list)
    for folder in folders:
        times[folder.parent.name].append(minutes(folder))
    # a fault that reruns a row's bench has a run folder for each corner, which may run side by side;
    # one that reruns a drawn check is timed whole
    for fault in sorted((out / "faults").glob("*/")):
        runs = sorted((fault / "run" / "spec").glob("*/*/"))
        if not runs:
            times[f"fault {fault.name}"].append(minutes(fault))
            continue
        times[f"fault {fault.name}"] += [minutes(folder) for folder in runs]
        build = fault / "build.log"
        if build.exists():
            times[f"fault {fault.name}"][0] += (build.stat().st_mtime - (fault / "build.log.cmd").stat().st_mtime) / 60
    report = out / "report.json"
    if not report.exists():
        sys.exit(f"error: {report} is missing")
    checks = json.loads(report.read_text())["checks"]
    for name in DRAWN:
        if name in checks and checks[name]["status"] != "n/a":
            times[name].append(checks[name]["seconds"] / 60)
    return times


def main(outs):
    total = 0.0
    print("configuration  bench or check                runs  mean_min  max_min  total_min")
    for out in outs:
        for bench, values in sorted(table(out).items()):
            total += sum(values)
            print(f"{out.name:<14} {bench:<28} {len(values):>5}  {sum(values) / len(values):8.2f}  {max(values):7.2f}  {sum(values):9.1f}")
    print(f"{'all':<14} {'':<28} {'':>5}  {'':8}  {'':7}  {total:9.1f}")


if __name__ == "__main__":
    main([Path(argument) for argument in sys.argv[1:]] or [Path("build/signoff/complexfilter"), Path("build/signoff/stage2")])
