"""loop gain of an ota in place by tian's injection: a zero-volt probe and a zero-amp source between
the ota's output devices and its output net, where the common-mode sense and the filter take the
signal, so both the differential loop and the common-mode feedback loop pass through the probe;
a probe with no ac drive is a short, so one deck holds every probe and drives one at a time"""
import re
from dataclasses import dataclass

import numpy

import spice

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Probe:
    name: str
    prefix: str
    voltage: tuple
    current: tuple
    drive: tuple


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise spice.SimulationError(f"the netlist holds no {name} subcircuit")
    return match


def split_ota(text, name="ota"):
    """the NAME subcircuit with its output devices moved behind probes vprobep, vproben, iprobep, iproben;
    its output sense is the instance of NAME_sense"""
    sense = f"{name}_sense"
    match = subcircuit(text, name)
    lines = match.group(0).split("\n")
    outp, outn = lines[0].split()[4:6]
    lines[1:-1] = [re.split(r"\s+\$\s|;", line)[0] for line in lines[1:-1]]
    positional = [[word for word in line.split() if "=" not in word] for line in lines[1:-1]]
    if not any(words and words[-1].lower() == sense for words in positional):
        raise spice.SimulationError(f"{name} holds no {sense} instance to keep outside the probe")
    body, moved = [], 0
    rename = {outp.lower(): f"{outp}_drive", outn.lower(): f"{outn}_drive"}
    for line, named in zip(lines[1:-1], positional):
        words = line.split()
        if words and words[0][0] not in "*.+$" and named[-1].lower() != sense:
            renamed = " ".join([words[0]] + [rename.get(word.lower(), word) for word in words[1:]])
            moved += renamed != line.strip()
            line = renamed
        body.append(line)
    if not moved:
        raise spice.SimulationError(f"no output device of {name} was found to put behind the probe")
    probes = [f"vprobep {outp}_drive {outp} dc 0 ac 0", f"iprobep 0 {outp}_drive dc 0 ac 0",
              f"vproben {outn}_drive {outn} dc 0 ac 0", f"iproben 0 {outn}_drive dc 0 ac 0"]
    changed = "\n".join([lines[0], *body, *probes, lines[-1]])
    return text.replace(match.group(0), changed), (outp, outn)


def ota_probe(name, path, outputs):
    """the probe of one instance of the split ota subcircuit"""
    outp, outn = outputs
    return Probe(name, path, (f"v.{path}.vprobep", f"v.{path}.vproben"), (f"i.{path}.iprobep", f"i.{path}.iproben"),
                 (f"{path}.{outp}_drive", f"{path}.{outn}_drive"))


def split_flat(text, cell, ota, outputs, bias):
    """in the flat extraction of CELL, the output devices of the ota drawn as OTA moved behind probes:
    the driver and current source fingers on each output and the miller capacitor, found by the
    schematic net names that the extraction keeps"""
    match = subcircuit(text, cell)
    lines = match.group(0).split("\n")
    changed, moved = [lines[0]], {output: 0 for output in outputs}
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 4:
            for output, side in zip(outputs, "pn"):
                drive = f"{output}_drive"
                if words[5:6] and words[5] in MOS and output in (words[1], words[3]) and words[2] in (f"{ota}_xcore_x{side}", bias):
                    words = [words[0], *(drive if word == output else word for word in words[1:5]), *words[5:]]
                    moved[output] += 1
                elif "cap_cmim" in words[3:4] and {words[1], words[2]} == {output, f"{ota}_xcore_zero{side}"}:
                    words = [words[0], *(drive if word == output else word for word in words[1:3]), *words[3:]]
                    moved[output] += 1
            line = " ".join(words)
        changed.append(line)
    short = [output for output, count in moved.items() if count < 3]
    if short:
        raise spice.SimulationError(f"{cell}: too few output devices of {ota} were found on {', '.join(short)} ({moved})")
    tag = ota.split("_")[-1]
    for output, side in zip(outputs, "pn"):
        changed += [f"vprobe{tag}{side} {output}_drive {output} dc 0 ac 0", f"iprobe{tag}{side} 0 {output}_drive dc 0 ac 0"]
    changed.append(lines[-1])
    return text.replace(match.group(0), "\n".join(changed))


def flat_probe(name, path, ota, outputs):
    """the probe of an ota inside the flat extraction at instance PATH"""
    tag = ota.split("_")[-1]
    return Probe(name, path, (f"v.{path}.vprobe{tag}p", f"v.{path}.vprobe{tag}n"),
                 (f"i.{path}.iprobe{tag}p", f"i.{path}.iprobe{tag}n"),
                 (f"{path}.{outputs[0]}_drive", f"{path}.{outputs[1]}_drive"))


def control(probes, runs, sweep):
    """two ac runs for each probe and each (mode, phase, code lines) of RUNS, written to MODE_CODE_INDEX.txt;
    ngspice names the plots ac1, ac2 and so on"""
    saved = [f"v({node})" for probe in probes for node in probe.drive]
    saved += [f"{source}#branch" for probe in probes for source in probe.voltage]
    lines, count = [".control", "save " + " ".join(saved), "set wr_singlescale", "set wr_vecnames"], 0
    for mode, phase, code, setting in runs:
        lines.append(setting)
        for index, probe in enumerate(probes):
            sign = "-" if phase else "+"
            vx = f"(v({probe.drive[0]}) {sign} v({probe.drive[1]}))/2"
            ix = f"(i({probe.voltage[0]}) {sign} i({probe.voltage[1]}))/2"
            quiet = [f"alter {source} acmag=0" for source in (*probe.voltage, *probe.current)]
            lines += [f"alter {probe.voltage[0]} acmag=1", f"alter {probe.voltage[1]} acmag=1",
                      f"alter {probe.voltage[1]} acphase={phase}", sweep, f"let vx1 = {vx}", f"let ix1 = {ix}"]
            count += 1
            first = f"ac{count}"
            lines += quiet + [f"alter {probe.current[0]} acmag=1", f"alter {probe.current[1]} acmag=1",
                              f"alter {probe.current[1]} acphase={phase}", sweep, f"let vx2 = {vx}", f"let ix2 = {ix}",
                              f"let t = -1/(1 - 1/(2*({first}.ix1*vx2 - {first}.vx1*ix2) + {first}.vx1 + ix2))",
                              "let gain = mag(t)", "let phase = cph(t)*180/pi",
                              f"wrdata {mode}_{code}_{index}.txt gain phase"] + quiet
            count += 1
    return "\n".join(lines + [".endc"])


def margin(path):
    """phase margin and unity-gain frequency of a loop gain file"""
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
    # the unwrapped phase may start a turn away when the sweep starts near -180 degrees
    return (360 + phase_at) % 360 - 180, frequency[cross] * (frequency[cross + 1] / frequency[cross]) ** share
