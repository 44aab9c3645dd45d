"""dm and cm loop phase margin of the drawn stage's two otas at codes 0 and 31, on its extraction

the stage runs alone as a damped complex integrator: its b inputs are tied back from its own outputs,
its a inputs sit at vcm, and each output carries the input networks that stage1 and stage3 present"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import circuit  # noqa: E402
import extracted  # noqa: E402
import probe  # noqa: E402
import spice  # noqa: E402

OTAS = {"xota_i": (("outip", "outin"), "ibi"), "xota_q": (("outqp", "outqn"), "ibq")}
RUNS = [("dm", 180, 0), ("dm", 180, 31), ("cm", 0, 0), ("cm", 0, 31)]
SWEEP = "ac dec 10 100k 3g"
OUTPUTS = ["outip", "outin", "outqp", "outqn"]


def testbench(vdd):
    lines = [f"vdd vdd 0 {vdd}", f"vcm vcm 0 {0.29 * vdd}", "iibi ibi 0 dc 10u", "iibq ibq 0 dc 10u",
             circuit.code_sources(0, vdd),
             "xdut vcm vcm vcm vcm outip outin outqp outqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd 0 stage2"]

    # stage1's x2 inputs and stage3's x2 inputs, their virtual grounds held at vcm
    for output in OUTPUTS:
        lines.append(f"xload1{output} {output} vcm 0 leadr r={{r1}} eps={{eps1}}")
        lines.append(f"xload3{output} {output} vcm 0 leadr r={{r1}} eps={{eps3}}")
    return "\n".join(lines)


def work():
    folder, _, netlist, _, vdd = spice.setting()
    text = Path(netlist).read_text()
    extracted.check(text)
    probes = []
    for ota, (outputs, bias) in OTAS.items():
        text = probe.split_flat(text, "stage2", ota, outputs, bias)
        probes.append(probe.flat_probe(ota, "xdut", ota, outputs))
    probe_netlist = folder / "cells_probed.spice"
    probe_netlist.write_text(text)

    runs = [(mode, phase, code, circuit.set_code(code, vdd)) for mode, phase, code in RUNS]
    seeds = circuit.seeded("stage", testbench(vdd), netlist=probe_netlist)
    spice.run("stage", "\n".join([testbench(vdd), seeds, probe.control(probes, runs, SWEEP)]), netlist=probe_netlist)

    figures = {}
    for mode in ("dm", "cm"):
        results = [(probe.margin(folder / f"{mode}_{code}_{index}.txt"), code, index)
                   for run, _, code in RUNS if run == mode for index in range(len(probes))]
        (worst, unity), code, index = min(results)
        figures[f"{mode}_pm_deg"] = worst
        figures[f"{mode}_unity_mhz"] = unity / 1e6
        figures[f"{mode}_worst_code"] = code
        figures[f"{mode}_worst_ota"] = index + 1
    figures["pm_deg"] = min(figures["dm_pm_deg"], figures["cm_pm_deg"])
    return figures


if __name__ == "__main__":
    spice.main(work)
