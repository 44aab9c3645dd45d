"""stops a bench unless the drawn stage it simulates is the extraction: the extracted stage2 carries
wiring capacitors (Cw...) that its schematic has not, and ngspice would take a schematic included
after the netlist without a word

usage as a deck's post: python3 benches/extracted.py (reads the run folder's netlist)"""
import os
import re
import sys
from pathlib import Path

DRAWN = "stage2"


class NotExtracted(RuntimeError):
    pass


def check(text):
    """the wiring capacitance of the drawn stage in TEXT, in fF; raises NotExtracted without it"""
    blocks = re.findall(rf"(?ims)^\.subckt\s+{DRAWN}\s.*?^\.ends\b", text)
    if not blocks:
        raise NotExtracted(f"the netlist defines no {DRAWN}, so the drawn stage is not simulated")
    if len(blocks) > 1:
        raise NotExtracted(f"the netlist defines {DRAWN} {len(blocks)} times")
    wiring = [float(value) for value in re.findall(r"(?im)^cw\S*\s+\S+\s+\S+\s+(\S+)", blocks[0])]
    if not wiring:
        raise NotExtracted(f"{DRAWN} in the netlist has no wiring capacitors, so it is the schematic, not the extraction")
    return sum(wiring) * 1e15


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = folder / "cells.spice"
    try:
        deck = next(folder.glob("*.sp")).read_text()
        netlist_text = netlist.read_text() if netlist.exists() else ""
        total = check(deck + "\n" + netlist_text)
    except (StopIteration, OSError) as error:
        sys.exit(f"error: the run folder {folder} holds no deck and netlist to check ({error})")
    except NotExtracted as error:
        sys.exit(f"error: {error}")
    print(f"stage2_wiring_ff = {total:.6g}")


if __name__ == "__main__":
    main()
