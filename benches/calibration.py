"""the calibration transient: replica, comparator and code drivers as transistors, cal_ctrl in icarus"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import circuit  # noqa: E402
import extracted  # noqa: E402
import spice  # noqa: E402

VVP = spice.ROOT / "build" / "rtl" / "cal_cosim.vvp"
PERIOD = 1 / 16.368e6
RELEASE = 5.4 * PERIOD
DONE_CYCLES = 105
STOP = RELEASE + (DONE_CYCLES + 2.5) * PERIOD


def deck(vdd, banks=12):
    return f"""\
.include $ROOT/benches/logic.inc
.param period = {PERIOD:.9g}
vdd vdd 0 {vdd}
vclk clksource 0 pulse(0 {vdd} 0 1n 1n {PERIOD / 2 - 1e-9:.9g} {PERIOD:.9g})
rclk clksource clk 100
vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {vdd})
xcal c0 c1 c2 c3 c4 en dis chg stb b0 b1 b2 b3 b4 cmp vdd 0 calibrator
* the code lines also reach the {banks} filter banks
xwb0 b0 0 cparasitic c={0.05 * banks:.3g}p
xwb1 b1 0 cparasitic c={0.05 * banks:.3g}p
xwb2 b2 0 cparasitic c={0.05 * banks:.3g}p
xwb3 b3 0 cparasitic c={0.05 * banks:.3g}p
xwb4 b4 0 cparasitic c={0.05 * banks:.3g}p
* the ramp is smooth between clock edges, whose breakpoints set the step anyway
.options reltol=1e-3
.control
save v(rst_n) v(done) v(b0) v(b1) v(b2) v(b3) v(b4)
tran 1n {STOP:.9g} 0 10n
meas tran release when v(rst_n)={vdd / 2} rise=1
meas tran finish when v(done)={vdd / 2} rise=1
meas tran bit0 find v(b0) at={STOP - PERIOD:.9g}
meas tran bit1 find v(b1) at={STOP - PERIOD:.9g}
meas tran bit2 find v(b2) at={STOP - PERIOD:.9g}
meas tran bit3 find v(b3) at={STOP - PERIOD:.9g}
meas tran bit4 find v(b4) at={STOP - PERIOD:.9g}
let cal_done_us = (finish - release)*1e6
print cal_done_us bit0 bit1 bit2 bit3 bit4
.endc
"""


def calibrate(vdd, banks=12):
    """the code that the search settles on, and the time it took, with the code lines loaded by BANKS filter banks"""
    if not VVP.exists():
        raise spice.SimulationError(f"{VVP} is missing: build the logic first (make rtl)")
    found = spice.values(spice.run("calibration", deck(vdd, banks), minutes=10))
    done, *bits = spice.require(found, "cal_done_us", "bit0", "bit1", "bit2", "bit3", "bit4")
    levels = [bit > vdd / 2 for bit in bits]
    if any(min(bit, vdd - bit) > 0.1 * vdd for bit in bits):
        raise spice.SimulationError(f"a code line sits between the rails: {bits}")
    return sum(level << index for index, level in enumerate(levels)), done


def start(netlist, vdd):
    """the filter version that the command line names, the drawn stage's wiring where it holds one (the bench
    stops unless that is the extraction), and the code that calibration finds"""
    version = circuit.version()
    figures = {}
    if version.drawn:
        figures["stage2_wiring_ff"] = extracted.check(Path(netlist).read_text())
    code, _ = calibrate(vdd, version.banks)
    return version, figures, code
