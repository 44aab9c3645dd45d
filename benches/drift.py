"""calibration transient at the corner's own temperature, then the code held and the ac centre of H(+f)
at -20, 27 and 85 c with the corner's process and supply, so that the centre's drift after calibration
shows apart from the search"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TEMPERATURES = {"m20c": -20, "27c": 27, "85c": 85}
SWEEP = "ac lin 145 1.5meg 12.276meg"


def header_at(folder, header, temperature):
    """a copy of the corner's header at another temperature"""
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temperature}", header.read_text())
    if count != 1:
        raise spice.SimulationError(f"{header} holds {count} .temp lines, not one")
    path = folder / f"header_{temperature}.spice"
    path.write_text(text)
    return path


def centre_at(folder, header, vdd, code, top, label, temperature):
    control = [".control", circuit.SAVE, circuit.OPERATING_POINT, circuit.set_drive(1), SWEEP,
               "set wr_singlescale", f"wrdata drift_{label}.txt v(outip,outin) v(outqp,outqn)", ".endc"]
    body = "\n".join([circuit.testbench(vdd, code, top=top), circuit.FAST_OPERATING_POINT, *control])
    log = spice.run(f"drift_{label}", body, minutes=5, header=header_at(folder, header, temperature))
    problem = circuit.check_operating_points(log, 1)
    if problem:
        raise spice.SimulationError(f"at {temperature} C: {problem}")
    try:
        frequency, inphase, quadrature = measure.read_ac(folder / f"drift_{label}.txt")
        measure.check_grid(frequency)
        return measure.centre_hz(frequency, measure.positive_part(inphase, quadrature))
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error))


def work():
    folder, header, netlist, _, vdd = spice.setting()
    version, figures, code = calibration.start(netlist, vdd)
    for label, temperature in TEMPERATURES.items():
        centre = centre_at(folder, header, vdd, code, version.top, label, temperature)
        figures[f"centre_{label}_mhz"] = centre / 1e6
        figures[f"centre_{label}_pct"] = 100 * (centre - measure.CENTRE) / measure.CENTRE
    span = TEMPERATURES["85c"] - TEMPERATURES["m20c"]
    figures["drift_ppm_per_k"] = (figures["centre_85c_mhz"] - figures["centre_m20c_mhz"]) / figures["centre_27c_mhz"] / span * 1e6
    figures["code_found"] = code
    return figures


if __name__ == "__main__":
    spice.main(work)
