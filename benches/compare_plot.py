"""doc/compensation.png and doc/results/compare.txt from the compare runs that make compare leaves in build/compare"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

MODES = ["every path", "cross paths only", "none"]


def load(corner):
    folder = ROOT / "build" / "compare" / corner / "spec" / "compare" / corner
    path = folder / "compare.json"
    if not path.exists():
        sys.exit(f"error: {path} is missing; the compare run at {corner} failed or did not run")
    record = json.loads(path.read_text())
    if record.get("corner") != corner or sorted(record.get("modes", {})) != sorted(MODES):
        sys.exit(f"error: {path} does not hold the three modes at {corner}")
    return folder, record


def main(corners):
    if not corners:
        sys.exit("usage: compare_plot.py CORNER ...")
    figure, axes = plt.subplots(1, len(corners), figsize=(5 * len(corners), 4), sharey=True, squeeze=False)
    lines = ["Written by make compare: signoff sim signoff/complexfilter.toml compare --schematic --corner CORNER, "
             "one run a corner. Parameterised schematic: every stage takes lead and cross, stage2 from "
             "benches/stage2_param.inc in place of the plain stage2, nominal models, no mismatch, code from the "
             "calibration transient.",
             "corner      compensation        code  ripple_db  centre_mhz  image_db"]
    for axis, corner in zip(axes[0], corners):
        folder, record = load(corner)
        for mode in MODES:
            figures = record["modes"][mode]
            try:
                frequency, inphase, quadrature = measure.read_ac(folder / figures["response"])
            except measure.MeasureError as error:
                sys.exit(f"error: {error}")
            axis.plot(frequency / 1e6, measure.db(measure.positive_part(inphase, quadrature)), label=mode)
            lines.append(f"{corner:<11} {mode:<19} {record['code']:>4}  {figures['ripple_db']:9.3f}"
                         f"  {figures['centre_mhz']:10.4f}  {figures['image_rejection_db']:8.2f}")
        axis.axvspan(3.092, 5.092, color="0.92")
        axis.set_xlim(2.0, 7.0)
        axis.set_ylim(-12, 8)
        axis.set_title(f"{corner}, code {record['code']}, parameterised schematic")
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, color="0.85")
    axes[0][0].set_ylabel("|H(+f)| (dB)")
    axes[0][0].legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "compensation.png", dpi=90)
    text = "\n".join(lines) + "\n"
    (ROOT / "doc" / "results" / "compare.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
