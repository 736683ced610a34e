# ----------------------------------------------------------------------------
# startup_post.py   Time from the supply ramp to settled outputs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import MeasureError, read_wrdata

temperature = float(os.environ["SIGNOFF_TEMP"])
unit = 162e-9 * (temperature + 273.15) / 300.15
band = 0.02 * unit

PINS = ("i(vldlp)", "i(vldbp)", "i(vldhp)")
folder = Path(os.environ["SIGNOFF_DIR"])
quiescent = read_wrdata(folder / "startup_op", least_rows=1)


def settle(name, ramp_end):
    """Settling time after the ramp, and the largest final error in IB.

    Settling is judged against each pin's own final value, and the final
    value against the pin's quiescent current, so a part that settles in a
    wrong state fails the second figure.
    """
    table = read_wrdata(folder / name)
    time = table.scale
    if time[-1] < ramp_end + 300e-6:
        raise MeasureError(f"startup: {name} ended less than 300 us after its ramp")
    final_window = time > time[-1] - 20e-6
    settled, final_error = ramp_end, 0.0
    for column in PINS:
        current = table[column]
        final = np.mean(current[final_window])
        outside = np.nonzero(np.abs(current - final) > band)[0]
        if len(outside):
            settled = max(settled, time[min(outside[-1] + 1, len(time) - 1)])
        final_error = max(final_error, abs(final - quiescent[column][0]) / unit)
    return settled - ramp_end, final_error


# the row takes the 10 us ramp from its start; the other two ramps are
# printed from the end of the ramp
errors = []
for ramp, name, ramp_end in (("", "startup_10u", 0.0),
                             ("_fast_ramp", "startup_0.1u", 0.1e-6),
                             ("_slow_ramp", "startup_200u", 200e-6)):
    time, error = settle(name, ramp_end)
    errors.append(error)
    print(f"settle{ramp}_us = {time * 1e6:.3f}")
    print(f"final_error{ramp}_ib = {error:.5f}")
print(f"final_state_ib = {max(errors):.5f}")
