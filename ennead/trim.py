# ----------------------------------------------------------------------------
# trim.py   Counted test-mode frequency to trim code
# ----------------------------------------------------------------------------

import math
import numbers
from fractions import Fraction

COUNT_NOMINAL = 800
COUNT_MIN     = 602
COUNT_MAX     = 986
FACTOR_BASE   = Fraction("0.76")
FACTOR_STEP   = Fraction("0.015")
CODE_NOMINAL  = 16
CODE_MAX      = 31
CODE_BITS     = 5


class TrimRejected(ValueError):
    """The part fails the trim test and gets no code."""


def _ratio(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"count-to-AC ratio {value!r} is not a real number")
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"count-to-AC ratio {value!r} is not finite")
        # decimal reading of the float, so that 1.02 is exactly 102/100
        value = Fraction(repr(value))
    else:
        value = Fraction(value)
    if value <= 0:
        raise ValueError(f"count-to-AC ratio {value} is not positive")
    return value


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code {code!r} is not an integer")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside 0 to {CODE_MAX}")
    return int(code)


def trim_code(count, ratio=1.0):
    """Trim code for a count of 10 MHz clocks over eight test-mode periods."""
    ratio = _ratio(ratio)
    if count is None:
        raise TrimRejected("no count word was read")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise TrimRejected(f"count {count!r} is not an integer")
    if not COUNT_MIN <= count <= COUNT_MAX:
        raise TrimRejected(f"count {count} is outside {COUNT_MIN} to {COUNT_MAX}")

    # Exact arithmetic keeps the window ends on their ties (602 gives -0.5 and
    # 986 gives 31.5), and ties round toward the nominal code.
    exact = (int(count) * ratio / COUNT_NOMINAL - FACTOR_BASE) / FACTOR_STEP
    floor = math.floor(exact)
    remainder = exact - floor
    if remainder > Fraction(1, 2):
        code = floor + 1
    elif remainder < Fraction(1, 2):
        code = floor
    else:
        code = floor + 1 if exact < CODE_NOMINAL else floor

    if not 0 <= code <= CODE_MAX:
        raise TrimRejected(
            f"count {count} with ratio {float(ratio):g} gives code {code}, "
            f"outside 0 to {CODE_MAX}")
    return code


def trim_factor(code):
    """Bias scale factor set by a trim code."""
    code = _check_code(code)
    return float(FACTOR_BASE + FACTOR_STEP * code)


def bits(code):
    """Trim pins for a code, trim4 first."""
    code = _check_code(code)
    return tuple((code >> position) & 1 for position in range(CODE_BITS - 1, -1, -1))
