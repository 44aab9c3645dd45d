"""the filter as the ac, noise and distortion benches drive it: quadrature sources of 1 kohm per leg,
a code on the bank lines at the rails, as the code drivers hold it once calibration is done, and a
comparator on each output with its clock low

the idle calibrator is left out here: with its comparator and replica at rest the operating point of
the whole circuit needs ngspice's transient fallback at slow_cold, about a minute for every code"""
import re
import sys
from dataclasses import dataclass

import spice


@dataclass
class Version:
    top: str
    banks: int
    gain: float
    drawn: bool


# the third-order filter holds the drawn stage2; the fifth-order version with its if gain stage is schematic
VERSIONS = {3: Version("filter", 12, 1.0, True), 5: Version("filter5", 20, 4.0, False)}


def version():
    """the filter version that --order N on the command line names, the third-order one without it"""
    arguments = sys.argv[1:]
    if "--order" not in arguments:
        return VERSIONS[3]
    index = arguments.index("--order")
    try:
        return VERSIONS[int(arguments[index + 1])]
    except (IndexError, ValueError, KeyError):
        raise spice.SimulationError(f"--order takes one of {', '.join(map(str, VERSIONS))}")


LEGS = {"ip": 0, "in": 180, "qp": -90, "qn": 90}


def code_sources(code, vdd):
    return "\n".join(f"vc{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def drive(vdd, ac=0.5, tone=0.0, frequency=4.092e6):
    """sources per leg: ac magnitude and a sine of amplitude tone, both in positive-frequency phase"""
    lines = []
    for leg, phase in LEGS.items():
        sine = f" sin({0.29 * vdd:.6g} {tone:.6g} {frequency:.6g} 0 0 {phase + 90})" if tone else ""
        lines.append(f"v{leg} s{leg} 0 dc {0.29 * vdd:.6g} ac {ac} {phase}{sine}")
        lines.append(f"rs{leg} s{leg} in{leg} 1k")
    return "\n".join(lines)


def testbench(vdd, code, ac=0.5, tone=0.0, params="", top="filter"):
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        "iref vdd iref dc 10u",
        drive(vdd, ac, tone),
        code_sources(code, vdd),
        f"xdut inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 iref vdd 0 {top} {params}".strip(),
        "vlclk lclk 0 0",
        "xloadi outip outin lclk loadip loadin vdd 0 slicer",
        "xloadq outqp outqn lclk loadqp loadqn vdd 0 slicer",
    ])


def set_code(code, vdd):
    return "\n".join(f"alter vc{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5))


def set_drive(sign):
    """positive (+1) or negative (-1) frequency drive of the ac sources"""
    return f"alter vqp acphase={-90 * sign}\nalter vqn acphase={90 * sign}"


SAVE = "save v(outip) v(outin) v(outqp) v(outqn) v(xdut.vcm)"

# the direct newton iteration never converges from zero on the filter, and gmin stepping took up to
# 120 s at slow_cold on the extraction where source stepping takes 11 s to the same point
FAST_OPERATING_POINT = ".options noopiter gminsteps=0"


def seeded(name, body, netlist=None, then=()):
    """nodesets at one operating point of the same circuit, so that every later operating point of a
    deck converges in a few newton iterations instead of hundreds of source steps; each later point is
    still solved in full and checked against vcm. The control lines THEN run on in the same deck after
    the operating point, which is then checked against vcm too, and with them the log is returned as well"""
    prints = OPERATING_POINT.split("\n")[1:] if then else []
    control = [".control", "op", "print all", "echo end of nodes", *prints, *then, ".endc"]
    log = spice.run(f"{name}_seed", "\n".join([body, FAST_OPERATING_POINT, *control]), netlist=netlist)
    problem = check_operating_points(log, 1) if then else None
    if problem:
        raise spice.SimulationError(f"{name}: {problem}")
    nodes_part = log.split("end of nodes")[0]
    values = re.findall(r"(?m)^([a-z][\w.]*) = (\S+)$", nodes_part)
    # the kit models' own internal nodes (the numbered node inside cap_cmim, the thermal node dt) follow their
    # terminals, and every nodeset costs a search of the node list at each iteration, so they are left out
    nodes = [(node, value) for node, value in values
             if not re.fullmatch(r"b\d", node) and not re.search(r"\.(\d+|dt)$", node)]
    if len(nodes) < 100:
        raise spice.SimulationError(f"{name}: the seed operating point printed {len(nodes)} node voltages")
    nodesets = "\n".join(f".nodeset v({node})={value}" for node, value in nodes)
    return (nodesets, log) if then else nodesets

OPERATING_POINT = """op
let outcm = (v(outip) + v(outin) + v(outqp) + v(outqn))/4
let vcmref = v(xdut.vcm)
print outcm vcmref"""


def check_operating_points(log, count, limit=0.15):
    """the outputs must sit near vcm in each of count operating points; a latched filter has them near a rail"""
    outputs = [float(value) for value in re.findall(r"(?m)^outcm\s*=\s*(\S+)", log)]
    references = [float(value) for value in re.findall(r"(?m)^vcmref\s*=\s*(\S+)", log)]
    if len(outputs) != count or len(references) != count:
        return f"the log holds {len(outputs)} operating points of the outputs, not {count}"
    for output, reference in zip(outputs, references):
        if abs(output - reference) > limit:
            return f"the outputs sit at {output:.3f} V against vcm {reference:.3f} V"
    return None


def output_offset_mv(log):
    """worst output common mode against vcm over the operating points of a log"""
    outputs = [float(value) for value in re.findall(r"(?m)^outcm\s*=\s*(\S+)", log)]
    references = [float(value) for value in re.findall(r"(?m)^vcmref\s*=\s*(\S+)", log)]
    return max((abs(output - reference) * 1e3 for output, reference in zip(outputs, references)), default=float("nan"))
