# ----------------------------------------------------------------------------
# testmode.py   Oscillation start and counted frequency at a corner
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.spice import mismatch_sample
from ennead.testmode import CLOCK, EDGES, normal_mode, oscillate, report, settings

params = settings()
vdd = float(os.environ["SIGNOFF_VDD"])
vddd = float(os.environ["SIGNOFF_VDDD"])
center, offset = normal_mode(params, vdd)
print(f"ac_center_khz = {center / 1e3:.4f}")
print(f"decision_offset_ib = {offset:.5f}")

# The slow edge is run at each corner but not in every mismatch sample.
edges = EDGES[:1] if mismatch_sample() else EDGES
for suffix, edge in edges:
    oscillation = oscillate(params, vddd, name=f"testmode{suffix}", edge=edge)
    report(oscillation, suffix)
    # A missing word or a timeout (0) is a failed measurement, and the ratio
    # reads 0 so that the row fails rather than the bench stopping.
    count = oscillation.count or 0
    print(f"count{suffix} = {count}")
    print("no count word was shifted out" if oscillation.count is None else "count word read")
    print(f"count_ratio{suffix} = {8 * CLOCK / count / center if count else 0.0:.5f}")
