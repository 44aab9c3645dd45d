"""calibration transient, then a quadrature tone at 4.092 mhz scaled for 600 mv differential
peak-to-peak at the i output, and the thd of that output over whole periods after 2.2 us; with --order 5
the fifth-order version's, at its if gain stage's output"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import extracted  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TARGET_VPP = 0.6
STOP = measure.SETTLE + 4 / measure.CENTRE


def work():
    _, _, netlist, _, vdd = spice.setting()
    version = circuit.version()
    if version.drawn:
        extracted.check(netlist.read_text())
    code, _ = calibration.calibrate(vdd, version.banks)
    # the gain at 4.092 mhz from the seed's own operating point
    control = ["ac lin 1 4.092meg 4.092meg", "let gain = mag(v(outip,outin))", "print gain"]
    seeds, log = circuit.seeded("gain", circuit.testbench(vdd, code, top=version.top), then=control)
    gain, = spice.require(spice.values(log), "gain")
    if not 0.5 < gain / version.gain < 2:
        raise spice.SimulationError(f"the gain at 4.092 MHz is {gain:.3g}, so the operating point is off")

    # each leg carries a quarter of the differential peak-to-peak input
    # a 4 ns step limit moved the thd by 0.01 dB against 2 ns at slow_hot, and 2 ns by 0.2 dB against 0.5 ns at typical
    tone = TARGET_VPP / gain / 4
    control = ["save v(outip) v(outin)", "set wr_singlescale", f"tran 0.2n {STOP:.9g} 0 4n", "wrdata tone.txt v(outip,outin)"]
    body = [circuit.testbench(vdd, code, ac=0, tone=tone, top=version.top), seeds, ".control", *control, ".endc"]
    spice.run("tone", "\n".join(body), minutes=25)
    try:
        figures = measure.measure_thd(spice.setting()[0] / "tone.txt")
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error))
    figures["code_found"] = code
    figures["input_vpp_diff"] = 4 * tone
    return figures


if __name__ == "__main__":
    spice.main(work)
