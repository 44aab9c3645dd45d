import os
import sys


def fail(message):
    # klayout -b ends with status 0 on SystemExit, so stop the process outright
    sys.stderr.write(f"error: {message}\n")
    sys.stderr.flush()
    os._exit(1)


root = os.environ.get("PDK_ROOT", "")
kit = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
if not os.path.isdir(os.path.join(kit, "sg13g2_pycell_lib")):
    fail(f"the ihp-sg13g2 kit's KLayout PCells are missing (looked in {kit}); set PDK_ROOT")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = "build/layout/stage2.gds"

# sizes in um, as in cells/ota.spice and cells/stage2.spice
UNIT = 4.595
LEAD = 3.34
LEAD_CROSS = 6.39
NETWORK = (25.355, 10)
NETWORK_CROSS = (23.405, 3)
COMP = 16.28
SLOW_CAP = 36.48
SENSE_CAP = 14.09
DEGEN = 3.598
ZERO = 7.468
ERROR = (48.44, 2)
SENSE = (48.38, 2)
SLOW = (48.315, 16)

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30,
          "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133,
          "TopMetal2": 134, "NWell": 31}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut above each layer: name, size, enclosure below, enclosure above
CUTS = {"GatPoly": ("Cont", 0.16, 0.07, 0.07), "Metal1": ("Via1", 0.19, 0.1, 0.1), "Metal2": ("Via2", 0.19, 0.1, 0.1),
        "Metal3": ("Via3", 0.19, 0.1, 0.1), "Metal4": ("Via4", 0.19, 0.1, 0.1), "Metal5": ("TopVia1", 0.42, 0.1, 0.61),
        "TopMetal1": ("TopVia2", 0.9, 0.5, 0.55)}
WIRE = 0.3
BUS = 0.4
PITCH = 0.7

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(number, 0) for name, number in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def wire(cell, name, points, width=WIRE):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, name, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def via(cell, x, y, lower, upper):
    x, y = snap(x), snap(y)
    for below in STACK[STACK.index(lower):STACK.index(upper)]:
        cut, size, inner, outer = CUTS[below]
        above = STACK[STACK.index(below) + 1]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        rect(cell, below, x - size / 2 - inner, y - size / 2 - inner, x + size / 2 + inner, y + size / 2 + inner)
        rect(cell, above, x - size / 2 - outer, y - size / 2 - outer, x + size / 2 + outer, y + size / 2 + outer)


def label(cell, name, text, x, y):
    cell.shapes(layout.layer(LAYERS[name], 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {k: f"{snap(v):.3f}u" if isinstance(v, float) else v for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
        if pcells[key] is None:
            fail(f"the kit's library SG13_dev has no PCell {name}")
    return pcells[key]


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


class Part:
    """A cell with its pins, each (x, y, layer), in the cell's own coordinates."""

    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins
        self.box = cell.dbbox()


def place(parent, part, x, y, flip=False):
    """Place part with its origin at (x, y), upside down if flip; returns its pins."""
    trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
    parent.insert(pya.DCellInstArray(part.cell.cell_index(), trans))
    pins = {}
    for name, (px, py, kind) in part.pins.items():
        point = trans * pya.DPoint(px, py)
        pins[name] = (point.x, point.y, kind)
    return pins


parts = {}


def mos(kind, w, l, ng=1, tap=False):
    """A transistor with its gates joined on Metal1 above, sources on Metal1 below and drains on Metal2 above
    the gates: pin g on the left, d on top, s on the right (on its own well or substrate tap where it has one)."""
    key = (kind, w, l, ng, tap)
    if key in parts:
        return parts[key]
    cell = layout.create_cell(kind + "_device")
    device = pcell(kind, w=w, l=l, ng=ng)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    h = snap(w / ng)
    strips = [box for box in boxes(device, "Metal1") if box.height() > h - 0.01]
    gates = boxes(device, "GatPoly")
    # with an odd count and a tap the last strip is a source, so that no drain lies beside the tap
    sources, drains = (strips[1::2], strips[0::2]) if ng % 2 and tap else (strips[0::2], strips[1::2])
    right = strips[-1].right + 0.07

    # gates
    first, last = gates[0].left, gates[-1].right
    if last - first < 0.3:
        first, last = (first + last) / 2 - 0.15, (first + last) / 2 + 0.15
    rect(cell, "GatPoly", first, h + 0.18, last, h + 0.64)
    count = int((last - first + 0.06) / 0.36 + 1e-6)
    start = (first + last) / 2 - (count - 1) * 0.18
    for i in range(count):
        rect(cell, "Cont", start + i * 0.36 - 0.08, h + 0.38, start + i * 0.36 + 0.08, h + 0.54)
    rect(cell, "Metal1", -0.9, h + 0.33, last, h + 0.59)

    # sources
    for box in sources:
        rect(cell, "Metal1", box.left, -0.7, box.right, box.bottom)
    rect(cell, "Metal1", sources[0].left, -0.7, right + 0.9, -0.4)

    # drains
    for box in drains:
        x = box.center().x
        levels = [h / 2] if h < 1 else [snap(0.25 + i * (h - 0.5) / int((h - 0.5) / 0.6)) for i in range(int((h - 0.5) / 0.6) + 1)]
        for y in levels:
            rect(cell, "Metal1", x - 0.125, y - 0.21, x + 0.125, y + 0.21)
            rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(cell, "Metal2", x - 0.15, levels[0] - 0.15, x + 0.15, h + 1.05)
    middle = (drains[0].center().x + drains[-1].center().x) / 2
    rect(cell, "Metal2", drains[0].center().x - 0.15, h + 0.65, drains[-1].center().x + 0.15, h + 1.05)

    if tap:
        cell.insert(pya.DCellInstArray(pcell("ntap1" if kind == "pmos" else "ptap1", w=1.0, l=1.0).cell_index(),
                                       pya.DTrans(pya.DVector(snap(right + 0.6), -1.05))))
        if kind == "pmos":
            # the well reaches 1 um past the tap's own nBuLay, so that the nBuLay which the deck derives under
            # a wide well swallows it instead of leaving a notch (NBL.a)
            rect(cell, "NWell", -0.31, -2.29, right + 2.84, h + 0.31)
    parts[key] = Part(cell, {"g": (-0.75, h + 0.46, "Metal1"), "d": (middle, h + 0.85, "Metal2"),
                             "s": (right + 0.75, -0.55, "Metal1")})
    return parts[key]


def switch(w, ng=1):
    """A minimum-length NMOS with its fingers along x, one or two with the drain between them: pin g at the left
    end, d on the drain and s at the right end."""
    key = ("switch", w, ng)
    if key in parts:
        return parts[key]
    cell = layout.create_cell("switch")
    cell.insert(pya.DCellInstArray(pcell("nmos", w=w, l=0.13, ng=ng).cell_index(),
                                   pya.DTrans(pya.DTrans.R90, pya.DVector(snap(w / ng), 0))))
    finger = snap(w / ng)
    gates = boxes(cell, "GatPoly")
    strips = [box for box in boxes(cell, "Metal1") if box.width() > finger - 0.01]
    drain = strips[1].center().y

    # gate contact past the end caps, sources led out past the other end
    low, high = min(box.bottom for box in gates), max(box.top for box in gates)
    middle = (low + high) / 2
    low, high = min(low, middle - 0.15), max(high, middle + 0.15)
    rect(cell, "GatPoly", -0.64, low, -0.18, high)
    rect(cell, "Cont", -0.54, middle - 0.08, -0.38, middle + 0.08)
    rect(cell, "Metal1", -0.945, middle - 0.13, -0.33, middle + 0.13)
    sources = strips[0::2]
    for box in sources:
        rect(cell, "Metal1", box.left, box.bottom, finger + 0.945, box.top)
    rect(cell, "Metal1", finger + 0.555, sources[0].bottom, finger + 0.945, sources[-1].top)
    parts[key] = Part(cell, {"g": (-0.75, middle, "Metal1"), "d": (finger / 2, drain, "Metal1"),
                             "s": (finger + 0.75, (sources[0].bottom + sources[-1].top) / 2, "Metal1")})
    return parts[key]


def ptap():
    """A substrate tap, pin s."""
    if "ptap" not in parts:
        cell = layout.create_cell("ptap")
        cell.insert(pya.DCellInstArray(pcell("ptap1", w=1.0, l=1.0).cell_index(), pya.DTrans()))
        parts["ptap"] = Part(cell, {"s": (0.5, 0.5, "Metal1")})
    return parts["ptap"]


def chain(w, l, count):
    """count rppd segments in series side by side; pins a and b below the first and the last one."""
    key = ("rppd", w, l, count)
    if key in parts:
        return parts[key]
    cell = layout.create_cell("chain")
    pitch = 2.0 if w >= 1 else 1.5
    segment = pcell("rppd", w=w, l=l)
    for i in range(count):
        cell.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(pya.DVector(i * pitch, 0))))
    for i in range(count - 1):
        y = l + 0.28 if i % 2 == 0 else -0.28
        rect(cell, "Metal1", i * pitch + 0.02, y - 0.15, (i + 1) * pitch + w - 0.02, y + 0.15)
    end = (count - 1) * pitch + w / 2
    if count % 2:
        via(cell, end, l + 0.28, "Metal1", "Metal2")
        wire(cell, "Metal2", [(end, l + 0.28), (end + w / 2 + 0.7, l + 0.28), (end + w / 2 + 0.7, -0.28)])
        b = (end + w / 2 + 0.7, -0.28, "Metal2")
    else:
        b = (end, -0.28, "Metal1")
    parts[key] = Part(cell, {"a": (w / 2, -0.28, "Metal1"), "b": b})
    return parts[key]


def cap(size):
    """A cap_cmim with both plates brought down to Metal2 below it: pin t (top plate) and b (bottom plate)."""
    key = ("cmim", size)
    if key in parts:
        return parts[key]
    cell = layout.create_cell("capacitor")
    cell.insert(pya.DCellInstArray(pcell("cmim", w=size, l=size).cell_index(), pya.DTrans()))
    middle = snap(size / 2)
    wire(cell, "Metal5", [(-0.3, 0), (-0.3, -1.2)])
    via(cell, -0.3, -1.2, "Metal2", "Metal5")
    rect(cell, "TopMetal1", middle - 1, 1.0, middle + 1, -3.02)
    via(cell, middle, -2.2, "Metal2", "TopMetal1")
    parts[key] = Part(cell, {"t": (middle, -2.2, "Metal2"), "b": (-0.3, -1.2, "Metal2")})
    return parts[key]


class Field:
    """Parallel buses, one a net, that pins reach by straight stubs at right angles to them. Buses run along x on
    Metal3, reached on Metal2 from below and on Metal4 from above, or along y (vertical) on Metal4, reached on
    Metal3 from the left and on Metal5 from the right. An empty name leaves a track free, and "a|b" puts two nets
    that never overlap on one track."""

    def __init__(self, cell, start, nets, vertical=False, pitch=PITCH):
        self.cell, self.vertical = cell, vertical
        self.at = {net: snap(start + i * pitch) for i, names in enumerate(nets) for net in names.split("|") if net}
        self.end = start + (len(nets) - 1) * pitch
        self.layers = ("Metal3", "Metal4", "Metal5") if vertical else ("Metal2", "Metal3", "Metal4")
        self.ends, self.stubs = {}, []

    def xy(self, along, across):
        return (across, along) if self.vertical else (along, across)

    def tap(self, net, pin, stub=None):
        x, y, kind = pin
        along, across = (y, x) if self.vertical else (x, y)
        bus = self.at[net]
        stub = stub or (self.layers[0] if across < bus else self.layers[2])
        if kind != stub:
            via(self.cell, x, y, *sorted((kind, stub), key=STACK.index))
        wire(self.cell, stub, [(x, y), self.xy(along, bus)])
        via(self.cell, *self.xy(along, bus), *sorted((stub, self.layers[1]), key=STACK.index))
        for low, high, other, place, used in self.stubs:
            if used == stub and net != other and abs(place - along) < 0.65 and min(high, max(across, bus)) > max(low, min(across, bus)):
                fail(f"stubs of {net} and {other} cross at {self.xy(along, across)}")
        self.stubs.append((min(across, bus), max(across, bus), net, along, stub))
        self.reach(net, along)

    def free(self, net, along):
        """True where a via from the bus of net up to Metal5 meets no Metal4 stub, but one of its own net in the same
        place."""
        bus = self.at[net]
        return all(used != "Metal4" or abs(place - along) >= 0.7 or (other == net and abs(place - along) < 0.05)
                   or high < bus - 0.5 or low > bus + 0.5 for low, high, other, place, used in self.stubs)

    def reach(self, net, along):
        low, high = self.ends.get(net, (along, along))
        self.ends[net] = (min(low, along), max(high, along))
        return (*self.xy(along, self.at[net]), self.layers[1])

    def draw(self):
        for net, (low, high) in self.ends.items():
            wire(self.cell, self.layers[1], [self.xy(low, self.at[net]), self.xy(high, self.at[net])], BUS)


def group(items, gap):
    """Parts side by side in one well; pins get the index of their part (g0, d1, ...)."""
    cell = layout.create_cell("group")
    pins, x, well = {}, 0.0, pya.DBox()
    for i, part in enumerate(items):
        x -= part.box.left
        pins.update({f"{name}{i}": pin for name, pin in place(cell, part, x, 0).items()})
        for box in boxes(part.cell, "NWell"):
            well += box.moved(x, 0)
        x += part.box.right + gap
    rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
    return Part(cell, pins)


def riser(cell, net, fields, near, taken):
    """Join the buses of net in horizontal fields by a Metal5 line at the free place nearest to near, at least 1 um
    from the places taken by other risers."""
    for step in range(400):
        x = snap(near + (step + 1) // 2 * 0.35 * (-1) ** step)
        if all(field.free(net, x) for field in fields) and all(abs(x - other) >= 1.0 for other in taken):
            break
    else:
        fail(f"no free place for the riser of {net} near {near}")
    taken.append(x)
    for field in fields:
        field.reach(net, x)
        field.stubs.append((field.at[net] - 0.3, field.at[net] + 0.3, net, x, "Metal4"))
        via(cell, x, field.at[net], "Metal3", "Metal5")
    wire(cell, "Metal5", [(x, fields[0].at[net]), (x, fields[-1].at[net])])


def span(items, gap):
    return sum(part.box.width() + gap for part, _ in items) - gap


def row(parent, items, x, y, field, flip=False, gap=0.6, level=False):
    """Place (part, {pin: net}) items left to right from x with their origins at height y, facing field; level
    moves each shorter part towards the field until its top is in line with the tallest."""
    tallest = max(part.box.top for part, _ in items)
    for part, nets in items:
        x -= part.box.left
        shift = tallest - part.box.top if level else 0.0
        pins = place(parent, part, x, y - shift if flip else y + shift, flip)
        for name, net in nets.items():
            field.tap(net, pins[name])
        x += part.box.right + gap
    return x


def ota():
    """The OTA of cells/ota.spice with its pins inp inn outp outn vcm ibias vdd vss on Metal3 at its right edge."""
    cell = layout.create_cell("amplifier")
    pmos = lambda w, l, ng=1: mos("pmos", w, l, ng, tap=True)  # noqa: E731
    nmos = lambda w, l, ng=1, tap=False: mos("nmos", w, l, ng, tap)  # noqa: E731
    mirror = lambda w, ng, drain: (pmos(w, 1.0, ng), {"g": "ibias", "s": "vdd", "d": drain})  # noqa: E731
    tap = (ptap(), {"s": "vss"})

    # passives, slow filter on the left and compensation on the right beside the drivers
    sense, zero = chain(0.5, *SENSE), chain(1.0, ZERO, 1)
    passives = [(cap(SLOW_CAP), {"t": "slowgate", "b": "vss"}), (chain(0.5, *SLOW), {"a": "cmsense", "b": "slowgate"}),
                (cap(SENSE_CAP), {"t": "outp", "b": "cmsense"}), (sense, {"a": "outp", "b": "cmsense"}),
                (sense, {"a": "outn", "b": "cmsense"}), (cap(SENSE_CAP), {"t": "outn", "b": "cmsense"}),
                (chain(0.5, *ERROR), {"a": "errtailsense", "b": "errtailref"}),
                (chain(1.0, DEGEN, 1), {"a": "sourcep", "b": "sourcen"}),
                (cap(COMP), {"t": "zerop", "b": "outp"}), (zero, {"a": "xp", "b": "zerop"}),
                (zero, {"a": "xn", "b": "zeron"}), (cap(COMP), {"t": "zeron", "b": "outn"})]

    # nmos: cmfb diode, interdigitated loads, cascodes, drivers, in fingers of at most the 10 um that the kit's
    # MOS model covers
    load = {"p": (nmos(6.0, 0.5), {"g": "cmfb", "s": "vss", "d": "foldp"}),
            "n": (nmos(6.0, 0.5), {"g": "cmfb", "s": "vss", "d": "foldn"})}
    lower = [tap, (nmos(1.2, 2.0, 1, True), {"g": "cascode", "s": "vss", "d": "cascode"}),
             (nmos(5.714, 0.3), {"g": "cascode", "s": "foldcmfb", "d": "cmfb"}),
             (nmos(12.0, 0.5, 2, True), {"g": "cmfb", "s": "vss", "d": "foldcmfb"}), tap]
    for i, side in enumerate("pnnppnnppnnppn"):
        lower += [load[side]] + [tap] * (i % 4 == 3)
    lower += [tap, (nmos(20.0, 0.3, 2), {"g": "cascode", "s": "foldp", "d": "xp"}),
              (nmos(20.0, 0.3, 2), {"g": "cascode", "s": "foldn", "d": "xn"}), tap,
              (nmos(48.0, 0.4, 5, True), {"g": "xp", "s": "vss", "d": "outp"}),
              (nmos(48.0, 0.4, 5, True), {"g": "xn", "s": "vss", "d": "outn"})]

    # pmos with their own bodies: the error tails at the left end, the slow tail beside its pair and the input quad
    # on the right. The error tails are kept far from their pairs on purpose, because the 13 fF between their long
    # buses bypasses the 50 kohm and adds about 3 degrees of common-mode margin at fast_cold. Every mirror on ibias
    # has the schematic's 10 um fingers, since the model's current per um changes with finger width.
    pair = {side: (pmos(30.0, 0.4, 3), {"g": "in" + side, "s": "source" + side, "d": "x" + side}) for side in "pn"}
    slow = (group([pmos(40.0, 1.0, 4), pmos(80.0, 1.0, 8), pmos(40.0, 1.0, 4)], 0.6),
            {"g0": "vcm", "d0": "xp", "s0": "slowtail", "g1": "slowgate", "d1": "cmfb", "s1": "slowtail",
             "g2": "vcm", "d2": "xn", "s2": "slowtail"})
    sensing = (group([pmos(10.0, 0.5), pmos(10.0, 0.5)], 0.6),
               {"g0": "cmsense", "d0": "cmfb", "s0": "errtailsense", "g1": "cmsense", "d1": "cmfb", "s1": "errtailsense"})
    reference = (group([pmos(10.0, 0.5), pmos(10.0, 0.5)], 0.6),
                 {"g0": "vcm", "d0": "xp", "s0": "errtailref", "g1": "vcm", "d1": "xn", "s1": "errtailref"})
    middle = [mirror(10.0, 1, "errtailsense"), mirror(10.0, 1, "errtailref"),
              (pmos(2.0, 0.5), {"g": "slowgate", "s": "cmsense", "d": "slowgate"}),
              (pmos(2.0, 0.5), {"g": "cmsense", "s": "slowgate", "d": "cmsense"}),
              mirror(60.0, 6, "slowtail"), slow, sensing, reference, pair["p"], pair["n"], pair["n"], pair["p"]]

    # bias diode and the other mirrors on ibias in one well, so that the tap of each one's neighbour keeps the far
    # fingers of the 14-finger sources within the 20 um of LU.a
    mirrors = [mirror(20.0, 2, "cascode"), mirror(20.0, 2, "ibias"), mirror(120.0, 12, "sourcep"),
               mirror(120.0, 12, "sourcen")] + [mirror(140.0, 14, "out" + side) for side in "pnnp"]
    upper = [(group([part for part, _ in mirrors], 0.6),
              {f"{pin}{i}": net for i, (_, nets) in enumerate(mirrors) for pin, net in nets.items()})]

    width = 2.0 + max(span(passives, 1.0), span(lower, 0.5), span(middle, 2.9), span(upper, 1.2))

    # passives at the bottom, facing up into the lower field
    top = max(part.box.top for part, _ in passives) + 0.5
    lower_field = Field(cell, top + 4.0, ["slowgate", "errtailsense", "errtailref", "sourcep", "", "sourcen", "",
                                          "cmsense", "", "zerop", "outp", "", "xp", "cascode", "xn", "", "outn", "zeron",
                                          "", "foldp", "foldn", "foldcmfb", "", "cmfb", "", "vss"])
    x = width - span(passives, 1.0)
    for part, nets in passives:
        pins = place(cell, part, x - part.box.left, top, flip=True)
        for name, net in nets.items():
            lower_field.tap(net, pins[name])
        x += part.box.width() + 1.0

    # nmos, upside down above the lower field
    base = lower_field.end + 1.0 + max(part.box.top for part, _ in lower)
    row(cell, lower, width - span(lower, 0.5), base, lower_field, flip=True, gap=0.5, level=True)

    # pmos facing up into the upper field, mirrors upside down above it
    base += max(-part.box.bottom for part, _ in lower) + 2.0 + max(-part.box.bottom for part, _ in middle)
    upper_field = Field(cell, base + max(part.box.top for part, _ in middle) + 1.0,
                        ["inp", "", "inn", "", "sourcep", "sourcen", "", "xp", "", "vcm", "", "xn", "", "slowgate",
                         "cmsense", "", "cmfb", "", "errtailsense", "errtailref", "slowtail", "cascode", "", "outp", "",
                         "ibias", "", "outn", "", "vdd"])
    row(cell, middle, width - span(middle, 2.9), base, upper_field, gap=2.9, level=True)
    base = upper_field.end + 1.0 + max(part.box.top for part, _ in upper)
    row(cell, upper, width - span(upper, 1.2), base, upper_field, flip=True, gap=1.2, level=True)

    # risers between the fields, each near its pins
    fields, taken = [lower_field, upper_field], []
    for net in ["cmfb", "xp", "xn", "cascode", "sourcep", "sourcen", "errtailsense", "errtailref", "cmsense", "slowgate",
                "outp", "outn"]:
        spans = [field.ends[net] for field in fields]
        riser(cell, net, fields, (max(low for low, _ in spans) + min(high for _, high in spans)) / 2, taken)

    pins = {net: upper_field.reach(net, width) for net in ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd"]}
    pins["vss"] = lower_field.reach("vss", width)
    lower_field.draw()
    upper_field.draw()
    return Part(cell, pins)



def bank(reach, below):
    """The switches, ties and inverters of one bank of cells/capbank.spice above its field, or below it. The buses
    of top, bot, b0 to b4, vss and vdd end at the left edge; reach gives the places {net: [x]} where the array lands."""
    cell = layout.create_cell("bank")
    # each plate between two code lines, which are quiet, and top nearest the row, whose ties reach it many times
    nets = ["top", "vdd", "", "bot", "", "vss"] + [net for k in range(5) for net in (f"plate{k}", f"b{k}")]
    nets += [f"bn{k}" for k in range(5)]
    field = Field(cell, 0.0, nets if below else nets[::-1])
    items = []
    # switches of one finger each, but bit 4 with two, since the kit's MOS model covers fingers up to 10 um
    for k in range(5):
        items += [(switch(0.8 * 2 ** k, 1 + k // 4), {"g": f"b{k}", "d": f"plate{k}", "s": "bot"}),
                  (mos("nmos", 0.3, 0.13), {"g": f"bn{k}", "d": f"plate{k}", "s": "top"}),
                  (mos("nmos", 0.3, 0.13, tap=True), {"g": f"b{k}", "d": f"bn{k}", "s": "vss"}),
                  (group([mos("pmos", 0.3, 0.13), mos("pmos", 0.6, 0.13, tap=True)], 0.6),
                   {"g0": f"b{k}", "d0": f"plate{k}", "s0": "top", "g1": f"b{k}", "d1": f"bn{k}", "s1": "vdd"})]
    if below:
        row(cell, items, 2.0, -1.0 - max(part.box.top for part, _ in items), field, gap=0.6)
    else:
        row(cell, items, 2.0, field.end + 1.0 + max(part.box.top for part, _ in items), field, flip=True, gap=0.6)
    for net, places in reach.items():
        for x in places:
            field.reach(net, x)
    end = max(field.ends[f"plate{k}"][1] for k in range(5))
    for net in ["vss", "b0", "b1", "b2", "b3", "b4"]:
        field.reach(net, end)
    pins = {net: field.reach(net, 0.0) for net in ["top", "bot", "b0", "b1", "b2", "b3", "b4", "vss", "vdd"]}
    field.draw()
    part = Part(cell, pins)
    part.at = field.at
    return part


def network():
    """The six input and cross-coupling resistors of one integrator with their lead capacitors above a field whose
    buses end at the left edge: vgp, vgn, and the far ends p1 n1 p2 n2 px nx."""
    cell = layout.create_cell("network")
    field = Field(cell, 0.0, ["p1", "n1", "p2", "n2", "px", "nx", "vss0", "", "vgn", "", "vss1", "", "vgp", "", "vss2"])
    items = []
    for side, resistor, lead in [("x", NETWORK_CROSS, LEAD_CROSS), ("1", NETWORK, LEAD), ("2", NETWORK, LEAD)]:
        segments = chain(1.0, *resistor)
        items += [(segments, {"a": "p" + side, "b": "vgp"}), (cap(lead), {"t": "p" + side, "b": "vgp"}),
                  (cap(lead), {"t": "n" + side, "b": "vgn"}), (segments, {"a": "n" + side, "b": "vgn"})]
    x = 2.0
    for group in range(0, len(items), 4):
        x = row(cell, items[group:group + 4], x, field.end + 1.0 + max(-part.box.bottom for part, _ in items), field, gap=1.0) + 2.0
    for net in ("vss0", "vss1", "vss2"):
        field.reach(net, x)
    pins = {net: field.reach(net, 0.0) for net in field.at}
    field.draw()
    return Part(cell, pins)


# capacitor array: sixteen columns of twenty units (ACBD DBCA twice, so that no bank sits beside its differential
# partner) in a ring of dummies; the OTAs keep AXIS from the stage's axis
PX, PY = 7.0, 6.505
AXIS = 1.5
COLUMNS = "ACBDDBCAACBDDBCA"
BANKS = {"A": ("outip", "vgin"), "B": ("outin", "vgip"), "C": ("outqp", "vgqn"), "D": ("outqn", "vgqp")}
HALF = {"A": 1, "B": 1, "C": -1, "D": -1}

# bottom-plate tracks under each column, a vss shield between every two of them
TRACKS = {"bot": -0.44, "plate4": 1.11, "plate3": 2.57, "plate2": 3.88, "plate1": 3.88, "plate0": 5.04, "top": 5.04}
SHIELDS = (0.335, 1.84, 3.225, 4.46, 5.8)
TRACK = 0.2
# the array's vss line on Metal3, just past its dummy rows
LINE = 0.45


def roles():
    """{(column slot 0 to 3, row 0 to 19): bottom plate net} for each bank. Bits and the fixed part take units in
    pairs placed point-symmetrically about the array's centre. Bit 0's partner is a dummy whose bottom plate goes to
    the bank's top-plate bus, so that LVS drops it as shorted."""
    pairs = sorted(((slot, r) for slot in (0, 1) for r in range(20)), key=lambda unit: (abs(unit[1] - 9.5), -unit[0]))
    order = ["plate0", "plate1", "plate2", "plate2"] + ["plate3"] * 4
    order += ["plate4" if j % 4 == j // 4 % 4 else "bot" for j in range(32)]
    table = {}
    for (slot, r), net in zip(pairs, order):
        table[slot, r] = net
        table[3 - slot, 19 - r] = "top" if net == "plate0" else net
    return table


def array(cell, x0, y0):
    """Draw the units with their top-plate straps, bottom-plate drops and shields; returns the columns of each bank
    as (x of the column's left edge, {net: [y of its units]}). Each column exits towards its bank's half."""
    unit = pcell("cmim", w=UNIT, l=UNIT)
    table, columns = roles(), {name: [] for name in BANKS}
    middle = snap(UNIT / 2)
    height = 21 * PY + UNIT
    for c in range(18):
        for r in range(22):
            cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(pya.DVector(snap(x0 + c * PX), snap(y0 + r * PY)))))
    for c, name in enumerate(COLUMNS, start=1):
        x = x0 + c * PX
        slot = [i for i, other in enumerate(COLUMNS) if other == name].index(c - 1)
        nets = [table[slot, r - 1] for r in range(1, 21)]
        units = {}

        # drops from each bottom plate to its track
        for r, net in enumerate(nets, start=1):
            y = y0 + r * PY + middle
            at = x + TRACKS[net]
            rect(cell, "Via4", at - 0.095, y - 0.095, at + 0.095, y + 0.095)
            rect(cell, "Metal4", at - 0.195, y - 0.195, at + 0.195, y + 0.195)
            rect(cell, "Via3", at - 0.095, y - 0.095, at + 0.095, y + 0.095)
            units.setdefault(net, []).append(y)
            via(cell, x + middle, y, "TopMetal1", "TopMetal2")
        rect(cell, "TopMetal2", x + middle - 1, y0 + PY + middle, x + middle + 1, y0 + 20 * PY + middle)
        columns[name].append((x, units))

        # Metal3 shields between the tracks, from row 1 to the vss line past the exit side, with Metal4 fingers
        # between the tracks' Metal4 ends under the dummy row; the last one only runs beside the last track
        sign = HALF[name]
        line = y0 + height + LINE if sign > 0 else y0 - LINE
        if sign > 0:
            finger = (y0 + 21 * PY + middle - 0.6, y0 + height + 2.5)
        else:
            finger = (y0 - 2.5, y0 + middle + 0.6)
        for offset in SHIELDS:
            begin = y0 + PY - 1.25 if sign > 0 else y0 + 20 * PY + UNIT + 1.25
            if offset == SHIELDS[-1]:
                last = [ys for net, ys in units.items() if TRACKS[net] == max(TRACKS.values())]
                if not last:
                    continue
                begin = sign * min(sign * y for y in last[0]) - sign * 0.5
            rect(cell, "Metal3", x + offset - TRACK / 2, begin, x + offset + TRACK / 2, line)
            rect(cell, "Metal4", x + offset - TRACK / 2, finger[0], x + offset + TRACK / 2, finger[1])
            inner = finger[0] + 0.15 if sign > 0 else finger[1] - 0.15
            rect(cell, "Via3", x + offset - 0.095, inner - 0.095, x + offset + 0.095, inner + 0.095)

        # Metal5 shields between neighbouring units of different nets, tied down to a Metal3 shield
        tie = x + SHIELDS[1]
        for r in range(2, 21):
            if nets[r - 1] != nets[r - 2]:
                gap = y0 + r * PY - 0.6 - (PY - UNIT - 1.2) / 2
                rect(cell, "Metal5", x - 0.6, gap - 0.115, x + UNIT + 0.6, gap + 0.115)
                rect(cell, "Via4", tie - 0.095, gap - 0.095, tie + 0.095, gap + 0.095)
                rect(cell, "Metal4", tie - 0.195, gap - 0.195, tie + 0.195, gap + 0.195)
                rect(cell, "Via3", tie - 0.095, gap - 0.095, tie + 0.095, gap + 0.095)

    # between neighbouring columns of one bank, Metal5 shields beside the units that differ, on a Metal4 line
    # between the dummy rows
    for c in range(1, 16):
        if COLUMNS[c - 1] == COLUMNS[c]:
            x = x0 + c * PX + 5.8
            rect(cell, "Metal4", x - 0.1, y0 + middle - 0.2, x + 0.1, y0 + 21 * PY + middle + 0.2)
            for y in (y0 + middle, y0 + 21 * PY + middle):
                rect(cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            slot = [i for i, other in enumerate(COLUMNS) if other == COLUMNS[c]].index(c - 1)
            for r in range(1, 21):
                if table[slot, r - 1] != table[slot + 1, r - 1]:
                    y = y0 + r * PY
                    rect(cell, "Metal5", x - 0.2, y - 0.6, x + 0.2, y + UNIT + 0.6)
                    rect(cell, "Via4", x - 0.095, y + middle - 0.095, x + 0.095, y + middle + 0.095)

    # dummies: both plates on a ring, joined past the last column and brought out on Metal3
    for r in (0, 21):
        rect(cell, "TopMetal1", x0 + middle - 1, y0 + r * PY + middle - 1, x0 + 17 * PX + middle + 1, y0 + r * PY + middle + 1)
        rect(cell, "Metal5", x0, y0 + r * PY + middle - 1, x0 + 17 * PX + UNIT, y0 + r * PY + middle + 1)
    for c, reach in ((0, -middle + 1), (17, 3.02)):
        rect(cell, "TopMetal1", x0 + c * PX + middle - 1, y0 - reach, x0 + c * PX + middle + 1, y0 + height + reach)
        rect(cell, "Metal5", x0 + c * PX + middle - 1, y0 - reach, x0 + c * PX + middle + 1, y0 + height + reach)
    for y in (y0 - 2.2, y0 + height + 2.2):
        via(cell, x0 + 17 * PX + middle, y, "Metal5", "TopMetal1")
    for y in (y0 - LINE, y0 + height + LINE):
        via(cell, x0 + 17 * PX + middle, y, "Metal3", "Metal5")
    return columns


def stage():
    top = layout.create_cell("stage2")
    amplifier, resistors = ota(), network()

    # channel between the OTAs and the banks: a free track on each side of an output, and the I and Q virtual
    # grounds on shared tracks
    channel = Field(top, amplifier.box.right + 3.0, ["vcm", "vdd", "b0", "b1", "b2", "b3", "b4", "", "outip", "",
                                                     "outqp", "", "outin", "", "outqn", "", "vss", "", "vgip|vgqp", "",
                                                     "vgin|vgqn"], vertical=True, pitch=1.0)
    left = channel.end + 3.0
    height = 21 * PY + UNIT
    x0 = left + 2.6
    columns = array(top, x0, -height / 2)

    # each half, away from the array: track exits, top-plate buses, the near bank with its row above its field,
    # the far bank with its row below, then the networks; the OTA sits beside the banks with its inputs level with
    # them, and the Q half mirrors the I half
    for sign, near, far, i, o, side in [(1, "A", "B", "vgip", "vgin", "i"), (-1, "C", "D", "vgqp", "vgqn", "q")]:
        flip = sign < 0
        exit = height / 2 + 1.6
        channel.tap("vss", (x0 + 17 * PX + snap(UNIT / 2), sign * (height / 2 + LINE), "Metal3"), stub="Metal3")
        base = height / 2 + 9.5
        for name, plates, down in [(near, height / 2 + 3.5, "Metal2"), (far, height / 2 + 7.14, "Metal5")]:
            reach = {net: [x + TRACKS[net] - left for x, units in columns[name] if net in units] for net in TRACKS}
            part = bank(reach, name == far)
            base -= part.box.bottom
            pins = place(top, part, left, sign * base, flip=flip)
            bus = {net: sign * (base + y) for net, y in part.at.items()}
            base += part.box.top + 2.0
            for x, units in columns[name]:
                # tracks run on Metal3 between their shields and change to Metal4 under the dummy row, between
                # shield fingers; the shields follow them on the layer that each bank is reached on
                edge, ends = sign * (height / 2 - snap(UNIT / 2)), {}
                for net, ys in units.items():
                    at, start = x + TRACKS[net], (max(ys) if flip else min(ys)) - sign * 0.2
                    wire(top, "Metal3", [(at, start), (at, edge)], TRACK)
                    via(top, at, edge, "Metal3", "Metal4")
                    wire(top, "Metal4", [(at, edge), (at, sign * exit)], TRACK)
                    via(top, at, sign * exit, *sorted(("Metal4", down), key=STACK.index))
                    wire(top, down, [(at, sign * exit), (at, bus[net])])
                    via(top, at, bus[net], *sorted(("Metal3", down), key=STACK.index))
                    ends[TRACKS[net]] = bus[net]
                for offset in SHIELDS:
                    beside = [ends[at] for at in ends if abs(at - offset) < 0.8]
                    if not beside:
                        continue
                    length = max(beside, key=abs)
                    if down == "Metal2":
                        via(top, x + offset, sign * (height / 2 + LINE), "Metal2", "Metal3")
                        wire(top, "Metal2", [(x + offset, sign * (height / 2 + LINE)), (x + offset, length)])
                    else:
                        # clear of the tracks' vias at the exit
                        via(top, x + offset, sign * (exit + 0.7), "Metal4", "Metal5")
                        wire(top, "Metal5", [(x + offset, sign * (exit + 0.7)), (x + offset, length)])
                centre = x + snap(UNIT / 2)
                start = sign * (height / 2 - UNIT / 2 - PY)
                wire(top, "TopMetal2", [(centre, start), (centre, sign * plates)], 2.0)
                via(top, centre, sign * plates, "TopMetal1", "TopMetal2")
            wire(top, "TopMetal1", [(left, sign * plates), (max(x for x, _ in columns[name]) + snap(UNIT / 2), sign * plates)], 2.0)
            out, vg = BANKS[name]
            channel.tap(out, (left, sign * plates, "TopMetal1"))
            for net, target in [("top", out), ("bot", vg), ("vss", "vss"), ("vdd", "vdd")] + [(f"b{k}", f"b{k}") for k in range(5)]:
                channel.tap(target, pins[net])

        y = base + 1.0 - resistors.box.bottom
        pins = place(top, resistors, left, sign * y, flip=flip)
        other = "q" if side == "i" else "i"
        cross = {"px": f"out{other}n" if side == "i" else f"out{other}p", "nx": f"out{other}p" if side == "i" else f"out{other}n"}
        for net, target in [("vgp", i), ("vgn", o), ("vss0", "vss"), ("vss1", "vss"), ("vss2", "vss")] + list(cross.items()):
            channel.tap(target, pins[net])
        ports = {"p1": f"a{side}p", "n1": f"a{side}n", "p2": f"b{side}n", "n2": f"b{side}p"}
        for net, port in ports.items():
            label(top, "Metal3", port, *pins[net][:2])

        pins = place(top, amplifier, 0.0, sign * (AXIS - amplifier.box.bottom), flip=flip)
        for net, target in [("inp", i), ("inn", o), ("outp", f"out{side}p"), ("outn", f"out{side}n"), ("vcm", "vcm"),
                            ("vdd", "vdd"), ("vss", "vss")]:
            channel.tap(target, pins[net])
        label(top, "Metal3", f"ib{side}", *pins["ibias"][:2])

    channel.draw()
    for net in ["vss", "vdd", "vcm", "b0", "b1", "b2", "b3", "b4", "outip", "outin", "outqp", "outqn"]:
        label(top, "Metal4", net, channel.at[net], channel.ends[net][1])
    return top


top = stage()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)

# klayout -rd png=FILE also draws a picture of the drawing layers
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUT, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    shown = {LAYERS[name] for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                       "TopMetal2", "NWell")} | {36, 128}
    item = view.begin_layers()
    while not item.at_end():
        properties = item.current()
        properties.visible = properties.source_layer in shown and properties.source_datatype == 0
        view.set_layer_properties(item, properties)
        item.next()
    view.max_hier()
    view.zoom_fit()
    scale = 900 / max(top.dbbox().width(), top.dbbox().height())
    view.save_image(png, round(scale * top.dbbox().width()), round(scale * top.dbbox().height()))
