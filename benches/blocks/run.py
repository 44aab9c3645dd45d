"""block benches through signoff sim, one run a bench and corner; writes doc/results/blocks.txt, failures included"""
import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/complexfilter.toml"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
WORKERS = 3

# figures kept in the results; a run that misses one of them counts as failed
FIGURES = {
    "ota_open": ["idd_ma", "a0_db", "gbw_mhz", "pm_deg"],
    "ota_integrator": ["gbw_eff_mhz", "dm_pm_deg", "cm_pm_deg", "hd3_dbc", "swing_mv"],
    "ota_startup": ["error_mv", "recovered"],
    "ota5_open": ["idd_ma", "a0_db", "gbw_mhz", "pm_deg"],
    "ota5_integrator": ["gbw_eff_mhz", "gbw_lag_mhz", "lead_mhz", "lag_over_lead", "dm_pm_deg", "cm_pm_deg", "hd3_dbc",
                        "swing_mv"],
    "ota5_startup": ["error_mv", "recovered"],
    "bias_mirrors": ["error_pct", "drain_gap_mv", "iref_v", "ibias_v", "drain_v"],
    "bias5_mirrors": ["error_pct", "drain_gap_mv", "iref_v", "ibias_v", "drain_v"],
    "capbank_codes": ["c_code0_pf", "c_code1_pf", "c_code13_pf", "c_code30_pf", "c_code31_pf", "c_code0_ratio",
                      "c_code31_ratio", "lsb_pct", "lsb_max_pct", "switch_loss_pct"],
    "replica_ramp": ["t_cross_code0_ns", "t_cross_code1_ns", "t_cross_code13_ns", "t_cross_code31_ns", "lsb_step_ns",
                     "lsb_pct", "step_ratio_code0_1", "monotonic", "crossing_code", "code_found", "cmp_found", "cmp_next"],
    "strongarm_offset": ["code", "offset_mv", "rc_error_pct", "decision_worst_ns", "decision_1mv_ns"],
    "cosim_smoke": ["code_found", "done_us"],
    "startup": ["settle_us", "startup_error_mv"],
    "calibrated_search": ["code_found", "code_best", "code_offset_lsb", "ripple_db", "centre_error_pct", "uncal_error_pct",
                   "image_rejection_db", "attenuation_db", "cal_done_us", "output_offset_mv"],
}


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    values: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    netlist: str = ""
    problem: str = ""
    cpu: float = 0.0

    def figures(self):
        return "  ".join(f"{name}={self.values[name]}" for name in FIGURES[self.bench])


def simulate(config, bench, corner, out, options=()):
    """one signoff sim run; its printed summary is the only source of figures"""
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder / "signoff"), *options]
    run = Run(bench, corner)
    with open(folder / "sim.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            run.problem = f"signoff could not start: {error}"
            return run
        _, status, usage = os.wait4(process.pid, 0)
    run.cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "sim.log").read_text(errors="replace")
    summaries = [line.split(": ", 1)[1] for line in text.split("\n") if re.match(rf"{re.escape(bench)} {re.escape(corner)}\b.*: ", line)]
    run.rows = [line for line in text.split("\n") if line.startswith("row ")]
    run.netlist = next((line for line in text.split("\n") if line.startswith("Not a sign-off.")), "")
    code = os.waitstatus_to_exitcode(status)
    if len(summaries) != 1 or code and not run.rows:
        last = summaries[0] if summaries else (text.strip().split("\n") or ["no output"])[-1]
        run.problem = f"signoff exit {code}: {last}"
        return run
    for word in summaries[0].split(", "):
        name, _, value = word.partition("=")
        run.values[name.strip()] = value.strip()
    missing = [name for name in FIGURES[bench] if name not in run.values or run.values[name] == "none"]
    if missing:
        run.problem = f"no value for {', '.join(missing)}: {summaries[0][:200]}"
    return run


def simulate_all(config, jobs, out, options=()):
    """jobs are (bench, corner) pairs, run three at a time"""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: simulate(config, *job, f"{out}/{job[0]}/{job[1]}", options), jobs))


def main(corners):
    benches = [name for name in FIGURES if (ROOT / "benches" / "blocks" / f"{name}.sp").exists()] + ["calibrated_search"]
    runs = simulate_all(CONFIG, [(bench, corner) for bench in benches for corner in corners], "build/blocks")
    lines = [f"Written by make blocks: signoff sim {CONFIG} BENCH --corner CORNER for each block bench and corner, "
             "no mismatch: the block benches on their schematics, calibrated_search on the filter with stage2 "
             "extracted. CPU time is that of the whole signoff sim run."]
    for run in runs:
        lines.append(f"{run.bench:<17} {run.corner:<10} {'FAILED: ' + run.problem if run.problem else run.figures()}"
                     f"  cpu={run.cpu:.0f}s")
    text = "\n".join(lines) + "\n"
    (ROOT / "doc" / "results").mkdir(parents=True, exist_ok=True)
    (ROOT / "doc" / "results" / "blocks.txt").write_text(text)
    print(text, end="")
    failed = sum(bool(run.problem) for run in runs)
    print(f"{len(runs) - failed} runs gave their figures, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or CORNERS))
