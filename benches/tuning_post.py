# ----------------------------------------------------------------------------
# tuning_post.py   Centre frequency against the bias setting
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import bandpass_center, lowpass_q_at_center, read_wrdata, worst_from_nominal

SETTINGS = {"1.62n": 1.62e-9, "16.2n": 16.2e-9, "32.4n": 32.4e-9, "81n": 81e-9,
            "162n": 162e-9, "324n": 324e-9, "810n": 810e-9, "1.62u": 1.62e-6}

folder = Path(os.environ["SIGNOFF_DIR"])
centers, qs = {}, {}
for name, current in SETTINGS.items():
    table = read_wrdata(folder / f"tuning_{name}")
    centers[current] = bandpass_center(table.scale, table.complex("i(vldbp)"))
    qs[current] = lowpass_q_at_center(table.scale, table.complex("i(vldlp)"), centers[current])

# line through the 100 kHz setting, proportional to IB
slope = centers[162e-9] / 162e-9
ratios = {current: center / (slope * current) for current, center in centers.items()}
for current, center in sorted(centers.items()):
    print(f"center_khz_{current * 1e9:.0f}na = {center / 1e3:.4f}")
    print(f"lp_q_{current * 1e9:.0f}na = {qs[current]:.4f}")
decades = [ratio for current, ratio in ratios.items() if current >= 16.2e-9]
print(f"worst_ratio = {worst_from_nominal(decades, 1.0):.5f}")
print(f"ratio_1khz = {ratios[1.62e-9]:.5f}")
