import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_missing_ngspice_stops_a_bench_with_one_line(tmp_path):
    (tmp_path / "bin").mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {
        "PATH": str(tmp_path / "bin"),
        "PDK_ROOT": os.environ.get("PDK_ROOT", str(tmp_path)),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_CORNER": "typical",
        "SIGNOFF_VDD": "1.2",
    }
    script = "import spice; spice.main(lambda: {'x': float(len(spice.run('probe', '* nothing')))})"
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT / "benches", env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert "ngspice is not on PATH" in lines[0]
    assert "Traceback" not in done.stderr
