"""characterisation runs through signoff sim, two at a time; writes doc/results/characterisation.txt,
failures included, and exits non-zero if any run gave no figures"""
import os
import re
import statistics
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/complexfilter.toml"
OUT = "build/characterise"
RECORD = ROOT / "doc" / "results" / "characterisation.txt"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
WORKERS = 2
NUMBER = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


@dataclass
class Job:
    bench: str
    corners: list
    figures: list
    about: str
    samples: int = 0


LEGS = ["ip", "in", "qp", "qn"]
IMPEDANCES = [f"z_{leg}_{at}_{unit}" for leg in LEGS for at in ("3092", "4092", "5092") for unit in ("kohm", "deg")]

JOBS = [
    Job("noise", CORNERS, ["code_found", "output_noise_uvrms", "output_noise_nv_rthz", "input_noise_nv_rthz",
                           "passband_gain_db", "rppd_noise_ratio"],
        "Noise at the code found, an estimate from .noise over 3.092 to 5.092 MHz at the I output, stage2 extracted. "
        "The input-referred density is the output density at 4.092 MHz over the passband gain |H(+f)| of the same "
        "operating point, referred to the differential I input, and counts the 1 kOhm source legs. rppd_noise_ratio "
        "is one rppd resistor's noise over 4kTR at the corner."),
    Job("noise5", CORNERS, ["code_found", "output_noise_uvrms", "output_noise_nv_rthz", "input_noise_nv_rthz",
                            "passband_gain_db", "rppd_noise_ratio"],
        "The same for the fifth-order version at its IF gain stage's output, on its schematic."),
    Job("ports", CORNERS, ["code_found", "passband_gain_db", "group_delay_ns", "group_delay_spread_ns", *IMPEDANCES,
                           "slicer_idle_ff", "slicer_deciding_ff"],
        "Input impedance of each leg (magnitude and phase) at 3.092, 4.092 and 5.092 MHz, from the leg's source "
        "current in the positive-frequency drive at the code found: the first resistor network with its lead "
        "capacitor, seen through the virtual ground in operation. Passband gain |H(+f)| at 4.092 MHz, group delay of "
        "H(+f) at 4.092 MHz and its spread (largest less smallest) over 3.092 to 5.092 MHz, from the ac phase on a "
        "50 kHz grid. Input capacitance of one StrongARM load at 4.092 MHz with its clock low (idle, as in the "
        "ac benches) and high (deciding); the design assumes that load on each output leg with 40 fF of "
        "estimated wiring on each integrator output. Stage2 extracted."),
    Job("input_range", CORNERS, ["code_found", "vcm_v", "cm_low_v", "cm_low_at_rail", "cm_low_gain_change_db",
                                 "cm_low_vg_v", "cm_high_v", "cm_high_at_rail", "cm_high_gain_change_db",
                                 "cm_high_vg_v", "vg_at_vcm_v"],
        "Input common-mode range: all four legs moved together through their 1 kOhm sources, 50 mV steps from vcm "
        "to each rail and 10 mV steps inside the first step that fails. A level holds while |H(+f)| at 4.092 MHz "
        "stays within 0.1 dB of its value at vcm, the output common mode within 50 mV of vcm, and each differential "
        "output within 50 mV of its value at vcm. cm_low_v and cm_high_v are the last levels that hold, at_rail = 1 "
        "where the sweep reached the rail without a failure, and vg is stage1's I virtual ground there. The input "
        "resistors carry about a quarter of the conductance at that virtual ground, so a 50 mV step moves the OTA's "
        "inputs and the bank switches by about 12 mV, finer than the threshold and saturation margins that could "
        "end the range. Stage2 extracted."),
    Job("outputs", ["typical"], ["code_found", "offset_i_mv", "offset_q_mv", "cm_i_mv", "cm_q_mv", "vcm_v"],
        "DC operating point at the code found, inputs at vcm through their sources, ten mismatch samples at "
        "typical: differential offset of the I and Q outputs, and each path's output common mode against vcm. "
        "Stage2 extracted.", samples=10),
    Job("drift", ["typical", "slow_cold"], ["code_found", "centre_m20c_mhz", "centre_m20c_pct", "centre_27c_mhz",
                                           "centre_27c_pct", "centre_85c_mhz", "centre_85c_pct", "drift_ppm_per_k"],
        "The centre's drift at a held code: calibrated at the corner's own temperature (27 C at typical, -20 C at "
        "slow_cold), then the ac centre of H(+f) at -20, 27 and 85 C with the corner's process and supply; "
        "pct is the signed error against 4.092 MHz. slow_cold's 85 C point is slow_hot with slow_cold's code. "
        "Stage2 extracted."),
    Job("pins", CORNERS, ["clk_threshold_v", "clk_low_v", "clk_high_v", "rst_threshold_v", "rst_low_v", "rst_high_v",
                          "code_high_v", "code_low_v", "code_source_ma", "code_sink_ma", "code_rise_10pf_ns",
                          "code_fall_10pf_ns", "done_high_v", "done_low_v", "done_source_ma", "done_sink_ma",
                          "done_rise_10pf_ns", "done_fall_10pf_ns"],
        "Digital pins from a dc sweep of the kit cells (schematic): clk enters the routed cal_ctrl's clock root "
        "buffer sg13g2_buf_2 and rst_n an input buffer sg13g2_buf_1; threshold is the input at which the cell's "
        "output crosses vdd/2, low and high where it crosses 10 and 90 % of vdd. Code lines leave sg13g2_buf_4 and "
        "done leaves the routed block's sg13g2_buf_1: levels at a 10 uA load, the load current at which each level "
        "leaves the outer 10 % of the supply, and the edge time bound that current gives into 10 pF."),
]


@dataclass
class Run:
    bench: str
    corner: str
    sample: int = 0
    values: dict = field(default_factory=dict)
    problem: str = ""
    cpu: float = 0.0


def logs_of(folder, bench, corner, samples):
    """the bench's own output in each run folder: a command bench's stdout, or a deck's ngspice log"""
    base = folder / "spec" / bench
    places = [base / f"{corner}_sample_{sample}" for sample in range(1, samples + 1)] if samples else [base / corner]
    found = []
    for place in places:
        log = next((place / name for name in ("command.log", "run.log") if (place / name).exists()), None)
        found.append(log.read_text(errors="replace") if log else None)
    return found


def simulate(job, corner):
    folder = ROOT / OUT / job.bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, job.bench, "--corner", corner, "-j", "1", "--out", str(folder / "signoff")]
    if job.samples:
        command += ["--samples", str(job.samples)]
    with open(folder / "sim.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            return [Run(job.bench, corner, problem=f"signoff could not start: {error}")]
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = (folder / "sim.log").read_text(errors="replace").strip()
    runs = []
    for index, output in enumerate(logs_of(folder / "signoff", job.bench, corner, job.samples)):
        run = Run(job.bench, corner, index + 1 if job.samples else 0, cpu=cpu)
        values = dict(NUMBER.findall(output or ""))
        missing = [name for name in job.figures if name not in values]
        if code or output is None or missing:
            last = (text.split("\n") or ["no output"])[-1] if code or output is None else ""
            run.problem = f"signoff exit {code}: {last}" if code else last or f"no value for {', '.join(missing)}"
        else:
            run.values = {name: float(values[name]) for name in job.figures}
        runs.append(run)
    return runs


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git could not be read)"
    return f"commit {commit}" + (" with local changes" if dirty else "")


def line(run, job):
    where = f"{run.corner} sample {run.sample}" if run.sample else run.corner
    if run.problem:
        return f"{run.bench:<12} {where:<20} FAILED: {run.problem}"
    figures = "  ".join(f"{name}={run.values[name]:.5g}" for name in job.figures)
    return textwrap.fill(f"{run.bench:<12} {where:<20} {figures}", width=120, subsequent_indent=" " * 34,
                         break_long_words=False, break_on_hyphens=False)


def spread(runs, job):
    """worst magnitude, mean and sigma of each figure over the samples of one corner"""
    good = [run for run in runs if not run.problem]
    if len(good) < 2:
        return []
    lines = []
    for name in [name for name in job.figures if name.endswith("_mv")]:
        values = [run.values[name] for run in good]
        lines.append(f"{'':<12} {name:<20} worst |x| {max(map(abs, values)):.4g}  mean {statistics.mean(values):.4g}  "
                     f"sigma {statistics.stdev(values):.4g} over {len(values)} samples")
    return lines


def main(names):
    jobs = [job for job in JOBS if not names or job.bench in names]
    unknown = set(names) - {job.bench for job in JOBS}
    if unknown:
        sys.exit(f"error: no characterisation bench {', '.join(sorted(unknown))}")
    pairs = [(job, corner) for job in jobs for corner in job.corners]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda pair: simulate(*pair), pairs))

    text = [f"Written by make characterise (benches/characterise.py) at {revision()}: signoff sim {CONFIG} BENCH "
            f"--corner CORNER -j 1 for each bench and corner, with --samples 10 where samples are listed, run folders "
            f"under {OUT}/BENCH/CORNER/signoff. The third-order filter simulates stage2's extraction (capacitance only) and every other "
            "cell as a schematic with estimated wire loads; the fifth-order version is its schematic. No mismatch "
            "except in the listed samples. cpu is that of the whole signoff sim run, samples together.", ""]
    failed = 0
    for job in jobs:
        text += [f"{job.bench}: {job.about}"]
        for (paired, corner), runs in zip(pairs, results):
            if paired is not job:
                continue
            text += [line(run, job) for run in runs]
            text += spread(runs, job)
            text[-1] += f"  cpu={runs[0].cpu:.0f}s"
            failed += sum(bool(run.problem) for run in runs)
        text.append("")
    total = sum(runs[0].cpu for runs in results)
    text.append(f"{len(pairs)} signoff sim runs, {total / 60:.1f} CPU minutes; {failed} runs or samples gave no figures.")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
