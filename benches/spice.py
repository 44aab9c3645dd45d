"""deck assembly and ngspice runs for the command benches, which signoff starts with the corner's
header, the cell netlist and the run folder in SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["leadr", "integrator", "stage1", "stage2", "stage3", "filter", "replica", "calibrator", "complexfilter",
          "leadr5", "integrator5", "stage5first", "stage5middle", "stage5last", "ifstage", "filter5", "complexfilter5"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open|too (few|many) parameters",
                   re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def setting():
    """run folder, header file, netlist file, corner name and vdd"""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"error: {', '.join(missing)} not set; run the bench through signoff "
                 f"(signoff sim signoff/complexfilter.toml {Path(sys.argv[0]).stem} --corner typical)")
    folder, header, netlist, name, vdd = (os.environ[name] for name in names)
    return Path(folder), Path(header), Path(netlist), name, float(vdd)


def defined(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def includes(netlist):
    """the project's levels above the cells, less those that the netlist defines, so that a drawn cell's
    extraction is the only definition of it"""
    text = Path(netlist).read_text()
    lines = [f'.include "{ROOT / "cells" / level}.spice"' for level in LEVELS if level not in defined(text)]
    if "sg13g2_buf_4" not in text:
        lines.insert(0, f'.include "{Path(os.environ["PDK_ROOT"]) / STDCELLS}"')
    return "\n".join(lines)


def inline(text):
    """project includes read in, with $ROOT resolved, as signoff does for a deck"""
    def read(match):
        return inline(Path(match.group(1).replace("$ROOT", str(ROOT))).read_text())
    return re.sub(r"(?m)^\.include\s+(\$ROOT/\S+)\s*$", read, text).replace("$ROOT", str(ROOT))


def cosim_links(text, folder):
    """ngspice lowers the case of a sim_args path, so each model file is linked into the run folder"""
    def link(match):
        place = folder / Path(match.group(2)).name
        place.unlink(missing_ok=True)
        place.symlink_to(match.group(2))
        return f'{match.group(1)}"./{place.name}"'
    return re.sub(r'(sim_args\s*=\s*\[\s*)"([^"]+)"', link, text)


def run(name, body, minutes=10, netlist=None, header=None):
    """write NAME.sp from the header, the cells (or a copy of them) and BODY, run it, and return the log"""
    folder, corner_header, cells, _, _ = setting()
    netlist = netlist or cells
    header = header or corner_header
    deck = folder / f"{name}.sp"
    text = "\n".join([f"{name}", f'.include "{header}"', f'.include "{netlist}"', includes(netlist),
                      cosim_links(inline(body), folder), ".end", ""])
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH; every bench needs ngspice 45 with XSPICE and d_cosim")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [log[:match.end()].rsplit("\n", 1)[-1] + log[match.end():].split("\n", 1)[0] for match in ERROR.finditer(log)]
    failed = [a or b for a, b in FAILED.findall(log)]
    if done.returncode or problems or failed:
        raise SimulationError(f"{name}: ngspice failed: {'; '.join((problems + failed)[:3]) or f'exit {done.returncode}'}")
    return log


def values(log):
    """name = number lines of a log"""
    found = {}
    for key, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[key.lower()] = float(number)
        except ValueError:
            pass
    return found


def require(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log has no value for {', '.join(missing)}")
    return [found[name] for name in names]


def main(work):
    """run a bench body, printing its figures; any failure exits non-zero with the reason"""
    try:
        for key, value in work().items():
            print(f"{key} = {value:.6g}")
    except RuntimeError as error:
        sys.exit(f"error: {error}")
