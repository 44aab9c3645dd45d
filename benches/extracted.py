"""stops a bench unless the drawn stage it simulates is the extraction: the extracted stage2 carries
wiring capacitors (Cw...) that its schematic has not, and ngspice would take a schematic included
after the netlist without a word"""
import re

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
