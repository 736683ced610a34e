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
band = 0.02 * 162e-9 * (temperature + 273.15) / 300.15



def settle_time(name, ramp_end):
    """Time after the end of the ramp until every output stays settled."""
    table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / name)
    time = table.scale
    if time[-1] < ramp_end + 300e-6:
        raise MeasureError(f"startup: {name} ended less than 300 us after its ramp")
    final_window = time > time[-1] - 20e-6
    settled = ramp_end
    for column in ("i(vldlp)", "i(vldbp)", "i(vldhp)"):
        current = table[column]
        outside = np.nonzero(np.abs(current - np.mean(current[final_window])) > band)[0]
        if len(outside):
            settled = max(settled, time[min(outside[-1] + 1, len(time) - 1)])
    return settled - ramp_end


# the row takes the 10 us ramp from its start; the other two ramps are
# printed from the end of the ramp
print(f"settle_us = {settle_time('startup_10u', 0.0) * 1e6:.3f}")
print(f"settle_fast_ramp_us = {settle_time('startup_0.1u', 0.1e-6) * 1e6:.3f}")
print(f"settle_slow_ramp_us = {settle_time('startup_200u', 200e-6) * 1e6:.3f}")
