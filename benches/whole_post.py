"""figures of the whole-circuit run: calibration time, idle supply current, image rejection of the tones

usage as a deck's post: python3 benches/whole_post.py [--order 5]"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import extracted  # noqa: E402
import measure  # noqa: E402

# tone times of whole.sp
PERIOD = 1 / measure.CENTRE
PLUS = 9.1e-6
SETTLE = 7
MEASURED = 2
MINUS = PLUS + (SETTLE + MEASURED) * PERIOD
CLOCKS = 4
# the fifth-order version's tones settle for nine periods and are measured over three (whole5.sp)
FIFTH = {"settle": 9, "measured": 3}
COLUMNS = ["reset", "ready", "idd", "strobe", "xi", "xq", "yi", "yq", "bit4", "bit3", "bit2", "bit1", "bit0"]


def first_rise(time, values, level, after=0.0):
    above = np.nonzero((values > level) & (time > after))[0]
    if not len(above):
        return None
    index = above[0]
    return float(np.interp(level, values[index - 1:index + 1], time[index - 1:index + 1]))


def rises(time, values, level, start, stop):
    above = values > level
    edges = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return np.count_nonzero((time[edges] > start) & (time[edges] < stop))


def figures(path, vdd, plus=PLUS, minus=MINUS, settle=SETTLE, measured=MEASURED):
    table = measure.read_table(path, "time")
    if table.shape[1] != len(COLUMNS) + 1:
        raise measure.MeasureError(f"{path} has {table.shape[1]} columns, not time and {', '.join(COLUMNS)}")
    time = table[:, 0]
    data = dict(zip(COLUMNS, table[:, 1:].T))

    release = first_rise(time, data["reset"], vdd / 2)
    done = first_rise(time, data["ready"], vdd / 2, after=release or 0)
    if release is None or done is None:
        raise measure.MeasureError("done never rose after the reset release")

    # idle current between done and the first tone, replica off
    window = (time > done + 0.3e-6) & (time < plus - 0.1e-6)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError(f"done at {done * 1e6:.3g} us leaves no quiet window before the tones")
    idle = np.trapezoid(data["idd"][window], time[window]) / (time[window][-1] - time[window][0])

    # output phasors over the last whole periods of each tone, against the i input, with the slicers clocked
    phasors = {}
    for name, start in (("plus", plus), ("minus", minus)):
        span = (start + settle * PERIOD, start + (settle + measured) * PERIOD)
        strobes = rises(time, data["strobe"], vdd / 2, *span)
        if strobes != CLOCKS * measured:
            raise measure.MeasureError(f"the slicers saw {strobes} clock edges in the {name} tone's window, not {CLOCKS * measured}")
        reference = measure.phasor(time, data["xi"], measure.CENTRE, *span)
        phasors[name] = [measure.phasor(time, data[key], measure.CENTRE, *span) / reference for key in ("yi", "yq")]
    wanted = measure.positive_part(*phasors["plus"])
    rejection = measure.rejection_db(wanted, measure.positive_part(*phasors["minus"]), measure.negative_part(*phasors["minus"]))

    code = sum(int(data[f"bit{bit}"][-1] > vdd / 2) << bit for bit in range(5))
    return {"cal_time_us": (done - release) * 1e6, "idd_ma": idle * 1e3, "image_rejection_db": rejection,
            "passband_gain_db": float(20 * np.log10(abs(wanted))), "code_found": code}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    fifth = sys.argv[1:] == ["--order", "5"]
    if sys.argv[1:] and not fifth:
        sys.exit(f"error: unknown arguments {' '.join(sys.argv[1:])}; the only option is --order 5")
    try:
        if fifth:
            times = {**FIFTH, "minus": PLUS + (FIFTH["settle"] + FIFTH["measured"]) * PERIOD}
            results = figures(folder / "whole.txt", vdd, **times)
        else:
            extracted.check((folder / "run.sp").read_text() + (folder / "cells.spice").read_text())
            results = figures(folder / "whole.txt", vdd)
    except (OSError, extracted.NotExtracted, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
