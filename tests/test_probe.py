import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import probe  # noqa: E402
import spice  # noqa: E402


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def past_half_turn(frequency):
    """an unstable loop whose phase at 1 mhz is already 192 degrees down"""
    s = 2j * np.pi * frequency
    poles = np.prod([1 + s / (2 * np.pi * pole) for pole in (1e4, 5e4, 3e6, 4e8)], axis=0)
    return 3e5 * (1 + s / (2 * np.pi * 2e7)) / poles


def write(path, frequency, loop, turns=0):
    phase = np.degrees(np.unwrap(np.angle(loop))) + 360 * turns
    rows = [" frequency gain phase"] + [f" {f:.10e} {g:.10e} {p:.10e}" for f, g, p in zip(frequency, abs(loop), phase)]
    path.write_text("\n".join(rows) + "\n")
    return path


def expected(loop_of):
    """phase margin and unity frequency, with the phase unwrapped from 1 hz on a fine grid"""
    frequency = np.logspace(0, 10, 1000001)
    loop = loop_of(frequency)
    index = np.nonzero(abs(loop) < 1)[0][0]
    return 180 + math.degrees(np.unwrap(np.angle(loop))[index]), frequency[index]


@pytest.mark.parametrize("turns", [0, 1, -1])
def test_two_pole_margin_any_turn(tmp_path, turns):
    frequency = np.logspace(6, 9, 25)
    margin, unity = probe.margin(write(tmp_path / "loop.txt", frequency, two_pole(frequency, 1000, 100e3, 200e6), turns))
    want, want_unity = expected(lambda f: two_pole(f, 1000, 100e3, 200e6))
    assert margin == pytest.approx(want, abs=1.0)
    assert unity == pytest.approx(want_unity, rel=0.03)


def test_second_pole_halved_lowers_margin(tmp_path):
    frequency = np.logspace(6, 9, 25)
    wide, _ = probe.margin(write(tmp_path / "wide.txt", frequency, two_pole(frequency, 1000, 100e3, 200e6)))
    narrow, _ = probe.margin(write(tmp_path / "narrow.txt", frequency, two_pole(frequency, 1000, 100e3, 100e6)))
    assert narrow < wide - 10
    assert narrow == pytest.approx(expected(lambda f: two_pole(f, 1000, 100e3, 100e6))[0], abs=1.0)


def test_unstable_loop_gives_negative_margin(tmp_path):
    frequency = np.logspace(6, 9, 25)
    loop = two_pole(frequency, 1000, 100e3, 200e6) * np.exp(-2j * np.pi * frequency * 3e-9)
    margin, _ = probe.margin(write(tmp_path / "loop.txt", frequency, loop, 1))
    assert margin < 0


@pytest.mark.parametrize("turns", [0, 1])
def test_sweep_starting_past_half_turn(tmp_path, turns):
    frequency = np.logspace(6, 9, 25)
    margin, _ = probe.margin(write(tmp_path / "loop.txt", frequency, past_half_turn(frequency), turns))
    want, _ = expected(past_half_turn)
    assert want < -20
    assert margin == pytest.approx(want, abs=1.5)


def test_loop_that_never_crosses_fails(tmp_path):
    frequency = np.logspace(6, 9, 25)
    with pytest.raises(spice.SimulationError):
        probe.margin(write(tmp_path / "loop.txt", frequency, two_pole(frequency, 1e6, 1e9, 2e9)))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency gain\n 1e6 10\n 2e6 5\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        probe.margin(path)
