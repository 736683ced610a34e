# ----------------------------------------------------------------------------
# ac_post.py   Bandpass centre and lowpass Q from the ac bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import bandpass_center, lowpass_q, read_wrdata

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ac.txt")
freq = table.scale
center = bandpass_center(freq, table.complex("i(vldbp)"))
_, q = lowpass_q(freq, table.complex("i(vldlp)"))
print(f"bp_center_khz = {center / 1e3:.4f}")
print(f"lp_q = {q:.5f}")
