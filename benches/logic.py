import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

SOURCES = [spice.ROOT / "rtl" / "cal_ctrl.sv", spice.ROOT / "model" / "replica.sv",
           spice.ROOT / "model" / "calibration.sv"]
BENCHES = {"search": ("search_bench", ["cases", "undecided_trials", "sequence_trials", "failures"]),
           "reset": ("reset_bench", ["samples", "unknown_outputs", "failures"])}
SHOWN = 10


def folder():
    place = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "logic")
    place.mkdir(parents=True, exist_ok=True)
    return place


def simulate(place, name):
    top, names = BENCHES[name]
    image = place / f"{name}.vvp"
    image.unlink(missing_ok=True)
    source = spice.ROOT / "benches" / "logic" / f"{name}.sv"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(source)] + [str(path) for path in SOURCES],
                           capture_output=True, text=True)
    (place / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode or not image.exists():
        raise spice.SimulationError(f"iverilog could not build the {name} bench: {(build.stderr or build.stdout).strip()[:400]}")

    try:
        done = subprocess.run(["vvp", "-n", image.name], cwd=place, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"the {name} bench ran past 5 minutes")
    log = done.stdout + done.stderr
    (place / f"{name}.log").write_text(log)
    if done.returncode:
        raise spice.SimulationError(f"vvp stopped in the {name} bench (exit {done.returncode}): {log.strip()[-400:]}")

    for line in re.findall(r"(?m)^(?:failure|unknown): .*$", log)[:SHOWN]:
        print(line, file=sys.stderr)
    found = {key: int(number) for key, number in re.findall(r"(?m)^(\w+) = (\d+)$", log)}
    return dict(zip(names, spice.require(found, *names)))


def work():
    for tool in ["iverilog", "vvp"]:
        if not shutil.which(tool):
            raise spice.SimulationError(f"{tool} is not installed")
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise spice.SimulationError(f"missing {', '.join(missing)}")
    place = folder()

    search = simulate(place, "search")
    reset = simulate(place, "reset")
    # a bench whose threshold cases never toss, or whose sampler never ran, has checked nothing
    if search["undecided_trials"] == 0:
        raise spice.SimulationError("no trial ended inside the comparator's undecided band")
    if search["sequence_trials"] == 0:
        raise spice.SimulationError("the control sequence checker saw no trial")
    if reset["samples"] == 0:
        raise spice.SimulationError("the reset test took no samples")
    return {"failures": search["failures"] + reset["failures"], "unknown_outputs": reset["unknown_outputs"],
            "cases": search["cases"], "undecided_trials": search["undecided_trials"],
            "sequence_trials": search["sequence_trials"]}


if __name__ == "__main__":
    spice.main(work)
