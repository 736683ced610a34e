# ----------------------------------------------------------------------------
# testmode.py   Oscillation start and counted frequency at a corner
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.testmode import CLOCK, ac_center, oscillate, report, settings

STUB = ".include /tmp/comp_stub_hold.sp"

params = settings()
vddd = float(os.environ["SIGNOFF_VDDD"])
center = ac_center(params, extra=STUB)
oscillation = oscillate(params, vddd, extra=STUB)
report(oscillation)
print(f"ac_center_khz = {center / 1e3:.4f}")
if oscillation.count is None:
    sys.exit("testmode: the counter returned no word")
print(f"count = {oscillation.count}")
ratio = 8 * CLOCK / oscillation.count / center if oscillation.count else 0.0
print(f"count_ratio = {ratio:.5f}")
