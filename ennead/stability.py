# ----------------------------------------------------------------------------
# stability.py   Phase margin of a loop from its closed-loop response
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple, Optional

import numpy as np

from ennead.measure import MeasureError, _frequency_sweep

# closed-loop damping at which a two-pole response stops peaking
FLAT_DAMPING = 1 / math.sqrt(2)
HALF_POWER   = 1 / math.sqrt(2)


class LoopMargin(NamedTuple):
    """Phase margin of the two-pole loop whose closed loop has the same peak.

    A response with no peak sets bound, and degrees is then the lower bound
    that a flat response implies.
    """
    degrees:   float
    peak:      float
    peak_freq: Optional[float]
    bound:     bool


# ----------------------------------------------------------------------------
# Two-pole loop
# ----------------------------------------------------------------------------

def margin_from_damping(damping):
    """Phase margin of an integrator-and-pole loop whose closed loop has this damping."""
    square = damping * damping
    crossing = math.sqrt(math.sqrt(1 + 4 * square * square) - 2 * square)
    return math.degrees(math.atan(2 * damping / crossing))


def damping_from_peak(peak):
    """Closed-loop damping of a two-pole response that peaks at this ratio."""
    if peak <= 1:
        return FLAT_DAMPING
    return math.sqrt((1 - math.sqrt(1 - 1 / (peak * peak))) / 2)


# ----------------------------------------------------------------------------
# Reading a response
# ----------------------------------------------------------------------------

def _normalized(freq, response, quantity):
    freq, response = _frequency_sweep(freq, response, quantity)
    if response[0] == 0:
        raise MeasureError(f"{quantity}: response is zero at {freq[0]:.6g} Hz")

    # The first point is the reference. Its phase must lie near 0 or 180
    # degrees, which also rejects swapped real and imaginary parts.
    angle = math.degrees(np.angle(response[0]))
    if min(abs(angle), 180 - abs(angle)) > 20:
        raise MeasureError(
            f"{quantity}: phase at {freq[0]:.6g} Hz is {angle:.1f} deg, "
            "more than 20 deg from a real low-frequency value")
    ratio = response / response[0]

    # band edge
    below = np.nonzero(np.abs(ratio) < HALF_POWER)[0]
    if len(below) == 0:
        raise MeasureError(f"{quantity}: response never falls by 3 dB up to {freq[-1]:.6g} Hz")
    edge = freq[below[0]]
    if freq[0] > edge / 10:
        raise MeasureError(
            f"{quantity}: sweep starts less than a decade below the 3 dB point at {edge:.6g} Hz")
    return freq, ratio


def peak_margin(freq, response):
    """Phase margin from the peak of a closed-loop response over its low-frequency value.

    The loop is taken as an integrator and one pole, whose closed loop peaks
    at 1 / (2 z sqrt(1 - z^2)) for a damping z below 1/sqrt(2).
    """
    freq, ratio = _normalized(freq, response, "loop")
    magnitude = np.abs(ratio)
    top = int(np.argmax(magnitude))
    if top == len(freq) - 1:
        raise MeasureError(f"loop: magnitude peak at the sweep end ({freq[top]:.6g} Hz)")
    if top == 0 or magnitude[top] <= 1:
        return LoopMargin(margin_from_damping(FLAT_DAMPING), 1.0, None, True)

    # parabola in log f through the three points around the peak
    log_freq = np.log10(freq[top - 1:top + 2])
    a, b, c = np.polyfit(log_freq - log_freq[1], magnitude[top - 1:top + 2], 2)
    if a < 0:
        offset = -b / (2 * a)
        peak = max(c - b * b / (4 * a), magnitude[top])
        peak_freq = 10 ** (log_freq[1] + offset)
    else:
        peak, peak_freq = magnitude[top], freq[top]
    degrees = margin_from_damping(damping_from_peak(peak))
    return LoopMargin(degrees, float(peak), float(peak_freq), False)


def crossover_margin(freq, response):
    """Phase margin at the unity crossing of the loop gain, rebuilt from the closed loop.

    The test current must enter the node that the loop's transconductance
    drives, and the response must be read at its controlling voltage. Then
    H = (1/gm) T / (1 + T), and the low-frequency value stands for 1/gm.
    """
    freq, ratio = _normalized(freq, response, "loop")
    freq, ratio = freq[1:], ratio[1:]
    if np.any(ratio == 1):
        raise MeasureError("loop: response equals its reference above the first point")
    gain = ratio / (1 - ratio)

    # first fall through one
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop: loop gain never falls through one within the sweep")
    k = int(falls[0])
    log_magnitude = np.log(magnitude[k:k + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    phase = np.unwrap(np.angle(gain))[k:k + 2]
    at_crossing = phase[0] + fraction * (phase[1] - phase[0])
    return float(180 + math.degrees(at_crossing))


def worst_margin(margins):
    """The smallest of several loop margins."""
    try:
        margins = list(margins)
    except TypeError:
        raise MeasureError(f"loop: {margins!r} is not a list of margins") from None
    if not margins:
        raise MeasureError("loop: no margin to compare")
    for margin in margins:
        if not isinstance(margin, LoopMargin) or not math.isfinite(margin.degrees):
            raise MeasureError(f"loop: {margin!r} is not a loop margin")
    return min(margins, key=lambda margin: margin.degrees)
