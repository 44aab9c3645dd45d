"""phasor model of the complex leapfrog ladders with single-pole otas, R' and lead capacitors

usage: phasor.py [OUTPUT]   (ripple and centre over the ota's gbw for both orders, to OUTPUT as well)
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402

CNOM = 2e-12
WP = 2 * np.pi * 1.3e6
WC = 2 * np.pi * 4.092e6
A0 = 10 ** (52 / 20)
FREQUENCY = np.concatenate([np.linspace(1.5e6, 7.5e6, 601), [12.276e6]])
RESULTS = Path(__file__).resolve().parent.parent / "doc" / "results" / "blocks.txt"
RATIOS = [0.6, 0.7, 0.76, 0.8, 0.85, 0.9, 1.0, 1.1, 1.2, 1.28, 1.35, 1.5]


@dataclass
class GainStage:
    gain: float = 2.0
    rin: float = 40e3
    feedback: float = 80e-15
    ground: float = 130e-15

    def lead(self, gbw):
        """input lead capacitor that keeps the gain flat to the second order in w/gbw, as cells/leadr5.spice sizes it"""
        rf = self.gain * self.rin
        first = rf * self.feedback + (1 + self.gain) / gbw
        curve = first ** 2 - 2 * (self.feedback + self.ground) * rf / gbw
        tau = -self.gain / gbw + np.sqrt((self.gain / gbw) ** 2 + curve)
        return tau / self.rin


@dataclass
class Version:
    g: list
    design_hz: float
    outscale: float = 1.0
    stage: GainStage = None


VERSIONS = {
    "third order, leads for 190 mhz": Version([1.3034, 1.1463, 1.3034], 190e6),
    "fifth order, leads for 115 mhz, no if stage": Version([1.4145, 1.3180, 2.2414, 1.3180, 1.4145], 115e6),
    "fifth order as built, leads for 115 mhz, last integrator x2, if stage x2":
        Version([1.4145, 1.3180, 2.2414, 1.3180, 1.4145], 115e6, 2.0, GainStage()),
}


def ladder(version):
    """inputs of each integrator as (source, weight, conductance), source -1 the filter input; each state
    takes its lower neighbour with + and its upper one with -, and the ends are damped"""
    n = len(version.g)
    unit = [WP * CNOM / value for value in version.g]
    scale = [1.0] * (n - 1) + [version.outscale]
    inputs = []
    for k in range(n):
        terms = []
        if k == 0:
            terms.append((-1, 2, unit[k]))
        if k > 0:
            terms.append((k - 1, 1, unit[k] * scale[k] / scale[k - 1]))
        if k < n - 1:
            terms.append((k + 1, -1, unit[k] * scale[k] / scale[k + 1]))
        if k in (0, n - 1):
            terms.append((k, -1, unit[k]))
        inputs.append(terms)
    return inputs


def response(version, actual_hz, compensated=True):
    """I and Q outputs for positive- (+1) and negative-frequency (-1) drive at every frequency"""
    n = len(version.g)
    design = 2 * np.pi * version.design_hz
    actual = 2 * np.pi * actual_hz
    inputs = ladder(version)
    stage = version.stage
    size = 2 * n + (2 if stage else 0)
    results = {}
    for sign in (1, -1):
        outputs = []
        for f in FREQUENCY:
            s = 2j * np.pi * f
            amplifier = A0 / (1 + s * A0 / actual)
            matrix = np.zeros((size, size), complex)
            drive = np.zeros(size, complex)

            # i takes +q and q takes -i through the cross resistors
            for path, other, cross in ((0, 1, -1), (1, 0, 1)):
                for k, terms in enumerate(inputs):
                    row = path * n + k
                    every = terms + [(("cross", k), cross, WC * CNOM)]
                    total = sum(conductance * abs(weight) for _, weight, conductance in every)
                    eps = total / (CNOM * design) if compensated else 0.0
                    admittance = 0
                    for source, weight, conductance in every:
                        resistance = (1 - eps) / (abs(weight) * conductance)
                        lead = 1 / (resistance * design) if compensated else 0.0
                        y = 1 / resistance + s * lead
                        admittance += y
                        value = np.sign(weight) * y
                        if source == -1:
                            drive[row] -= value * (1.0 if path == 0 else -1j * sign)
                        elif isinstance(source, tuple):
                            matrix[row, other * n + source[1]] += value
                        else:
                            matrix[row, path * n + source] += value
                    matrix[row, row] -= s * CNOM + (admittance + s * CNOM) / amplifier

            # if gain stage on each path
            if stage:
                lead = stage.lead(design) if compensated else 0.0
                for path in (0, 1):
                    row = 2 * n + path
                    inward = 1 / stage.rin + s * lead
                    feedback = 1 / (stage.gain * stage.rin) + s * stage.feedback
                    matrix[row, path * n + n - 1] += inward
                    matrix[row, row] -= feedback + (inward + feedback + s * stage.ground) / amplifier

            solution = np.linalg.solve(matrix, drive)
            last = [2 * n, 2 * n + 1] if stage else [n - 1, 2 * n - 1]
            outputs.append(solution[last])
        results[sign] = np.array(outputs)
    return results


def figures(version, ratio, compensated=True):
    """ripple in db and signed centre error in % with the ota's gbw at RATIO of the design value"""
    results = response(version, ratio * version.design_hz, compensated)
    wanted = measure.positive_part(*results[1].T)
    centre = measure.centre_hz(FREQUENCY, wanted)
    return measure.ripple_db(FREQUENCY, wanted), 100 * (centre - measure.CENTRE) / measure.CENTRE


def measured_ratios(path):
    """lag_over_lead of ota5 at each corner from the block results: the ota's gbw in place over the corner
    frequency of the lead capacitors, which follow the rppd and cmim corners while the ota only partly does"""
    try:
        text = path.read_text()
    except OSError:
        raise SystemExit(f"error: {path} is missing; run make blocks first")
    ratios = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["ota5_integrator"]:
            found = [word.split("=")[1] for word in words if word.startswith("lag_over_lead=")]
            if not found:
                raise SystemExit(f"error: {path}: no lag_over_lead in {line.strip()!r}")
            ratios[words[1]] = float(found[0])
    if not ratios:
        raise SystemExit(f"error: {path} holds no ota5_integrator results; run make blocks first")
    return ratios


def main():
    lines = ["Written by make phasor (model/phasor.py), a phasor model, not a circuit simulation.",
             f"Ripple over 3.092 to 5.092 MHz and signed centre error, single-pole OTA with A0 = {20 * np.log10(A0):.0f} dB,",
             "R' and lead capacitors sized for the design GBW, the OTA's GBW at the ratio given.", ""]
    for name, version in VERSIONS.items():
        lines += [name, f"{'gbw/design':>10} {'ripple db':>10} {'centre %':>9}"]
        for ratio in RATIOS:
            try:
                ripple, centre = figures(version, ratio)
                lines.append(f"{ratio:>10.2f} {ripple:>10.3f} {centre:>+9.2f}")
            except measure.MeasureError as error:
                lines.append(f"{ratio:>10.2f} {'':>10} {'':>9} {error}")
        lines.append("")
    built = VERSIONS["fifth order as built, leads for 115 mhz, last integrator x2, if stage x2"]
    lines += ["fifth order as built at the ratio of ota5's gbw in place to its lead frequency, by corner",
              "(ota5_integrator, doc/results/blocks.txt)", f"{'corner':>10} {'ratio':>6} {'ripple db':>10} {'centre %':>9}"]
    for corner, ratio in measured_ratios(RESULTS).items():
        ripple, centre = figures(built, ratio)
        lines.append(f"{corner:>10} {ratio:>6.3f} {ripple:>10.3f} {centre:>+9.2f}")
    text = "\n".join(lines)
    if len(sys.argv) > 1:
        Path(sys.argv[1]).write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
