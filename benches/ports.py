"""calibration transient, then one ac sweep over the band at the code found with the positive-frequency
drive: each input leg's impedance at 3.092, 4.092 and 5.092 mhz, seen through the first resistor network
and its virtual ground in operation, the passband gain and group delay of H(+f); and the input
capacitance of one StrongARM load with its clock low (idle) and high (deciding)"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# 50 khz steps put 3.092, 4.092 and 5.092 mhz on the grid
SWEEP = "ac lin 45 2.992meg 5.192meg"
POINTS = {"3092": 3.092e6, "4092": 4.092e6, "5092": 5.092e6}
SOURCE = 1e3


def impedances(log_folder):
    """complex impedance of each leg against frequency, from the leg's source current"""
    table = measure.read_table(log_folder / "legs.txt", "frequency")
    found = measure.split_scale(table, log_folder / "legs.txt", 8, 2)
    if found is None:
        raise measure.MeasureError(f"legs.txt has {table.shape[1]} columns, not eight complex vectors")
    frequency, vectors = found
    values = [vector[:, 0] + 1j * vector[:, 1] for vector in vectors]
    legs = {}
    for index, leg in enumerate(circuit.LEGS):
        pin, source = values[2 * index], values[2 * index + 1]
        legs[leg] = pin * SOURCE / (source - pin)
    return frequency, legs


def slicer_capacitance(vdd):
    """input capacitance of the slicer's inp with inn at the same level, clock low and clock high"""
    body = f"""\
vdd vdd 0 {vdd}
vinp inp 0 dc {0.29 * vdd:.6g} ac 1
vinn inn 0 dc {0.29 * vdd:.6g}
vclk clk 0 dc 0
xload inp inn clk outp outn vdd 0 slicer
.control
ac lin 1 4.092meg 4.092meg
let idle_ff = -imag(i(vinp))/(2*pi*4.092e6)*1e15
print idle_ff
alter vclk dc={vdd}
ac lin 1 4.092meg 4.092meg
let deciding_ff = -imag(i(vinp))/(2*pi*4.092e6)*1e15
print deciding_ff
.endc"""
    found = spice.values(spice.run("slicer_input", body, minutes=2))
    return spice.require(found, "idle_ff", "deciding_ff")


def work():
    folder, _, netlist, _, vdd = spice.setting()
    version, figures, code = calibration.start(netlist, vdd)

    pins = " ".join(f"v(in{leg}) v(s{leg})" for leg in circuit.LEGS)
    control = [
        f"save v(outip) v(outin) v(outqp) v(outqn) {pins}",
        circuit.set_drive(1),
        SWEEP,
        "set wr_singlescale",
        "wrdata outputs.txt v(outip,outin) v(outqp,outqn)",
        f"wrdata legs.txt {pins}",
    ]
    _, log = circuit.seeded("ports", circuit.testbench(vdd, code, top=version.top), then=control)

    try:
        frequency, inphase, quadrature = measure.read_ac(folder / "outputs.txt")
        wanted = measure.positive_part(inphase, quadrature)
        figures |= measure.group_delay_figures(frequency, wanted)
        figures["passband_gain_db"] = measure.level_db(frequency, wanted, measure.CENTRE)
        leg_frequency, legs = impedances(folder)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error))
    gain = 10 ** (figures["passband_gain_db"] / 20)
    if not 0.5 < gain / version.gain < 2:
        raise spice.SimulationError(f"the gain at 4.092 MHz is {gain:.3g}, so the operating point is off")

    for leg, impedance in legs.items():
        for label, at in POINTS.items():
            index = int(np.argmin(abs(leg_frequency - at)))
            if abs(leg_frequency[index] - at) > 1:
                raise spice.SimulationError(f"the sweep has no point at {at:g} Hz")
            value = impedance[index]
            figures[f"z_{leg}_{label}_kohm"] = abs(value) / 1e3
            figures[f"z_{leg}_{label}_deg"] = math.degrees(np.angle(value))

    idle, deciding = slicer_capacitance(vdd)
    figures |= {"slicer_idle_ff": idle, "slicer_deciding_ff": deciding, "code_found": code}
    return figures


if __name__ == "__main__":
    spice.main(work)
