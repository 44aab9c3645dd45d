"""filter figures from ngspice wrdata files

usage: measure.py ac POSFILE NEGFILE
       measure.py thd FILE
"""
import math
import sys
from pathlib import Path

import numpy as np

CENTRE = 4.092e6
BAND = (3.092e6, 5.092e6)
STOP = 12.276e6
SETTLE = 2.2e-6
EDGE_DB = 3.0
HARMONICS = range(2, 6)
SAMPLES_PER_PERIOD = 256
SLACK = 1e-9
GAP = 1.5


class MeasureError(Exception):
    pass


# wrdata files

def read_table(path, scale):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    lines = text.rstrip().splitlines()
    if lines and lines[0].split() and lines[0].split()[0] == scale:
        lines = lines[1:]
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path} holds no data")

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            raise MeasureError(f"{path} line {number} is blank inside the data")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} has a non-numeric entry: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} has a value that is not finite: {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path} line {number} has {len(row)} columns, the first data line {len(rows[0])}")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two data lines")
    return np.array(rows)


def split_scale(table, path, vectors, width):
    """columns of `vectors` vectors of `width` numbers each, with the scale repeated or written once"""
    columns = table.shape[1]
    if columns == vectors * (width + 1):
        scales = table[:, ::width + 1]
        if not np.array_equal(scales, np.repeat(scales[:, :1], vectors, axis=1)):
            raise MeasureError(f"{path}: the repeated scale columns differ")
        data = [table[:, k * (width + 1) + 1:(k + 1) * (width + 1)] for k in range(vectors)]
    elif columns == 1 + vectors * width:
        data = [table[:, 1 + k * width:1 + (k + 1) * width] for k in range(vectors)]
    else:
        return None
    scale = table[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{path}: the scale column does not rise strictly")
    return scale, data


def read_ac(path):
    """frequency, YI and YQ from `wrdata FILE v(outip,outin) v(outqp,outqn)` after an ac run"""
    table = read_table(path, "frequency")
    found = split_scale(table, path, 2, 2)
    if found is None:
        raise MeasureError(f"{path} has {table.shape[1]} columns; expected two complex vectors (6, or 5 with wr_singlescale)")
    frequency, (inphase, quadrature) = found
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive")
    return frequency, inphase[:, 0] + 1j * inphase[:, 1], quadrature[:, 0] + 1j * quadrature[:, 1]


def read_tran(path):
    """time and differential voltage from `wrdata FILE v(outip,outin)`, or from v(outip) v(outin)"""
    table = read_table(path, "time")
    if table.shape[1] == 2:
        time, (difference,) = split_scale(table, path, 1, 1)
        return time, difference[:, 0]
    found = split_scale(table, path, 2, 1)
    if found is None:
        raise MeasureError(f"{path} has {table.shape[1]} columns; expected one differential vector or the two outputs")
    time, (positive, negative) = found
    return time, positive[:, 0] - negative[:, 0]


# ac figures

def positive_part(inphase, quadrature):
    return (inphase + 1j * quadrature) / 2


def negative_part(inphase, quadrature):
    return (inphase - 1j * quadrature) / 2


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def level_db(frequency, response, at):
    if not frequency[0] * (1 - SLACK) <= at <= frequency[-1] * (1 + SLACK):
        raise MeasureError(f"the frequency grid {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not reach {at:.6g} Hz")
    return float(np.interp(at, frequency, db(response)))


def check_grid(frequency):
    if frequency[0] > BAND[0] * (1 + SLACK) or frequency[-1] < STOP * (1 - SLACK):
        raise MeasureError(f"the frequency grid {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {BAND[0]:.6g} to {STOP:.6g} Hz")


def ripple_db(frequency, response):
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    levels = np.concatenate([db(response[inside]), [level_db(frequency, response, edge) for edge in BAND]])
    return float(levels.max() - levels.min())


def crossing(frequency, levels, start, stop, threshold):
    step = 1 if stop > start else -1
    for index in range(start + step, stop, step):
        if levels[index] < threshold:
            inner = index - step
            check_gap(frequency, min(inner, index))
            fraction = (levels[inner] - threshold) / (levels[inner] - levels[index])
            return float(frequency[inner] + fraction * (frequency[index] - frequency[inner]))
    return None


def check_gap(frequency, low):
    """a straight line across a gap in the grid is no measurement, so an interval wider than GAP times the
    widest of its neighbours is refused"""
    width = frequency[low + 1] - frequency[low]
    neighbours = [frequency[place + 1] - frequency[place] for place in (low - 1, low + 1) if 0 <= place < len(frequency) - 1]
    if neighbours and width > GAP * max(neighbours):
        raise MeasureError(f"the -3 dB crossing falls in a gap of the frequency grid, {frequency[low]:.6g} to "
                           f"{frequency[low + 1]:.6g} Hz, wider than {GAP:g} times the grid step beside it "
                           f"({max(neighbours):.6g} Hz)")


def band_edges(frequency, response):
    levels = db(response)
    peak = int(np.argmax(levels))
    threshold = levels[peak] - EDGE_DB
    lower = crossing(frequency, levels, peak, -1, threshold)
    upper = crossing(frequency, levels, peak, len(levels), threshold)
    if lower is None:
        raise MeasureError(f"no -3 dB crossing below the peak at {frequency[peak]:.6g} Hz")
    if upper is None:
        raise MeasureError(f"no -3 dB crossing above the peak at {frequency[peak]:.6g} Hz")
    return lower, upper


def centre_hz(frequency, response):
    lower, upper = band_edges(frequency, response)
    return (lower + upper) / 2


def centre_error_pct(centre):
    return 100 * abs(centre - CENTRE) / CENTRE


def rejection_db(wanted, mirrored, image):
    """|wanted| over the root sum square of what a negative-frequency drive leaves, both parts"""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(wanted) / math.hypot(abs(mirrored), abs(image))))


def image_rejection_db(frequency, wanted, mirrored, image):
    """wanted from the positive run; mirrored (A+) and image (A-) from the negative run"""
    levels = [10 ** (level_db(frequency, response, CENTRE) / 20) for response in (wanted, mirrored, image)]
    return rejection_db(*levels)


def attenuation_db(frequency, response):
    return level_db(frequency, response, CENTRE) - level_db(frequency, response, STOP)


def measure_ac(positive_path, negative_path):
    frequency, inphase, quadrature = read_ac(positive_path)
    negative_frequency, negative_inphase, negative_quadrature = read_ac(negative_path)
    if len(frequency) != len(negative_frequency) or not np.allclose(frequency, negative_frequency, rtol=1e-9, atol=0):
        raise MeasureError(f"{positive_path} and {negative_path} have different frequency grids")
    check_grid(frequency)

    wanted = positive_part(inphase, quadrature)
    centre = centre_hz(frequency, wanted)
    return {
        "gain_db": level_db(frequency, wanted, CENTRE),
        "ripple_db": ripple_db(frequency, wanted),
        "centre_mhz": centre / 1e6,
        "centre_error_pct": centre_error_pct(centre),
        "image_rejection_db": image_rejection_db(frequency, wanted, positive_part(negative_inphase, negative_quadrature),
                                                 negative_part(negative_inphase, negative_quadrature)),
        "attenuation_db": attenuation_db(frequency, wanted),
    }


# transient phasors

def phasor(time, voltage, frequency, start, stop):
    """complex amplitude at frequency over whole periods from start to stop, cosine reference at t = 0"""
    period = 1 / frequency
    periods = math.floor((stop - start) / period * (1 + 1e-9))
    if time[0] > start or time[-1] < stop * (1 - 1e-12) or periods < 1:
        raise MeasureError(f"the waveform from {time[0]:.6g} to {time[-1]:.6g} s does not hold whole periods from {start:.6g} s")
    count = periods * SAMPLES_PER_PERIOD
    even = start + np.arange(count) * (periods * period / count)
    samples = np.interp(even, time, voltage)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * even)))


# distortion

def harmonics(time, voltage, frequency=CENTRE, settle=SETTLE):
    """amplitudes of harmonics 1 to 5 over whole periods after the settling time"""
    period = 1 / frequency
    periods = math.floor((time[-1] - settle) / period * (1 + SLACK))
    if time[0] > settle or periods < 1:
        raise MeasureError(f"the waveform from {time[0]:.6g} to {time[-1]:.6g} s holds no whole period after {settle:.6g} s")

    # resample linearly onto an even grid, since ngspice steps are uneven
    count = periods * SAMPLES_PER_PERIOD
    even = settle + np.arange(count) * (periods * period / count)
    spectrum = np.fft.rfft(np.interp(even, time, voltage)) * 2 / count
    return np.abs(spectrum[[periods * order for order in range(1, 6)]])


def thd(time, voltage, frequency=CENTRE, settle=SETTLE):
    """THD in dBc over harmonics 2 to 5, and the fundamental's peak-to-peak amplitude"""
    amplitudes = harmonics(time, voltage, frequency, settle)
    if amplitudes[0] == 0:
        raise MeasureError("the waveform has no fundamental")
    distortion = math.sqrt(sum(amplitudes[order - 1] ** 2 for order in HARMONICS))
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(distortion / amplitudes[0])), float(2 * amplitudes[0])


def measure_thd(path):
    time, voltage = read_tran(path)
    thd_dbc, vpp = thd(time, voltage)
    return {"thd_dbc": thd_dbc, "output_vpp_diff": vpp}


# group delay

# the largest phase step between grid points that still unwraps without doubt
PHASE_STEP = math.pi / 4


def group_delay(frequency, response):
    """-d(phase)/d(omega) at every grid point, in s"""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 3:
        raise MeasureError("the group delay needs at least three frequencies, each with one response value")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise MeasureError("the frequency grid or the response holds a value that is not finite")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("the frequencies must be positive and rise strictly")
    if np.any(response == 0):
        raise MeasureError("the response is zero at a grid point, where it has no phase")
    steps = np.angle(response[1:] / response[:-1])
    if np.any(np.abs(steps) > PHASE_STEP):
        worst = int(np.argmax(np.abs(steps)))
        raise MeasureError(f"the phase moves {abs(steps[worst]):.3g} rad between {frequency[worst]:.6g} and "
                           f"{frequency[worst + 1]:.6g} Hz, too far to unwrap")
    phase = np.concatenate([[0.0], np.cumsum(steps)])
    return -np.gradient(phase, 2 * np.pi * frequency, edge_order=2)


def group_delay_figures(frequency, response):
    """group delay at 4.092 MHz and its spread over 3.092 to 5.092 MHz, in ns"""
    frequency = np.asarray(frequency, dtype=float)
    delay = group_delay(frequency, response)
    if frequency[0] > BAND[0] * (1 + SLACK) or frequency[-1] < BAND[1] * (1 - SLACK):
        raise MeasureError(f"the frequency grid {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                           f"{BAND[0]:.6g} to {BAND[1]:.6g} Hz")
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    band = np.concatenate([delay[inside], np.interp(BAND, frequency, delay)])
    return {"group_delay_ns": float(np.interp(CENTRE, frequency, delay)) * 1e9,
            "group_delay_spread_ns": float(band.max() - band.min()) * 1e9}


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "ac":
        figures = measure_ac(arguments[1], arguments[2])
    elif len(arguments) == 2 and arguments[0] == "thd":
        figures = measure_thd(arguments[1])
    else:
        raise MeasureError(__doc__.strip())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"error: {error}")
