"""model, temperature and supply lines for a plain ngspice deck at a corner of the locked limits"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "complexfilter.limits.toml"
CONFIG = ROOT / "signoff" / "complexfilter.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    kit = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not kit.is_dir():
        sys.exit(f"error: no ihp-sg13g2 kit under PDK_ROOT ({kit} is missing)")
    return Path(root)


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def options():
    """the simulator options that the sign-off configuration gives every run"""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def header(name, seed=None):
    table = corners()
    if name not in table:
        sys.exit(f"error: unknown corner {name}; the corners are {', '.join(table)}")
    corner = table[name]
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib",
              f".option seed={seed or 1} {options()}".rstrip(), f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: corner.py CORNER [SEED] [--spiceinit FOLDER]")
    if "--spiceinit" in sys.argv:
        spiceinit(sys.argv[sys.argv.index("--spiceinit") + 1])
    print(header(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 and sys.argv[2].isdigit() else None), end="")
