# ----------------------------------------------------------------------------
# ac_post.py   Centre, Q, loss and stopband from the ac bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import (bandpass_center, gain_db, integrator_losses, lowpass_q,
                            lowpass_q_at_center, read_wrdata, stopband, value_at)

# damping copy over Q4, 90 units against 64
DAMPING = 90 / 64

PINS = {"lp": ("i(vldlp)", "lowpass"),
        "bp": ("i(vldbp)", "bandpass"),
        "hp": ("i(vldhp)", "highpass")}

folder = Path(os.environ["SIGNOFF_DIR"])
table = read_wrdata(folder / "ac.txt")
freq = table.scale
bandpass = table.complex("i(vldbp)")
lowpass = table.complex("i(vldlp)")
open_loop = read_wrdata(folder / "ac_open.txt").complex("i(vldbp)")[0]

center = bandpass_center(freq, bandpass)
_, q = lowpass_q(freq[freq >= 1e3], lowpass[freq >= 1e3])
q_center = lowpass_q_at_center(freq, lowpass, center)
loss1, loss2 = integrator_losses(freq, bandpass, open_loop, DAMPING)

print(f"bp_center_khz = {center / 1e3:.4f}")
print(f"lp_q = {q:.5f}")
print(f"lp_q_at_center = {q_center:.5f}")
print(f"lp_q_methods_ratio = {q / q_center:.5f}")
print(f"bp_gain_center_db = {gain_db(value_at(freq, bandpass, center)):.4f}")
print(f"bp_gain_f0_100_db = {gain_db(value_at(freq, bandpass, center / 100)):.4f}")
print(f"loss1_pct = {100 * loss1:.4f}")
print(f"loss2_pct = {100 * loss2:.4f}")

# stopband against the second-order response of this centre and Q
excess = {}
for pin, (vector, kind) in PINS.items():
    result = stopband(freq, table.complex(vector), kind, center, q, multiples=(5, 10))
    for multiple, (level, ideal) in result.levels.items():
        print(f"{pin}_{multiple:.0f}f0_db = {level:.4f}")
        print(f"{pin}_{multiple:.0f}f0_ideal_db = {ideal:.4f}")
    print(f"{pin}_excess_db = {result.excess_db:.4f}")
    print(f"{pin}_excess_at_f0 = {result.excess_at:.4f}")
    excess[pin] = result.excess_db
print(f"stopband_excess_db = {max(excess['lp'], excess['bp']):.4f}")
