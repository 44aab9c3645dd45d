"""calibration transient, then .noise of the filter at the code found, integrated over 3.092 to 5.092 mhz
at the i output, and the density at 4.092 mhz referred to the differential i input through the passband
gain |H(+f)| of the same operating point; with --order 5 the fifth-order version's, at its if gain
stage's output. The estimate counts the noise of the 1 kohm source legs"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration  # noqa: E402
import circuit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
# the rppd check resistor: 50 um of 1 um wide rppd, about 13 kohm
CHECK_LENGTH = "50u"
CHECK_CURRENT = 10e-6

# ngspice's klu solver breaks .noise, so the deck asks for sparse and the log must say so
SOLVER = ".options sparse"


def rppd_noise_ratio():
    """measured over 4kTR for one rppd resistor alone at this corner; the kit's rppd is an osdi device, and a
    model that left its noise out would make the filter look quiet"""
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    body = f"""\
{SOLVER}
iforce 0 top dc {CHECK_CURRENT:g} ac 0
vin drive 0 dc 0 ac 1
xr top drive 0 rppd w=1u l={CHECK_LENGTH}
.control
op
let resistance = v(top)/{CHECK_CURRENT:g}
print resistance
noise v(top) vin lin 3 3.092meg 5.092meg
setplot noise1
let density = mean(onoise_spectrum)
print density
.endc"""
    log = spice.run("rppd_noise", body, minutes=2)
    if "Using SPARSE" not in log:
        raise spice.SimulationError("rppd_noise: ngspice did not use the sparse solver")
    resistance, density = spice.require(spice.values(log), "resistance", "density")
    expected = math.sqrt(4 * BOLTZMANN * temperature * resistance)
    return density / expected


def read_spectrum(path):
    try:
        table = measure.read_table(path, "frequency")
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error))
    if table.shape[1] != 2 or not np.all(np.diff(table[:, 0]) > 0):
        raise spice.SimulationError(f"{path} is not one rising noise spectrum")
    if not table[0, 0] <= measure.CENTRE <= table[-1, 0]:
        raise spice.SimulationError(f"{path} does not reach {measure.CENTRE:g} Hz")
    return table[:, 0], table[:, 1]


def work():
    folder, _, netlist, _, vdd = spice.setting()
    ratio = rppd_noise_ratio()
    if not 0.9 < ratio < 1.1:
        raise spice.SimulationError(f"one rppd resistor makes {ratio:.3g} of its thermal noise")
    version, figures, code = calibration.start(netlist, vdd)

    # one operating point for the noise and for the gain that refers it to the input
    control = [
        "noise v(outip,outin) vip dec 100 3.092meg 5.092meg",
        "setplot noise1",
        "set wr_singlescale",
        "wrdata noise_spectrum.txt onoise_spectrum",
        "setplot noise2",
        "let output_noise_uvrms = onoise_total*1e6",
        "print output_noise_uvrms",
        circuit.SAVE,
        "ac lin 1 4.092meg 4.092meg",
        "let gain = mag(v(outip,outin) + j(v(outqp,outqn)))/2",
        "print gain",
    ]
    body = "\n".join([circuit.testbench(vdd, code, top=version.top), SOLVER])
    _, log = circuit.seeded("noise", body, then=control)
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise spice.SimulationError("noise: ngspice did not use the sparse solver throughout")
    output_noise, gain = spice.require(spice.values(log), "output_noise_uvrms", "gain")
    if not 0.5 < gain / version.gain < 2:
        raise spice.SimulationError(f"the gain at 4.092 MHz is {gain:.3g}, so the operating point is off")

    frequency, density = read_spectrum(folder / "noise_spectrum.txt")
    output_density = float(np.interp(measure.CENTRE, frequency, density))
    figures |= {
        "output_noise_uvrms": output_noise,
        "output_noise_nv_rthz": output_density * 1e9,
        "input_noise_nv_rthz": output_density / gain * 1e9,
        "passband_gain_db": 20 * math.log10(gain),
        "code_found": code,
        "rppd_noise_ratio": ratio,
    }
    return figures


if __name__ == "__main__":
    spice.main(work)
