"""the calibrated filter three ways at one corner: every path compensated, the cross paths only, and none,
on the parameterised schematic of every stage; benches/compare_plot.py draws the corners' runs"""
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# a lead capacitor scaled to 1e-6 stands for none: a zero multiplier leaves its inner node floating
MODES = {"every path": "lead=1 cross=1", "cross paths only": "lead=1e-6 cross=1", "none": "lead=1e-6 cross=1e-6"}
NAMES = {"every path": "every", "cross paths only": "cross", "none": "none"}
SWEEP = "ac lin 268 0.528meg 12.276meg"
STAGE2 = spice.ROOT / "benches" / "stage2_param.inc"

# multiplier of a cross-path lead capacitor in stage2, which only the parameterised stage2 has
GUARD = "let stage2_cross_m = @c.xdut.xs2.xrixp.xc.c1[m]\nprint stage2_cross_m"


def parameterised():
    """stage2 with lead and cross, and a filter passing both to every stage, under names of their own

    a second definition of stage2 or filter would not do: ngspice keeps the first one, and its
    parameter pass stumbles over the one it ignores
    """
    stage2 = STAGE2.read_text()
    if not re.search(r"(?im)^\.subckt\s+stage2\s.*\blead=.*\bcross=", stage2):
        raise spice.SimulationError(f"{STAGE2} holds no stage2 with the parameters lead and cross")
    stage2 = re.sub(r"(?im)^(\.subckt|\.ends)\s+stage2\b", r"\1 stage2_param", stage2)
    lines, stages = [], 0
    for line in (spice.ROOT / "cells" / "filter.spice").read_text().split("\n"):
        line = re.sub(r"(?i)^(\.subckt|\.ends)\s+filter\b", r"\1 filter_param", line)
        if re.match(r"(?i)x\S*\s.*\sstage[123](\s|$)", line):
            line = re.sub(r"\s+(lead|cross)=\S+", "", line) + " lead={lead} cross={cross}"
            line = re.sub(r"(?i)\sstage2(?=\s)", " stage2_param", line)
            stages += 1
        lines.append(line)
    if stages != 3 or not re.search(r"(?m)^\.subckt filter_param\b", "\n".join(lines)):
        raise spice.SimulationError("cells/filter.spice holds no filter with three stages")
    return stage2 + "\n" + "\n".join(lines)


def testbench(vdd, code, params):
    text, count = re.subn(r"(?m)^(xdut\s.*\s)filter(\s)", r"\1filter_param\2", circuit.testbench(vdd, code, params=params))
    if count != 1:
        raise spice.SimulationError("the testbench holds no filter instance xdut")
    return text


def parameter_problem(log, params):
    """the stage2 simulated must be the parameterised one, with cross as set"""
    found = re.findall(r"(?m)^stage2_cross_m\s*=\s*(\S+)", log)
    wanted = float(re.search(r"cross=(\S+)", params).group(1))
    if len(found) != 1:
        return "stage2 has no cross-path lead capacitor xrixp, so the parameterised stage2 was not simulated"
    if abs(float(found[0]) - wanted) > 1e-3 * wanted:
        return f"the cross-path lead capacitor of stage2 has m = {found[0]}, not {wanted:g}"
    return None


def work():
    folder, _, netlist, corner, vdd = spice.setting()
    code, _ = calibration.calibrate(vdd)
    cells = folder / "cells_parameterised.spice"
    cells.write_text(f'.include "{netlist}"\n' + parameterised() + "\n")

    figures, record = {"code_found": code}, {"corner": corner, "code": code, "modes": {}}
    for index, (mode, params) in enumerate(MODES.items()):
        control = [".control", circuit.SAVE, circuit.OPERATING_POINT, GUARD, "set wr_singlescale", "set wr_vecnames"]
        for sign, name in ((1, "pos"), (-1, "neg")):
            control += [circuit.set_drive(sign), SWEEP, f"wrdata {name}_{index}.txt v(outip,outin) v(outqp,outqn)"]
        body = testbench(vdd, code, params) + "\n" + "\n".join(control + [".endc"])
        log = spice.run(f"mode{index}", body, netlist=cells)
        problem = circuit.check_operating_points(log, 1) or parameter_problem(log, params)
        if problem:
            raise spice.SimulationError(f"{mode}: {problem}")
        try:
            found = measure.measure_ac(folder / f"pos_{index}.txt", folder / f"neg_{index}.txt")
        except measure.MeasureError as error:
            raise spice.SimulationError(str(error))
        for key in ("ripple_db", "centre_mhz", "image_rejection_db"):
            figures[f"{key}_{NAMES[mode]}"] = found[key]
        record["modes"][mode] = found | {"response": f"pos_{index}.txt"}
    (folder / "compare.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


if __name__ == "__main__":
    spice.main(work)
