# ----------------------------------------------------------------------------
# test_stability.py   Loop margins against analytic loops
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ennead.measure import MeasureError
from ennead.stability import (
    LoopMargin,
    crossover_margin,
    damping_from_peak,
    margin_from_damping,
    peak_margin,
    worst_margin,
)

# 40 points a decade, as the bench sweeps
SWEEP = 10 ** np.arange(2.0, 9.0 + 1e-9, 1 / 40)
CROSSING = 1e6

# margin of the two-pole loop at the edge of peaking
FLAT_MARGIN = 65.53


# ----------------------------------------------------------------------------
# Analytic loops
# ----------------------------------------------------------------------------

def loop_gain(freq, margin, crossing=CROSSING):
    """Integrator and one pole, crossing one at crossing with this margin."""
    s = 2j * np.pi * freq
    w_cross = 2 * np.pi * crossing
    w_pole = w_cross / math.tan(math.radians(90 - margin))
    w_unity = w_cross * math.hypot(1, w_cross / w_pole)
    return w_unity / s / (1 + s / w_pole)


def closed_loop(freq, margin, scale=8e4):
    """Base voltage over the current into x, (1/gm) T / (1 + T)."""
    gain = loop_gain(freq, margin)
    return scale * gain / (1 + gain)


# ----------------------------------------------------------------------------
# Two-pole conversion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damping, margin", [
    (0.3,              33.27),
    (0.5,              51.83),
    (1 / math.sqrt(2), FLAT_MARGIN),
])
def test_margin_from_damping(damping, margin):
    assert margin_from_damping(damping) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("damping", [0.3, 0.45, 0.6])
def test_damping_from_peak(damping):
    peak = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert damping_from_peak(peak) == pytest.approx(damping, rel=1e-9)


# ----------------------------------------------------------------------------
# Margin from the closed-loop peak
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("margin", [35, 44, 50, 60])
@pytest.mark.parametrize("scale", [8e4, -8e4])
def test_peak_margin(margin, scale):
    reading = peak_margin(SWEEP, closed_loop(SWEEP, margin, scale))
    assert reading.degrees == pytest.approx(margin, abs=0.2)
    assert not reading.bound


def test_peak_margin_reports_peak():
    dense = 10 ** np.arange(4.0, 8.0, 1e-4)
    expected = np.abs(closed_loop(dense, 44)) / 8e4
    reading = peak_margin(SWEEP, closed_loop(SWEEP, 44))
    assert reading.peak == pytest.approx(expected.max(), rel=1e-3)
    assert reading.peak_freq == pytest.approx(dense[np.argmax(expected)], rel=0.01)


def test_peak_margin_without_peak():
    reading = peak_margin(SWEEP, closed_loop(SWEEP, 75))
    assert reading.bound
    assert reading.degrees == pytest.approx(FLAT_MARGIN, abs=0.01)
    assert reading.peak == 1.0 and reading.peak_freq is None


# ----------------------------------------------------------------------------
# Margin at the crossing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("margin", [35, 44, 50, 60, 75])
def test_crossover_margin(margin):
    response = closed_loop(SWEEP, margin, -8e4)
    assert crossover_margin(SWEEP, response) == pytest.approx(margin, abs=0.2)


def test_crossover_margin_with_lead():
    # a zero at twice the crossing lifts the phase there, not the peak below it
    s = 2j * np.pi * SWEEP
    gain = loop_gain(SWEEP, 44) * (1 + s / (2 * np.pi * 2 * CROSSING))
    response = gain / (1 + gain)
    assert crossover_margin(SWEEP, response) > peak_margin(SWEEP, response).degrees + 5


# ----------------------------------------------------------------------------
# Worst of several loops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(40, 55), (55, 40)])
def test_worst_margin(order):
    readings = [peak_margin(SWEEP, closed_loop(SWEEP, margin)) for margin in order]
    worst = worst_margin(readings)
    assert worst is readings[order.index(40)]
    assert worst.degrees == pytest.approx(40, abs=0.2)


def test_worst_margin_keeps_bound():
    readings = [peak_margin(SWEEP, closed_loop(SWEEP, margin)) for margin in (75, 70)]
    assert worst_margin(readings).bound


@pytest.mark.parametrize("readings", [None, [], [None], [LoopMargin(math.nan, 1.0, None, True)]])
def test_worst_margin_bad(readings):
    with pytest.raises(MeasureError):
        worst_margin(readings)


# ----------------------------------------------------------------------------
# Input that cannot be read
# ----------------------------------------------------------------------------

def with_nan():
    response = closed_loop(SWEEP, 44)
    response[100] = np.nan
    return SWEEP, response


def swapped_parts():
    response = closed_loop(SWEEP, 44)
    return SWEEP, response.imag + 1j * response.real


BAD_INPUT = [
    ("missing",          lambda: (SWEEP, None),                                "1-D vector"),
    ("garbled",          lambda: (SWEEP, ["x"] * len(SWEEP)),                  "not a numeric"),
    ("not a number",     with_nan,                                             "non-finite"),
    ("swapped parts",    swapped_parts,                                        "more than 20 deg"),
    ("two points",       lambda: (SWEEP[:2], closed_loop(SWEEP[:2], 44)),      "at least 3"),
    ("ragged",           lambda: (SWEEP, closed_loop(SWEEP[1:], 44)),          "points against"),
    ("ends too low",     lambda: (SWEEP[:160], closed_loop(SWEEP[:160], 44)),  "never falls"),
    ("starts too high",  lambda: (SWEEP[130:], closed_loop(SWEEP[130:], 44)),  "less than a decade"),
    ("zero",             lambda: (SWEEP, np.zeros(len(SWEEP))),                "zero"),
]


@pytest.mark.parametrize("name, build, reason", BAD_INPUT, ids=[row[0] for row in BAD_INPUT])
@pytest.mark.parametrize("reader", [peak_margin, crossover_margin])
def test_bad_input(name, build, reason, reader):
    freq, response = build()
    with pytest.raises(MeasureError, match=reason):
        reader(freq, response)


def test_peak_at_sweep_end():
    response = closed_loop(SWEEP, 35)
    response[-1] = 3 * response[0]
    with pytest.raises(MeasureError, match="sweep end"):
        peak_margin(SWEEP, response)
