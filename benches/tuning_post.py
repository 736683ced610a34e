# ----------------------------------------------------------------------------
# tuning_post.py   Centre and stopband against the bias setting
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import (bandpass_center, lowpass_q_at_center, read_wrdata, stopband,
                            worst_from_nominal)

SETTINGS = {"1.62n": 1.62e-9, "16.2n": 16.2e-9, "32.4n": 32.4e-9, "81n": 81e-9,
            "162n": 162e-9, "324n": 324e-9, "810n": 810e-9, "1.62u": 1.62e-6}

# 10 kHz and 1 MHz settings
STOPBAND_SETTINGS = ["16.2n", "1.62u"]
PINS = {"lp": ("i(vldlp)", "lowpass"),
        "bp": ("i(vldbp)", "bandpass"),
        "hp": ("i(vldhp)", "highpass")}

folder = Path(os.environ["SIGNOFF_DIR"])
centers, qs, tables = {}, {}, {}
for name, current in SETTINGS.items():
    table = read_wrdata(folder / f"tuning_{name}")
    centers[current] = bandpass_center(table.scale, table.complex("i(vldbp)"))
    qs[current] = lowpass_q_at_center(table.scale, table.complex("i(vldlp)"), centers[current])
    tables[name] = table

# line through the 100 kHz setting, proportional to IB
slope = centers[162e-9] / 162e-9
ratios = {current: center / (slope * current) for current, center in centers.items()}
for current, center in sorted(centers.items()):
    print(f"center_khz_{current * 1e9:.0f}na = {center / 1e3:.4f}")
    print(f"lp_q_{current * 1e9:.0f}na = {qs[current]:.4f}")
decades = [ratio for current, ratio in ratios.items() if current >= 16.2e-9]
print(f"worst_ratio = {worst_from_nominal(decades, 1.0):.5f}")
print(f"ratio_1khz = {ratios[1.62e-9]:.5f}")

# trim factor of code 31 over code 16, (152 + 93)/(152 + 48)
fine = {code: read_wrdata(folder / f"tuning_fine_code{code}") for code in (16, 31)}
fine_centers = {code: bandpass_center(table.scale, table.complex("i(vldbp)"))
                for code, table in fine.items()}
print(f"center_khz_1620na_code16_fine = {fine_centers[16] / 1e3:.4f}")
print(f"center_khz_1620na_code31_fine = {fine_centers[31] / 1e3:.4f}")
print(f"center_ratio_code31_1mhz = {fine_centers[31] / fine_centers[16]:.5f}")
print(f"center_ratio_code31_asked = {(152 + 93) / (152 + 48):.5f}")

# stopband against the second-order response of each setting's centre and Q
for name in STOPBAND_SETTINGS:
    current = SETTINGS[name]
    table = tables[name]
    suffix = f"{current * 1e9:.0f}na"
    for pin, (vector, kind) in PINS.items():
        result = stopband(table.scale, table.complex(vector), kind, centers[current], qs[current],
                          multiples=(5, 10))
        for multiple, (level, ideal) in result.levels.items():
            print(f"{pin}_{multiple:.0f}f0_db_{suffix} = {level:.4f}")
            print(f"{pin}_{multiple:.0f}f0_ideal_db_{suffix} = {ideal:.4f}")
        print(f"{pin}_excess_db_{suffix} = {result.excess_db:.4f}")
        print(f"{pin}_excess_at_f0_{suffix} = {result.excess_at:.4f}")
