"""figures of the whole-circuit run: calibration time, idle supply current, image rejection of the tones"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

PERIOD = 1 / measure.CENTRE
PLUS = 9.5e-6
MINUS = PLUS + 13 * PERIOD
COLUMNS = ["reset", "ready", "idd", "xi", "xq", "yi", "yq", "bit4", "bit3", "bit2", "bit1", "bit0"]


def first_rise(time, values, level, after=0.0):
    above = np.nonzero((values > level) & (time > after))[0]
    if not len(above):
        return None
    index = above[0]
    return float(np.interp(level, values[index - 1:index + 1], time[index - 1:index + 1]))


def figures(path, vdd):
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
    window = (time > done + 0.3e-6) & (time < PLUS - 0.1e-6)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError(f"done at {done * 1e6:.3g} us leaves no quiet window before the tones")
    idle = np.trapezoid(data["idd"][window], time[window]) / (time[window][-1] - time[window][0])

    # output phasors over the last four periods of each tone, against the i input
    phasors = {}
    for name, start in (("plus", PLUS), ("minus", MINUS)):
        span = (start + 9 * PERIOD, start + 13 * PERIOD)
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
    try:
        results = figures(folder / "whole.txt", vdd)
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
