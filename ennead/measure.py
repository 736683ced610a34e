# ----------------------------------------------------------------------------
# measure.py   Figures from ngspice wrdata output
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

class WrdataTable:
    """Columns of one wrdata file, reached by name or by index."""

    def __init__(self, path, names, values):
        self.path = Path(path)
        self.names = tuple(names)
        self.values = values

    def __len__(self):
        return self.values.shape[0]

    def __contains__(self, name):
        return any(n.lower() == str(name).lower() for n in self.names)

    def __getitem__(self, key):
        return self.column(key)

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.values[:, 0]

    def positions(self, name):
        key = name.lower()
        return [i for i, n in enumerate(self.names) if n.lower() == key]

    def column(self, key):
        """One real column by index or by name."""
        if isinstance(key, (int, np.integer)) and not isinstance(key, bool):
            if not -len(self.names) <= key < len(self.names):
                raise MeasureError(f"{self.path}: no column {key}, file has {len(self.names)}")
            return self.values[:, key]

        found = self.positions(str(key))
        if not found:
            raise MeasureError(f"{self.path}: no column named {key!r}")
        if len(found) > 1:
            raise MeasureError(
                f"{self.path}: {len(found)} columns are named {key!r}; "
                "use complex() for an AC vector or an index")
        return self.values[:, found[0]]

    def complex(self, name):
        """One complex AC vector, joined from its real and imaginary columns."""
        # ngspice writes a complex vector as two columns under the same name
        found = self.positions(name)
        if len(found) == 2 and found[1] == found[0] + 1:
            if self.scale_name.lower() != "frequency":
                raise MeasureError(
                    f"{self.path}: {name!r} is repeated but the scale is "
                    f"{self.scale_name!r}, not frequency")
            return self.values[:, found[0]] + 1j * self.values[:, found[1]]

        real = self.positions(f"real({name})")
        imag = self.positions(f"imag({name})")
        if len(real) == 1 and len(imag) == 1:
            return self.values[:, real[0]] + 1j * self.values[:, imag[0]]

        raise MeasureError(f"{self.path}: no real and imaginary columns for {name!r}")


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def _is_number(token):
    return bool(NUMBER.fullmatch(token) or NOT_FINITE.fullmatch(token))


def read_wrdata(path, least_rows=2):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    An operating point is one row, so its reader sets least_rows to 1.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    header_line, names = lines[0]
    if all(_is_number(token) for token in names):
        raise MeasureError(f"{path}: line {header_line} holds numbers, the header of names is missing")
    if len(names) < 2:
        raise MeasureError(f"{path}: header has {len(names)} name, at least 2 are needed")

    # rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(tokens)} entries, header has {len(names)}")
        if not all(NUMBER.fullmatch(token) for token in tokens):
            if all(_is_number(token) for token in tokens):
                raise MeasureError(f"{path}: line {number} holds a non-finite entry")
            raise MeasureError(f"{path}: line {number} holds a non-numeric entry")
        row = [float(token) for token in tokens]
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a non-finite entry")
        rows.append(row)
    values = np.array(rows, dtype=float).reshape(len(rows), len(names))
    line_numbers = np.array([number for number, _ in lines[1:]], dtype=int)

    # scale
    # ngspice can write a transient time point twice at a breakpoint, so
    # exact repeats of a time scale are dropped and the later row is kept.
    if names[0].lower() == "time" and len(values) > 1:
        keep = np.append(values[1:, 0] != values[:-1, 0], True)
        values = values[keep]
        line_numbers = line_numbers[keep]
    if len(values) < least_rows:
        raise MeasureError(f"{path}: {len(values)} data rows, at least {least_rows} are needed")
    falling = np.nonzero(np.diff(values[:, 0]) <= 0)[0]
    if len(falling):
        raise MeasureError(
            f"{path}: scale {names[0]!r} does not increase strictly "
            f"at line {line_numbers[falling[0] + 1]}")

    return WrdataTable(path, names, values)


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

def _real_vector(values, quantity):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{quantity}: not a real numeric vector") from None
    if array.ndim != 1:
        raise MeasureError(f"{quantity}: expected a 1-D vector, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{quantity}: non-finite value")
    return array


def _complex_vector(values, quantity):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError(f"{quantity}: not a numeric vector") from None
    if array.ndim != 1:
        raise MeasureError(f"{quantity}: expected a 1-D vector, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{quantity}: non-finite value")
    return array


def _scale(values, quantity, minimum=2):
    array = _real_vector(values, quantity)
    if len(array) < minimum:
        raise MeasureError(f"{quantity}: {len(array)} points, at least {minimum} are needed")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{quantity}: not strictly increasing")
    return array


def _same_length(scale, other, quantity):
    if len(other) != len(scale):
        raise MeasureError(f"{quantity}: {len(other)} points against {len(scale)} on the scale")


def _frequency_sweep(freq, response, quantity):
    freq = _scale(freq, f"{quantity} frequency", minimum=3)
    if freq[0] <= 0:
        raise MeasureError(f"{quantity} frequency: must be positive for a log sweep")
    response = _complex_vector(response, f"{quantity} response")
    _same_length(freq, response, f"{quantity} response")
    return freq, response


def _waveform(time, signal, quantity):
    time = _scale(time, f"{quantity} time")
    signal = _real_vector(signal, f"{quantity} signal")
    _same_length(time, signal, f"{quantity} signal")
    return time, signal


def _finite(value, quantity):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{quantity}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{quantity}: not finite")
    return value


def _positive(value, quantity):
    value = _finite(value, quantity)
    if value <= 0:
        raise MeasureError(f"{quantity}: must be positive, got {value}")
    return value


# ----------------------------------------------------------------------------
# AC figures
# ----------------------------------------------------------------------------

def _vertex(x, y):
    x0, x1, x2 = x - x[1]
    y0, y1, y2 = y - y[1]
    denominator = x0 * x2 * (x0 - x2)
    a = (y0 * x2 - y2 * x0) / denominator
    b = (y2 * x0 * x0 - y0 * x2 * x2) / denominator
    if a <= 0:
        raise MeasureError("bandpass: the three points around the peak are not curved")
    return x[1] - b / (2 * a)


def bandpass_center(freq, response):
    """Frequency of the magnitude peak of a complex bandpass response."""
    freq, response = _frequency_sweep(freq, response, "bandpass")
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError(
            f"bandpass: magnitude peak at the sweep end ({freq[peak]:.6g} Hz)")
    if magnitude[peak] == 0:
        raise MeasureError("bandpass: response is zero")

    # The parabola is fitted to 1/|H|^2, which is close to a parabola in log f
    # for a second-order section, so the centre stays accurate at high Q.
    window = slice(peak - 1, peak + 2)
    log_freq = np.log10(freq[window])
    return float(10 ** _vertex(log_freq, 1 / magnitude[window] ** 2))


def lowpass_q(freq, response):
    """Pole frequency and Q of a second-order lowpass, as (f0, q)."""
    freq, response = _frequency_sweep(freq, response, "lowpass")
    if np.any(response == 0):
        raise MeasureError("lowpass: response is zero at some frequency")

    # phase relative to the DC value
    # The DC phase of a lowpass is 0 or 180 degrees. The first point must lie
    # close to one of them, which also rejects swapped real and imaginary parts.
    phase = np.unwrap(np.angle(response))
    reference = math.pi * round(phase[0] / math.pi)
    if abs(phase[0] - reference) > math.radians(20):
        raise MeasureError(
            f"lowpass: phase at {freq[0]:.6g} Hz is {math.degrees(phase[0]):.1f} deg, "
            "more than 20 deg from the DC value of a lowpass")
    relative = phase - reference

    # f0 at -90 degrees
    below = np.nonzero(relative <= -math.pi / 2)[0]
    if len(below) == 0:
        raise MeasureError(
            f"lowpass: phase never falls by 90 deg up to {freq[-1]:.6g} Hz")
    k = int(below[0])
    log_freq = np.log10(freq)
    fraction = (-math.pi / 2 - relative[k - 1]) / (relative[k] - relative[k - 1])
    f0 = 10 ** (log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1]))

    q = abs(_lowpass_at(freq, response, f0, k)) / abs(response[0])
    return float(f0), float(q)


def _lowpass_at(freq, response, at, k):
    """Lowpass response at a frequency between points k - 1 and k.

    1/H is interpolated quadratically in linear frequency. 1/H of a biquad is
    a polynomial of second order in f, so this is exact there and far better
    than interpolating |H| near a peaking response.
    """
    log_freq = np.log10(freq)
    if k == 1:
        points = [0, 1, 2]
    elif k == len(freq) - 1:
        points = [k - 2, k - 1, k]
    elif abs(math.log10(at) - log_freq[k - 2]) < abs(log_freq[k + 1] - math.log10(at)):
        points = [k - 2, k - 1, k]
    else:
        points = [k - 1, k, k + 1]
    x = freq[points]
    inverse = 1 / response[points]
    value = 0j
    for j in range(3):
        weight = 1.0
        for m in range(3):
            if m != j:
                weight *= (at - x[m]) / (x[j] - x[m])
        value += weight * inverse[j]
    return 1 / value


def value_at(freq, response, at):
    """Complex response at one frequency, interpolated in log f."""
    freq, response = _frequency_sweep(freq, response, "response")
    at = _positive(at, "frequency")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"response: {at:.6g} Hz lies outside the sweep")
    log_freq = np.log10(freq)
    log_at = math.log10(at)
    real = np.interp(log_at, log_freq, response.real)
    imag = np.interp(log_at, log_freq, response.imag)
    return complex(real, imag)


def lowpass_q_at_center(freq, lowpass, center):
    """Q read as the lowpass gain at the bandpass centre over its DC gain.

    The first point of the sweep stands for DC, so it must lie at least a
    decade below the centre.
    """
    freq, lowpass = _frequency_sweep(freq, lowpass, "lowpass")
    if freq[0] > center / 10:
        raise MeasureError("lowpass: the sweep starts less than a decade below the centre")
    if np.any(lowpass == 0):
        raise MeasureError("lowpass: response is zero at some frequency")
    if not freq[0] <= center <= freq[-1]:
        raise MeasureError(f"lowpass: {center:.6g} Hz lies outside the sweep")

    k = max(int(np.searchsorted(freq, center)), 1)
    return float(abs(_lowpass_at(freq, lowpass, center, k)) / abs(lowpass[0]))


def gain_db(ratio):
    """Magnitude of a ratio in dB."""
    try:
        magnitude = abs(complex(ratio))
    except (TypeError, ValueError):
        raise MeasureError(f"gain: {ratio!r} is not a number") from None
    if not math.isfinite(magnitude) or magnitude == 0:
        raise MeasureError(f"gain: ratio {ratio!r} has no finite dB value")
    return 20 * math.log10(magnitude)


# ----------------------------------------------------------------------------
# Stopband against the second-order response
# ----------------------------------------------------------------------------

KINDS = ("lowpass", "bandpass", "highpass")
BAND  = (0.1, 10.0)


def ideal_response(freq, kind, f0, q):
    """Second-order response of unit passband gain, centre f0 in Hz."""
    if kind not in KINDS:
        raise MeasureError(f"ideal: kind {kind!r} is not one of {', '.join(KINDS)}")
    freq = _real_vector(np.atleast_1d(freq), "ideal frequency")
    f0 = _positive(f0, "ideal f0")
    q = _positive(q, "ideal q")

    s = 1j * freq / f0
    denominator = 1 + s / q + s * s
    numerator = {"lowpass": 1, "bandpass": s / q, "highpass": s * s}[kind]
    return numerator / denominator


@dataclass(frozen=True)
class Stopband:
    """Pin level against the ideal response of the same f0 and Q."""

    levels: dict        # multiple of f0: (measured dB, ideal dB)
    excess_db: float    # largest measured minus ideal dB over the band
    excess_at: float    # where that lies, as a multiple of f0


def _multiples(values):
    try:
        values = list(values)
    except TypeError:
        raise MeasureError(f"stopband: multiples {values!r} are not a list") from None
    if not values:
        raise MeasureError("stopband: no multiples of f0 asked")
    return [_positive(value, "stopband multiple") for value in values]


def stopband(freq, response, kind, f0, q, multiples=(5, 10)):
    """Level of a pin at multiples of f0 and its worst excess over the ideal.

    The ideal is the second-order response of the kind given with the
    measured f0 and Q and unit passband gain, so a passband gain error of
    the pin shows in the excess as well. The excess is taken at every sweep
    point from 0.1 f0 to 10 f0 and at both band edges.
    """
    if kind not in KINDS:
        raise MeasureError(f"stopband: kind {kind!r} is not one of {', '.join(KINDS)}")
    freq, response = _frequency_sweep(freq, response, kind)
    f0 = _positive(f0, "stopband f0")
    q = _positive(q, "stopband q")
    multiples = _multiples(multiples)
    if np.any(response == 0):
        raise MeasureError(f"{kind}: response is zero at some frequency")

    # coverage
    low, high = BAND[0] * f0, BAND[1] * f0
    wanted = [low, high] + [m * f0 for m in multiples]
    tolerance = 1e-9 * f0
    if min(wanted) < freq[0] - tolerance or max(wanted) > freq[-1] + tolerance:
        raise MeasureError(
            f"{kind}: sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
            f"{min(wanted):.6g} to {max(wanted):.6g} Hz around f0 = {f0:.6g} Hz")

    log_freq = np.log10(freq)
    level = 20 * np.log10(np.abs(response))

    def level_at(at):
        return float(np.interp(math.log10(at), log_freq, level))

    # band points
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    measured = np.concatenate(([level_at(low)], level[inside], [level_at(high)]))

    # The response must be closest to the ideal of its own kind. A vector
    # handed in under the wrong kind would otherwise give a large excess
    # that reads as a circuit fault.
    spread = {}
    for other in KINDS:
        ideal = 20 * np.log10(np.abs(ideal_response(points, other, f0, q)))
        spread[other] = float(np.sqrt(np.mean((measured - ideal) ** 2)))
    closest = min(spread, key=spread.get)
    if closest != kind:
        raise MeasureError(
            f"{kind}: response lies closer to a {closest} ({spread[closest]:.3g} dB rms) "
            f"than to a {kind} ({spread[kind]:.3g} dB rms)")

    ideal = 20 * np.log10(np.abs(ideal_response(points, kind, f0, q)))
    excess = measured - ideal
    worst = int(np.argmax(excess))

    levels = {}
    for multiple in multiples:
        at = multiple * f0
        reference = 20 * math.log10(abs(ideal_response(at, kind, f0, q)[0]))
        levels[multiple] = (level_at(at), reference)
    return Stopband(levels, float(excess[worst]), float(points[worst] / f0))


# ----------------------------------------------------------------------------
# Spectra of transient waveforms
# ----------------------------------------------------------------------------

def _resample(time, signal, start, stop, count):
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, signal)


def _bin_amplitude(samples, index):
    phase = np.exp(-2j * np.pi * index * np.arange(len(samples)) / len(samples))
    return 2 * abs(np.dot(samples, phase)) / len(samples)


def _samples_inside(time, start, stop):
    return int(np.count_nonzero((time >= start) & (time <= stop)))


def tone_amplitude(time, signal, freq, t_start, t_stop):
    """Amplitude of the sine at freq within [t_start, t_stop]."""
    time, signal = _waveform(time, signal, "tone")
    freq = _positive(freq, "tone frequency")
    t_start = _finite(t_start, "tone window start")
    t_stop = _finite(t_stop, "tone window stop")
    span = time[-1] - time[0]
    if t_start < time[0] - 1e-9 * span or t_stop > time[-1] + 1e-9 * span:
        raise MeasureError(
            f"tone: window {t_start:.6g} to {t_stop:.6g} s lies outside the waveform "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # whole periods, aligned to the end of the window
    cycles = math.floor((t_stop - t_start) * freq + 1e-9)
    if cycles < 2:
        raise MeasureError(
            f"tone: window holds {(t_stop - t_start) * freq:.3g} periods of "
            f"{freq:.6g} Hz, at least 2 are needed")
    start = t_stop - cycles / freq

    count = max(64 * cycles, _samples_inside(time, start, t_stop))
    samples = _resample(time, signal, start, t_stop, count)
    samples -= samples.mean()

    # Hann weighting keeps other tones and settling tails, which are not
    # whole periods of the window, out of the result. The tone itself sits on
    # an exact bin, so its amplitude needs only the coherent gain of 1/2.
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return float(2 * _bin_amplitude(samples * weight, cycles))


def thd_percent(time, signal, f_fund, periods, harmonics=9):
    """Total harmonic distortion over the last whole periods, in percent."""
    time, signal = _waveform(time, signal, "thd")
    f_fund = _positive(f_fund, "thd fundamental")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"thd: periods must be a positive integer, got {periods!r}")
    if not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasureError(f"thd: harmonics must be an integer of 2 or more, got {harmonics!r}")

    stop = time[-1]
    start = stop - periods / f_fund
    if start < time[0] - 1e-9 * (stop - time[0]):
        raise MeasureError(
            f"thd: waveform lasts {(stop - time[0]) * f_fund:.3g} periods of "
            f"{f_fund:.6g} Hz, {periods} were asked")

    count = max(64 * harmonics * periods, _samples_inside(time, start, stop))
    samples = _resample(time, signal, start, stop, count)
    amplitudes = [_bin_amplitude(samples, n * periods) for n in range(1, harmonics + 1)]
    if amplitudes[0] == 0:
        raise MeasureError(f"thd: no fundamental at {f_fund:.6g} Hz")
    return float(100 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0])


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def rising_edges(time, signal, threshold):
    """Times of upward threshold crossings, linearly interpolated."""
    time, signal = _waveform(time, signal, "edges")
    threshold = _finite(threshold, "edges threshold")

    k = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    fraction = (threshold - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def periods(time, signal, threshold):
    """Intervals between successive rising edges."""
    edges = rising_edges(time, signal, threshold)
    if len(edges) < 2:
        raise MeasureError(
            f"periods: {len(edges)} rising edges through {threshold:.6g}, at least 2 are needed")
    return np.diff(edges)


def peak_per_interval(time, signal, edges):
    """Largest absolute signal value between each pair of successive edges."""
    time, signal = _waveform(time, signal, "peak")
    edges = _scale(edges, "peak edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("peak: edges lie outside the waveform")

    peaks = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.abs(signal[(time > begin) & (time < end)])
        ends = np.abs(np.interp([begin, end], time, signal))
        peaks.append(max(ends.max(), inside.max(initial=0.0)))
    return np.array(peaks)


# ----------------------------------------------------------------------------
# Serial words
# ----------------------------------------------------------------------------

def decode_word(time, clk, data, valid, threshold, bits=16):
    """Integer shifted out MSB first, sampled on rising clk edges while valid."""
    time, clk = _waveform(time, clk, "decode clk")
    data = _real_vector(data, "decode data")
    valid = _real_vector(valid, "decode valid")
    _same_length(time, data, "decode data")
    _same_length(time, valid, "decode valid")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasureError(f"decode: bits must be a positive integer, got {bits!r}")

    edges = rising_edges(time, clk, threshold)
    edges = edges[np.interp(edges, time, valid) > threshold]
    if len(edges) != bits:
        raise MeasureError(f"decode: sampled {len(edges)} bits, expected {bits}")

    word = 0
    for level in np.interp(edges, time, data):
        word = (word << 1) | int(level > threshold)
    return word


def decode_word_timed(time, data, valid, threshold, bit_time, bits=16):
    """Integer shifted out MSB first, sampled mid-bit after valid rises.

    For a word whose clock is not recorded: each bit lasts bit_time and the
    first one starts where valid first rises.
    """
    time, valid = _waveform(time, valid, "decode valid")
    data = _real_vector(data, "decode data")
    _same_length(time, data, "decode data")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasureError(f"decode: bits must be a positive integer, got {bits!r}")
    bit_time = _finite(bit_time, "decode bit time")
    if bit_time <= 0:
        raise MeasureError(f"decode: bit time must be positive, got {bit_time}")

    starts = rising_edges(time, valid, threshold)
    if len(starts) != 1:
        raise MeasureError(f"decode: valid rose {len(starts)} times, expected once")
    samples = starts[0] + bit_time * (np.arange(bits) + 0.5)
    if samples[-1] > time[-1] or np.any(np.interp(samples, time, valid) <= threshold):
        raise MeasureError("decode: valid fell or the record ended inside the word")

    word = 0
    for level in np.interp(samples, time, data):
        word = (word << 1) | int(level > threshold)
    return word


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def worst_from_nominal(values, nominal):
    """The value farthest from nominal, sign kept."""
    try:
        values = list(values)
    except TypeError:
        raise MeasureError(f"worst: {values!r} is not a list of values") from None
    if not values:
        raise MeasureError("worst: no values")
    array = _real_vector(values, "worst values")
    nominal = _finite(nominal, "worst nominal")
    return float(array[int(np.argmax(np.abs(array - nominal)))])
