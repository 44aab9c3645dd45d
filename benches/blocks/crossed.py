"""each block's shortest bench once at the crossings of benches/blocks/crossed.toml; writes doc/results/crossed.txt,
failures included"""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402

CONFIG = "benches/blocks/crossed.toml"

# longest first, so that three workers finish together
BENCHES = ["calibrated_search", "startup", "strongarm_offset", "replica_ramp", "ota5_integrator", "ota_integrator",
           "ota5_open", "ota_open", "capbank_codes"]

# the figure, its bounds and where they come from; None is an open side
BUDGETS = [
    ("ota_open", "a0_db", 55, None, "OTA budget, A0"),
    ("ota_open", "pm_deg", 55, None, "OTA budget, phase margin at every corner"),
    ("ota_open", "idd_ma", None, 0.50, "OTA budget, current with CMFB"),
    ("ota_integrator", "gbw_eff_ratio", 0.8, 1.35, "OTA budget, GBW_eff over its typical value"),
    ("ota_integrator", "dm_pm_deg", 55, None, "OTA budget, DM phase margin in place"),
    ("ota_integrator", "cm_pm_deg", 55, None, "OTA budget, CM phase margin in place"),
    ("ota_integrator", "hd3_dbc", None, -50, "OTA budget, HD3 at 200 mV per output"),
    ("ota5_open", "a0_db", 55, None, "ota5 budget, A0"),
    ("ota5_integrator", "dm_pm_deg", 55, None, "ota5 budget, DM phase margin in place"),
    ("ota5_integrator", "cm_pm_deg", 55, None, "ota5 budget, CM phase margin in place"),
    ("ota5_integrator", "lag_over_lead", None, None, "ota5 gain-bandwidth over the leads' corner, recorded"),
    ("capbank_codes", "lsb_max_pct", None, 2.1, "bank budget, LSB at most 2.1% of C"),
    ("capbank_codes", "switch_loss_pct", None, 1.0, "bank budget, switch loss at 5.4 MHz"),
    ("replica_ramp", "code_found", 1, 30, "code found inside the bank's ends"),
    ("replica_ramp", "monotonic", 1, 1, "ramp time rising with code"),
    ("strongarm_offset", "rc_error_pct", -0.8, 0.8, "comparator budget, RC error"),
    ("strongarm_offset", "decision_worst_ns", None, 20, "comparator budget, decision time"),
    ("startup", "settle_us", None, 3.0, "row startup"),
    ("calibrated_search", "code_found", 1, 30, "code found inside the bank's ends"),
    ("calibrated_search", "ripple_db", None, 1.0, "row ripple"),
    ("calibrated_search", "centre_error_pct", None, 4.0, "row centre_error"),
    ("calibrated_search", "image_rejection_db", 30, None, "row image_rejection"),
    ("calibrated_search", "attenuation_db", 35, None, "row attenuation_12m"),
]


def crossings():
    table = tomllib.loads((run.ROOT / CONFIG).read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def value(runs, bench, figure, corner, reference):
    found = next(one for one in runs if one.bench == bench and one.corner == corner)
    if found.problem:
        return None
    if figure == "gbw_eff_ratio":
        if reference is None or reference.problem:
            return None
        return float(found.values["gbw_eff_mhz"]) / float(reference.values["gbw_eff_mhz"])
    return float(found.values[figure].split("..")[0])


def main():
    corners = crossings()
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    *runs, reference = run.simulate_all(CONFIG, jobs + [("ota_integrator", "typical")], "build/crossed", ["--samples", "0"])

    lines = [f"Written by make crossed: signoff sim {CONFIG} BENCH --corner CROSSING --samples 0, one run a bench and "
             "crossing, with nominal models (no mismatch draw, calibrated included): the block benches on their "
             "schematics, the calibrated and start-up benches on the filter with stage2 extracted. "
             "The crossings lie outside the locked corners and outside sign-off. CPU time is that of the whole "
             "signoff sim run.", "", "crossing             process  vdd   temp  res, cap, hbt"]
    for name, corner in corners.items():
        passives = ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        lines.append(f"{name:<20} {corner['process']:<8} {corner['vdd']:<5} {corner['temp']:<5} {passives}")

    lines += ["", "runs"]
    for one in [*runs, reference]:
        lines.append(f"{one.bench:<17} {one.corner:<20} {'FAILED: ' + one.problem if one.problem else one.figures()}"
                     f"  cpu={one.cpu:.0f}s")
    signoff_rows = [f"{one.bench} {one.corner}: {row}" for one in runs for row in one.rows]
    if signoff_rows:
        lines += ["", "rows judged by signoff sim at the crossing", *signoff_rows]

    lines += ["", "budgets (* outside, - no value)", f"{'figure':<32} {'bounds':<14} " + " ".join(f"{name:>19}" for name in corners)]
    outside = 0
    for bench, figure, low, high, source in BUDGETS:
        bounds = f"{'' if low is None else low}..{'' if high is None else high}"
        cells = []
        for corner in corners:
            number = value(runs, bench, figure, corner, reference)
            if number is None:
                cells.append(f"{'-':>19}")
                outside += 1
                continue
            missed = low is not None and number < low or high is not None and number > high
            outside += missed
            cells.append(f"{number:>18.4g}{'*' if missed else ' '}")
        lines.append(f"{bench + '.' + figure:<32} {bounds:<14} " + " ".join(cells) + f"  {source}")
    lines.append(f"gbw_eff_ratio is taken against ota_integrator at typical, "
                 f"{reference.values.get('gbw_eff_mhz', 'no value')} MHz in the run above.")

    text = "\n".join(lines) + "\n"
    (run.ROOT / "doc" / "results" / "crossed.txt").write_text(text)
    print(text, end="")
    failed = sum(bool(one.problem) for one in [*runs, reference])
    print(f"{len(runs) + 1 - failed} runs gave their figures, {failed} failed, {outside} budget entries outside or without value")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
