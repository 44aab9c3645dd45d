"""calibration transient, then the input common mode of all four legs moved together from vcm towards
each rail, with the 1 kohm sources: at each level an operating point and the passband gain |H(+f)| at
4.092 mhz. A level holds while the gain stays within 0.1 db of its value at vcm, the output common mode
within 50 mv of vcm and each differential output within 50 mv of its value at vcm. Levels are 50 mv
apart from vcm to the rails, then 10 mv apart inside the first step that fails on each side, and the
range printed is the last level that holds, so it is known to 10 mv on the safe side. The input resistors
carry about a quarter of the conductance at stage1's virtual grounds, so a 50 mv step moves the ota inputs
and the bank switches by about 12 mv"""
import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import spice  # noqa: E402

COARSE = 0.05
FINE = 0.01
GAIN_DB = 0.1
DRIFT = 0.05
VIRTUAL_GROUND = "xdut.xs1.vgip"


def levels_deck(vdd, code, levels, nodesets, top, tag):
    """operating point and gain at each input common-mode level, in one deck"""
    control = [".control", f"save v(outip) v(outin) v(outqp) v(outqn) v(xdut.vcm) v({VIRTUAL_GROUND})"]
    for index, level in enumerate(levels):
        control += [f"alter v{leg} dc={level:.6g}" for leg in circuit.LEGS]
        control += [
            "op",
            f"let cm{index} = (v(outip) + v(outin) + v(outqp) + v(outqn))/4 - v(xdut.vcm)",
            f"let di{index} = v(outip) - v(outin)",
            f"let dq{index} = v(outqp) - v(outqn)",
            f"let vg{index} = v({VIRTUAL_GROUND})",
            f"print cm{index} di{index} dq{index} vg{index}",
            "ac lin 1 4.092meg 4.092meg",
            f"let gain{index} = mag(v(outip,outin) + j(v(outqp,outqn)))/2",
            f"print gain{index}",
        ]
    control.append(".endc")
    body = "\n".join([circuit.testbench(vdd, code, top=top), nodesets, *control])
    found = spice.values(spice.run(f"levels_{tag}", body, minutes=15))
    results = []
    for index, level in enumerate(levels):
        names = [f"{name}{index}" for name in ("gain", "cm", "di", "dq", "vg")]
        results.append(dict(zip(["gain", "cm", "di", "dq", "vg"], spice.require(found, *names)), level=level))
    return results


def change_db(point, centre):
    return 20 * math.log10(point["gain"] / centre["gain"])


def holds(point, centre):
    return (abs(change_db(point, centre)) <= GAIN_DB and abs(point["cm"]) <= DRIFT
            and abs(point["di"] - centre["di"]) <= DRIFT and abs(point["dq"] - centre["dq"]) <= DRIFT)


def edge(points, centre):
    """the last level that holds, counted outward from vcm, and the first that fails (None at the rail)"""
    last = centre
    for point in points:
        if not holds(point, centre):
            return last, point
        last = point
    return last, None


def work():
    _, _, netlist, _, vdd = spice.setting()
    version, figures, code = calibration.start(netlist, vdd)
    vcm = 0.29 * vdd
    nodesets = circuit.seeded("range", circuit.testbench(vdd, code, top=version.top))

    # coarse levels outward from vcm, each rail included
    below = [vcm - COARSE * k for k in range(1, int(vcm / COARSE) + 1)] + [0.0]
    above = [vcm + COARSE * k for k in range(1, int((vdd - vcm) / COARSE) + 1)] + [vdd]
    points = levels_deck(vdd, code, [vcm] + below + above, nodesets, version.top, "coarse")
    centre, low, high = points[0], points[1:1 + len(below)], points[1 + len(below):]
    if abs(centre["cm"]) > DRIFT:
        raise spice.SimulationError(f"at vcm the output common mode sits {centre['cm'] * 1e3:.0f} mV from vcm")

    # finer levels inside the first step that fails on each side
    for side, coarse in (("low", low), ("high", high)):
        last, failed = edge(coarse, centre)
        if failed is not None:
            direction = 1 if failed["level"] > last["level"] else -1
            count = int(round(abs(failed["level"] - last["level"]) / FINE))
            fine = [last["level"] + direction * FINE * k for k in range(1, count)]
            if fine:
                passed = list(itertools.takewhile(lambda point: holds(point, centre),
                                                  levels_deck(vdd, code, fine, nodesets, version.top, side)))
                last = passed[-1] if passed else last
        figures[f"cm_{side}_v"] = last["level"]
        figures[f"cm_{side}_at_rail"] = int(failed is None)
        figures[f"cm_{side}_gain_change_db"] = change_db(last, centre)
        figures[f"cm_{side}_vg_v"] = last["vg"]
    figures |= {"vcm_v": vcm, "passband_gain_db": 20 * math.log10(centre["gain"]), "vg_at_vcm_v": centre["vg"],
                "code_found": code}
    return figures


if __name__ == "__main__":
    spice.main(work)
