"""time after which every ota output stays within 50 mv of vcm, from the start-up run

usage as a deck's post: python3 benches/startup_post.py [--order 5]"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import extracted  # noqa: E402
import measure  # noqa: E402

TOLERANCE = 0.05


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "startup.txt"
    fifth = sys.argv[1:] == ["--order", "5"]
    if sys.argv[1:] and not fifth:
        sys.exit(f"error: unknown arguments {' '.join(sys.argv[1:])}; the only option is --order 5")
    count = 24 if fifth else 12
    try:
        if not fifth:
            extracted.check((folder / "run.sp").read_text() + (folder / "cells.spice").read_text())
        table = measure.read_table(path, "time")
    except (OSError, extracted.NotExtracted, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
    if table.shape[1] != count + 2:
        sys.exit(f"error: {path} has {table.shape[1]} columns, not time, vcm and {count} outputs")
    time, reference, outputs = table[:, 0], table[:, 1], table[:, 2:]
    error = np.abs(outputs - reference[:, None]).max(axis=1)
    if error[0] < 0.5:
        sys.exit(f"error: the run starts {error[0] * 1e3:.3g} mV from vcm, not from the latch-up state at vdd")
    outside = np.nonzero(error > TOLERANCE)[0]
    settled = time[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(time) else (time[0] if not len(outside) else None)
    if settled is None:
        print(f"startup_error_mv = {error[-1] * 1e3:.6g}")
        sys.exit(f"error: the outputs are still {error[-1] * 1e3:.3g} mV from vcm at the end of the run")
    print(f"settle_us = {settled * 1e6:.6g}")
    print(f"startup_error_mv = {error[-1] * 1e3:.6g}")


if __name__ == "__main__":
    main()
