# ----------------------------------------------------------------------------
# trim.py   Trim at 27 C and nominal supply, then AC at the corner
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.testmode import ac_center, oscillate, settings
from ennead.trim import TrimRejected, trim_code

# counted over AC frequency at tt on the schematic, from the testmode bench
COUNT_TO_AC = 0.973

# the tester runs at 27 C and nominal supplies on this corner's process
nominal = "\n".join([".temp 27", ".param vdd=2.5", ".param vddd=1.2"])
oscillation = oscillate(settings(), 1.2, name="trim_count", extra=nominal)
print(f"count = {oscillation.count if oscillation.count is not None else -1}")
try:
    code = trim_code(oscillation.count, COUNT_TO_AC)
except TrimRejected as error:
    sys.exit(f"trim: the part is rejected: {error}")
print(f"code = {code}")

center = ac_center(settings(code=code), name="trim_ac")
print(f"bp_center_khz = {center / 1e3:.4f}")
