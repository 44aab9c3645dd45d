import csv
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
CONFIG = ROOT / "signoff/complexfilter.toml"
BUILD = ROOT / "build/model-sweep"
TEXT = ROOT / "doc/results/model_sweep.txt"
SIGNOFF_RECORD = ROOT / "doc/results/signoff.md"
SEED_TABLE = "Calibrated response by seed: Third-order filter, stage2 extracted"
PLOT = ROOT / "doc/model_sweep.png"
TESTBENCH = "benches/model/sweep.sv"
CODES = range(32)
SEEDS = range(1, 1001)
FEW_SEEDS = range(1, 11)
LIMIT_PCT = 4.0
PARAMETERS = ["a0_db", "gbw_eff_mhz", "rc_zero_ns", "rc_step_ns", "offset_mean_mv", "offset_sigma_mv", "ratio_sigma_pct",
              "resistor_sigma_pct", "bank_sigma_pct", "divider_sigma_pct"]
QUOTES = [f"transistor_centre_code{code}_mhz" for code in model.QUOTED]
FIGURES = PARAMETERS + ["offset_mv", "ratio_error_pct", "divider_error_pct", "code", "model_centre_mhz",
                        "transistor_centre_mhz", "centre_agreement_pct"] + QUOTES

# the sweep's centre at the bench's code against the bench's own, whose impulse falls at another phase of the step
AGREEMENT = 1e-4


class SweepError(RuntimeError):
    pass


def corner_settings(name):
    settings = tomllib.loads(CONFIG.read_text())
    corners = list(settings.get("corner", []))
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners += tomllib.loads((ROOT / include).read_text()).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return corner
    raise SweepError(f"{CONFIG.relative_to(ROOT)} has no corner {name}")


def execute(command, folder, minutes):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{Path(command[0]).name} ran past {minutes} minutes") from None
    return done.returncode, done.stdout + done.stderr


def bench(corner, folder):
    """the model bench at the corner in its sweep mode, through signoff: the figures that its command printed,
    and its netlist"""
    status, output = execute(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "model", "--corner", corner, "-j", "1",
                              "--at", "sweep=1", "--out", str(folder.relative_to(ROOT))], ROOT, 30)
    (BUILD / f"{corner}.log").write_text(output)
    logs = sorted((folder / "spec" / "model").glob(f"{corner}_sweep*/command.log"))
    if len(logs) != 1:
        raise SweepError(f"the model bench left {len(logs)} command logs at {corner}, not one: {output.strip()[-300:]}")
    log = logs[0]
    text = log.read_text()
    if status:
        raise SweepError(f"signoff sim exited {status}: {text.strip()[-300:] or output.strip()[-300:]}")
    found = spice.values(text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"{log.relative_to(ROOT)} has no value for {', '.join(missing)}")

    table = folder / "spec" / "values.csv"
    with open(table, newline="") as source:
        netlists = [row.get("netlist") for row in csv.DictReader(source)
                    if (row.get("where") or "").split(" ")[0] == corner]
    if not netlists or not all(netlists):
        raise SweepError(f"{table.relative_to(ROOT)} names no netlist for the model row at {corner}")
    return {name: found[name] for name in FIGURES}, " and ".join(sorted(set(netlists)))


def compile_top(top, sources, folder):
    status, output = execute(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "model"), "-o", f"{top}.vvp", "-s", top,
                              *[str(ROOT / source) for source in sources], str(ROOT / TESTBENCH)], folder, 5)
    if status:
        raise SweepError(f"iverilog failed on {top}: {output.strip()[:300]}")


def simulate(top, arguments, folder):
    status, output = execute(["vvp", "-n", f"{top}.vvp", *[f"+{key}={value}" for key, value in arguments.items()]],
                             folder, 20)
    (folder / f"{top}.log").write_text(output)
    if status or "error" in output.lower():
        raise SweepError(f"{top} failed: {output.strip()[-300:]}")
    return spice.values(output)


def response(path):
    try:
        return model.response(path)
    except spice.SimulationError as error:
        raise SweepError(str(error)) from None


def code_sweep(figures, folder):
    compile_top("sweep_codes", ["model/filter.sv"], folder)
    arguments = {"a0": f"{10 ** (figures['a0_db'] / 20):.9g}", "gbw_eff_hz": f"{figures['gbw_eff_mhz'] * 1e6:.9g}",
                 "rc_zero_ns": f"{figures['rc_zero_ns']:.9g}", "rc_step_ns": f"{figures['rc_step_ns']:.9g}"}
    if simulate("sweep_codes", arguments, folder).get("codes") != len(CODES):
        raise SweepError("sweep_codes did not finish every code")
    rows = []
    for code in CODES:
        wanted = response(folder / f"impulse_{code}.txt")
        try:
            rows.append((measure.centre_hz(model.GRID, wanted) / 1e6, measure.ripple_db(model.GRID, wanted)))
        except measure.MeasureError as error:
            raise SweepError(f"code {code}: {error}") from None
    return np.array(rows)


def calibration(figures, vdd, folder):
    """codes for the bench's own draws, then for the draws of each seed: comparator offset, replica-to-filter ratio
    error and divider ratio error"""
    draws = np.array([model.draws(seed) for seed in SEEDS])
    spreads = np.array([[figures["offset_sigma_mv"] / 1e3, figures["ratio_sigma_pct"] / 100,
                         figures["divider_sigma_pct"] / 100]])
    means = np.array([[figures["offset_mean_mv"] / 1e3, 0.0, 0.0]])
    own = np.array([[figures["offset_mv"] / 1e3, figures["ratio_error_pct"] / 100, figures["divider_error_pct"] / 100]])
    errors = np.concatenate([own, means + spreads * draws])
    (folder / "offsets.txt").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in errors))

    compile_top("sweep_calibration", ["rtl/cal_ctrl.sv", "model/replica.sv", "model/calibration.sv"], folder)
    arguments = {"vdd": f"{vdd:.9g}", "rc_zero_ns": f"{figures['rc_zero_ns']:.9g}", "rc_step_ns": f"{figures['rc_step_ns']:.9g}",
                 "offsets": "offsets.txt"}
    if simulate("sweep_calibration", arguments, folder).get("offsets") != len(errors):
        raise SweepError("sweep_calibration did not take every line of offsets.txt")
    try:
        table = np.loadtxt(folder / "codes.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read codes.txt: {error}") from None
    if table.shape != (len(errors), 5) or not np.allclose(table[:, :3], errors, rtol=1e-6, atol=1e-12):
        raise SweepError("codes.txt does not hold one code for each line of offsets.txt")
    codes = table[:, 3].astype(int)
    if codes[0] != figures["code"]:
        raise SweepError(f"the calibration finds code {codes[0]} at the bench's offset, the bench {figures['code']:.0f}")
    return codes[1:]


def sweep(corner):
    folder = BUILD / corner
    vdd = float(corner_settings(corner)["vdd"])
    figures, netlist = bench(corner, folder)

    work = folder / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    table = code_sweep(figures, work)
    bench_code = int(figures["code"])
    if abs(table[bench_code, 0] / figures["model_centre_mhz"] - 1) > AGREEMENT:
        raise SweepError(f"the sweep's centre at code {bench_code} is {table[bench_code, 0]:.5f} MHz, "
                         f"the bench's {figures['model_centre_mhz']:.5f} MHz")

    codes = calibration(figures, vdd, work)
    errors = 100 * (table[codes, 0] * 1e6 - measure.CENTRE) / measure.CENTRE
    return {"figures": figures, "netlist": netlist, "vdd": vdd, "table": table, "codes": codes, "errors": errors}


def summary(errors):
    return {"mean_pct": errors.mean(), "sigma_pct": errors.std(ddof=1), "mean_abs_pct": np.abs(errors).mean(),
            "worst_abs_pct": np.abs(errors).max(),
            "within_4pct": 100 * np.mean(np.abs(errors) <= LIMIT_PCT)}


def transistor_record():
    """the sign-off record's calibrated centre errors of the third-order filter, seed by seed: the commit of that
    run and, for each corner, the errors of its seeds"""
    text = SIGNOFF_RECORD.read_text()
    run = re.search(r"clean clone of commit (\w+)", text)
    part = text.split(f"## {SEED_TABLE}", 1)
    if not run or len(part) != 2:
        raise SweepError(f"{SIGNOFF_RECORD.relative_to(ROOT)} names no commit or has no table '{SEED_TABLE}'")
    errors = {}
    for line in part[1].split("\n## ", 1)[0].split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and re.fullmatch(r"\d+", cells[1]):
            errors.setdefault(cells[0], []).append(float(cells[3]))
    if not errors:
        raise SweepError(f"the table '{SEED_TABLE}' of {SIGNOFF_RECORD.relative_to(ROOT)} holds no seed")
    return {"commit": run[1], "errors": errors}


def quotes(result):
    """transistor and model centres at the quoted codes, and the model's difference in percent"""
    rows = []
    for code, name in zip(model.QUOTED, QUOTES):
        transistor, modelled = result["figures"][name], result["table"][code, 0]
        rows.append((code, transistor, modelled, 100 * (modelled - transistor) / transistor))
    return rows


def report(corners, results, failures):
    command = f"python3 benches/model_sweep.py {' '.join(corners)}"
    lines = [f"Generated by make model-sweep ({command}). Do not edit.",
             "The figures come from the real-number model in Icarus, not from transistors, except the transistor",
             "filter's centres that each corner quotes from the model bench (stage2 extracted, the other cells",
             "schematic) and the sign-off record's calibrated spread quoted below. The model's parameters and the",
             "spreads that its seeds draw from come from the transistor OTA, replica, StrongARM and pairing benches at",
             "each corner, which signoff sim signoff/complexfilter.toml model --corner CORNER --at sweep=1 runs.",
             "",
             "The centre and ripple at each code are those of tools/measure.py, taken from an impulse response of",
             "filter_model on the transistor benches' frequency grid. The calibration runs rtl/cal_ctrl.sv with",
             f"replica_model once for each of the seeds {SEEDS[0]} to {SEEDS[-1]}, with three draws of numpy",
             "default_rng(seed).standard_normal(3): a comparator offset of offset_mean + offset_sigma times the first,",
             "a replica-to-filter ratio error of ratio_sigma times the second, which scales the replica's rc alone,",
             "and a divider ratio error of divider_sigma times the third, which moves vth. The centre error after",
             "calibration is 100 (f(code) - 4.092 MHz) / 4.092 MHz, read from the code sweep at the code found.",
             f"within_4pct is the share of seeds, in percent, whose absolute error meets the specification's {LIMIT_PCT:g}%.",
             "",
             "Summary",
             "",
             "corner      codes found  mean_pct  sigma_pct  worst_abs_pct  within_4pct",
             ]
    for corner in corners:
        if corner in results:
            result = results[corner]
            figures = summary(result["errors"])
            lines.append(f"{corner:<11} {result['codes'].min():>5} to {result['codes'].max():<3} {figures['mean_pct']:9.3f}"
                         f"  {figures['sigma_pct']:9.3f}  {figures['worst_abs_pct']:13.3f}  {figures['within_4pct']:10.1f}")
        else:
            lines.append(f"{corner:<11} failed: {failures[corner]}")

    lines += ["", "Model against transistors", "",
              "Centre of the transistor filter (AC of the calibrated bench's filter, stage2 extracted) and of the",
              "model at the same code, and the model's difference.", "",
              "corner      code  transistor_mhz  model_mhz  difference_pct"]
    for corner in corners:
        if corner in results:
            lines += [f"{corner:<11} {code:>4}  {transistor:14.4f}  {modelled:9.4f}  {difference:14.2f}"
                      for code, transistor, modelled, difference in quotes(results[corner])]

    done = [corner for corner in corners if corner in results]
    record = transistor_record()
    lines += ["", "Calibrated spread", "",
              "The transistors' absolute centre error after calibration in the sign-off record (clean-clone run of",
              f"{record['commit']}, third-order filter, stage2 extracted) beside the model's, over the same seed numbers and",
              "over every seed, at each corner. A transistor seed and a model seed of the same number draw different",
              "mismatch, so only the spreads compare.", "",
              "corner      transistors least  greatest  model 1-10 least  greatest  model all least  greatest"]
    for corner in done:
        errors = np.abs(results[corner]["errors"])
        few = errors[[SEEDS.index(seed) for seed in FEW_SEEDS]]
        measured = record["errors"].get(corner)
        if not measured:
            raise SweepError(f"the sign-off record has no calibrated seed at {corner}")
        lines.append(f"{corner:<11} {min(measured):17.3f}  {max(measured):8.3f}  {few.min():17.3f}  {few.max():8.3f}  "
                     f"{errors.min():15.3f}  {errors.max():8.3f}")

    for corner in corners:
        lines += ["", f"Corner {corner}", ""]
        if corner not in results:
            lines.append(f"The sweep failed at this corner and gives no figures: {failures[corner]}")
            continue
        result = results[corner]
        figures = result["figures"]
        lines += [f"Parameters from the transistor benches ({result['netlist']} netlist) at vdd {result['vdd']:g} V:", ""]
        lines += [f"  {name:<18} {figures[name]:.6g}" for name in PARAMETERS]
        lines += ["", f"The model bench's own draws (offset {figures['offset_mv']:.4g} mV, ratio error "
                  f"{figures['ratio_error_pct']:.4g}%, divider error {figures['divider_error_pct']:.4g}%) calibrate to code "
                  f"{figures['code']:.0f} here as in the bench.",
                  f"At that code the model's centre is {figures['model_centre_mhz']:.4f} MHz and the transistor filter's "
                  f"{figures['transistor_centre_mhz']:.4f} MHz ({figures['centre_agreement_pct']:.2f}% apart).", "",
                  "  code  centre_mhz  ripple_db"]
        lines += [f"  {code:>4}  {centre:10.4f}  {ripple:9.3f}" for code, (centre, ripple) in zip(CODES, result["table"])]
        found, counts = np.unique(result["codes"], return_counts=True)
        lines += ["", f"Codes found over {len(SEEDS)} seeds:", "", "  code  seeds  centre_error_pct"]
        lines += [f"  {code:>4}  {count:>5}  {100 * (result['table'][code, 0] * 1e6 - measure.CENTRE) / measure.CENTRE:16.3f}"
                  for code, count in zip(found, counts)]
        lines += ["", "Centre error after calibration:", ""]
        lines += [f"  {name:<14} {value:.3f}" for name, value in summary(result["errors"]).items()]
    TEXT.write_text("\n".join(lines) + "\n")


def plot(corners, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    edges = None
    done = [corner for corner in corners if corner in results]
    if done:
        low = min(results[corner]["errors"].min() for corner in done)
        high = max(results[corner]["errors"].max() for corner in done)
        edges = np.arange(np.floor(low * 10) / 10 - 0.05, high + 0.15, 0.1)
    for corner in done:
        result = results[corner]
        line, = left.plot(list(CODES), result["table"][:, 0], marker=".", label=corner)
        left.plot(model.QUOTED, [result["figures"][name] for name in QUOTES], linestyle="none", marker="x",
                  markersize=8, color=line.get_color())
        right.hist(result["errors"], bins=edges, histtype="step", linewidth=1.5, label=corner)
    left.axhline(measure.CENTRE / 1e6, color="0.3", linestyle="--", linewidth=1)
    left.set_xlabel("code")
    left.set_ylabel("centre (MHz)")
    left.set_title("model against code, transistors x")
    right.axvline(-LIMIT_PCT, color="0.3", linestyle=":", linewidth=1)
    right.axvline(LIMIT_PCT, color="0.3", linestyle=":", linewidth=1)
    right.set_xlabel("centre error after calibration (%)")
    right.set_ylabel("seeds")
    right.set_title(f"model: calibrated centre error, {len(SEEDS)} seeds")
    for axis, place in ((left, "upper right"), (right, "upper left")):
        axis.grid(True, color="0.85")
        if done:
            axis.legend(fontsize=8, loc=place)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=72)
    plt.close(figure)


def main(corners):
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown:
        sys.exit(f"error: give one or more of the corners {' '.join(CORNERS)}, not {' '.join(unknown) or 'none'}")
    missing = [tool for tool in ("signoff", "iverilog", "vvp") if not shutil.which(tool)]
    if missing:
        sys.exit(f"error: {', '.join(missing)} not on PATH")

    BUILD.mkdir(parents=True, exist_ok=True)
    results, failures = {}, {}
    for corner in corners:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            results[corner] = sweep(corner)
        except (SweepError, spice.SimulationError, OSError) as error:
            failures[corner] = str(error).replace("\n", " ")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        if corner in results:
            figures = summary(results[corner]["errors"])
            print(f"{corner}: codes {results[corner]['codes'].min()} to {results[corner]['codes'].max()}, "
                  f"centre error mean {figures['mean_pct']:.3f}% sigma {figures['sigma_pct']:.3f}% "
                  f"worst {figures['worst_abs_pct']:.3f}%, {figures['within_4pct']:.1f}% within {LIMIT_PCT:g}%, "
                  f"{seconds:.0f} cpu s", flush=True)
        else:
            print(f"{corner}: failed: {failures[corner]} ({seconds:.0f} cpu s)", flush=True)

    plot(corners, results)
    try:
        report(corners, results, failures)
    except (SweepError, OSError, ValueError) as error:
        sys.exit(f"error: {TEXT.relative_to(ROOT)} not written: {error}")
    print(f"wrote {TEXT.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    if failures:
        sys.exit(f"error: the sweep failed at {', '.join(failures)}; see {TEXT.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
