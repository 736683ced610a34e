# ----------------------------------------------------------------------------
# test_measure.py   Measurement functions against known answers
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from ennead.measure import (
    MeasureError,
    bandpass_center,
    decode_word,
    decode_word_timed,
    gain_db,
    lowpass_q,
    lowpass_q_at_center,
    peak_per_interval,
    periods,
    read_wrdata,
    rising_edges,
    stopband,
    thd_percent,
    tone_amplitude,
    value_at,
    worst_from_nominal,
)

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Analytic biquad
# ----------------------------------------------------------------------------

SWEEP = 10 ** np.arange(3.0, 7.0 + 1e-9, 0.05)

BIQUADS = [(100e3, 0.707), (37e3, 2.0)]


def biquad(freq, f0, q):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    denominator = s * s + s * w0 / q + w0 * w0
    return w0 * w0 / denominator, (w0 / q) * s / denominator


@pytest.mark.parametrize("f0, q", BIQUADS)
def test_bandpass_center(f0, q):
    _, bandpass = biquad(SWEEP, f0, q)
    assert bandpass_center(SWEEP, bandpass) == pytest.approx(f0, rel=0.005)


@pytest.mark.parametrize("f0, q", BIQUADS)
def test_lowpass_q(f0, q):
    lowpass, _ = biquad(SWEEP, f0, q)
    measured_f0, measured_q = lowpass_q(SWEEP, lowpass)
    assert measured_f0 == pytest.approx(f0, rel=0.01)
    assert measured_q == pytest.approx(q, rel=0.01)


@pytest.mark.parametrize("f0, q", BIQUADS)
def test_lowpass_q_inverted(f0, q):
    lowpass, _ = biquad(SWEEP, f0, q)
    assert lowpass_q(SWEEP, -lowpass) == pytest.approx(lowpass_q(SWEEP, lowpass), rel=1e-9)


def test_lowpass_q_swapped_parts():
    lowpass, _ = biquad(SWEEP, 100e3, 0.707)
    with pytest.raises(MeasureError, match="DC value"):
        lowpass_q(SWEEP, lowpass.imag + 1j * lowpass.real)


def test_lowpass_q_phase_short_of_90():
    freq = SWEEP[SWEEP < 50e3]
    lowpass, _ = biquad(freq, 100e3, 0.707)
    with pytest.raises(MeasureError, match="never falls"):
        lowpass_q(freq, lowpass)


def test_bandpass_peak_at_sweep_end():
    freq = SWEEP[SWEEP < 50e3]
    _, bandpass = biquad(freq, 100e3, 0.707)
    with pytest.raises(MeasureError, match="sweep end"):
        bandpass_center(freq, bandpass)


def test_bandpass_not_finite():
    _, bandpass = biquad(SWEEP, 100e3, 0.707)
    bandpass[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        bandpass_center(SWEEP, bandpass)


# ----------------------------------------------------------------------------
# Centre and Q over a wide sweep
# ----------------------------------------------------------------------------

LOW_SWEEP = 10 ** np.arange(0.0, 7.0 + 1e-9, 0.02)


@pytest.mark.parametrize("f0, q", BIQUADS)
def test_lowpass_q_at_center(f0, q):
    lowpass, _ = biquad(LOW_SWEEP, f0, q)
    assert lowpass_q_at_center(LOW_SWEEP, lowpass, f0) == pytest.approx(q, rel=0.002)


def test_lowpass_q_at_center_needs_low_start():
    lowpass, _ = biquad(SWEEP, 5e3, 0.707)
    with pytest.raises(MeasureError, match="decade"):
        lowpass_q_at_center(SWEEP, lowpass, 5e3)


def test_value_at_outside_sweep():
    lowpass, _ = biquad(SWEEP, 100e3, 0.707)
    with pytest.raises(MeasureError, match="outside"):
        value_at(SWEEP, lowpass, 10.0)


def test_gain_db():
    assert gain_db(10) == pytest.approx(20.0)
    assert gain_db(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        gain_db(0)


# ----------------------------------------------------------------------------
# Stopband against the second-order response
# ----------------------------------------------------------------------------

WIDE_SWEEP = np.logspace(0.0, 7.0, 701)
BUTTERWORTH = 1 / math.sqrt(2)


def section(freq, kind, f0, q, zero=None, gain=1.0):
    """Second-order pin response, with an optional real zero at zero Hz."""
    s = 1j * freq / f0
    numerator = {"lowpass": 1, "bandpass": s / q, "highpass": s * s}[kind]
    response = gain * numerator / (1 + s / q + s * s)
    if zero is not None:
        response = response * (1 + 1j * freq / zero)
    return response


def butterworth_db(kind, x):
    # |H| of the three outputs at Q = 1/sqrt(2), x = f/f0
    magnitude = {"lowpass": 1.0, "bandpass": math.sqrt(2) * x, "highpass": x * x}[kind]
    return 20 * math.log10(magnitude / math.sqrt(1 + x ** 4))


@pytest.mark.parametrize("kind", ["lowpass", "bandpass", "highpass"])
@pytest.mark.parametrize("f0, q", [(100e3, BUTTERWORTH), (12.3e3, 1.7), (870e3, 0.5)])
def test_stopband_exact_section(kind, f0, q):
    response = section(WIDE_SWEEP, kind, f0, q)
    result = stopband(WIDE_SWEEP, response, kind, f0, q)
    assert result.excess_db == pytest.approx(0.0, abs=1e-3)
    for measured, ideal in result.levels.values():
        assert measured == pytest.approx(ideal, abs=1e-3)


@pytest.mark.parametrize("kind", ["lowpass", "bandpass", "highpass"])
def test_stopband_butterworth_levels(kind):
    response = section(WIDE_SWEEP, kind, 100e3, BUTTERWORTH)
    result = stopband(WIDE_SWEEP, response, kind, 100e3, BUTTERWORTH, multiples=(0.5, 5, 10))
    for x in (0.5, 5, 10):
        measured, ideal = result.levels[x]
        assert ideal == pytest.approx(butterworth_db(kind, x), abs=1e-9)
        assert measured == pytest.approx(butterworth_db(kind, x), abs=1e-3)


def test_stopband_known_levels():
    # lowpass at 5 f0 is -27.97 dB and at 10 f0 -40.00 dB, bandpass -10.98 and -16.99 dB
    lowpass = stopband(WIDE_SWEEP, section(WIDE_SWEEP, "lowpass", 100e3, BUTTERWORTH),
                       "lowpass", 100e3, BUTTERWORTH)
    bandpass = stopband(WIDE_SWEEP, section(WIDE_SWEEP, "bandpass", 100e3, BUTTERWORTH),
                        "bandpass", 100e3, BUTTERWORTH)
    assert lowpass.levels[5][1] == pytest.approx(-27.97, abs=0.01)
    assert lowpass.levels[10][1] == pytest.approx(-40.00, abs=0.01)
    assert bandpass.levels[5][1] == pytest.approx(-10.98, abs=0.01)
    assert bandpass.levels[10][1] == pytest.approx(-16.99, abs=0.01)


@pytest.mark.parametrize("kind", ["lowpass", "bandpass"])
def test_stopband_added_zero(kind):
    # a zero at 5 f0 lifts the pin by 10 log10(1 + (f/5 f0)^2), most at 10 f0
    response = section(WIDE_SWEEP, kind, 100e3, BUTTERWORTH, zero=500e3)
    result = stopband(WIDE_SWEEP, response, kind, 100e3, BUTTERWORTH)
    assert result.excess_db == pytest.approx(10 * math.log10(5), abs=1e-3)
    assert result.excess_at == pytest.approx(10.0)
    measured, ideal = result.levels[5]
    assert measured - ideal == pytest.approx(10 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("kind", ["lowpass", "highpass"])
def test_stopband_q_doubled(kind):
    # the pin peaks at f0 by the ratio of the two Q
    response = section(WIDE_SWEEP, kind, 100e3, 2 * BUTTERWORTH)
    result = stopband(WIDE_SWEEP, response, kind, 100e3, BUTTERWORTH)
    assert result.excess_db == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert result.excess_at == pytest.approx(1.0, rel=0.01)


def test_stopband_q_halved():
    # the pin lies below the ideal everywhere, least so at the band edges
    response = section(WIDE_SWEEP, "lowpass", 100e3, BUTTERWORTH / 2)
    result = stopband(WIDE_SWEEP, response, "lowpass", 100e3, BUTTERWORTH)
    assert result.excess_db == pytest.approx(10 * math.log10(1.0001 / 1.0601), abs=1e-3)
    assert result.excess_db < 0


@pytest.mark.parametrize("gain, excess", [(2.0, 6.0206), (0.5, -6.0206), (-1.0, 0.0)])
def test_stopband_gain_error(gain, excess):
    response = section(WIDE_SWEEP, "bandpass", 100e3, BUTTERWORTH, gain=gain)
    result = stopband(WIDE_SWEEP, response, "bandpass", 100e3, BUTTERWORTH)
    assert result.excess_db == pytest.approx(excess, abs=1e-3)


def test_stopband_f0_halved():
    # an f0 given at half its value leaves the lowpass 12 dB over the ideal at 10 f0
    response = section(WIDE_SWEEP, "lowpass", 100e3, BUTTERWORTH)
    result = stopband(WIDE_SWEEP, response, "lowpass", 50e3, BUTTERWORTH)
    assert result.excess_db > 11


def test_stopband_coarse_sweep():
    freq = np.logspace(1.0, 7.0, 361)
    response = section(freq, "bandpass", 100e3, BUTTERWORTH, zero=500e3)
    result = stopband(freq, response, "bandpass", 100e3, BUTTERWORTH)
    assert result.excess_db == pytest.approx(10 * math.log10(5), abs=0.01)


@pytest.mark.parametrize("low, high", [(20e3, 10e6), (1.0, 800e3)])
def test_stopband_band_not_covered(low, high):
    freq = WIDE_SWEEP[(WIDE_SWEEP >= low) & (WIDE_SWEEP <= high)]
    response = section(freq, "lowpass", 100e3, BUTTERWORTH)
    with pytest.raises(MeasureError, match="does not cover"):
        stopband(freq, response, "lowpass", 100e3, BUTTERWORTH)


def test_stopband_multiple_outside_sweep():
    freq = WIDE_SWEEP[WIDE_SWEEP <= 1.5e6]
    response = section(freq, "lowpass", 100e3, BUTTERWORTH)
    with pytest.raises(MeasureError, match="does not cover"):
        stopband(freq, response, "lowpass", 100e3, BUTTERWORTH, multiples=(5, 20))


@pytest.mark.parametrize("given, actual", [("lowpass", "highpass"), ("lowpass", "bandpass"),
                                           ("highpass", "lowpass"), ("bandpass", "highpass")])
def test_stopband_wrong_kind(given, actual):
    response = section(WIDE_SWEEP, actual, 100e3, BUTTERWORTH)
    with pytest.raises(MeasureError, match=f"closer to a {actual}"):
        stopband(WIDE_SWEEP, response, given, 100e3, BUTTERWORTH)


def test_stopband_not_finite():
    response = section(WIDE_SWEEP, "bandpass", 100e3, BUTTERWORTH)
    response[300] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        stopband(WIDE_SWEEP, response, "bandpass", 100e3, BUTTERWORTH)


def test_stopband_zero_response():
    response = section(WIDE_SWEEP, "bandpass", 100e3, BUTTERWORTH)
    response[300] = 0
    with pytest.raises(MeasureError, match="zero"):
        stopband(WIDE_SWEEP, response, "bandpass", 100e3, BUTTERWORTH)


def test_stopband_length_mismatch():
    response = section(WIDE_SWEEP, "bandpass", 100e3, BUTTERWORTH)
    with pytest.raises(MeasureError, match="points against"):
        stopband(WIDE_SWEEP, response[:-1], "bandpass", 100e3, BUTTERWORTH)


@pytest.mark.parametrize("kind, f0, q, multiples", [
    ("notch",   100e3,        BUTTERWORTH, (5, 10)),
    ("bandpass", math.nan,    BUTTERWORTH, (5, 10)),
    ("bandpass", -100e3,      BUTTERWORTH, (5, 10)),
    ("bandpass", 100e3,       0.0,         (5, 10)),
    ("bandpass", 100e3,       "x",         (5, 10)),
    ("bandpass", 100e3,       BUTTERWORTH, ()),
    ("bandpass", 100e3,       BUTTERWORTH, (5, -10)),
    ("bandpass", 100e3,       BUTTERWORTH, 5),
])
def test_stopband_bad_arguments(kind, f0, q, multiples):
    response = section(WIDE_SWEEP, "bandpass", 100e3, BUTTERWORTH)
    with pytest.raises(MeasureError):
        stopband(WIDE_SWEEP, response, kind, f0, q, multiples)


def test_stopband_garbled_response():
    with pytest.raises(MeasureError, match="not a numeric vector"):
        stopband(WIDE_SWEEP, ["x"] * len(WIDE_SWEEP), "lowpass", 100e3, BUTTERWORTH)


def test_stopband_parts_in_columns():
    response = section(WIDE_SWEEP, "lowpass", 100e3, BUTTERWORTH)
    with pytest.raises(MeasureError, match="1-D"):
        stopband(WIDE_SWEEP, np.column_stack((response.real, response.imag)),
                 "lowpass", 100e3, BUTTERWORTH)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_thd_percent():
    fundamental = 20e3
    time = uneven_time(10 / fundamental, 20e-9, seed=1)
    phase = 2 * np.pi * fundamental * time
    signal = (0.3 + np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3)
              + 0.01 * np.sin(3 * phase + 1.1))
    assert thd_percent(time, signal, fundamental, 4) == pytest.approx(math.sqrt(5), abs=0.02)


def test_thd_percent_pure_sine():
    time = uneven_time(5e-4, 50e-9, seed=2)
    signal = np.sin(2 * np.pi * 20e3 * time)
    assert thd_percent(time, signal, 20e3, 4) < 0.01


def test_thd_percent_too_short():
    time = uneven_time(3.5 / 20e3, 20e-9, seed=3)
    signal = np.sin(2 * np.pi * 20e3 * time)
    with pytest.raises(MeasureError, match="4 were asked"):
        thd_percent(time, signal, 20e3, 4)


TONES = [(10e3, 1.0), (100e3, 0.25), (1e6, 0.04)]


def three_tones():
    time = uneven_time(0.4e-3, 10e-9, seed=4)
    signal = 0.5 + sum(a * np.sin(2 * np.pi * f * time + f / 1e6) for f, a in TONES)
    return time, signal


@pytest.mark.parametrize("freq, amplitude", TONES)
def test_tone_amplitude(freq, amplitude):
    time, signal = three_tones()
    assert tone_amplitude(time, signal, freq, 0.05e-3, 0.38e-3) == pytest.approx(
        amplitude, rel=0.005)


@pytest.mark.parametrize("product", [1e-2, 0.0])
def test_tone_amplitude_difference_product(product):
    # two tones at 8 and 9 times 100 kHz and a product at 100 kHz, after a
    # decaying tail, on an uneven 20 ns grid; the floor of the resampling
    # lies near 1e-4 of the tones
    time = np.append(uneven_time(149.98e-6, 20e-9, seed=5), 150e-6)
    tail = 0.3 * np.exp(-time / 5e-6) * np.sin(2 * np.pi * 130e3 * time)
    signal = (0.7 + tail + np.sin(2 * np.pi * 800e3 * time)
              + np.sin(2 * np.pi * 900e3 * time + 0.4)
              + product * np.sin(2 * np.pi * 100e3 * time + 1.0))
    measured = tone_amplitude(time, signal, 100e3, 50e-6, 150e-6)
    assert measured == pytest.approx(product, abs=1e-4)
    assert tone_amplitude(time, signal, 900e3, 50e-6, 150e-6) == pytest.approx(1.0, rel=0.005)


def test_tone_amplitude_short_window():
    time, signal = three_tones()
    with pytest.raises(MeasureError, match="at least 2"):
        tone_amplitude(time, signal, 10e3, 0.2e-3, 0.35e-3)


def test_tone_amplitude_window_outside():
    time, signal = three_tones()
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(time, signal, 10e3, 0.1e-3, 0.5e-3)


# ----------------------------------------------------------------------------
# Edges and envelopes
# ----------------------------------------------------------------------------

PERIOD = 10e-6
FIRST_RISE = 2.5e-6


def square_wave():
    corners_time, corners_level = [0.0], [0.0]
    for k in range(6):
        rise = FIRST_RISE + k * PERIOD
        fall = rise + PERIOD / 2
        corners_time += [rise - 50e-9, rise + 50e-9, fall - 50e-9, fall + 50e-9]
        corners_level += [0.0, 1.0, 1.0, 0.0]
    time = np.arange(0.0, 58e-6, 7e-9)
    return time, np.interp(time, corners_time, corners_level)


def test_rising_edges():
    time, signal = square_wave()
    expected = FIRST_RISE + PERIOD * np.arange(6)
    assert rising_edges(time, signal, 0.5) == pytest.approx(expected, abs=1e-12)


def test_rising_edges_none():
    time = np.linspace(0.0, 1e-6, 11)
    assert len(rising_edges(time, np.zeros(11), 0.5)) == 0


def test_periods():
    time, signal = square_wave()
    assert periods(time, signal, 0.5) == pytest.approx(np.full(5, PERIOD), abs=1e-12)


def test_periods_without_edges():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError, match="0 rising edges"):
        periods(time, np.ones(11), 0.5)


def test_peak_per_interval():
    freq = 100e3
    omega = 2 * np.pi * freq
    growth = math.log(1.23) * freq
    time = np.linspace(0.0, 12 / freq, 24001)
    signal = 1e-8 * np.exp(growth * time) * np.sin(omega * time)

    # the negative half-cycle holds the larger peak of each period
    theta = 2 * np.pi - math.atan(omega / growth)
    scale = omega / math.hypot(omega, growth)
    edges = rising_edges(time, signal, 0.0)
    expected = [1e-8 * scale * math.exp(growth * (k + theta / (2 * np.pi)) / freq)
                for k in range(1, 11)]

    assert edges == pytest.approx(np.arange(1, 12) / freq, rel=1e-6)
    assert peak_per_interval(time, signal, edges) == pytest.approx(expected, rel=1e-4)


# ----------------------------------------------------------------------------
# Serial word
# ----------------------------------------------------------------------------

SUPPLY = 1.2
CLOCK = 100e-9


def logic(time, changes, rise=2e-9):
    corners_time, corners_level = [0.0], [0.0]
    for when, level in sorted(changes):
        corners_time += [when, when + rise]
        corners_level += [corners_level[-1], level * SUPPLY]
    return np.interp(time, corners_time, corners_level)


def serial(word, bits, sampled=None):
    # Data and valid change 5 ns after a rising clk edge, as a flop launches them.
    sampled = bits if sampled is None else sampled
    time = np.arange(0.0, (bits + 5) * CLOCK, 0.5e-9)
    rises = [CLOCK / 2 + k * CLOCK for k in range(bits + 4)]
    clk = logic(time, [(t, 1) for t in rises] + [(t + CLOCK / 2, 0) for t in rises])

    first = 2
    data = logic(time, [(rises[first + i - 1] + 5e-9, (word >> (bits - 1 - i)) & 1)
                        for i in range(bits)])
    valid = logic(time, [(rises[first - 1] + 5e-9, 1),
                         (rises[first + sampled - 1] + 5e-9, 0)])
    return time, clk, data, valid


@pytest.mark.parametrize("word", [800, 0xA5C3])
def test_decode_word(word):
    assert decode_word(*serial(word, 16), SUPPLY / 2) == word


def test_decode_word_15_bits():
    with pytest.raises(MeasureError, match="sampled 15 bits"):
        decode_word(*serial(0x25C3, 16, sampled=15), SUPPLY / 2)


@pytest.mark.parametrize("word", [800, 0xA5C3, 1])
def test_decode_word_timed(word):
    time, _, data, valid = serial(word, 16)
    assert decode_word_timed(time, data, valid, SUPPLY / 2, CLOCK) == word


def test_decode_word_timed_15_bits():
    time, _, data, valid = serial(0x25C3, 16, sampled=15)
    with pytest.raises(MeasureError, match="valid fell"):
        decode_word_timed(time, data, valid, SUPPLY / 2, CLOCK)


def test_decode_word_timed_no_word():
    time, _, data, _ = serial(800, 16)
    with pytest.raises(MeasureError, match="valid rose 0 times"):
        decode_word_timed(time, data, np.zeros_like(time), SUPPLY / 2, CLOCK)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, nominal, expected", [
    ([0.3, -0.8], 0.0, -0.8),
    ([-0.8, 0.3], 0.0, -0.8),
    ([1.02, 0.97], 1.0, 0.97),
    ([0.97, 1.02], 1.0, 0.97),
])
def test_worst_from_nominal(values, nominal, expected):
    assert worst_from_nominal(values, nominal) == expected


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_from_nominal_bad(values):
    with pytest.raises(MeasureError):
        worst_from_nominal(values, 0.0)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_ngspice_ac():
    table = read_wrdata(CASES / "rlc_ac.txt")
    assert table.names == ("frequency", "i(vbp)", "i(vbp)", "i(vlp)", "i(vlp)")
    assert len(table) == 41
    assert "I(VLP)" in table and "i(vhp)" not in table
    assert table[0][0] == pytest.approx(10e3)
    assert table["frequency"][-1] == pytest.approx(1e6)

    center = bandpass_center(table.scale, table.complex("i(vbp)"))
    f0, q = lowpass_q(table.scale, table.complex("I(VLP)"))
    assert center == pytest.approx(100e3, rel=0.005)
    assert f0 == pytest.approx(100e3, rel=0.01)
    assert q == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_read_ambiguous_and_unknown_names():
    table = read_wrdata(CASES / "rlc_ac.txt")
    with pytest.raises(MeasureError, match="2 columns"):
        table["i(vbp)"]
    with pytest.raises(MeasureError, match="no column named"):
        table["i(vhp)"]
    with pytest.raises(MeasureError, match="no column 5"):
        table[5]


def test_read_real_imag_columns(tmp_path):
    _, bandpass = biquad(SWEEP, 37e3, 2.0)
    path = tmp_path / "parts.txt"
    rows = [f" {f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(SWEEP, bandpass)]
    path.write_text("\n".join([" frequency real(i(vbp)) imag(i(vbp))"] + rows) + "\n")

    table = read_wrdata(path)
    assert bandpass_center(table.scale, table.complex("i(vbp)")) == pytest.approx(
        37e3, rel=0.005)


def test_read_transient_repeat():
    table = read_wrdata(CASES / "tran_repeat.txt")
    assert len(table) == 4
    assert list(table.scale) == pytest.approx([0.0, 1e-6, 2e-6, 3e-6])
    assert table["v(osc)"][2] == pytest.approx(1.2)
    assert table[2][2] == pytest.approx(1.25e-7)
    with pytest.raises(MeasureError, match="no real and imaginary"):
        table.complex("v(osc)")


def test_read_repeated_name_outside_ac(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(a) v(a)\n 0 1 2\n 1e-6 3 4\n")
    with pytest.raises(MeasureError, match="not frequency"):
        read_wrdata(path).complex("v(a)")


def test_read_overflow(tmp_path):
    path = tmp_path / "overflow.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-6 1e999\n")
    with pytest.raises(MeasureError, match="line 3 holds a non-finite"):
        read_wrdata(path)


BAD_FILES = [
    ("empty.txt",          "empty"),
    ("no_header.txt",      "header"),
    ("garbled_row.txt",    "line 3 holds a non-numeric"),
    ("nan_row.txt",        "line 3 holds a non-finite"),
    ("ragged_row.txt",     "line 3 has 2 entries"),
    ("one_row.txt",        "1 data rows"),
    ("one_time.txt",       "1 data rows"),
    ("tran_backwards.txt", "does not increase strictly at line 4"),
    ("ac_repeat.txt",      "does not increase strictly at line 4"),
    ("absent.txt",         "not found"),
]


@pytest.mark.parametrize("name, reason", BAD_FILES)
def test_read_bad_file(name, reason):
    with pytest.raises(MeasureError, match=reason) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)
