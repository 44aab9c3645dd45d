import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

CENTRE = 4.092e6
WIDTH = 1.3e6
EDGE = 10 ** 0.3 - 1
NEPER_DB = 20 / math.log(10)
CHEBYSHEV_EPSILON = math.sqrt(10 ** 0.025 - 1)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(output):
    pairs = [line.split(" = ") for line in output.strip().splitlines()]
    return {name: float(value) for name, value in pairs}


def ac(name):
    return run("ac", CASES / f"{name}_pos.txt", CASES / f"{name}_neg.txt")


def measured(name):
    result = ac(name)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def image_rejection(name):
    frequency, inphase, quadrature = measure.read_ac(CASES / f"{name}_pos.txt")
    _, negative_inphase, negative_quadrature = measure.read_ac(CASES / f"{name}_neg.txt")
    return measure.image_rejection_db(frequency, measure.positive_part(inphase, quadrature),
                                      measure.positive_part(negative_inphase, negative_quadrature),
                                      measure.negative_part(negative_inphase, negative_quadrature))


# reference magnitudes

def butterworth_db(x):
    return -10 * math.log10(1 + x ** 4)


def chebyshev_db(x):
    cheb = 4 * x ** 3 - 3 * x
    return -10 * math.log10(1 + (CHEBYSHEV_EPSILON * cheb) ** 2)


def tilted_db(frequency, tilt):
    return butterworth_db((frequency - CENTRE) / WIDTH) + NEPER_DB * tilt * (frequency - CENTRE) / 1e6


def bisect(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tilted_reference(tilt):
    dense = np.linspace(1e6, 8e6, 700001)
    levels = np.array([tilted_db(f, tilt) for f in dense])
    peak = dense[np.argmax(levels)]
    threshold = levels.max() - 3

    def above(f):
        return tilted_db(f, tilt) - threshold

    lower = bisect(above, 1e6, peak)
    upper = bisect(above, peak, 8e6)
    band = levels[(dense >= 3.092e6) & (dense <= 5.092e6)]
    return (lower + upper) / 2, band.max() - band.min()


# analytic complex pole pair

def test_pole_pair_centre_ripple_attenuation():
    result = measured("pole_pair")
    assert result["centre_mhz"] == pytest.approx(4.092, abs=2e-4)
    assert result["centre_error_pct"] < 0.005
    assert result["ripple_db"] == pytest.approx(-butterworth_db(1e6 / WIDTH), abs=0.01)
    assert result["attenuation_db"] == pytest.approx(-butterworth_db(8.184e6 / WIDTH), abs=5e-3)
    assert result["image_rejection_db"] == pytest.approx(-butterworth_db(8.184e6 / WIDTH), abs=5e-3)


def test_pole_pair_band_edges():
    frequency, inphase, quadrature = measure.read_ac(CASES / "pole_pair_pos.txt")
    lower, upper = measure.band_edges(frequency, measure.positive_part(inphase, quadrature))
    offset = WIDTH * EDGE ** 0.25
    assert lower == pytest.approx(CENTRE - offset, abs=500)
    assert upper == pytest.approx(CENTRE + offset, abs=500)


def test_low_centre_gives_positive_error():
    result = measured("pole_pair_low")
    assert result["centre_mhz"] == pytest.approx(3.9, abs=2e-4)
    assert result["centre_error_pct"] == pytest.approx(100 * 0.192 / 4.092, abs=5e-3)


def test_centre_error_sign():
    assert measure.centre_error_pct(0.94 * CENTRE) == pytest.approx(6.0)
    assert measure.centre_error_pct(1.06 * CENTRE) == pytest.approx(6.0)


def test_crossing_in_a_gap_is_refused():
    frequency, inphase, quadrature = measure.read_ac(CASES / "gap_pos.txt")
    with pytest.raises(measure.MeasureError, match="gap"):
        measure.band_edges(frequency, measure.positive_part(inphase, quadrature))


def test_gap_away_from_the_edges_is_kept():
    frequency, inphase, quadrature = measure.read_ac(CASES / "pole_pair_pos.txt")
    kept = (frequency < 7.5e6) | (frequency > 12e6)
    assert np.diff(frequency[kept]).max() > 50 * np.diff(frequency[kept]).min()
    full = measure.band_edges(frequency, measure.positive_part(inphase, quadrature))
    gapped = measure.band_edges(frequency[kept], measure.positive_part(inphase, quadrature)[kept])
    assert gapped == pytest.approx(full, abs=1e-6)


# tilted passband, both directions

@pytest.mark.parametrize("name, tilt", [("tilt_up", 0.1), ("tilt_down", -0.1)])
def test_tilt_moves_centre(name, tilt):
    centre, ripple = tilted_reference(tilt)
    result = measured(name)
    assert abs(centre - CENTRE) > 100e3
    assert result["centre_mhz"] * 1e6 == pytest.approx(centre, abs=1e3)
    assert result["ripple_db"] == pytest.approx(ripple, abs=5e-3)
    assert math.copysign(1, result["centre_mhz"] * 1e6 - CENTRE) == math.copysign(1, tilt)


def test_tilt_is_symmetric():
    up = measured("tilt_up")
    down = measured("tilt_down")
    assert up["centre_mhz"] - 4.092 == pytest.approx(4.092 - down["centre_mhz"], abs=2e-4)
    assert up["ripple_db"] == pytest.approx(down["ripple_db"], abs=0.01)


@pytest.mark.parametrize("levels", [[0.0, -0.2, -0.7, -0.1, -0.4, 0.3], [0.3, -0.4, -0.1, -0.7, -0.2, 0.0]])
def test_ripple_extremes_in_either_order(levels):
    frequency = np.array([3.0e6, 3.092e6, 3.6e6, 4.5e6, 5.092e6, 5.2e6])
    response = 10 ** (np.array(levels) / 20)
    assert measure.ripple_db(frequency, response) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("levels, lower, upper", [
    ([-9.0, -6.0, -1.0, 0.0, -2.0, -4.0, -9.0], 2.6e6, 5.5e6),
    ([-9.0, -4.0, -2.0, 0.0, -1.0, -6.0, -9.0], 2.5e6, 5.4e6),
])
def test_edges_in_either_order(levels, lower, upper):
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6])
    edges = measure.band_edges(frequency, 10 ** (np.array(levels) / 20))
    assert edges == pytest.approx((lower, upper), abs=1e-3)


# image rejection

def test_ideal_filter_has_high_image_rejection():
    result = measured("chebyshev")
    assert result["ripple_db"] == pytest.approx(0.25, abs=0.01)
    assert result["centre_mhz"] == pytest.approx(4.092, abs=1e-3)
    expected = -chebyshev_db(8.184e6 / WIDTH)
    assert expected > 45
    assert result["image_rejection_db"] == pytest.approx(expected, abs=5e-3)


def test_chebyshev_band_edges():
    frequency, inphase, quadrature = measure.read_ac(CASES / "chebyshev_pos.txt")
    lower, upper = measure.band_edges(frequency, measure.positive_part(inphase, quadrature))
    offset = WIDTH * math.cosh(math.acosh(math.sqrt(EDGE) / CHEBYSHEV_EPSILON) / 3)
    assert lower == pytest.approx(CENTRE - offset, abs=1e3)
    assert upper == pytest.approx(CENTRE + offset, abs=1e3)


# passband gain at 4.092 mhz

def test_gain_of_known_responses():
    assert measured("chebyshev")["gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert measured("chebyshev_half")["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert measured("pole_pair")["gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert measured("pole_pair_low")["gain_db"] == pytest.approx(butterworth_db(0.192e6 / WIDTH), abs=1e-3)


def test_scaled_response_shows_only_in_gain():
    good = measured("chebyshev")
    tiny = measured("chebyshev_tiny")
    assert tiny["gain_db"] == pytest.approx(-300.0, abs=1e-3)
    for name in ("ripple_db", "centre_mhz", "image_rejection_db", "attenuation_db"):
        assert tiny[name] == pytest.approx(good[name], abs=1e-3)


@pytest.mark.parametrize("name", ["pole_pair", "chebyshev"])
def test_swapped_sign_flips_image_rejection(name):
    straight = image_rejection(name)
    swapped = image_rejection(f"{name}_mirrored")
    assert straight > 30
    assert swapped == pytest.approx(-straight, abs=1e-3)


@pytest.mark.parametrize("name", ["chebyshev_q_gain", "chebyshev_i_gain"])
def test_gain_mismatch_is_not_cancelled(name):
    gain = 1.1
    image = 10 ** (chebyshev_db(8.184e6 / WIDTH) / 20)
    expected = 20 * math.log10((1 + gain) / 2 / math.hypot((gain - 1) / 2, (1 + gain) / 2 * image))
    result = measured(name)
    assert expected == pytest.approx(26.4, abs=0.1)
    assert result["image_rejection_db"] == pytest.approx(expected, abs=5e-3)


# distortion

THD_AMPLITUDES = {1: 0.3, 2: 3e-3, 3: 1.5e-3, 4: 0.5e-3, 5: 0.3e-3}
THD_EXPECTED = 20 * math.log10(math.sqrt(sum(a * a for order, a in THD_AMPLITUDES.items() if order > 1)) / 0.3)


@pytest.mark.parametrize("name", ["tone_diff", "tone_legs"])
def test_thd_of_known_harmonics(name):
    result = run("thd", CASES / f"{name}.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thd_dbc"] == pytest.approx(THD_EXPECTED, abs=0.05)
    assert values["output_vpp_diff"] == pytest.approx(0.6, rel=1e-3)


def test_harmonic_amplitudes():
    time, voltage = measure.read_tran(CASES / "tone_diff.txt")
    amplitudes = measure.harmonics(time, voltage)
    expected = [THD_AMPLITUDES[order] for order in range(1, 6)]
    assert amplitudes == pytest.approx(expected, rel=0.01)


# broken inputs fail through the command line

@pytest.mark.parametrize("arguments", [
    ["ac", CASES / "missing_pos.txt", CASES / "pole_pair_neg.txt"],
    ["ac", CASES / "empty.txt", CASES / "pole_pair_neg.txt"],
    ["ac", CASES / "garbled_pos.txt", CASES / "pole_pair_neg.txt"],
    ["ac", CASES / "ragged_pos.txt", CASES / "pole_pair_neg.txt"],
    ["ac", CASES / "nan_pos.txt", CASES / "pole_pair_neg.txt"],
    ["ac", CASES / "unsorted_pos.txt", CASES / "unsorted_pos.txt"],
    ["ac", CASES / "pole_pair_pos.txt", CASES / "short_grid_neg.txt"],
    ["ac", CASES / "short_grid_pos.txt", CASES / "short_grid_neg.txt"],
    ["ac", CASES / "too_wide_pos.txt", CASES / "too_wide_neg.txt"],
    ["ac", CASES / "gap_pos.txt", CASES / "gap_neg.txt"],
    ["ac", CASES / "pole_pair_mirrored_pos.txt", CASES / "pole_pair_mirrored_neg.txt"],
    ["thd", CASES / "missing.txt"],
    ["thd", CASES / "empty.txt"],
    ["thd", CASES / "garbled_tone.txt"],
    ["thd", CASES / "tone_short.txt"],
    ["thd", CASES / "pole_pair_pos.txt"],
    ["ac", CASES / "pole_pair_pos.txt"],
    [],
])
def test_bad_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.startswith("error:")


def test_phasor_of_a_known_cosine_over_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 3e-6], rng.uniform(0, 3e-6, 20000)]))
    voltage = 0.3 * np.cos(2 * np.pi * CENTRE * time - 0.7) + 0.05 + 0.02 * np.cos(2 * np.pi * 3 * CENTRE * time)
    value = measure.phasor(time, voltage, CENTRE, 1e-6, 1e-6 + 4 / CENTRE)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(value) == pytest.approx(-0.7, abs=2e-3)


def test_phasor_needs_the_whole_window():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.cos(2 * np.pi * CENTRE * time), CENTRE, 0.5e-6, 1.5e-6)


def test_rejection_counts_both_parts_in_either_order():
    assert measure.rejection_db(1.0, 0.05, 0.0) == pytest.approx(26.02, abs=0.01)
    assert measure.rejection_db(1.0, 0.0, 0.05) == pytest.approx(26.02, abs=0.01)
    assert measure.rejection_db(1.0, 0.03, 0.04) == pytest.approx(26.02, abs=0.01)
    assert measure.rejection_db(0.5, 0.03, 0.04) == pytest.approx(20.0, abs=0.01)


# group delay

def pure_delay(frequency, delay):
    return np.exp(-2j * np.pi * frequency * delay)


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(3e6, 5.2e6, 45)
    assert measure.group_delay(frequency, pure_delay(frequency, 250e-9)) == pytest.approx(250e-9, rel=1e-9)
    assert measure.group_delay(frequency, pure_delay(frequency, -250e-9)) == pytest.approx(-250e-9, rel=1e-9)
    result = measure.group_delay_figures(frequency, 0.5 * pure_delay(frequency, 250e-9))
    assert result["group_delay_ns"] == pytest.approx(250, rel=1e-9)
    assert result["group_delay_spread_ns"] == pytest.approx(0, abs=1e-6)


def test_group_delay_of_a_first_order_pole():
    corner = 2e6
    frequency = np.linspace(3e6, 5.2e6, 221)
    response = 1 / (1 + 1j * frequency / corner)
    expected = 1 / (2 * np.pi * corner) / (1 + (frequency / corner) ** 2)
    assert measure.group_delay(frequency, response) == pytest.approx(expected, rel=1e-3)
    result = measure.group_delay_figures(frequency, response)
    edges = [1 / (2 * np.pi * corner) / (1 + (f / corner) ** 2) * 1e9 for f in (3.092e6, 4.092e6, 5.092e6)]
    assert result["group_delay_ns"] == pytest.approx(edges[1], rel=1e-3)
    assert result["group_delay_spread_ns"] == pytest.approx(edges[0] - edges[2], rel=1e-3)


@pytest.mark.parametrize("frequency, response", [
    ([3e6, 4e6], [1, 1]),
    ([3e6, 4e6, 5e6], [1, 1]),
    ([3e6, 4e6, 5e6], [1, math.nan, 1]),
    ([3e6, 5e6, 4e6], [1, 1, 1]),
    ([-1e6, 4e6, 5e6], [1, 1, 1]),
    ([3e6, 4e6, 5e6], [1, 0, 1]),
    (np.linspace(3e6, 6e6, 4), pure_delay(np.linspace(3e6, 6e6, 4), 250e-9)),
])
def test_group_delay_refuses_bad_input(frequency, response):
    with pytest.raises(measure.MeasureError):
        measure.group_delay(np.array(frequency, dtype=float), np.array(response, dtype=complex))


def test_group_delay_figures_need_the_band():
    frequency = np.linspace(3.5e6, 5.2e6, 40)
    with pytest.raises(measure.MeasureError):
        measure.group_delay_figures(frequency, pure_delay(frequency, 250e-9))

