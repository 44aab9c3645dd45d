"""dm and cm loop gain of each of the six otas in place, the dm loop at code 31 and the cm loop at
code 0, where each is worst at every corner (doc/results/loops_codes.txt)"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import circuit  # noqa: E402
import extracted  # noqa: E402
import probe  # noqa: E402
import spice  # noqa: E402

SCHEMATIC = ["xdut.xs1.xint_i.xota", "xdut.xs1.xint_q.xota", "xdut.xs3.xint_i.xota", "xdut.xs3.xint_q.xota"]
DRAWN = {"xota_i": (("outip", "outin"), "ibi"), "xota_q": (("outqp", "outqn"), "ibq")}
MODES = {"dm": (180, 31), "cm": (0, 0)}
SWEEP = "ac dec 10 100k 3g"


def probed(netlist):
    """the netlist with every ota split at its outputs, and the probes in the order of the stages"""
    text, outputs = probe.split_ota(Path(netlist).read_text())
    stage2 = re.search(r"(?ims)^\.subckt\s+stage2\s.*?^\.ends", text)
    drawn = {}
    for ota, (nets, bias) in DRAWN.items():
        if stage2 and re.search(rf"(?im)^\s*x\S*\s.*\b{ota}_xcore_xp\b", stage2.group(0)):
            text = probe.split_flat(text, "stage2", ota, nets, bias)
            drawn[ota] = probe.flat_probe(f"stage2 {ota[-1]}", "xdut.xs2", ota, nets)
        else:
            drawn[ota] = probe.ota_probe(f"stage2 {ota[-1]}", f"xdut.xs2.{ota}", outputs)
    probes = [probe.ota_probe(f"stage1 {path[-6]}", path, outputs) for path in SCHEMATIC[:2]]
    probes += [drawn["xota_i"], drawn["xota_q"]]
    probes += [probe.ota_probe(f"stage3 {path[-6]}", path, outputs) for path in SCHEMATIC[2:]]
    return text, probes


def work():
    folder, _, netlist, _, vdd = spice.setting()
    extracted.check(netlist.read_text())
    text, probes = probed(netlist)
    probe_netlist = folder / "cells_probed.spice"
    probe_netlist.write_text(text)
    runs = [(mode, phase, code, circuit.set_code(code, vdd)) for mode, (phase, code) in MODES.items()]
    seeds = circuit.seeded("loops", circuit.testbench(vdd, 0, ac=0), netlist=probe_netlist)
    body = "\n".join([circuit.testbench(vdd, 0, ac=0), seeds, probe.control(probes, runs, SWEEP)])
    spice.run("loops", body, minutes=25, netlist=probe_netlist)
    figures = {}
    for mode, (_, code) in MODES.items():
        results = [(probe.margin(folder / f"{mode}_{code}_{index}.txt"), index) for index in range(len(probes))]
        (worst, unity), index = min(results)
        figures[f"{mode}_pm_deg"] = worst
        figures[f"{mode}_unity_mhz"] = unity / 1e6
        figures[f"{mode}_worst_ota"] = index + 1
    return figures


if __name__ == "__main__":
    spice.main(work)
