"""doc/results/signoff.md from a sign-off run: signoff's own table of the filter's configuration, the stage2
configuration's row, and the calibrated figures of every corner and seed, read from the run folders

usage: python3 tools/signoff_record.py COMMIT PREFACE_FILE [OUT]   (default build/signoff)"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
SEED_FIGURES = ["code_found", "centre_error_pct", "ripple_db", "image_rejection_db", "gain_db"]
BENCHES = {"calibrated": "Third-order filter, stage2 extracted", "calibrated5": "Fifth-order version, schematic"}


class RecordError(RuntimeError):
    pass


def figures(log):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    missing = [name for name in SEED_FIGURES if name not in found]
    if missing:
        raise RecordError(f"{log} has no {', '.join(missing)}")
    return [float(found[name]) for name in SEED_FIGURES]


def seeds(out, bench):
    """every corner must have runs; a row held at other values (at = ...) adds folders named after the
    corner and those values, listed after the corners"""
    found = {path.name.rsplit("_sample_", 1)[0] for path in (out / "complexfilter" / "spec" / bench).glob("*_sample_*")}
    rows = []
    for corner in CORNERS + sorted(found - set(CORNERS)):
        folders = sorted((out / "complexfilter" / "spec" / bench).glob(f"{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise RecordError(f"no {bench} runs at {corner} under {out}")
        for folder in folders:
            code, centre, ripple, image, gain = figures(folder / "command.log")
            rows.append(f"| {corner} | {folder.name.rsplit('_', 1)[1]} | {code:.0f} | {centre:.4f} | {ripple:.4f} | "
                        f"{image:.2f} | {gain:.3f} |")
    return rows


def table(path):
    if not path.exists():
        raise RecordError(f"{path} is missing; run signoff first")
    return path.read_text().strip().split("\n")


def main(arguments):
    if len(arguments) not in (2, 3):
        raise RecordError(__doc__.strip())
    commit, preface = arguments[0], Path(arguments[1]).read_text().strip()
    out = Path(arguments[2]) if len(arguments) == 3 else ROOT / "build" / "signoff"
    lines = ["# Sign-off table", "",
             f"Written by tools/signoff_record.py from `signoff run` in a clean clone of commit {commit}. {preface}", ""]
    lines += table(out / "complexfilter" / "spec" / "table.md")
    lines += ["", "## Drawn stage", "", "`signoff run signoff/stage2.toml` in the same run.", ""]
    lines += table(out / "stage2" / "spec" / "table.md")
    for bench, title in BENCHES.items():
        lines += ["", f"## Calibrated response by seed: {title}", "",
                  f"Each run of the {bench} bench, from its command.log.", "",
                  "| Corner | Sample | Code found | Centre error (%) | Ripple (dB) | Image rejection (dB) | Gain (dB) |",
                  "|---|---|---|---|---|---|---|"]
        lines += seeds(out, bench)
    (ROOT / "doc" / "results" / "signoff.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, OSError) as error:
        sys.exit(f"error: {error}")
