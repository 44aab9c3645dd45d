"""calibration transient, then the filter's ac response at the code found and at the reset code 10000;
with --search also at the codes around the one whose centre is nearest 4.092 mhz, and with --order 5
the fifth-order version's"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import extracted  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

RESET_CODE = 0b10000
# one sweep of 75 khz steps from 1.5 to 12.276 mhz for each drive, because every ac command solves its
# operating point again, which costs more than the points above the band. The fifth-order ripple repeats about
# every mhz, so the step misses one of its peaks by about 0.01 db, and the third-order ripple repeats more slowly
SWEEP = "ac lin 145 1.5meg 12.276meg"


def responses(vdd, codes, tag, seeds, top="filter"):
    lines = [".control", circuit.SAVE, "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [circuit.set_code(code, vdd), circuit.OPERATING_POINT]
        for sign, name in ((1, "pos"), (-1, "neg")):
            lines += [circuit.set_drive(sign), SWEEP, f"wrdata {name}_{code}.txt v(outip,outin) v(outqp,outqn)"]
    body = "\n".join([circuit.testbench(vdd, codes[0], top=top), seeds] + lines + [".endc"])
    log = spice.run(f"ac_{tag}", body, minutes=10)
    problem = circuit.check_operating_points(log, len(codes))
    if problem:
        raise spice.SimulationError(problem)
    folder = spice.setting()[0]
    try:
        figures = {code: measure.measure_ac(folder / f"pos_{code}.txt", folder / f"neg_{code}.txt") for code in codes}
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error))
    for code in codes:
        figures[code]["output_offset_mv"] = circuit.output_offset_mv(log)
    return figures


def work():
    _, _, netlist, _, vdd = spice.setting()
    version = circuit.version()
    if version.drawn:
        extracted.check(netlist.read_text())
    found, done_us = calibration.calibrate(vdd, version.banks)
    search = "--search" in sys.argv[1:]
    codes = sorted({found, RESET_CODE, *(range(max(found - 1, 0), min(found + 1, 31) + 1) if search else ())})
    seeds = circuit.seeded("ac", circuit.testbench(vdd, found, top=version.top))
    figures = responses(vdd, codes, "first", seeds, version.top)
    result = dict(figures[found])
    result["uncal_error_pct"] = figures[RESET_CODE]["centre_error_pct"]
    result["code_found"] = found
    result["cal_done_us"] = done_us
    if search:
        while True:
            best = min(figures, key=lambda code: figures[code]["centre_error_pct"])
            more = [code for code in (best - 1, best + 1) if 0 <= code <= 31 and code not in figures]
            if not more:
                break
            figures |= responses(vdd, more, f"more{more[0]}", seeds, version.top)
        result["code_best"] = best
        result["code_offset_lsb"] = found - best
    return result


if __name__ == "__main__":
    spice.main(work)
