import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "results" / "logic_slips.txt"
SLIPS = ["logic_b0_kept_on_low", "logic_one_discharge_cycle", "logic_no_settle_cycles", "logic_rep_en_in_reset"]
COPIED = ["rtl", "model", "benches/logic", "benches/logic.py", "benches/spice.py"]
FIGURES = ["failures", "unknown_outputs", "cases", "undecided_trials", "sequence_trials"]
SHOWN = 3
WIDTH = 110

# why the replica model alone cannot see a slip, from the replica cell's own transient at slow_cold (schematic)
UNSEEN = {
    "logic_one_discharge_cycle": "Through the replica model alone this slip puts no code outside the expected "
                                 "ones. The discharge switch empties the ramp node with a 5.7 ns time constant at "
                                 "code 31, so a single 61 ns cycle leaves 2e-5 of the previous ramp's end (under "
                                 "30 uV even from 1.32 V), far inside the comparator's 1 mV coin-toss band. It is "
                                 "left to the control sequence check, which expects a discharge of at least 2 "
                                 "cycles.",
    "logic_no_settle_cycles": "Through the replica model alone this slip puts no code outside the expected ones. "
                              "The first strobe still comes 18 cycles (1.1 us) after rep_en rises, about 25 time "
                              "constants of the threshold divider (44 ns), so vth has settled before any trial is "
                              "decided. It is left to the control sequence check, which expects rep_en high for 4 "
                              "cycles before the first discharge.",
}


class SlipError(RuntimeError):
    pass


def copy_sources(place):
    for name in COPIED:
        source = ROOT / name
        if not source.exists():
            raise SlipError(f"missing {name}")
        target = place / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)


def apply(place, patch):
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=place, capture_output=True, text=True)
    if done.returncode:
        raise SlipError(f"{patch.name} no longer applies: {(done.stdout + done.stderr).strip()[:400]}")


def description(patch):
    lines = []
    for line in patch.read_text().splitlines():
        if not line.strip() or line.startswith("diff "):
            break
        lines.append(line.strip())
    text = " ".join(lines)
    if not text.startswith("deliberate test bug"):
        raise SlipError(f"{patch.name} does not begin by saying it is a deliberate test bug")
    return text.removeprefix("deliberate test bug:").strip()


# the logic bench on a copy of the sources, exactly as signoff runs it
def run_bench(place):
    environment = dict(os.environ, SIGNOFF_DIR=str(place / "build" / "logic"))
    try:
        done = subprocess.run([sys.executable, "benches/logic.py"], cwd=place, env=environment,
                              capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SlipError("the logic bench ran past 10 minutes")
    if done.returncode:
        raise SlipError(f"the logic bench could not run: {(done.stderr or done.stdout).strip()[-400:]}")

    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SlipError(f"the logic bench printed no {', '.join(missing)}")
    figures = {name: int(found[name]) for name in FIGURES}
    shown = re.findall(r"(?m)^(?:failure|unknown): .*$", done.stderr)[:SHOWN]
    return figures, shown


def trial(patch=None):
    with tempfile.TemporaryDirectory(prefix="logic_slip_") as folder:
        place = Path(folder)
        copy_sources(place)
        if patch:
            apply(place, patch)
        return run_bench(place)


def main():
    for tool in ["patch", "iverilog", "vvp"]:
        if not shutil.which(tool):
            sys.exit(f"error: {tool} is not installed")

    try:
        product, _ = trial()
        if product["failures"] or product["unknown_outputs"]:
            raise SlipError(f"the product itself fails the logic bench: {product}")

        results = []
        for name in SLIPS:
            patch = ROOT / "tests" / "faults" / f"{name}.patch"
            if not patch.exists():
                raise SlipError(f"missing {patch.relative_to(ROOT)}")
            what = description(patch)
            figures, shown = trial(patch)
            print(f"{name}: failures = {figures['failures']}, unknown_outputs = {figures['unknown_outputs']}")
            results.append((name, what, figures, shown))
    except SlipError as error:
        sys.exit(f"error: {error}")

    lines = ["Generated by benches/logic_slips.py (make logic-slips). Each slip is a patch of tests/faults applied",
             "to a copy of rtl/cal_ctrl.sv, and the logic bench (the search bench and the reset test, Icarus around",
             "model/replica.sv) runs on that copy.",
             "",
             f"product: failures {product['failures']}, unknown outputs {product['unknown_outputs']}, "
             f"cases {product['cases']}, undecided trials {product['undecided_trials']}, "
             f"trials in the sequence check {product['sequence_trials']}",
             "",
             f"{'slip':<28}{'failures':>10}{'unknown outputs':>17}  verdict"]
    for name, _, figures, _ in results:
        caught = figures["failures"] or figures["unknown_outputs"]
        lines.append(f"{name:<28}{figures['failures']:>10}{figures['unknown_outputs']:>17}  "
                     f"{'caught' if caught else 'missed'}")

    for name, what, figures, shown in results:
        lines += [""] + textwrap.wrap(f"{name}: {what}", WIDTH, subsequent_indent="  ")
        if figures["failures"] or figures["unknown_outputs"]:
            lines += [f"  {line}" for line in shown]
        else:
            lines.append("  missed: the logic bench gives no failure and no unknown output with this slip in place.")
        if name in UNSEEN:
            lines += textwrap.wrap(UNSEEN[name], WIDTH, initial_indent="  ", subsequent_indent="  ")

    RECORD.write_text("\n".join(lines) + "\n")
    print(f"written {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
