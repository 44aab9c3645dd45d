"""the calibrated filter three ways: every path compensated, the cross paths only, and none,
at typical and slow_hot; writes doc/results/compare.txt and doc/compensation.png"""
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

# a lead capacitor scaled to 1e-6 stands for none: a zero multiplier leaves its inner node floating
MODES = {"every path": "lead=1 cross=1", "cross paths only": "lead=1e-6 cross=1", "none": "lead=1e-6 cross=1e-6"}
CORNERS = ["typical", "slow_hot"]
SWEEP = "ac lin 268 0.528meg 12.276meg"


def corner_run():
    vdd = spice.setting()[4]
    code, _ = calibration.calibrate(vdd)
    curves, rows = {}, []
    for index, (mode, params) in enumerate(MODES.items()):
        control = [".control", circuit.SAVE, "set wr_singlescale", "set wr_vecnames"]
        for sign, name in ((1, "pos"), (-1, "neg")):
            control += [circuit.set_drive(sign), SWEEP, f"wrdata {name}_{index}.txt v(outip,outin) v(outqp,outqn)"]
        spice.run(f"mode{index}", circuit.testbench(vdd, code, params=params) + "\n" + "\n".join(control + [".endc"]))
        folder = spice.setting()[0]
        figures = measure.measure_ac(folder / f"pos_{index}.txt", folder / f"neg_{index}.txt")
        frequency, inphase, quadrature = measure.read_ac(folder / f"pos_{index}.txt")
        curves[mode] = (frequency, measure.db(measure.positive_part(inphase, quadrature)))
        rows.append((mode, code, figures))
    return curves, rows


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 4), sharey=True)
    lines = ["corner      compensation        code  ripple_db  centre_mhz  image_db"]
    for axis, name in zip(axes, CORNERS):
        os.environ["CORNER"] = name
        curves, rows = corner_run()
        for mode, (frequency, level) in curves.items():
            axis.plot(frequency / 1e6, level, label=mode)
        for mode, code, figures in rows:
            lines.append(f"{name:<11} {mode:<19} {code:>4}  {figures['ripple_db']:9.3f}  {figures['centre_mhz']:10.4f}"
                         f"  {figures['image_rejection_db']:8.2f}")
        axis.axvspan(3.092, 5.092, color="0.92")
        axis.set_xlim(2.0, 7.0)
        axis.set_ylim(-12, 8)
        axis.set_title(f"{name}, schematic")
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, color="0.85")
    axes[0].set_ylabel("|H(+f)| (dB)")
    axes[0].legend(loc="lower center")
    figure.tight_layout()
    root = Path(__file__).resolve().parent.parent
    figure.savefig(root / "doc" / "compensation.png", dpi=90)
    text = "\n".join(lines) + "\n"
    (root / "doc" / "results" / "compare.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
