"""calibration transient, then the dc operating point at the code found: the differential offset of the
i and q outputs and each path's output common mode against vcm, with the inputs at vcm through their
1 kohm sources; run with mismatch samples for the spread"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import circuit  # noqa: E402
import spice  # noqa: E402


def work():
    _, _, netlist, _, vdd = spice.setting()
    version, figures, code = calibration.start(netlist, vdd)

    control = [
        "let offset_i_mv = (v(outip) - v(outin))*1e3",
        "let offset_q_mv = (v(outqp) - v(outqn))*1e3",
        "let cm_i_mv = ((v(outip) + v(outin))/2 - v(xdut.vcm))*1e3",
        "let cm_q_mv = ((v(outqp) + v(outqn))/2 - v(xdut.vcm))*1e3",
        "let vcm_v = v(xdut.vcm)",
        "print offset_i_mv offset_q_mv cm_i_mv cm_q_mv vcm_v",
    ]
    _, log = circuit.seeded("outputs", circuit.testbench(vdd, code, top=version.top), then=control)
    names = ["offset_i_mv", "offset_q_mv", "cm_i_mv", "cm_q_mv", "vcm_v"]
    figures |= dict(zip(names, spice.require(spice.values(log), *names)))
    figures["code_found"] = code
    return figures


if __name__ == "__main__":
    spice.main(work)
