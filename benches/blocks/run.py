"""every block bench at each corner named, in parallel; writes doc/results/blocks.txt, failures included"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_deck  # noqa: E402

VALUE = re.compile(r"(?m)^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURE = re.compile(r"_(ns|us|mv|pct|pf|db|dbc|mhz|deg|ma)$|^(code|code_found|recovered)$")


def one(deck, corner):
    folder = ROOT / "build" / "blocks" / deck.stem / corner
    try:
        code, log = run_deck.run(deck, corner, folder)
    except SystemExit as error:
        return deck.stem, corner, [], str(error)
    problem = None if code == 0 else f"ngspice exit {code}"
    problem = problem or next((line.strip() for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)), None)
    return deck.stem, corner, [(name, value) for name, value in VALUE.findall(log) if FIGURE.search(name)], problem


def main(corners):
    decks = sorted(path for path in (ROOT / "benches" / "blocks").glob("*.sp"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: one(*job), [(deck, corner) for deck in decks for corner in corners]))
    lines, failed = [], 0
    for deck, corner, values, problem in results:
        figures = "  ".join(f"{name}={float(value):.4g}" for name, value in values)
        lines.append(f"{deck:<22} {corner:<10} {'FAILED: ' + problem if problem else figures}")
        failed += bool(problem)
    text = "\n".join(lines) + "\n"
    (ROOT / "doc" / "results").mkdir(parents=True, exist_ok=True)
    (ROOT / "doc" / "results" / "blocks.txt").write_text(text)
    print(text, end="")
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["typical"]))
