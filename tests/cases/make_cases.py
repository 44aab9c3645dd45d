"""writes the measurement test inputs in the layout of ngspice wrdata (numdgt=10)"""
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CENTRE = 4.092e6
WIDTH = 1.3e6


def butterworth2(x):
    p = 1j * x
    return 1 / (p * p + math.sqrt(2) * p + 1)


def chebyshev3_poles(ripple_db=0.25):
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    a = math.asinh(1 / epsilon) / 3
    angles = [(2 * k - 1) * math.pi / 6 for k in (1, 2, 3)]
    return [complex(-math.sinh(a) * math.sin(angle), math.cosh(a) * math.cos(angle)) for angle in angles]


def chebyshev3(x):
    poles = chebyshev3_poles()
    p = 1j * np.asarray(x)
    gain = np.prod([-pole for pole in poles])
    return gain / np.prod([p - pole for pole in poles], axis=0)


def shifted(prototype, centre=CENTRE, width=WIDTH, tilt=0.0):
    """complex band-pass response of signed frequency; tilt in nepers per MHz away from 4.092 MHz"""
    return lambda f: prototype((f - centre) / width) * np.exp(tilt * (f - CENTRE) / 1e6)


def outputs(response, frequency, quadrature_sign, gain_i=1.0, gain_q=1.0):
    """YI and YQ of a complex filter driven with XI = 1 and XQ = -j (+1) or +j (-1)"""
    drive_i = gain_i
    drive_q = -1j * quadrature_sign * gain_q
    positive = (drive_i + 1j * drive_q) / 2
    negative = (np.conj(drive_i) + 1j * np.conj(drive_q)) / 2
    wanted = positive * response(frequency)
    image = np.conj(negative * response(-frequency))
    return wanted + image, -1j * wanted + 1j * image


def write_rows(path, columns):
    lines = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_ac(name, response, frequency, **gains):
    for sign, part in ((1, "pos"), (-1, "neg")):
        inphase, quadrature = outputs(response, frequency, sign, **gains)
        write_rows(HERE / f"{name}_{part}.txt",
                   [frequency, inphase.real, inphase.imag, frequency, quadrature.real, quadrature.imag])


def decade_grid(start, stop, points_per_decade):
    count = round(math.log10(stop / start) * points_per_decade)
    return start * 10 ** (np.arange(count + 1) / points_per_decade)


def uneven_time(stop, seed=7):
    generator = np.random.default_rng(seed)
    coarse = generator.uniform(2e-9, 8e-9, 1000)
    fine = generator.uniform(0.2e-9, 1e-9, int(stop / 0.5e-9))
    time = np.cumsum(np.concatenate([[0.0], coarse[np.cumsum(coarse) < 2.1e-6], fine]))
    return time[time <= stop]


def tone(time, amplitudes, offset=0.0):
    wave = offset + 0.2 * np.exp(-time / 0.2e-6) + np.where((time > 0.5e-6) & (time < 1e-6), 0.5, 0.0)
    for order, amplitude in amplitudes.items():
        wave = wave + amplitude * np.sin(2 * math.pi * order * CENTRE * time + 0.3 * order)
    return wave


THD_AMPLITUDES = {1: 0.3, 2: 3e-3, 3: 1.5e-3, 4: 0.5e-3, 5: 0.3e-3, 6: 3e-3}


def main():
    grid = decade_grid(1e6, 20e6, 200)
    write_ac("pole_pair", shifted(butterworth2), grid)
    write_ac("pole_pair_low", shifted(butterworth2, centre=3.9e6), grid)
    write_ac("pole_pair_mirrored", shifted(butterworth2, centre=-CENTRE), grid)
    write_ac("tilt_up", shifted(butterworth2, tilt=0.1), grid)
    write_ac("tilt_down", shifted(butterworth2, tilt=-0.1), grid)
    write_ac("chebyshev", shifted(chebyshev3), grid)
    write_ac("chebyshev_mirrored", shifted(chebyshev3, centre=-CENTRE), grid)
    write_ac("chebyshev_q_gain", shifted(chebyshev3), grid, gain_q=1.1)
    write_ac("chebyshev_i_gain", shifted(chebyshev3), grid, gain_i=1.1)
    write_ac("chebyshev_half", shifted(chebyshev3), grid, gain_i=0.5, gain_q=0.5)
    write_ac("chebyshev_tiny", shifted(chebyshev3), grid, gain_i=1e-15, gain_q=1e-15)
    write_ac("short_grid", shifted(butterworth2), decade_grid(2e6, 10e6, 200))
    write_ac("too_wide", shifted(butterworth2, width=6e6), grid)

    time = uneven_time(4.4e-6)
    write_rows(HERE / "tone_diff.txt", [time, tone(time, THD_AMPLITUDES, offset=0.01)])
    positive = 0.35 + tone(time, {order: amplitude / 2 for order, amplitude in THD_AMPLITUDES.items()})
    negative = 0.35 - tone(time, {order: amplitude / 2 for order, amplitude in THD_AMPLITUDES.items()})
    legs = time <= 3.2e-6
    write_rows(HERE / "tone_legs.txt", [time[legs], positive[legs], time[legs], negative[legs]])
    early = time[time < 2.3e-6]
    write_rows(HERE / "tone_short.txt", [early, tone(early, THD_AMPLITUDES)])

    # broken copies of good files
    (HERE / "empty.txt").write_text("")
    lines = (HERE / "pole_pair_pos.txt").read_text().splitlines()
    words = lines[100].split()
    (HERE / "garbled_pos.txt").write_text("\n".join(lines[:100] + [" ".join(words[:2] + ["1.2.3e-01"] + words[3:])] + lines[101:]) + "\n")
    (HERE / "ragged_pos.txt").write_text("\n".join(lines[:100] + [" ".join(words[:-1])] + lines[101:]) + "\n")
    (HERE / "unsorted_pos.txt").write_text("\n".join(lines[:100] + [lines[101], lines[100]] + lines[102:]) + "\n")
    (HERE / "nan_pos.txt").write_text("\n".join(lines[:100] + [" ".join(words[:2] + ["nan"] + words[3:])] + lines[101:]) + "\n")
    tones = (HERE / "tone_short.txt").read_text().splitlines()
    (HERE / "garbled_tone.txt").write_text("\n".join(tones[:50] + [tones[50].replace("e", "x", 1)] + tones[51:]) + "\n")


if __name__ == "__main__":
    main()
