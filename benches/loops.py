"""dm and cm loop gain of each of the six otas in place, the dm loop at code 31 and the cm loop at
code 0, where each is worst at every corner (doc/results/loops_codes.txt); with --order 5 of the twelve
ota5s of the fifth-order version and its if gain stage, the dm loop at code 31 and the cm loop at codes 0
and 31, and with --both-codes each mode at codes 0 and 31"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import circuit  # noqa: E402
import extracted  # noqa: E402
import probe  # noqa: E402
import spice  # noqa: E402

SCHEMATIC = ["xdut.xs1.xint_i.xota", "xdut.xs1.xint_q.xota", "xdut.xs3.xint_i.xota", "xdut.xs3.xint_q.xota"]
FIFTH = [f"xdut.xs{stage}.xint_{path}.xota" for stage in range(1, 6) for path in "iq"] + ["xdut.xif.xota_i", "xdut.xif.xota_q"]
DRAWN = {"xota_i": (("outip", "outin"), "ibi"), "xota_q": (("outqp", "outqn"), "ibq")}
MODES = {"dm": (180, (31,)), "cm": (0, (0,))}
# ota5's common-mode loop is worst at code 31 at typical, slow_cold and slow_hot and at code 0 at fast_cold
# and at 85 C (doc/results/loops_codes.txt)
MODES5 = {"dm": (180, (31,)), "cm": (0, (0, 31))}
SWEEP = "ac dec 10 100k 3g"
# the twelve ota5 loops cross unity between 10 and 170 mhz at every corner with a loop gain of at least 7 at
# 2 mhz, and every ac sweep of the larger circuit costs twice as much, so they take a shorter, coarser sweep
SWEEP5 = "ac dec 6 2meg 600meg"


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


def probed_fifth(netlist):
    """the netlist with every ota5 split at its outputs, and the probes from the first stage to the if stage"""
    text, outputs = probe.split_ota(Path(netlist).read_text(), "ota5")
    names = [f"stage{path.split('.')[1][2:]} {path[-6]}" for path in FIFTH[:10]] + ["if i", "if q"]
    return text, [probe.ota_probe(name, path, outputs) for name, path in zip(names, FIFTH)]


def work():
    folder, _, netlist, _, vdd = spice.setting()
    version = circuit.version()
    if version.drawn:
        extracted.check(netlist.read_text())
        text, probes = probed(netlist)
    else:
        text, probes = probed_fifth(netlist)
    probe_netlist = folder / "cells_probed.spice"
    probe_netlist.write_text(text)
    chosen = MODES if version.drawn else MODES5
    modes = {(mode, code): phase for mode, (phase, codes) in chosen.items()
             for code in ((0, 31) if "--both-codes" in sys.argv[1:] else codes)}
    runs = [(mode, phase, code, circuit.set_code(code, vdd)) for (mode, code), phase in modes.items()]
    bench = circuit.testbench(vdd, 0, ac=0, top=version.top)
    seeds = circuit.seeded("loops", bench, netlist=probe_netlist)
    body = "\n".join([bench, seeds, probe.control(probes, runs, SWEEP if version.drawn else SWEEP5)])
    spice.run("loops", body, minutes=25, netlist=probe_netlist)
    figures = {}
    for mode in MODES:
        results = [(probe.margin(folder / f"{mode}_{code}_{index}.txt"), index, code)
                   for (name, code) in modes if name == mode for index in range(len(probes))]
        (worst, unity), index, code = min(results)
        figures[f"{mode}_pm_deg"] = worst
        figures[f"{mode}_unity_mhz"] = unity / 1e6
        figures[f"{mode}_worst_ota"] = index + 1
        figures[f"{mode}_worst_code"] = code
        for (margin, _), index, code in results:
            figures[f"{mode}_{code}_ota{index + 1}_pm_deg"] = margin
    return figures


if __name__ == "__main__":
    spice.main(work)
