# ----------------------------------------------------------------------------
# trim.py   Trim at 27 C and nominal supply, then AC at the corner
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.testmode import EDGES, ac_center, oscillate, settings
from ennead.trim import TrimRejected, trim_code

# counted over AC frequency at tt on the extracted core, count_ratio of the
# testmode bench (signoff sim signoff/biquad.toml testmode --corner tt)
COUNT_TO_AC = 0.978

# the tester runs at 27 C and nominal supplies on this corner's process
nominal = "\n".join([".temp 27", ".param vdd=2.5", ".param vddd=1.2"])
for suffix, edge in EDGES:
    oscillation = oscillate(settings(), 1.2, name=f"trim_count{suffix}", extra=nominal, edge=edge)
    print(f"count{suffix} = {oscillation.count if oscillation.count is not None else -1}")
    try:
        code = trim_code(oscillation.count, COUNT_TO_AC)
    except TrimRejected as error:
        sys.exit(f"trim: the part is rejected with the {edge * 1e9:.0f} ns edge: {error}")
    print(f"code{suffix} = {code}")

    center = ac_center(settings(code=code), name=f"trim_ac{suffix}")
    print(f"bp_center_khz{suffix} = {center / 1e3:.4f}")
