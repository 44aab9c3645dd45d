"""dm and cm loop gain of each of the six otas in place (tian's injection), the dm loop at code 31
and the cm loop at code 0, where each is worst at every corner

every ota of a copy of the cell netlist gets a zero-volt probe and a zero-amp source between its
core and its output pins, where the common-mode sense and the filter take the signal, so both the
differential loop and the common-mode feedback loop pass through the probe;
a probe with no ac drive is a short, so one run holds all six and drives one at a time
"""
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import circuit  # noqa: E402
import spice  # noqa: E402

OTAS = ["xdut.xs1.xint_i.xota", "xdut.xs1.xint_q.xota", "xdut.xs2.xota_i", "xdut.xs2.xota_q", "xdut.xs3.xint_i.xota",
        "xdut.xs3.xint_q.xota"]
SENSE = "ota_sense"
MODES = {"dm": (180, 31), "cm": (0, 0)}
SWEEP = "ac dec 10 100k 3g"


def probed(netlist):
    """the ota subcircuit with its output devices moved behind the probes"""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+ota\s+(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise spice.SimulationError("the cell netlist holds no ota subcircuit")
    lines = match.group(0).split("\n")
    ports = lines[0].split()[2:]
    outp, outn = ports[2], ports[3]
    body, moved = [], 0
    lines[1:-1] = [re.split(r"\s+\$\s|;", line)[0] for line in lines[1:-1]]
    positional = [[word for word in line.split() if "=" not in word] for line in lines[1:-1]]
    if not any(words and words[-1].lower() == SENSE for words in positional):
        raise spice.SimulationError(f"the ota holds no {SENSE} instance to keep outside the probe")
    for line, named in zip(lines[1:-1], positional):
        words = line.split()
        if words and words[0][0] not in "*.+$" and named[-1].lower() != SENSE:
            rename = {outp.lower(): f"{outp}_drive", outn.lower(): f"{outn}_drive"}
            renamed = " ".join([words[0]] + [rename.get(word.lower(), word) for word in words[1:]])
            moved += renamed != line.strip()
            line = renamed
        body.append(line)
    probes = [f"vprobep {outp}_drive {outp} dc 0 ac 0", f"iprobep 0 {outp}_drive dc 0 ac 0",
              f"vproben {outn}_drive {outn} dc 0 ac 0", f"iproben 0 {outn}_drive dc 0 ac 0"]
    changed = "\n".join([lines[0], *body, *probes, lines[-1]])
    if not moved:
        raise spice.SimulationError("no output device of the ota was found to put behind the probe")
    return text.replace(match.group(0), changed), outp, outn


def control(vdd, outp, outn):
    """two ac runs for each ota and mode; ngspice names the plots ac1, ac2 and so on"""
    saved = [f"v({ota}.{out}_drive) v.{ota}.{probe}#branch" for ota in OTAS for out, probe in ((outp, "vprobep"), (outn, "vproben"))]
    lines, count = [".control", "save " + " ".join(saved), "set wr_singlescale", "set wr_vecnames"], 0
    for mode, (phase, code) in MODES.items():
        lines.append(circuit.set_code(code, vdd))
        for index, ota in enumerate(OTAS):
            sign = "-" if phase else "+"
            vx = f"(v({ota}.{outp}_drive) {sign} v({ota}.{outn}_drive))/2"
            ix = f"(i(v.{ota}.vprobep) {sign} i(v.{ota}.vproben))/2"
            quiet = [f"alter {kind}.{ota}.{name} acmag=0" for kind, name in
                     (("v", "vprobep"), ("v", "vproben"), ("i", "iprobep"), ("i", "iproben"))]
            lines += [f"alter v.{ota}.vprobep acmag=1", f"alter v.{ota}.vproben acmag=1", f"alter v.{ota}.vproben acphase={phase}",
                      SWEEP, f"let vx1 = {vx}", f"let ix1 = {ix}"]
            count += 1
            first = f"ac{count}"
            lines += quiet + [f"alter i.{ota}.iprobep acmag=1", f"alter i.{ota}.iproben acmag=1", f"alter i.{ota}.iproben acphase={phase}",
                              SWEEP, f"let vx2 = {vx}", f"let ix2 = {ix}",
                              f"let t = -1/(1 - 1/(2*({first}.ix1*vx2 - {first}.vx1*ix2) + {first}.vx1 + ix2))",
                              "let gain = mag(t)", "let phase = cph(t)*180/pi",
                              f"wrdata {mode}_{code}_{index}.txt gain phase"] + quiet
            count += 1
    return "\n".join(lines + [".endc"])


def margin(path):
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 3:
        raise spice.SimulationError(f"{path.name} holds no loop gain")
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 2]
    above = numpy.nonzero(gain >= 1)[0]
    if gain[0] < 1 or len(above) == len(gain):
        raise spice.SimulationError(f"{path.name}: the loop gain does not cross unity inside the sweep")
    cross = numpy.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0][0]
    share = numpy.log(gain[cross]) / (numpy.log(gain[cross]) - numpy.log(gain[cross + 1]))
    phase_at = phase[cross] + share * (phase[cross + 1] - phase[cross])
    return 180 + phase_at - 360 * round(phase[0] / 360), frequency[cross] * (frequency[cross + 1] / frequency[cross]) ** share


def work():
    folder, _, netlist, _, vdd = spice.setting()
    text, outp, outn = probed(netlist)
    probe_netlist = folder / "cells_probed.spice"
    probe_netlist.write_text(text)
    seeds = circuit.seeded("loops", circuit.testbench(vdd, 0, ac=0), netlist=probe_netlist)
    body = "\n".join([circuit.testbench(vdd, 0, ac=0), seeds, control(vdd, outp, outn)])
    spice.run("loops", body, minutes=25, netlist=probe_netlist)
    figures = {}
    for mode, (_, code) in MODES.items():
        results = [(margin(folder / f"{mode}_{code}_{index}.txt"), index) for index in range(len(OTAS))]
        (worst, unity), index = min(results)
        figures[f"{mode}_pm_deg"] = worst
        figures[f"{mode}_unity_mhz"] = unity / 1e6
        figures[f"{mode}_worst_ota"] = index + 1
    return figures


if __name__ == "__main__":
    spice.main(work)
