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

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
time = table.scale
if time[-1] < 350e-6:
    raise MeasureError("startup: the run ended before 350 us")
final_window = time > time[-1] - 20e-6
settled = 0.0
for column in ("i(vldlp)", "i(vldbp)", "i(vldhp)"):
    current = table[column]
    outside = np.nonzero(np.abs(current - np.mean(current[final_window])) > band)[0]
    if len(outside):
        settled = max(settled, time[min(outside[-1] + 1, len(time) - 1)])
print(f"settle_us = {settled * 1e6:.3f}")
