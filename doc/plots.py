"""plots of the typical whole-circuit run and the calibrated ac response, from the folders that
`signoff sim ... --corner typical` leaves; writes doc/calibration.png and doc/passband.png.
`plots.py corners [OUT]` draws doc/passband_corners.png from every calibrated run of a sign-off run
(default build/signoff/complexfilter), and `plots.py orders [OUT]` doc/passband_orders.png from its first
typical sample of the third-order filter and of the fifth-order version"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import whole_post  # noqa: E402

SIM = ROOT / "build" / "signoff"


def newest(pattern):
    found = sorted(SIM.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"error: no {pattern} under {SIM}; run the bench first (make)")
    return found[-1]


def calibration(corner):
    path = newest(f"*/spec/whole/{corner}/whole.txt")
    table = measure.read_table(path, "time")
    time = table[:, 0] * 1e6
    data = dict(zip(whole_post.COLUMNS, table[:, 1:].T))
    vdd = max(data["reset"])
    code = sum((data[f"bit{bit}"] > vdd / 2).astype(int) << bit for bit in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    top.step(time, code, where="post", label="code")
    top.plot(time, data["ready"] / vdd * 31, label="done (scaled)")
    top.plot(time, data["reset"] / vdd * 31, label="rst_n (scaled)", alpha=0.6)
    top.set_ylabel("code")
    top.set_ylim(-1, 33)
    top.legend(loc="center right")
    top.set_title(f"whole circuit, stage2 extracted, {corner}")
    bottom.plot(time, data["yi"], label="I output")
    bottom.plot(time, data["yq"], label="Q output")
    bottom.axvline(whole_post.PLUS * 1e6, color="0.5", linestyle=":")
    bottom.axvline(whole_post.MINUS * 1e6, color="0.5", linestyle=":")
    bottom.text(whole_post.PLUS * 1e6 + 0.1, 0.9 * max(data["yi"]), "+4.092 MHz")
    bottom.text(whole_post.MINUS * 1e6 + 0.1, 0.9 * max(data["yi"]), "-4.092 MHz")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("differential output (V)")
    bottom.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "calibration.png", dpi=80)


def passband(corner, sample=1):
    """the calibrated response of one named mismatch sample of the newest calibrated run, over its whole sweep"""
    run = newest(f"*/spec/calibrated/{corner}_sample_{sample}/calibration.log").parent
    code = int(measure_code(run))
    frequency, inphase, quadrature = measure.read_ac(run / f"pos_{code}.txt")
    _, negative_inphase, negative_quadrature = measure.read_ac(run / f"neg_{code}.txt")
    try:
        measure.check_grid(frequency)
    except measure.MeasureError as error:
        sys.exit(f"error: {run}: {error}")
    figure, axis = plt.subplots(figsize=(8, 4))
    axis.plot(frequency / 1e6, measure.db(measure.positive_part(inphase, quadrature)), label="H(+f)")
    axis.plot(frequency / 1e6, measure.db(measure.negative_part(negative_inphase, negative_quadrature)), label="H(-f), image")
    axis.axvspan(3.092, 5.092, color="0.92")
    axis.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axis.set_ylim(-70, 5)
    axis.set_xlabel("|frequency| (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"calibrated filter, {corner}, sample {sample}, code {code}, stage2 extracted\n"
                   f"run {run.relative_to(ROOT)}", fontsize=9)
    axis.grid(True, color="0.85")
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "passband.png", dpi=80)


def measure_code(folder):
    for line in (folder / "command.log").read_text().split("\n"):
        if line.startswith("code_found = "):
            return float(line.split("=")[1])
    sys.exit(f"error: {folder / 'command.log'} names no code_found")


COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:red", "fast_cold": "tab:purple"}


def corners(out):
    folders = sorted((out / "spec" / "calibrated").glob("*/"))
    if not folders:
        sys.exit(f"error: no calibrated runs under {out}; run signoff run signoff/complexfilter.toml first")
    figure, (whole, band) = plt.subplots(2, 1, figsize=(8, 7))
    named = set()
    for folder in folders:
        corner = folder.name.split("_sample")[0]
        code = int(measure_code(folder))
        frequency, inphase, quadrature = measure.read_ac(folder / f"pos_{code}.txt")
        _, negative_inphase, negative_quadrature = measure.read_ac(folder / f"neg_{code}.txt")
        wanted = measure.db(measure.positive_part(inphase, quadrature))
        image = measure.db(measure.negative_part(negative_inphase, negative_quadrature))
        label = None if corner in named else corner
        named.add(corner)
        colour = COLOURS.get(corner, "0.3")
        whole.plot(frequency / 1e6, wanted, color=colour, linewidth=0.8, label=label)
        whole.plot(frequency / 1e6, image, color=colour, linewidth=0.8, linestyle="--")
        band.plot(frequency / 1e6, wanted, color=colour, linewidth=0.8, label=label)
    for axis in (whole, band):
        axis.axvspan(3.092, 5.092, color="0.92")
        axis.grid(True, color="0.85")
        axis.set_ylabel("gain (dB)")
    whole.set_ylim(-75, 5)
    whole.set_title(f"calibrated filter, H(+f) solid and H(-f) dashed, {len(folders)} runs, stage2 extracted")
    whole.set_xlabel("|frequency| (MHz)")
    whole.legend(loc="lower left")
    band.set_xlim(2.6, 5.6)
    band.set_ylim(-4, 1)
    band.set_xlabel("|frequency| (MHz)")
    band.set_title("passband")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "passband_corners.png", dpi=80)


ORDERS = {"calibrated": ("third order, stage2 extracted", "tab:blue"),
          "calibrated5": ("fifth order with if stage, schematic", "tab:red")}


def orders(out):
    figure, (whole, band) = plt.subplots(2, 1, figsize=(8, 7))
    for bench, (name, colour) in ORDERS.items():
        folder = out / "spec" / bench / "typical_sample_1"
        if not (folder / "command.log").exists():
            sys.exit(f"error: no {bench} run in {folder}; run signoff run signoff/complexfilter.toml first")
        code = int(measure_code(folder))
        frequency, inphase, quadrature = measure.read_ac(folder / f"pos_{code}.txt")
        _, negative_inphase, negative_quadrature = measure.read_ac(folder / f"neg_{code}.txt")
        wanted = measure.positive_part(inphase, quadrature)
        image = measure.db(measure.negative_part(negative_inphase, negative_quadrature))
        level = measure.level_db(frequency, wanted, measure.CENTRE)
        whole.plot(frequency / 1e6, measure.db(wanted), color=colour, linewidth=0.9, label=f"{name}, code {code}")
        whole.plot(frequency / 1e6, image, color=colour, linewidth=0.9, linestyle="--")
        band.plot(frequency / 1e6, measure.db(wanted) - level, color=colour, linewidth=0.9, label=name)
    for axis in (whole, band):
        axis.axvspan(3.092, 5.092, color="0.92")
        axis.grid(True, color="0.85")
        axis.set_xlabel("|frequency| (MHz)")
    whole.set_ylim(-100, 20)
    whole.set_ylabel("gain (dB)")
    whole.set_title("calibrated response at typical, first mismatch sample, H(+f) solid and H(-f) dashed")
    whole.legend(loc="lower left")
    band.set_xlim(2.4, 5.8)
    band.set_ylim(-4, 1)
    band.set_ylabel("gain against 4.092 MHz (dB)")
    band.set_title("passband")
    band.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "passband_orders.png", dpi=80)


if __name__ == "__main__":
    if sys.argv[1:2] == ["corners"]:
        corners(Path(sys.argv[2]) if len(sys.argv) > 2 else SIM / "complexfilter")
    elif sys.argv[1:2] == ["orders"]:
        orders(Path(sys.argv[2]) if len(sys.argv) > 2 else SIM / "complexfilter")
    else:
        corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
        calibration(corner)
        passband(corner)
