"""run a plain deck at a corner: python3 tools/run_deck.py DECK CORNER FOLDER [SEED]

the deck keeps its title line and .include lines relative to the project root ($ROOT is replaced);
the corner's model lines go in after the title, and ngspice runs in FOLDER with one thread
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner

ROOT = Path(__file__).resolve().parent.parent


def run(deck, name, folder, seed=None, timeout=1800):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner.spiceinit(folder)
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = [lines[0], corner.header(name, seed)] + lines[1:]
    target = folder / f"run_{Path(deck).stem}.sp"
    target.write_text("\n".join(body))
    try:
        result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        sys.exit(f"error: {deck} at {name} ran past {timeout} s")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__.split("\n")[0])
    code, log = run(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else None)
    print(log)
    sys.exit(code)
